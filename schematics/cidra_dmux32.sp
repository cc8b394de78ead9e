* cidra_dmux32: conventional footless domino 32:1 read mux (the reference for the split SSPD).
*   XPRE  precharge PMOS: DYN high while CLK is low (all S must be low then: no foot)
*   XKEEP keeper PMOS, gate Z: holds DYN high against leakage and noise; its strength
*         sets the keeper ratio K = (W/L)keeper / (W/L)leg transistor
*   XL*   32 legs (cidra_rfleg) on one unsplit DYN: the whole bitline on the dynamic node
*   XINV* static output inverter: Z = selected D during evaluate (CLK high), 0 in precharge
.include cidra_rfleg.sp
.subckt cidra_dmux32 CLK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 Z VDD VSS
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
XL8 DYN S8 D8 VSS cidra_rfleg
XL9 DYN S9 D9 VSS cidra_rfleg
XL10 DYN S10 D10 VSS cidra_rfleg
XL11 DYN S11 D11 VSS cidra_rfleg
XL12 DYN S12 D12 VSS cidra_rfleg
XL13 DYN S13 D13 VSS cidra_rfleg
XL14 DYN S14 D14 VSS cidra_rfleg
XL15 DYN S15 D15 VSS cidra_rfleg
XL16 DYN S16 D16 VSS cidra_rfleg
XL17 DYN S17 D17 VSS cidra_rfleg
XL18 DYN S18 D18 VSS cidra_rfleg
XL19 DYN S19 D19 VSS cidra_rfleg
XL20 DYN S20 D20 VSS cidra_rfleg
XL21 DYN S21 D21 VSS cidra_rfleg
XL22 DYN S22 D22 VSS cidra_rfleg
XL23 DYN S23 D23 VSS cidra_rfleg
XL24 DYN S24 D24 VSS cidra_rfleg
XL25 DYN S25 D25 VSS cidra_rfleg
XL26 DYN S26 D26 VSS cidra_rfleg
XL27 DYN S27 D27 VSS cidra_rfleg
XL28 DYN S28 D28 VSS cidra_rfleg
XL29 DYN S29 D29 VSS cidra_rfleg
XL30 DYN S30 D30 VSS cidra_rfleg
XL31 DYN S31 D31 VSS cidra_rfleg
XINVN Z DYN VSS VSS sg13_lv_nmos w={winvn} l=0.13u
XINVP Z DYN VDD VDD sg13_lv_pmos w={winvp} l=0.13u
.ends cidra_dmux32
