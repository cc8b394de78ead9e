* cidra_sspd_mux16_x2: static-switching pulse domino (SSPD) 16:1 read mux, drive x2, evaluating
* while CLK is low (from the falling edge; see README.md, timing contract).
*   XCPG conditional pulse generator (cidra_cpg): CLKd = NOT CLK; PUb pulses low after CLK
*        falls only if DYN1 was low, i.e. only when the output may have to fall
*   XM1  pull-up PMOS on DYN1, gate PUb (sized in step two: fall delay = rise delay)
*   XM2  keeper PMOS, gate Z (sized in step one, UNG): holds DYN1 high while Z = 0
*   XK1/XK2 keeper NMOS stack on DYN1, gates Z and PUb: holds DYN1 low while Z = 1, off
*        during the pull-up pulse; with XM2 a weak inverter back from Z, so DYN1 and Z
*        form a latch that keeps the output while CLK is high
*   XM4  isolation NMOS, gate CLKd: joins DYN1 (small, drives Z) to DYN2 (wide, the legs)
*        while CLK is low (the evaluate phase) and opens one inverter delay after CLK rises
*   XMN2 minimum-width, long-channel NMOS keeper of DYN2 (drain VDD, gate DYN1): holds
*        DYN2 near VDD-Vtn while DYN1 is high and M4 is open; weak so that it wastes
*        little current against a leg that turns on while CLK is high
*   XL*  16 legs (cidra_rfleg) on DYN2
*   XINV* output inverter, 2 finger(s): Z = NOT DYN1
.include cidra_rfleg.sp
.include cidra_cpg.sp
.subckt cidra_sspd_mux16_x2 CLK S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Z VDD VSS
XCPG CLK DYN1 CLKd CLKi PUb VDD VSS cidra_cpg
XM1 DYN1 PUb VDD VDD sg13_lv_pmos w={wm1} l=0.13u
XM2 DYN1 Z VDD VDD sg13_lv_pmos w={wm2} l={lm2}
XK1 DYN1 Z K VSS sg13_lv_nmos w={wk} l={lm2}
XK2 K PUb VSS VSS sg13_lv_nmos w={wk} l=0.13u
XM4 DYN1 CLKd DYN2 VSS sg13_lv_nmos w={wiso} l=0.13u
XMN2 VDD DYN1 DYN2 VSS sg13_lv_nmos w={wmn2} l={lmn2}
XL0 DYN2 S0 D0 VSS cidra_rfleg
XL1 DYN2 S1 D1 VSS cidra_rfleg
XL2 DYN2 S2 D2 VSS cidra_rfleg
XL3 DYN2 S3 D3 VSS cidra_rfleg
XL4 DYN2 S4 D4 VSS cidra_rfleg
XL5 DYN2 S5 D5 VSS cidra_rfleg
XL6 DYN2 S6 D6 VSS cidra_rfleg
XL7 DYN2 S7 D7 VSS cidra_rfleg
XL8 DYN2 S8 D8 VSS cidra_rfleg
XL9 DYN2 S9 D9 VSS cidra_rfleg
XL10 DYN2 S10 D10 VSS cidra_rfleg
XL11 DYN2 S11 D11 VSS cidra_rfleg
XL12 DYN2 S12 D12 VSS cidra_rfleg
XL13 DYN2 S13 D13 VSS cidra_rfleg
XL14 DYN2 S14 D14 VSS cidra_rfleg
XL15 DYN2 S15 D15 VSS cidra_rfleg
XINVN1 Z DYN1 VSS VSS sg13_lv_nmos w={winvn} l=0.13u
XINVP1 Z DYN1 VDD VDD sg13_lv_pmos w={winvp} l=0.13u
XINVN2 Z DYN1 VSS VSS sg13_lv_nmos w={winvn} l=0.13u
XINVP2 Z DYN1 VDD VDD sg13_lv_pmos w={winvp} l=0.13u
.ends cidra_sspd_mux16_x2
