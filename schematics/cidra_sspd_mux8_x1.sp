* cidra_sspd_mux8_x1: static-switching pulse domino (SSPD) 8:1 read mux, drive x1.
*   XCPG conditional pulse generator (cidra_cpg_phase): PUb pulses low after CLK rises only if
*        DYN1 was low, i.e. only when the output may have to fall
*   XM1  pull-up PMOS on DYN1, gate PUb (sized in step two: fall delay = rise delay)
*   XM2  keeper PMOS, gate Z: half latch with the output inverter (sized in step one, UNG)
*   XM4  isolation NMOS, gate CLKd (the CPG's delayed clock): joins DYN1 (small, drives
*        Z) to DYN2 (wide, the legs) while the clock is high, and opens only after
*        the pull-up pulse has ended
*   XMN2 minimum NMOS keeper of DYN2 (drain VDD, gate DYN1): holds DYN2 near VDD-Vtn
*        while DYN1 is high and CLK is low
*   XL*  8 legs (cidra_rfleg) on DYN2
*   XINV* output inverter, 1 finger(s): Z = NOT DYN1, held between evaluations
.include cidra_rfleg.sp
.include cidra_cpg_phase.sp
.subckt cidra_sspd_mux8_x1 CLK S0 S1 S2 S3 S4 S5 S6 S7 D0 D1 D2 D3 D4 D5 D6 D7 Z VDD VSS
XCPG CLK DYN1 CLKd CLKi PUb VDD VSS cidra_cpg_phase
XM1 DYN1 PUb VDD VDD sg13_lv_pmos w={wm1} l=0.13u
XM2 DYN1 Z VDD VDD sg13_lv_pmos w={wm2} l={lm2}
XM4 DYN1 CLKd DYN2 VSS sg13_lv_nmos w={wiso} l=0.13u
XMN2 VDD DYN1 DYN2 VSS sg13_lv_nmos w={wmn2} l=0.13u
XL0 DYN2 S0 D0 VSS cidra_rfleg
XL1 DYN2 S1 D1 VSS cidra_rfleg
XL2 DYN2 S2 D2 VSS cidra_rfleg
XL3 DYN2 S3 D3 VSS cidra_rfleg
XL4 DYN2 S4 D4 VSS cidra_rfleg
XL5 DYN2 S5 D5 VSS cidra_rfleg
XL6 DYN2 S6 D6 VSS cidra_rfleg
XL7 DYN2 S7 D7 VSS cidra_rfleg
XINVN1 Z DYN1 VSS VSS sg13_lv_nmos w={winvn} l=0.13u
XINVP1 Z DYN1 VDD VDD sg13_lv_pmos w={winvp} l=0.13u
.ends cidra_sspd_mux8_x1
