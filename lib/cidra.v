`timescale 1ns/1ps
// Specify values: typical-corner Liberty, delays at input slew index 1 and load index 1 of the kit grid,
// constraints at index (0, 0); use iverilog -gspecify to simulate with them.

// cidra_tap: Well tap: NWell and substrate ties, one per tap pitch of tapless cells
module cidra_tap ();
  specify
  endspecify
endmodule

// cidra_tapfill_2: Tap-filler, 2 site(s): rail strips that tie NWell and substrate
module cidra_tapfill_2 ();
  specify
  endspecify
endmodule

// cidra_tapfill_4: Tap-filler, 4 site(s): rail strips that tie NWell and substrate
module cidra_tapfill_4 ();
  specify
  endspecify
endmodule

// cidra_decap_4: MOS decoupling capacitor, 4 sites
module cidra_decap_4 ();
  specify
  endspecify
endmodule

// cidra_decap_8: MOS decoupling capacitor, 8 sites
module cidra_decap_8 ();
  specify
  endspecify
endmodule

// cidra_decap_16: MOS decoupling capacitor, 16 sites
module cidra_decap_16 ();
  specify
  endspecify
endmodule

// cidra_tiehilo: Tie-high (HI) and tie-low (LO) outputs, no gate on a rail
module cidra_tiehilo (HI, LO);
  output HI;
  output LO;
  assign HI = 1'b1;
  assign LO = 1'b0;
  specify
  endspecify
endmodule

// cidra_antenna: Antenna diode (dantenna, N+ to substrate) on input A
module cidra_antenna (A);
  input A;
  specify
  endspecify
endmodule

// cidra_spare: Spare gates for metal-only ECO: INV, NAND2, NOR2 with tied inputs
module cidra_spare (Y_INV, Y_NOR, Y_NAND);
  output Y_INV;
  output Y_NOR;
  output Y_NAND;
  assign Y_INV = 1'b1;
  assign Y_NAND = 1'b0;
  assign Y_NOR = 1'b1;
  specify
  endspecify
endmodule

// cidra_dmux8: Footless domino 8:1 read mux (reference); Z = 0 while CLK is low
module cidra_dmux8 (Z, CLK, D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7);
  output Z;
  input CLK;
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  wire [7:0] D = {D7, D6, D5, D4, D3, D2, D1, D0};
  wire [7:0] S = {S7, S6, S5, S4, S3, S2, S1, S0};
  assign Z = CLK & |(S & D);
  specify
    (CLK => Z) = (0.2002, 0.2441);
    $width(posedge CLK, 0.1663);
    $width(negedge CLK, 0.0890);
    $setuphold(posedge CLK, S0, 0.0000, 0.1218);
    $setuphold(posedge CLK, D0, 0.0000, 0.1193);
    $setuphold(posedge CLK, S1, 0.0000, 0.1218);
    $setuphold(posedge CLK, D1, 0.0000, 0.1193);
    $setuphold(posedge CLK, S2, 0.0000, 0.1218);
    $setuphold(posedge CLK, D2, 0.0000, 0.1193);
    $setuphold(posedge CLK, S3, 0.0000, 0.1218);
    $setuphold(posedge CLK, D3, 0.0000, 0.1193);
    $setuphold(posedge CLK, S4, 0.0000, 0.1218);
    $setuphold(posedge CLK, D4, 0.0000, 0.1193);
    $setuphold(posedge CLK, S5, 0.0000, 0.1218);
    $setuphold(posedge CLK, D5, 0.0000, 0.1193);
    $setuphold(posedge CLK, S6, 0.0000, 0.1218);
    $setuphold(posedge CLK, D6, 0.0000, 0.1193);
    $setuphold(posedge CLK, S7, 0.0000, 0.1218);
    $setuphold(posedge CLK, D7, 0.0000, 0.1193);
  endspecify
endmodule

// cidra_dmux16: Footless domino 16:1 read mux (reference); Z = 0 while CLK is low
module cidra_dmux16 (Z, CLK, D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, D8, S8, S9, D9, D10, S10, S11, D11, D12, S12, S13, D13, D14, S14, S15, D15);
  output Z;
  input CLK;
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input D8;
  input S8;
  input S9;
  input D9;
  input D10;
  input S10;
  input S11;
  input D11;
  input D12;
  input S12;
  input S13;
  input D13;
  input D14;
  input S14;
  input S15;
  input D15;
  wire [15:0] D = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  wire [15:0] S = {S15, S14, S13, S12, S11, S10, S9, S8, S7, S6, S5, S4, S3, S2, S1, S0};
  assign Z = CLK & |(S & D);
  specify
    (CLK => Z) = (0.2336, 0.2806);
    $width(posedge CLK, 0.1948);
    $width(negedge CLK, 0.1158);
    $setuphold(posedge CLK, S0, 0.0000, 0.1637);
    $setuphold(posedge CLK, D0, 0.0000, 0.1617);
    $setuphold(posedge CLK, S1, 0.0000, 0.1637);
    $setuphold(posedge CLK, D1, 0.0000, 0.1617);
    $setuphold(posedge CLK, S2, 0.0000, 0.1637);
    $setuphold(posedge CLK, D2, 0.0000, 0.1617);
    $setuphold(posedge CLK, S3, 0.0000, 0.1637);
    $setuphold(posedge CLK, D3, 0.0000, 0.1617);
    $setuphold(posedge CLK, S4, 0.0000, 0.1637);
    $setuphold(posedge CLK, D4, 0.0000, 0.1617);
    $setuphold(posedge CLK, S5, 0.0000, 0.1637);
    $setuphold(posedge CLK, D5, 0.0000, 0.1617);
    $setuphold(posedge CLK, S6, 0.0000, 0.1637);
    $setuphold(posedge CLK, D6, 0.0000, 0.1617);
    $setuphold(posedge CLK, S7, 0.0000, 0.1637);
    $setuphold(posedge CLK, D7, 0.0000, 0.1617);
    $setuphold(posedge CLK, S8, 0.0000, 0.1637);
    $setuphold(posedge CLK, D8, 0.0000, 0.1617);
    $setuphold(posedge CLK, S9, 0.0000, 0.1637);
    $setuphold(posedge CLK, D9, 0.0000, 0.1617);
    $setuphold(posedge CLK, S10, 0.0000, 0.1637);
    $setuphold(posedge CLK, D10, 0.0000, 0.1617);
    $setuphold(posedge CLK, S11, 0.0000, 0.1637);
    $setuphold(posedge CLK, D11, 0.0000, 0.1617);
    $setuphold(posedge CLK, S12, 0.0000, 0.1637);
    $setuphold(posedge CLK, D12, 0.0000, 0.1617);
    $setuphold(posedge CLK, S13, 0.0000, 0.1637);
    $setuphold(posedge CLK, D13, 0.0000, 0.1617);
    $setuphold(posedge CLK, S14, 0.0000, 0.1637);
    $setuphold(posedge CLK, D14, 0.0000, 0.1617);
    $setuphold(posedge CLK, S15, 0.0000, 0.1637);
    $setuphold(posedge CLK, D15, 0.0000, 0.1617);
  endspecify
endmodule

// cidra_dmux32: Footless domino 32:1 read mux (reference); Z = 0 while CLK is low
module cidra_dmux32 (Z, CLK, D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, D8, S8, S9, D9, D10, S10, S11, D11, D12, S12, S13, D13, D14, S14, S15, D15, D16, S16, S17, D17, D18, S18, S19, D19, D20, S20, S21, D21, D22, S22, S23, D23, D24, S24, S25, D25, D26, S26, S27, D27, D28, S28, S29, D29, D30, S30, S31, D31);
  output Z;
  input CLK;
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input D8;
  input S8;
  input S9;
  input D9;
  input D10;
  input S10;
  input S11;
  input D11;
  input D12;
  input S12;
  input S13;
  input D13;
  input D14;
  input S14;
  input S15;
  input D15;
  input D16;
  input S16;
  input S17;
  input D17;
  input D18;
  input S18;
  input S19;
  input D19;
  input D20;
  input S20;
  input S21;
  input D21;
  input D22;
  input S22;
  input S23;
  input D23;
  input D24;
  input S24;
  input S25;
  input D25;
  input D26;
  input S26;
  input S27;
  input D27;
  input D28;
  input S28;
  input S29;
  input D29;
  input D30;
  input S30;
  input S31;
  input D31;
  wire [31:0] D = {D31, D30, D29, D28, D27, D26, D25, D24, D23, D22, D21, D20, D19, D18, D17, D16, D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  wire [31:0] S = {S31, S30, S29, S28, S27, S26, S25, S24, S23, S22, S21, S20, S19, S18, S17, S16, S15, S14, S13, S12, S11, S10, S9, S8, S7, S6, S5, S4, S3, S2, S1, S0};
  assign Z = CLK & |(S & D);
  specify
    (CLK => Z) = (0.3498, 0.3766);
    $width(posedge CLK, 0.3053);
    $width(negedge CLK, 0.1872);
    $setuphold(posedge CLK, S0, 0.0000, 0.2711);
    $setuphold(posedge CLK, D0, 0.0000, 0.2653);
    $setuphold(posedge CLK, S1, 0.0000, 0.2711);
    $setuphold(posedge CLK, D1, 0.0000, 0.2653);
    $setuphold(posedge CLK, S2, 0.0000, 0.2711);
    $setuphold(posedge CLK, D2, 0.0000, 0.2653);
    $setuphold(posedge CLK, S3, 0.0000, 0.2711);
    $setuphold(posedge CLK, D3, 0.0000, 0.2653);
    $setuphold(posedge CLK, S4, 0.0000, 0.2711);
    $setuphold(posedge CLK, D4, 0.0000, 0.2653);
    $setuphold(posedge CLK, S5, 0.0000, 0.2711);
    $setuphold(posedge CLK, D5, 0.0000, 0.2653);
    $setuphold(posedge CLK, S6, 0.0000, 0.2711);
    $setuphold(posedge CLK, D6, 0.0000, 0.2653);
    $setuphold(posedge CLK, S7, 0.0000, 0.2711);
    $setuphold(posedge CLK, D7, 0.0000, 0.2653);
    $setuphold(posedge CLK, S8, 0.0000, 0.2711);
    $setuphold(posedge CLK, D8, 0.0000, 0.2653);
    $setuphold(posedge CLK, S9, 0.0000, 0.2711);
    $setuphold(posedge CLK, D9, 0.0000, 0.2653);
    $setuphold(posedge CLK, S10, 0.0000, 0.2711);
    $setuphold(posedge CLK, D10, 0.0000, 0.2653);
    $setuphold(posedge CLK, S11, 0.0000, 0.2711);
    $setuphold(posedge CLK, D11, 0.0000, 0.2653);
    $setuphold(posedge CLK, S12, 0.0000, 0.2711);
    $setuphold(posedge CLK, D12, 0.0000, 0.2653);
    $setuphold(posedge CLK, S13, 0.0000, 0.2711);
    $setuphold(posedge CLK, D13, 0.0000, 0.2653);
    $setuphold(posedge CLK, S14, 0.0000, 0.2711);
    $setuphold(posedge CLK, D14, 0.0000, 0.2653);
    $setuphold(posedge CLK, S15, 0.0000, 0.2711);
    $setuphold(posedge CLK, D15, 0.0000, 0.2653);
    $setuphold(posedge CLK, S16, 0.0000, 0.2711);
    $setuphold(posedge CLK, D16, 0.0000, 0.2653);
    $setuphold(posedge CLK, S17, 0.0000, 0.2711);
    $setuphold(posedge CLK, D17, 0.0000, 0.2653);
    $setuphold(posedge CLK, S18, 0.0000, 0.2711);
    $setuphold(posedge CLK, D18, 0.0000, 0.2653);
    $setuphold(posedge CLK, S19, 0.0000, 0.2711);
    $setuphold(posedge CLK, D19, 0.0000, 0.2653);
    $setuphold(posedge CLK, S20, 0.0000, 0.2711);
    $setuphold(posedge CLK, D20, 0.0000, 0.2653);
    $setuphold(posedge CLK, S21, 0.0000, 0.2711);
    $setuphold(posedge CLK, D21, 0.0000, 0.2653);
    $setuphold(posedge CLK, S22, 0.0000, 0.2711);
    $setuphold(posedge CLK, D22, 0.0000, 0.2653);
    $setuphold(posedge CLK, S23, 0.0000, 0.2711);
    $setuphold(posedge CLK, D23, 0.0000, 0.2653);
    $setuphold(posedge CLK, S24, 0.0000, 0.2711);
    $setuphold(posedge CLK, D24, 0.0000, 0.2653);
    $setuphold(posedge CLK, S25, 0.0000, 0.2711);
    $setuphold(posedge CLK, D25, 0.0000, 0.2653);
    $setuphold(posedge CLK, S26, 0.0000, 0.2711);
    $setuphold(posedge CLK, D26, 0.0000, 0.2653);
    $setuphold(posedge CLK, S27, 0.0000, 0.2711);
    $setuphold(posedge CLK, D27, 0.0000, 0.2653);
    $setuphold(posedge CLK, S28, 0.0000, 0.2711);
    $setuphold(posedge CLK, D28, 0.0000, 0.2653);
    $setuphold(posedge CLK, S29, 0.0000, 0.2711);
    $setuphold(posedge CLK, D29, 0.0000, 0.2653);
    $setuphold(posedge CLK, S30, 0.0000, 0.2711);
    $setuphold(posedge CLK, D30, 0.0000, 0.2653);
    $setuphold(posedge CLK, S31, 0.0000, 0.2711);
    $setuphold(posedge CLK, D31, 0.0000, 0.2653);
  endspecify
endmodule

// cidra_cpg: Conditional pulse generator of the SSPD muxes: PUb pulses after CLK falls only if DYN1 was low
module cidra_cpg (DYN1, CLK, CLKd, PUb, CLKi);
  input DYN1;
  input CLK;
  output CLKd;
  output PUb;
  output CLKi;
  parameter TIMER = 0.394;
  wire L, TMR;
  assign L = CLK ? DYN1 : L;
  assign CLKd = ~CLK;
  assign CLKi = ~CLK & ~L;
  assign #(0, TIMER) TMR = ~CLKi;
  assign PUb = ~(CLKi & (TMR | DYN1));
  specify
    (CLK => CLKd) = (0.1193, 0.1261);
    (CLK => CLKi) = (0.2437, 0.2231);
    (CLK => PUb) = (0.3217, 0.2307);
  endspecify
endmodule

// cidra_sspd_mux8_x1: SSPD 8:1 read mux, drive x1; Z held between clock edges
module cidra_sspd_mux8_x1 (D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, CLK, Z);
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input CLK;
  output Z;
  wire [7:0] D = {D7, D6, D5, D4, D3, D2, D1, D0};
  wire [7:0] S = {S7, S6, S5, S4, S3, S2, S1, S0};
  reg Z_q;
  always @(posedge CLK) Z_q <= |(S & D);
  assign Z = Z_q;
  specify
    (CLK => Z) = (0.4640, 0.5173);
    $width(posedge CLK, 0.4513);
    $width(negedge CLK, 0.0310);
    $setuphold(posedge CLK, S0, 0.0000, 0.3246);
    $setuphold(posedge CLK, D0, 0.0000, 0.3201);
    $setuphold(posedge CLK, S1, 0.0000, 0.3246);
    $setuphold(posedge CLK, D1, 0.0000, 0.3201);
    $setuphold(posedge CLK, S2, 0.0000, 0.3246);
    $setuphold(posedge CLK, D2, 0.0000, 0.3201);
    $setuphold(posedge CLK, S3, 0.0000, 0.3246);
    $setuphold(posedge CLK, D3, 0.0000, 0.3201);
    $setuphold(posedge CLK, S4, 0.0000, 0.3246);
    $setuphold(posedge CLK, D4, 0.0000, 0.3201);
    $setuphold(posedge CLK, S5, 0.0000, 0.3246);
    $setuphold(posedge CLK, D5, 0.0000, 0.3201);
    $setuphold(posedge CLK, S6, 0.0000, 0.3246);
    $setuphold(posedge CLK, D6, 0.0000, 0.3201);
    $setuphold(posedge CLK, S7, 0.0000, 0.3246);
    $setuphold(posedge CLK, D7, 0.0000, 0.3201);
  endspecify
endmodule

// cidra_sspd_mux8_x2: SSPD 8:1 read mux, drive x2; Z held between clock edges
module cidra_sspd_mux8_x2 (D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, CLK, Z);
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input CLK;
  output Z;
  wire [7:0] D = {D7, D6, D5, D4, D3, D2, D1, D0};
  wire [7:0] S = {S7, S6, S5, S4, S3, S2, S1, S0};
  reg Z_q;
  always @(posedge CLK) Z_q <= |(S & D);
  assign Z = Z_q;
  specify
    (CLK => Z) = (0.4534, 0.5091);
    $width(posedge CLK, 0.4584);
    $width(negedge CLK, 0.0310);
    $setuphold(posedge CLK, S0, 0.0000, 0.3380);
    $setuphold(posedge CLK, D0, 0.0000, 0.3306);
    $setuphold(posedge CLK, S1, 0.0000, 0.3380);
    $setuphold(posedge CLK, D1, 0.0000, 0.3306);
    $setuphold(posedge CLK, S2, 0.0000, 0.3380);
    $setuphold(posedge CLK, D2, 0.0000, 0.3306);
    $setuphold(posedge CLK, S3, 0.0000, 0.3380);
    $setuphold(posedge CLK, D3, 0.0000, 0.3306);
    $setuphold(posedge CLK, S4, 0.0000, 0.3380);
    $setuphold(posedge CLK, D4, 0.0000, 0.3306);
    $setuphold(posedge CLK, S5, 0.0000, 0.3380);
    $setuphold(posedge CLK, D5, 0.0000, 0.3306);
    $setuphold(posedge CLK, S6, 0.0000, 0.3380);
    $setuphold(posedge CLK, D6, 0.0000, 0.3306);
    $setuphold(posedge CLK, S7, 0.0000, 0.3380);
    $setuphold(posedge CLK, D7, 0.0000, 0.3306);
  endspecify
endmodule

// cidra_sspd_mux16_x1: SSPD 16:1 read mux, drive x1; Z held between clock edges
module cidra_sspd_mux16_x1 (D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, D8, S8, S9, D9, D10, S10, S11, D11, D12, S12, S13, D13, D14, S14, S15, D15, CLK, Z);
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input D8;
  input S8;
  input S9;
  input D9;
  input D10;
  input S10;
  input S11;
  input D11;
  input D12;
  input S12;
  input S13;
  input D13;
  input D14;
  input S14;
  input S15;
  input D15;
  input CLK;
  output Z;
  wire [15:0] D = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  wire [15:0] S = {S15, S14, S13, S12, S11, S10, S9, S8, S7, S6, S5, S4, S3, S2, S1, S0};
  reg Z_q;
  wire Z_d = |(S & D);
  always @(negedge CLK) Z_q <= Z_d;
  // open one way while CLK is low: a rise sets 1, a fall leaves it unknown
  always @(Z_d) if (CLK === 1'b0) Z_q <= (Z_d === 1'b1) ? 1'b1 : 1'bx;
  assign Z = Z_q;
  specify
    (CLK => Z) = (0.3589, 0.4315);
    $width(posedge CLK, 0.2426);
    $width(negedge CLK, 0.1913);
    $setuphold(negedge CLK, S0, 0.0603, 0.2718);
    $setuphold(negedge CLK, D0, 0.0670, 0.2646);
    $setuphold(negedge CLK, S1, 0.0603, 0.2718);
    $setuphold(negedge CLK, D1, 0.0670, 0.2646);
    $setuphold(negedge CLK, S2, 0.0603, 0.2718);
    $setuphold(negedge CLK, D2, 0.0670, 0.2646);
    $setuphold(negedge CLK, S3, 0.0603, 0.2718);
    $setuphold(negedge CLK, D3, 0.0670, 0.2646);
    $setuphold(negedge CLK, S4, 0.0603, 0.2718);
    $setuphold(negedge CLK, D4, 0.0670, 0.2646);
    $setuphold(negedge CLK, S5, 0.0603, 0.2718);
    $setuphold(negedge CLK, D5, 0.0670, 0.2646);
    $setuphold(negedge CLK, S6, 0.0603, 0.2718);
    $setuphold(negedge CLK, D6, 0.0670, 0.2646);
    $setuphold(negedge CLK, S7, 0.0603, 0.2718);
    $setuphold(negedge CLK, D7, 0.0670, 0.2646);
    $setuphold(negedge CLK, S8, 0.0603, 0.2718);
    $setuphold(negedge CLK, D8, 0.0670, 0.2646);
    $setuphold(negedge CLK, S9, 0.0603, 0.2718);
    $setuphold(negedge CLK, D9, 0.0670, 0.2646);
    $setuphold(negedge CLK, S10, 0.0603, 0.2718);
    $setuphold(negedge CLK, D10, 0.0670, 0.2646);
    $setuphold(negedge CLK, S11, 0.0603, 0.2718);
    $setuphold(negedge CLK, D11, 0.0670, 0.2646);
    $setuphold(negedge CLK, S12, 0.0603, 0.2718);
    $setuphold(negedge CLK, D12, 0.0670, 0.2646);
    $setuphold(negedge CLK, S13, 0.0603, 0.2718);
    $setuphold(negedge CLK, D13, 0.0670, 0.2646);
    $setuphold(negedge CLK, S14, 0.0603, 0.2718);
    $setuphold(negedge CLK, D14, 0.0670, 0.2646);
    $setuphold(negedge CLK, S15, 0.0603, 0.2718);
    $setuphold(negedge CLK, D15, 0.0670, 0.2646);
  endspecify
endmodule

// cidra_sspd_mux16_x2: SSPD 16:1 read mux, drive x2; Z held between clock edges
module cidra_sspd_mux16_x2 (D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, D8, S8, S9, D9, D10, S10, S11, D11, D12, S12, S13, D13, D14, S14, S15, D15, CLK, Z);
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input D8;
  input S8;
  input S9;
  input D9;
  input D10;
  input S10;
  input S11;
  input D11;
  input D12;
  input S12;
  input S13;
  input D13;
  input D14;
  input S14;
  input S15;
  input D15;
  input CLK;
  output Z;
  wire [15:0] D = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  wire [15:0] S = {S15, S14, S13, S12, S11, S10, S9, S8, S7, S6, S5, S4, S3, S2, S1, S0};
  reg Z_q;
  wire Z_d = |(S & D);
  always @(negedge CLK) Z_q <= Z_d;
  // open one way while CLK is low: a rise sets 1, a fall leaves it unknown
  always @(Z_d) if (CLK === 1'b0) Z_q <= (Z_d === 1'b1) ? 1'b1 : 1'bx;
  assign Z = Z_q;
  specify
    (CLK => Z) = (0.3274, 0.4087);
    $width(posedge CLK, 0.2546);
    $width(negedge CLK, 0.1948);
    $setuphold(negedge CLK, S0, 0.0244, 0.2718);
    $setuphold(negedge CLK, D0, 0.0716, 0.2646);
    $setuphold(negedge CLK, S1, 0.0244, 0.2718);
    $setuphold(negedge CLK, D1, 0.0716, 0.2646);
    $setuphold(negedge CLK, S2, 0.0244, 0.2718);
    $setuphold(negedge CLK, D2, 0.0716, 0.2646);
    $setuphold(negedge CLK, S3, 0.0244, 0.2718);
    $setuphold(negedge CLK, D3, 0.0716, 0.2646);
    $setuphold(negedge CLK, S4, 0.0244, 0.2718);
    $setuphold(negedge CLK, D4, 0.0716, 0.2646);
    $setuphold(negedge CLK, S5, 0.0244, 0.2718);
    $setuphold(negedge CLK, D5, 0.0716, 0.2646);
    $setuphold(negedge CLK, S6, 0.0244, 0.2718);
    $setuphold(negedge CLK, D6, 0.0716, 0.2646);
    $setuphold(negedge CLK, S7, 0.0244, 0.2718);
    $setuphold(negedge CLK, D7, 0.0716, 0.2646);
    $setuphold(negedge CLK, S8, 0.0244, 0.2718);
    $setuphold(negedge CLK, D8, 0.0716, 0.2646);
    $setuphold(negedge CLK, S9, 0.0244, 0.2718);
    $setuphold(negedge CLK, D9, 0.0716, 0.2646);
    $setuphold(negedge CLK, S10, 0.0244, 0.2718);
    $setuphold(negedge CLK, D10, 0.0716, 0.2646);
    $setuphold(negedge CLK, S11, 0.0244, 0.2718);
    $setuphold(negedge CLK, D11, 0.0716, 0.2646);
    $setuphold(negedge CLK, S12, 0.0244, 0.2718);
    $setuphold(negedge CLK, D12, 0.0716, 0.2646);
    $setuphold(negedge CLK, S13, 0.0244, 0.2718);
    $setuphold(negedge CLK, D13, 0.0716, 0.2646);
    $setuphold(negedge CLK, S14, 0.0244, 0.2718);
    $setuphold(negedge CLK, D14, 0.0716, 0.2646);
    $setuphold(negedge CLK, S15, 0.0244, 0.2718);
    $setuphold(negedge CLK, D15, 0.0716, 0.2646);
  endspecify
endmodule

// cidra_sspd_mux32_x1: SSPD 32:1 read mux, drive x1; Z held between clock edges; split bitline: two 16-leg halves merged at DYN1
module cidra_sspd_mux32_x1 (D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, D8, S8, S9, D9, D10, S10, S11, D11, D12, S12, S13, D13, D14, S14, S15, D15, D16, S16, S17, D17, D18, S18, S19, D19, D20, S20, S21, D21, D22, S22, S23, D23, D24, S24, S25, D25, D26, S26, S27, D27, D28, S28, S29, D29, D30, S30, S31, D31, CLK, Z);
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input D8;
  input S8;
  input S9;
  input D9;
  input D10;
  input S10;
  input S11;
  input D11;
  input D12;
  input S12;
  input S13;
  input D13;
  input D14;
  input S14;
  input S15;
  input D15;
  input D16;
  input S16;
  input S17;
  input D17;
  input D18;
  input S18;
  input S19;
  input D19;
  input D20;
  input S20;
  input S21;
  input D21;
  input D22;
  input S22;
  input S23;
  input D23;
  input D24;
  input S24;
  input S25;
  input D25;
  input D26;
  input S26;
  input S27;
  input D27;
  input D28;
  input S28;
  input S29;
  input D29;
  input D30;
  input S30;
  input S31;
  input D31;
  input CLK;
  output Z;
  wire [31:0] D = {D31, D30, D29, D28, D27, D26, D25, D24, D23, D22, D21, D20, D19, D18, D17, D16, D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  wire [31:0] S = {S31, S30, S29, S28, S27, S26, S25, S24, S23, S22, S21, S20, S19, S18, S17, S16, S15, S14, S13, S12, S11, S10, S9, S8, S7, S6, S5, S4, S3, S2, S1, S0};
  reg Z_q;
  always @(posedge CLK) Z_q <= |(S & D);
  assign Z = Z_q;
  specify
    (CLK => Z) = (0.5447, 0.6476);
    $width(posedge CLK, 0.6009);
    $width(negedge CLK, 0.0310);
    $setuphold(posedge CLK, S0, 0.0000, 0.4042);
    $setuphold(posedge CLK, D0, 0.0000, 0.3964);
    $setuphold(posedge CLK, S1, 0.0000, 0.4042);
    $setuphold(posedge CLK, D1, 0.0000, 0.3964);
    $setuphold(posedge CLK, S2, 0.0000, 0.4042);
    $setuphold(posedge CLK, D2, 0.0000, 0.3964);
    $setuphold(posedge CLK, S3, 0.0000, 0.4042);
    $setuphold(posedge CLK, D3, 0.0000, 0.3964);
    $setuphold(posedge CLK, S4, 0.0000, 0.4042);
    $setuphold(posedge CLK, D4, 0.0000, 0.3964);
    $setuphold(posedge CLK, S5, 0.0000, 0.4042);
    $setuphold(posedge CLK, D5, 0.0000, 0.3964);
    $setuphold(posedge CLK, S6, 0.0000, 0.4042);
    $setuphold(posedge CLK, D6, 0.0000, 0.3964);
    $setuphold(posedge CLK, S7, 0.0000, 0.4042);
    $setuphold(posedge CLK, D7, 0.0000, 0.3964);
    $setuphold(posedge CLK, S8, 0.0000, 0.4042);
    $setuphold(posedge CLK, D8, 0.0000, 0.3964);
    $setuphold(posedge CLK, S9, 0.0000, 0.4042);
    $setuphold(posedge CLK, D9, 0.0000, 0.3964);
    $setuphold(posedge CLK, S10, 0.0000, 0.4042);
    $setuphold(posedge CLK, D10, 0.0000, 0.3964);
    $setuphold(posedge CLK, S11, 0.0000, 0.4042);
    $setuphold(posedge CLK, D11, 0.0000, 0.3964);
    $setuphold(posedge CLK, S12, 0.0000, 0.4042);
    $setuphold(posedge CLK, D12, 0.0000, 0.3964);
    $setuphold(posedge CLK, S13, 0.0000, 0.4042);
    $setuphold(posedge CLK, D13, 0.0000, 0.3964);
    $setuphold(posedge CLK, S14, 0.0000, 0.4042);
    $setuphold(posedge CLK, D14, 0.0000, 0.3964);
    $setuphold(posedge CLK, S15, 0.0000, 0.4042);
    $setuphold(posedge CLK, D15, 0.0000, 0.3964);
    $setuphold(posedge CLK, S16, 0.0000, 0.4042);
    $setuphold(posedge CLK, D16, 0.0000, 0.3964);
    $setuphold(posedge CLK, S17, 0.0000, 0.4042);
    $setuphold(posedge CLK, D17, 0.0000, 0.3964);
    $setuphold(posedge CLK, S18, 0.0000, 0.4042);
    $setuphold(posedge CLK, D18, 0.0000, 0.3964);
    $setuphold(posedge CLK, S19, 0.0000, 0.4042);
    $setuphold(posedge CLK, D19, 0.0000, 0.3964);
    $setuphold(posedge CLK, S20, 0.0000, 0.4042);
    $setuphold(posedge CLK, D20, 0.0000, 0.3964);
    $setuphold(posedge CLK, S21, 0.0000, 0.4042);
    $setuphold(posedge CLK, D21, 0.0000, 0.3964);
    $setuphold(posedge CLK, S22, 0.0000, 0.4042);
    $setuphold(posedge CLK, D22, 0.0000, 0.3964);
    $setuphold(posedge CLK, S23, 0.0000, 0.4042);
    $setuphold(posedge CLK, D23, 0.0000, 0.3964);
    $setuphold(posedge CLK, S24, 0.0000, 0.4042);
    $setuphold(posedge CLK, D24, 0.0000, 0.3964);
    $setuphold(posedge CLK, S25, 0.0000, 0.4042);
    $setuphold(posedge CLK, D25, 0.0000, 0.3964);
    $setuphold(posedge CLK, S26, 0.0000, 0.4042);
    $setuphold(posedge CLK, D26, 0.0000, 0.3964);
    $setuphold(posedge CLK, S27, 0.0000, 0.4042);
    $setuphold(posedge CLK, D27, 0.0000, 0.3964);
    $setuphold(posedge CLK, S28, 0.0000, 0.4042);
    $setuphold(posedge CLK, D28, 0.0000, 0.3964);
    $setuphold(posedge CLK, S29, 0.0000, 0.4042);
    $setuphold(posedge CLK, D29, 0.0000, 0.3964);
    $setuphold(posedge CLK, S30, 0.0000, 0.4042);
    $setuphold(posedge CLK, D30, 0.0000, 0.3964);
    $setuphold(posedge CLK, S31, 0.0000, 0.4042);
    $setuphold(posedge CLK, D31, 0.0000, 0.3964);
  endspecify
endmodule

// cidra_sspd_mux32_x2: SSPD 32:1 read mux, drive x2; Z held between clock edges; split bitline: two 16-leg halves merged at DYN1
module cidra_sspd_mux32_x2 (D0, S0, S1, D1, D2, S2, S3, D3, D4, S4, S5, D5, D6, S6, S7, D7, D8, S8, S9, D9, D10, S10, S11, D11, D12, S12, S13, D13, D14, S14, S15, D15, D16, S16, S17, D17, D18, S18, S19, D19, D20, S20, S21, D21, D22, S22, S23, D23, D24, S24, S25, D25, D26, S26, S27, D27, D28, S28, S29, D29, D30, S30, S31, D31, CLK, Z);
  input D0;
  input S0;
  input S1;
  input D1;
  input D2;
  input S2;
  input S3;
  input D3;
  input D4;
  input S4;
  input S5;
  input D5;
  input D6;
  input S6;
  input S7;
  input D7;
  input D8;
  input S8;
  input S9;
  input D9;
  input D10;
  input S10;
  input S11;
  input D11;
  input D12;
  input S12;
  input S13;
  input D13;
  input D14;
  input S14;
  input S15;
  input D15;
  input D16;
  input S16;
  input S17;
  input D17;
  input D18;
  input S18;
  input S19;
  input D19;
  input D20;
  input S20;
  input S21;
  input D21;
  input D22;
  input S22;
  input S23;
  input D23;
  input D24;
  input S24;
  input S25;
  input D25;
  input D26;
  input S26;
  input S27;
  input D27;
  input D28;
  input S28;
  input S29;
  input D29;
  input D30;
  input S30;
  input S31;
  input D31;
  input CLK;
  output Z;
  wire [31:0] D = {D31, D30, D29, D28, D27, D26, D25, D24, D23, D22, D21, D20, D19, D18, D17, D16, D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
  wire [31:0] S = {S31, S30, S29, S28, S27, S26, S25, S24, S23, S22, S21, S20, S19, S18, S17, S16, S15, S14, S13, S12, S11, S10, S9, S8, S7, S6, S5, S4, S3, S2, S1, S0};
  reg Z_q;
  always @(posedge CLK) Z_q <= |(S & D);
  assign Z = Z_q;
  specify
    (CLK => Z) = (0.4974, 0.6320);
    $width(posedge CLK, 0.5973);
    $width(negedge CLK, 0.0310);
    $setuphold(posedge CLK, S0, 0.0000, 0.3722);
    $setuphold(posedge CLK, D0, 0.0000, 0.3653);
    $setuphold(posedge CLK, S1, 0.0000, 0.3722);
    $setuphold(posedge CLK, D1, 0.0000, 0.3653);
    $setuphold(posedge CLK, S2, 0.0000, 0.3722);
    $setuphold(posedge CLK, D2, 0.0000, 0.3653);
    $setuphold(posedge CLK, S3, 0.0000, 0.3722);
    $setuphold(posedge CLK, D3, 0.0000, 0.3653);
    $setuphold(posedge CLK, S4, 0.0000, 0.3722);
    $setuphold(posedge CLK, D4, 0.0000, 0.3653);
    $setuphold(posedge CLK, S5, 0.0000, 0.3722);
    $setuphold(posedge CLK, D5, 0.0000, 0.3653);
    $setuphold(posedge CLK, S6, 0.0000, 0.3722);
    $setuphold(posedge CLK, D6, 0.0000, 0.3653);
    $setuphold(posedge CLK, S7, 0.0000, 0.3722);
    $setuphold(posedge CLK, D7, 0.0000, 0.3653);
    $setuphold(posedge CLK, S8, 0.0000, 0.3722);
    $setuphold(posedge CLK, D8, 0.0000, 0.3653);
    $setuphold(posedge CLK, S9, 0.0000, 0.3722);
    $setuphold(posedge CLK, D9, 0.0000, 0.3653);
    $setuphold(posedge CLK, S10, 0.0000, 0.3722);
    $setuphold(posedge CLK, D10, 0.0000, 0.3653);
    $setuphold(posedge CLK, S11, 0.0000, 0.3722);
    $setuphold(posedge CLK, D11, 0.0000, 0.3653);
    $setuphold(posedge CLK, S12, 0.0000, 0.3722);
    $setuphold(posedge CLK, D12, 0.0000, 0.3653);
    $setuphold(posedge CLK, S13, 0.0000, 0.3722);
    $setuphold(posedge CLK, D13, 0.0000, 0.3653);
    $setuphold(posedge CLK, S14, 0.0000, 0.3722);
    $setuphold(posedge CLK, D14, 0.0000, 0.3653);
    $setuphold(posedge CLK, S15, 0.0000, 0.3722);
    $setuphold(posedge CLK, D15, 0.0000, 0.3653);
    $setuphold(posedge CLK, S16, 0.0000, 0.3722);
    $setuphold(posedge CLK, D16, 0.0000, 0.3653);
    $setuphold(posedge CLK, S17, 0.0000, 0.3722);
    $setuphold(posedge CLK, D17, 0.0000, 0.3653);
    $setuphold(posedge CLK, S18, 0.0000, 0.3722);
    $setuphold(posedge CLK, D18, 0.0000, 0.3653);
    $setuphold(posedge CLK, S19, 0.0000, 0.3722);
    $setuphold(posedge CLK, D19, 0.0000, 0.3653);
    $setuphold(posedge CLK, S20, 0.0000, 0.3722);
    $setuphold(posedge CLK, D20, 0.0000, 0.3653);
    $setuphold(posedge CLK, S21, 0.0000, 0.3722);
    $setuphold(posedge CLK, D21, 0.0000, 0.3653);
    $setuphold(posedge CLK, S22, 0.0000, 0.3722);
    $setuphold(posedge CLK, D22, 0.0000, 0.3653);
    $setuphold(posedge CLK, S23, 0.0000, 0.3722);
    $setuphold(posedge CLK, D23, 0.0000, 0.3653);
    $setuphold(posedge CLK, S24, 0.0000, 0.3722);
    $setuphold(posedge CLK, D24, 0.0000, 0.3653);
    $setuphold(posedge CLK, S25, 0.0000, 0.3722);
    $setuphold(posedge CLK, D25, 0.0000, 0.3653);
    $setuphold(posedge CLK, S26, 0.0000, 0.3722);
    $setuphold(posedge CLK, D26, 0.0000, 0.3653);
    $setuphold(posedge CLK, S27, 0.0000, 0.3722);
    $setuphold(posedge CLK, D27, 0.0000, 0.3653);
    $setuphold(posedge CLK, S28, 0.0000, 0.3722);
    $setuphold(posedge CLK, D28, 0.0000, 0.3653);
    $setuphold(posedge CLK, S29, 0.0000, 0.3722);
    $setuphold(posedge CLK, D29, 0.0000, 0.3653);
    $setuphold(posedge CLK, S30, 0.0000, 0.3722);
    $setuphold(posedge CLK, D30, 0.0000, 0.3653);
    $setuphold(posedge CLK, S31, 0.0000, 0.3722);
    $setuphold(posedge CLK, D31, 0.0000, 0.3653);
  endspecify
endmodule
