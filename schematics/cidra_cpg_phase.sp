* cidra_cpg_phase: the first conditional pulse generator, whose pull-up pulse lasts the
* whole CLK-high phase; used by the 8:1 and 32:1 SSPD muxes (rising-edge evaluation) until
* they move to cidra_cpg (issue 20).  Not a cell of its own.
*   XN0/XP0  c1 = CLK inverted          XN1/XP1  CLKd = c1 inverted (CLK delayed)
*   XTN/XTP  transmission gate, open while CLK is low (gates c1 / CLKd): the node L
*            follows DYN1 while CLK is low and keeps it through CLK high, so the
*            decision taken at the clock edge is not undone when DYN1 rises
*   CLKi   = NOR(c1, L): the clock (inverse of c1) only if DYN1 was low (discharged)
*   PUb    = NAND(CLK, CLKi): low from CLKi rising until CLK falls, only if DYN1 was
*            low, so the pull-up M1 works through nearly the whole on-period of the
*            clock, and only when the output may have to fall.  While DYN1 stays
*            high, CLKi stays low and no pulse is made.  The pulse ends on CLK
*            falling, before CLKd turns the mux's isolation transistor off.
.subckt cidra_cpg_phase CLK DYN1 CLKd CLKi PUb VDD VSS
XN0 c1 CLK VSS VSS sg13_lv_nmos w={wcn} l=0.13u
XP0 c1 CLK VDD VDD sg13_lv_pmos w={wcp} l=0.13u
XN1 CLKd c1 VSS VSS sg13_lv_nmos w={wcn} l=0.13u
XP1 CLKd c1 VDD VDD sg13_lv_pmos w={wcp} l=0.13u
XTN L c1 DYN1 VSS sg13_lv_nmos w={wcn} l=0.13u
XTP L CLKd DYN1 VDD sg13_lv_pmos w={wcp} l=0.13u
XN2 CLKi c1 VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XN3 CLKi L VSS VSS sg13_lv_nmos w={wnorn} l=0.13u
XP2 n2 c1 VDD VDD sg13_lv_pmos w={wnorp} l=0.13u
XP3 CLKi L n2 VDD sg13_lv_pmos w={wnorp} l=0.13u
XN4 PUb CLKi n4 VSS sg13_lv_nmos w={wnandn} l=0.13u
XN5 n4 CLK VSS VSS sg13_lv_nmos w={wnandn} l=0.13u
XP4 PUb CLK VDD VDD sg13_lv_pmos w={wnandp} l=0.13u
XP5 PUb CLKi VDD VDD sg13_lv_pmos w={wnandp} l=0.13u
.ends cidra_cpg_phase
