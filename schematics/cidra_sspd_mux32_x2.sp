* cidra_sspd_mux32_x2: static-switching pulse domino (SSPD) 32:1 read mux, drive x2, built
* from a split local bitline: two 16-leg halves DYN2A (S0-S15) and DYN2B (S16-S31),
* each behind its own isolation transistor, merged at DYN1.  Only the selected half
* discharges DYN1 through its isolation device, and M1 charges DYN1 through both:
* each dynamic node carries 16 legs, not 32 (the paper's split bitline).
*   XCPG  conditional pulse generator (cidra_cpg_phase): PUb pulses low after CLK rises only if
*         DYN1 was low, i.e. only when the output may have to fall
*   XM1   pull-up PMOS on DYN1, gate PUb (sized in step two: fall delay = rise delay)
*   XM2   keeper PMOS, gate Z: half latch with the output inverter (sized in step one, UNG)
*   XM4A  isolation NMOS of half A, gate CLKd: joins DYN1 to DYN2A while the clock is high
*   XM4B  isolation NMOS of half B, gate CLKd: joins DYN1 to DYN2B while the clock is high
*   XMN2A minimum NMOS keeper of DYN2A (drain VDD, gate DYN1): DYN2A near VDD-Vtn
*   XMN2B minimum NMOS keeper of DYN2B (drain VDD, gate DYN1): DYN2B near VDD-Vtn
*   XL*   32 legs (cidra_rfleg): XL0-XL15 on DYN2A, XL16-XL31 on DYN2B
*   XINV* output inverter, 2 finger(s): Z = NOT DYN1, held between evaluations
.include cidra_rfleg.sp
.include cidra_cpg_phase.sp
.subckt cidra_sspd_mux32_x2 CLK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 Z VDD VSS
XCPG CLK DYN1 CLKd CLKi PUb VDD VSS cidra_cpg_phase
XM1 DYN1 PUb VDD VDD sg13_lv_pmos w={wm1} l=0.13u
XM2 DYN1 Z VDD VDD sg13_lv_pmos w={wm2} l={lm2}
XM4A DYN1 CLKd DYN2A VSS sg13_lv_nmos w={wiso} l=0.13u
XM4B DYN1 CLKd DYN2B VSS sg13_lv_nmos w={wiso} l=0.13u
XMN2A VDD DYN1 DYN2A VSS sg13_lv_nmos w={wmn2} l=0.13u
XMN2B VDD DYN1 DYN2B VSS sg13_lv_nmos w={wmn2} l=0.13u
XL0 DYN2A S0 D0 VSS cidra_rfleg
XL1 DYN2A S1 D1 VSS cidra_rfleg
XL2 DYN2A S2 D2 VSS cidra_rfleg
XL3 DYN2A S3 D3 VSS cidra_rfleg
XL4 DYN2A S4 D4 VSS cidra_rfleg
XL5 DYN2A S5 D5 VSS cidra_rfleg
XL6 DYN2A S6 D6 VSS cidra_rfleg
XL7 DYN2A S7 D7 VSS cidra_rfleg
XL8 DYN2A S8 D8 VSS cidra_rfleg
XL9 DYN2A S9 D9 VSS cidra_rfleg
XL10 DYN2A S10 D10 VSS cidra_rfleg
XL11 DYN2A S11 D11 VSS cidra_rfleg
XL12 DYN2A S12 D12 VSS cidra_rfleg
XL13 DYN2A S13 D13 VSS cidra_rfleg
XL14 DYN2A S14 D14 VSS cidra_rfleg
XL15 DYN2A S15 D15 VSS cidra_rfleg
XL16 DYN2B S16 D16 VSS cidra_rfleg
XL17 DYN2B S17 D17 VSS cidra_rfleg
XL18 DYN2B S18 D18 VSS cidra_rfleg
XL19 DYN2B S19 D19 VSS cidra_rfleg
XL20 DYN2B S20 D20 VSS cidra_rfleg
XL21 DYN2B S21 D21 VSS cidra_rfleg
XL22 DYN2B S22 D22 VSS cidra_rfleg
XL23 DYN2B S23 D23 VSS cidra_rfleg
XL24 DYN2B S24 D24 VSS cidra_rfleg
XL25 DYN2B S25 D25 VSS cidra_rfleg
XL26 DYN2B S26 D26 VSS cidra_rfleg
XL27 DYN2B S27 D27 VSS cidra_rfleg
XL28 DYN2B S28 D28 VSS cidra_rfleg
XL29 DYN2B S29 D29 VSS cidra_rfleg
XL30 DYN2B S30 D30 VSS cidra_rfleg
XL31 DYN2B S31 D31 VSS cidra_rfleg
XINVN1 Z DYN1 VSS VSS sg13_lv_nmos w={winvn} l=0.13u
XINVP1 Z DYN1 VDD VDD sg13_lv_pmos w={winvp} l=0.13u
XINVN2 Z DYN1 VSS VSS sg13_lv_nmos w={winvn} l=0.13u
XINVP2 Z DYN1 VDD VDD sg13_lv_pmos w={winvp} l=0.13u
.ends cidra_sspd_mux32_x2
