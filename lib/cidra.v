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
