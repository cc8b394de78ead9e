* cidra_decap_8: two NMOS fingers (gates on VDD) and two PMOS fingers (gates on VSS).
.subckt cidra_decap_8 VDD VSS
XMN0 VSS VDD VSS VSS sg13_lv_nmos w=0.66u l=1.28u
XMN1 VSS VDD VSS VSS sg13_lv_nmos w=0.66u l=1.28u
XMP0 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.28u
XMP1 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.28u
.ends cidra_decap_8
