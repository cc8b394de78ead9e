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

// cidra_dmux8: Footless domino 8:1 read mux (reference)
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
  specify
  endspecify
endmodule

// cidra_dmux16: Footless domino 16:1 read mux (reference)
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
  specify
  endspecify
endmodule
