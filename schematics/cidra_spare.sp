* cidra_spare: spare inverter, NAND2 and NOR2 for metal-only ECO.
* Inputs are tied (not ports): INV and NOR2 inputs to VSS, NAND2 inputs to VDD,
* so Y_INV=1, Y_NAND=0, Y_NOR=1.
.subckt cidra_spare Y_INV Y_NAND Y_NOR VDD VSS
* inverter
XMN0 Y_INV VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP0 Y_INV VSS VDD VDD sg13_lv_pmos w=1.24u l=0.13u
* NAND2: NMOS in series VSS-A-x-B-Y, PMOS in parallel
XMN1 x VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN2 Y_NAND VDD x VSS sg13_lv_nmos w=0.74u l=0.13u
XMP1 Y_NAND VDD VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMP2 Y_NAND VDD VDD VDD sg13_lv_pmos w=1.24u l=0.13u
* NOR2: NMOS in parallel, PMOS in series VDD-A-y-B-Y
XMN3 Y_NOR VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMN4 Y_NOR VSS VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP3 y VSS VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMP4 Y_NOR VSS y VDD sg13_lv_pmos w=1.24u l=0.13u
.ends cidra_spare
