* cidra_tiehilo: HI = VDD, LO = VSS, no gate on a rail.
* MN0 diode-connected keeps n1 near VSS; MP0 (gate n1) pulls HI up; MN1 (gate HI) pulls LO down.
.subckt cidra_tiehilo HI LO VDD VSS
XMN0 n1 n1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XMP0 HI n1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMN1 LO HI VSS VSS sg13_lv_nmos w=0.96u l=0.13u
.ends cidra_tiehilo
