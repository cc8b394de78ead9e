* cidra_dmux8: conventional footless domino 8:1 read mux (the reference).
*   XPRE  precharge PMOS: DYN high while CLK is low (all S must be low then: no foot)
*   XKEEP keeper PMOS, gate Z: holds DYN high against leakage and noise; its strength
*         sets the keeper ratio K = (W/L)keeper / (W/L)leg transistor
*   XL*   8 legs (cidra_rfleg) on DYN
*   XINV* static output inverter: Z = selected D during evaluate (CLK high), 0 in precharge
.include cidra_rfleg.sp
.subckt cidra_dmux8 CLK S0 S1 S2 S3 S4 S5 S6 S7 D0 D1 D2 D3 D4 D5 D6 D7 Z VDD VSS
XPRE DYN CLK VDD VDD sg13_lv_pmos w={wpre} l=0.13u
XKEEP DYN Z VDD VDD sg13_lv_pmos w={wkeep} l={lkeep}
XL0 DYN S0 D0 VSS cidra_rfleg
XL1 DYN S1 D1 VSS cidra_rfleg
XL2 DYN S2 D2 VSS cidra_rfleg
XL3 DYN S3 D3 VSS cidra_rfleg
XL4 DYN S4 D4 VSS cidra_rfleg
XL5 DYN S5 D5 VSS cidra_rfleg
XL6 DYN S6 D6 VSS cidra_rfleg
XL7 DYN S7 D7 VSS cidra_rfleg
XINVN Z DYN VSS VSS sg13_lv_nmos w={winvn} l=0.13u
XINVP Z DYN VDD VDD sg13_lv_pmos w={winvp} l=0.13u
.ends cidra_dmux8
