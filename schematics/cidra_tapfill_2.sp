* cidra_tapfill_2: 2-site tap-filler. No devices: rail strips tie NWell to VDD and
* the substrate to VSS.
.subckt cidra_tapfill_2 VDD VSS
.ends cidra_tapfill_2
