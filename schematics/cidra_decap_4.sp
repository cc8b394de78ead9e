* cidra_decap_4: one NMOS finger (gate on VDD, source/drain/bulk on VSS) and one
* PMOS finger (gate on VSS, source/drain/bulk on VDD); long channel for capacitance.
.subckt cidra_decap_4 VDD VSS
XMN0 VSS VDD VSS VSS sg13_lv_nmos w=0.66u l=1.02u
XMP0 VDD VSS VDD VDD sg13_lv_pmos w=1.24u l=1.02u
.ends cidra_decap_4
