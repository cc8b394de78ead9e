* cidra_decap_16: four NMOS fingers (gates on VDD) and four PMOS fingers (gates on VSS).
.subckt cidra_decap_16 VDD VSS
XMN0 VSS VDD VSS VSS sg13_lv_nmos w=0.66u l=1.41u
XMN1 VSS VDD VSS VSS sg13_lv_nmos w=0.66u l=1.41u
XMN2 VSS VDD VSS VSS sg13_lv_nmos w=0.66u l=1.41u
XMN3 VSS VDD VSS VSS sg13_lv_nmos w=0.66u l=1.41u
XMP0 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.41u
XMP1 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.41u
XMP2 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.41u
XMP3 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.41u
.ends cidra_decap_16
