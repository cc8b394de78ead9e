* cidra_cpg: conditional pulse generator of the SSPD muxes (also a cell of its own).
* The mux evaluates while CLK is low (from the falling edge), the half cycle after kit
* flip-flops on the same clock have launched S and D, so S and D may change right after
* CLK rises: no hold repair.  Only a cycle that follows a 1 (DYN1 low) clocks the
* pulse stages; a cycle that follows a 0 toggles CLKd alone.
*   XN0/XP0   CLKd = NOT CLK: the evaluate clock, high while CLK is low (gates M4)
*   XTN/XTP   transmission gate, open while CLK is high (gates CLK / CLKd): the node L
*             follows DYN1 then and holds it through the evaluate phase, so the decision
*             taken at the falling edge is not undone when DYN1 rises
*   CLKi    = NOR(CLK, L) (XN2, XN3, XP2, XP3): high during evaluate only if DYN1 was low
*   XTMN/XTMP TMR = NOT CLKi through a long-channel NMOS: the pulse timer, falls a set
*             time after CLKi rises
*   PUb     = NOT(CLKi & (TMR | DYN1)) (OAI21: XN4-XN6, XP4-XP6): low from CLKi rising
*             until TMR falls (the self-timed pull-up pulse), and on until CLK rises if
*             DYN1 has risen by then (the output is falling: M1 then finishes charging
*             DYN1 and DYN2 with no leg to fight).  Against a held 1 the leg keeps DYN1
*             below the sense device's threshold (XN6, weak; XP6 in series with XP5), so
*             M1 fights the leg only for the timer's pulse, not for the whole phase.
.subckt cidra_cpg CLK DYN1 CLKd CLKi PUb VDD VSS
XN0 CLKd CLK VSS VSS sg13_lv_nmos w={wcn} l=0.13u
XP0 CLKd CLK VDD VDD sg13_lv_pmos w={wcp} l=0.13u
XTN L CLK DYN1 VSS sg13_lv_nmos w={wtg} l=0.13u
XTP L CLKd DYN1 VDD sg13_lv_pmos w={wtg} l=0.13u
XN2 CLKi CLK VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XN3 CLKi L VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XP2 n2 L VDD VDD sg13_lv_pmos w={wnorp} l=0.13u
XP3 CLKi CLK n2 VDD sg13_lv_pmos w={wnorp} l=0.13u
XTMN TMR CLKi VSS VSS sg13_lv_nmos w={wtmr} l={ltmr}
XTMP TMR CLKi VDD VDD sg13_lv_pmos w={wtmr} l=0.13u
XN4 PUb CLKi n4 VSS sg13_lv_nmos w={wpun} l=0.13u
XN5 n4 TMR VSS VSS sg13_lv_nmos w={wpun} l=0.13u
XN6 n4 DYN1 VSS VSS sg13_lv_nmos w={wsnsn} l=0.13u
XP4 PUb CLKi VDD VDD sg13_lv_pmos w={wpup} l=0.13u
XP5 PUb TMR n5 VDD sg13_lv_pmos w={wsnsp} l=0.13u
XP6 n5 DYN1 VDD VDD sg13_lv_pmos w={wsnsp} l=0.13u
.ends cidra_cpg
