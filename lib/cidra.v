`timescale 1ns/1ps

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
    (CLK => Z) = (0, 0);
    (D0 => Z) = (0, 0);
    (S0 => Z) = (0, 0);
    (S1 => Z) = (0, 0);
    (D1 => Z) = (0, 0);
    (D2 => Z) = (0, 0);
    (S2 => Z) = (0, 0);
    (S3 => Z) = (0, 0);
    (D3 => Z) = (0, 0);
    (D4 => Z) = (0, 0);
    (S4 => Z) = (0, 0);
    (S5 => Z) = (0, 0);
    (D5 => Z) = (0, 0);
    (D6 => Z) = (0, 0);
    (S6 => Z) = (0, 0);
    (S7 => Z) = (0, 0);
    (D7 => Z) = (0, 0);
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
    (CLK => Z) = (0, 0);
    (D0 => Z) = (0, 0);
    (S0 => Z) = (0, 0);
    (S1 => Z) = (0, 0);
    (D1 => Z) = (0, 0);
    (D2 => Z) = (0, 0);
    (S2 => Z) = (0, 0);
    (S3 => Z) = (0, 0);
    (D3 => Z) = (0, 0);
    (D4 => Z) = (0, 0);
    (S4 => Z) = (0, 0);
    (S5 => Z) = (0, 0);
    (D5 => Z) = (0, 0);
    (D6 => Z) = (0, 0);
    (S6 => Z) = (0, 0);
    (S7 => Z) = (0, 0);
    (D7 => Z) = (0, 0);
    (D8 => Z) = (0, 0);
    (S8 => Z) = (0, 0);
    (S9 => Z) = (0, 0);
    (D9 => Z) = (0, 0);
    (D10 => Z) = (0, 0);
    (S10 => Z) = (0, 0);
    (S11 => Z) = (0, 0);
    (D11 => Z) = (0, 0);
    (D12 => Z) = (0, 0);
    (S12 => Z) = (0, 0);
    (S13 => Z) = (0, 0);
    (D13 => Z) = (0, 0);
    (D14 => Z) = (0, 0);
    (S14 => Z) = (0, 0);
    (S15 => Z) = (0, 0);
    (D15 => Z) = (0, 0);
  endspecify
endmodule

// cidra_cpg: Conditional pulse generator of the SSPD muxes: PUb pulses only if DYN1 was low
module cidra_cpg (CLK, DYN1, CLKd, CLKi, PUb);
  input CLK;
  input DYN1;
  output CLKd;
  output CLKi;
  output PUb;
  specify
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
    (posedge CLK => (Z +: 1'b0)) = (0, 0);
    $setuphold(posedge CLK, D0, 0, 0);
    $setuphold(posedge CLK, S0, 0, 0);
    $setuphold(posedge CLK, S1, 0, 0);
    $setuphold(posedge CLK, D1, 0, 0);
    $setuphold(posedge CLK, D2, 0, 0);
    $setuphold(posedge CLK, S2, 0, 0);
    $setuphold(posedge CLK, S3, 0, 0);
    $setuphold(posedge CLK, D3, 0, 0);
    $setuphold(posedge CLK, D4, 0, 0);
    $setuphold(posedge CLK, S4, 0, 0);
    $setuphold(posedge CLK, S5, 0, 0);
    $setuphold(posedge CLK, D5, 0, 0);
    $setuphold(posedge CLK, D6, 0, 0);
    $setuphold(posedge CLK, S6, 0, 0);
    $setuphold(posedge CLK, S7, 0, 0);
    $setuphold(posedge CLK, D7, 0, 0);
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
    (posedge CLK => (Z +: 1'b0)) = (0, 0);
    $setuphold(posedge CLK, D0, 0, 0);
    $setuphold(posedge CLK, S0, 0, 0);
    $setuphold(posedge CLK, S1, 0, 0);
    $setuphold(posedge CLK, D1, 0, 0);
    $setuphold(posedge CLK, D2, 0, 0);
    $setuphold(posedge CLK, S2, 0, 0);
    $setuphold(posedge CLK, S3, 0, 0);
    $setuphold(posedge CLK, D3, 0, 0);
    $setuphold(posedge CLK, D4, 0, 0);
    $setuphold(posedge CLK, S4, 0, 0);
    $setuphold(posedge CLK, S5, 0, 0);
    $setuphold(posedge CLK, D5, 0, 0);
    $setuphold(posedge CLK, D6, 0, 0);
    $setuphold(posedge CLK, S6, 0, 0);
    $setuphold(posedge CLK, S7, 0, 0);
    $setuphold(posedge CLK, D7, 0, 0);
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
  always @(posedge CLK) Z_q <= |(S & D);
  assign Z = Z_q;
  specify
    (posedge CLK => (Z +: 1'b0)) = (0, 0);
    $setuphold(posedge CLK, D0, 0, 0);
    $setuphold(posedge CLK, S0, 0, 0);
    $setuphold(posedge CLK, S1, 0, 0);
    $setuphold(posedge CLK, D1, 0, 0);
    $setuphold(posedge CLK, D2, 0, 0);
    $setuphold(posedge CLK, S2, 0, 0);
    $setuphold(posedge CLK, S3, 0, 0);
    $setuphold(posedge CLK, D3, 0, 0);
    $setuphold(posedge CLK, D4, 0, 0);
    $setuphold(posedge CLK, S4, 0, 0);
    $setuphold(posedge CLK, S5, 0, 0);
    $setuphold(posedge CLK, D5, 0, 0);
    $setuphold(posedge CLK, D6, 0, 0);
    $setuphold(posedge CLK, S6, 0, 0);
    $setuphold(posedge CLK, S7, 0, 0);
    $setuphold(posedge CLK, D7, 0, 0);
    $setuphold(posedge CLK, D8, 0, 0);
    $setuphold(posedge CLK, S8, 0, 0);
    $setuphold(posedge CLK, S9, 0, 0);
    $setuphold(posedge CLK, D9, 0, 0);
    $setuphold(posedge CLK, D10, 0, 0);
    $setuphold(posedge CLK, S10, 0, 0);
    $setuphold(posedge CLK, S11, 0, 0);
    $setuphold(posedge CLK, D11, 0, 0);
    $setuphold(posedge CLK, D12, 0, 0);
    $setuphold(posedge CLK, S12, 0, 0);
    $setuphold(posedge CLK, S13, 0, 0);
    $setuphold(posedge CLK, D13, 0, 0);
    $setuphold(posedge CLK, D14, 0, 0);
    $setuphold(posedge CLK, S14, 0, 0);
    $setuphold(posedge CLK, S15, 0, 0);
    $setuphold(posedge CLK, D15, 0, 0);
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
  always @(posedge CLK) Z_q <= |(S & D);
  assign Z = Z_q;
  specify
    (posedge CLK => (Z +: 1'b0)) = (0, 0);
    $setuphold(posedge CLK, D0, 0, 0);
    $setuphold(posedge CLK, S0, 0, 0);
    $setuphold(posedge CLK, S1, 0, 0);
    $setuphold(posedge CLK, D1, 0, 0);
    $setuphold(posedge CLK, D2, 0, 0);
    $setuphold(posedge CLK, S2, 0, 0);
    $setuphold(posedge CLK, S3, 0, 0);
    $setuphold(posedge CLK, D3, 0, 0);
    $setuphold(posedge CLK, D4, 0, 0);
    $setuphold(posedge CLK, S4, 0, 0);
    $setuphold(posedge CLK, S5, 0, 0);
    $setuphold(posedge CLK, D5, 0, 0);
    $setuphold(posedge CLK, D6, 0, 0);
    $setuphold(posedge CLK, S6, 0, 0);
    $setuphold(posedge CLK, S7, 0, 0);
    $setuphold(posedge CLK, D7, 0, 0);
    $setuphold(posedge CLK, D8, 0, 0);
    $setuphold(posedge CLK, S8, 0, 0);
    $setuphold(posedge CLK, S9, 0, 0);
    $setuphold(posedge CLK, D9, 0, 0);
    $setuphold(posedge CLK, D10, 0, 0);
    $setuphold(posedge CLK, S10, 0, 0);
    $setuphold(posedge CLK, S11, 0, 0);
    $setuphold(posedge CLK, D11, 0, 0);
    $setuphold(posedge CLK, D12, 0, 0);
    $setuphold(posedge CLK, S12, 0, 0);
    $setuphold(posedge CLK, S13, 0, 0);
    $setuphold(posedge CLK, D13, 0, 0);
    $setuphold(posedge CLK, D14, 0, 0);
    $setuphold(posedge CLK, S14, 0, 0);
    $setuphold(posedge CLK, S15, 0, 0);
    $setuphold(posedge CLK, D15, 0, 0);
  endspecify
endmodule
