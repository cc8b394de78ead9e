* cidra_antenna: dantenna diode, anode = substrate (VSS through the tap cells), cathode = A.
* LVS compares area and perimeter, computed from w x l of the N+ Activ.
.subckt cidra_antenna A VDD VSS
XD0 VSS A dantenna w=1.22u l=0.96u
.ends cidra_antenna
