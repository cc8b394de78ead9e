* cidra_tapfill_4: 4-site tap-filler. No devices: rail strips tie NWell to VDD and
* the substrate to VSS.
.subckt cidra_tapfill_4 VDD VSS
.ends cidra_tapfill_4
