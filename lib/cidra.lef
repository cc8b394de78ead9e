VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cidra_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN cidra_tap 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.64 -0.13 0.8 1.49 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.64 2.29 0.8 3.91 ;
    END
  END VDD
END cidra_tap

MACRO cidra_tapfill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cidra_tapfill_2 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
END cidra_tapfill_2

MACRO cidra_tapfill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cidra_tapfill_4 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
END cidra_tapfill_4

MACRO cidra_decap_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cidra_decap_4 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.18 0 0.34 0.55 ;
        RECT 0.18 0.5 0.34 0.76 ;
        RECT 1.53 1.76 1.79 1.92 ;
        RECT 1.58 0 1.74 0.55 ;
        RECT 1.58 0 1.74 1.97 ;
        RECT 1.58 0.5 1.74 1.1 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.13 1.28 0.39 1.44 ;
        RECT 0.18 1.23 0.34 3.78 ;
        RECT 0.18 2.34 0.34 3.28 ;
        RECT 0.18 3.23 0.34 3.78 ;
        RECT 1.58 2.34 1.74 3.28 ;
        RECT 1.58 3.23 1.74 3.78 ;
    END
  END VDD
END cidra_decap_4

MACRO cidra_decap_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cidra_decap_8 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.18 0 0.34 0.55 ;
        RECT 0.18 0.5 0.34 0.76 ;
        RECT 1.84 0 2 0.55 ;
        RECT 1.84 0.5 2 1.1 ;
        RECT 3.45 1.76 3.71 1.92 ;
        RECT 3.5 0 3.66 0.55 ;
        RECT 3.5 0 3.66 1.97 ;
        RECT 3.5 0.5 3.66 1.1 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.13 1.28 0.39 1.44 ;
        RECT 0.18 1.23 0.34 3.78 ;
        RECT 0.18 2.34 0.34 3.28 ;
        RECT 0.18 3.23 0.34 3.78 ;
        RECT 1.84 2.34 2 3.28 ;
        RECT 1.84 3.23 2 3.78 ;
        RECT 3.5 2.34 3.66 3.28 ;
        RECT 3.5 3.23 3.66 3.78 ;
    END
  END VDD
END cidra_decap_8

MACRO cidra_decap_16
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN cidra_decap_16 0 0 ;
  SIZE 7.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 0.18 0 0.34 0.55 ;
        RECT 0.18 0.5 0.34 0.76 ;
        RECT 1.97 0 2.13 0.55 ;
        RECT 1.97 0.5 2.13 1.1 ;
        RECT 3.76 0 3.92 0.55 ;
        RECT 3.76 0.5 3.92 1.1 ;
        RECT 5.55 0 5.71 0.55 ;
        RECT 5.55 0.5 5.71 1.1 ;
        RECT 7.29 1.76 7.55 1.92 ;
        RECT 7.34 0 7.5 0.55 ;
        RECT 7.34 0 7.5 1.97 ;
        RECT 7.34 0.5 7.5 1.1 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
        RECT 0.13 1.28 0.39 1.44 ;
        RECT 0.18 1.23 0.34 3.78 ;
        RECT 0.18 2.34 0.34 3.28 ;
        RECT 0.18 3.23 0.34 3.78 ;
        RECT 1.97 2.34 2.13 3.28 ;
        RECT 1.97 3.23 2.13 3.78 ;
        RECT 3.76 2.34 3.92 3.28 ;
        RECT 3.76 3.23 3.92 3.78 ;
        RECT 5.55 2.34 5.71 3.28 ;
        RECT 5.55 3.23 5.71 3.78 ;
        RECT 7.34 2.34 7.5 3.28 ;
        RECT 7.34 3.23 7.5 3.78 ;
    END
  END VDD
END cidra_decap_16

MACRO cidra_tiehilo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cidra_tiehilo 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.69 0 0.85 0.55 ;
        RECT 0.69 0.5 0.85 1.1 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
        RECT 0.18 2.34 0.34 3.28 ;
        RECT 0.18 3.23 0.34 3.78 ;
    END
  END VDD
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.92 1.83 3.38 ;
        RECT 0.69 2.34 0.85 3.28 ;
        RECT 0.895 1.76 1.155 1.92 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 0.4 1.83 1.58 ;
        RECT 1.2 0.5 1.36 1.1 ;
    END
  END LO
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.5 0.34 1.1 ;
      RECT 0.18 0.5 0.34 1.74 ;
      RECT 0.18 1.58 0.645 1.74 ;
      RECT 0.385 1.58 0.645 1.74 ;
  END
END cidra_tiehilo

MACRO cidra_antenna
  CLASS CORE ANTENNACELL ;
  ORIGIN 0 0 ;
  FOREIGN cidra_antenna 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1712 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.4 1.35 3.38 ;
    END
  END A
END cidra_antenna

MACRO cidra_spare
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cidra_spare 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.25 0.4 0.51 0.56 ;
        RECT 0.3 0 0.46 0.4 ;
        RECT 0.69 0 0.85 0.87 ;
        RECT 0.69 0.82 0.85 1.42 ;
        RECT 1.03 0.4 1.29 0.56 ;
        RECT 1.08 0 1.24 0.4 ;
        RECT 1.51 0.4 1.77 0.56 ;
        RECT 1.56 0 1.72 0.4 ;
        RECT 1.95 0 2.11 0.87 ;
        RECT 1.95 0.82 2.11 1.42 ;
        RECT 3.5 0 3.66 0.87 ;
        RECT 3.5 0.82 3.66 1.42 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.69 2.34 0.85 3.28 ;
        RECT 0.69 3.23 0.85 3.78 ;
        RECT 2.43 1.76 2.69 1.92 ;
        RECT 2.48 1.92 2.64 2.34 ;
        RECT 2.48 2.34 2.64 3.28 ;
        RECT 2.48 3.23 2.64 3.78 ;
        RECT 3.45 1.76 3.71 1.92 ;
        RECT 3.5 1.92 3.66 2.34 ;
        RECT 3.5 2.34 3.66 3.28 ;
        RECT 3.5 3.23 3.66 3.78 ;
    END
  END VDD
  PIN Y_INV
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.82 0.34 1.42 ;
        RECT 0.18 0.82 0.34 3.28 ;
        RECT 0.18 2.34 0.34 3.28 ;
        RECT 0.26 1.6 1.14 1.76 ;
    END
  END Y_INV
  PIN Y_NOR
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.52 1.94 2.11 2.1 ;
        RECT 1.32 0.82 1.48 1.42 ;
        RECT 1.32 1.37 1.48 2.1 ;
        RECT 1.95 1.94 2.11 2.34 ;
        RECT 1.95 2.34 2.11 3.28 ;
    END
  END Y_NOR
  PIN Y_NAND
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.29 1.42 3.15 1.58 ;
        RECT 2.48 0.82 2.64 1.42 ;
        RECT 2.48 1.37 2.64 1.58 ;
        RECT 2.99 1.42 3.15 3.28 ;
        RECT 2.99 2.34 3.15 3.28 ;
    END
  END Y_NAND
END cidra_spare

MACRO cidra_dmux8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cidra_dmux8 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0.18 0 0.34 0.55 ;
        RECT 0.18 0.5 0.34 0.76 ;
        RECT 2.64 0 2.8 0.55 ;
        RECT 2.64 0.5 2.8 1.1 ;
        RECT 4.55 0 4.71 0.55 ;
        RECT 4.55 0.5 4.71 1.1 ;
        RECT 6.46 0 6.62 0.55 ;
        RECT 6.46 0.5 6.62 1.1 ;
        RECT 8.37 0 8.53 0.55 ;
        RECT 8.37 0.5 8.53 1.1 ;
        RECT 10.28 0 10.44 0.55 ;
        RECT 10.28 0.5 10.44 1.1 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 11.04 4 ;
        RECT 0.69 2.08 0.85 3.02 ;
        RECT 0.69 2.97 0.85 3.78 ;
        RECT 2.015 2.08 2.175 2.68 ;
        RECT 2.015 2.63 2.175 3.78 ;
    END
  END VDD
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.94 1.34 1.15 ;
        RECT 0.18 0.94 0.34 2.13 ;
        RECT 0.18 2.08 0.34 3.02 ;
        RECT 0.69 0.5 0.85 0.76 ;
        RECT 0.69 0.5 0.85 1.15 ;
        RECT 1.05 0.965 1.31 1.125 ;
    END
  END Z
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 0.44 2.28 0.65 ;
        RECT 1.71 0.465 1.97 0.625 ;
    END
  END CLK
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.55 2.04 3.8 2.25 ;
        RECT 2.895 2.065 3.155 2.225 ;
    END
  END D0
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.55 2.52 3.8 2.73 ;
        RECT 3.29 2.545 3.55 2.705 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.81 3 4.06 3.21 ;
        RECT 3.8 3.025 4.06 3.185 ;
    END
  END S1
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.98 2.04 5.23 2.25 ;
        RECT 4.195 2.065 4.455 2.225 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.98 2.52 5.23 2.73 ;
        RECT 4.805 2.545 5.065 2.705 ;
    END
  END D2
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.24 3 5.49 3.21 ;
        RECT 5.2 3.025 5.46 3.185 ;
    END
  END S2
  PIN S3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.41 2.04 6.66 2.25 ;
        RECT 5.71 2.065 5.97 2.225 ;
    END
  END S3
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.41 2.52 6.66 2.73 ;
        RECT 6.105 2.545 6.365 2.705 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.725 3 6.975 3.21 ;
        RECT 6.715 3.025 6.975 3.185 ;
    END
  END D4
  PIN S4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.84 2.04 8.09 2.25 ;
        RECT 7.11 2.065 7.37 2.225 ;
    END
  END S4
  PIN S5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.84 2.52 8.09 2.73 ;
        RECT 7.62 2.545 7.88 2.705 ;
    END
  END S5
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.155 3 8.405 3.21 ;
        RECT 8.015 3.025 8.275 3.185 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.27 2.04 9.52 2.25 ;
        RECT 8.625 2.065 8.885 2.225 ;
    END
  END D6
  PIN S6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.27 2.52 9.52 2.73 ;
        RECT 9.02 2.545 9.28 2.705 ;
    END
  END S6
  PIN S7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.585 3 9.835 3.21 ;
        RECT 9.53 3.025 9.79 3.185 ;
    END
  END S7
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.7 2.04 10.95 2.25 ;
        RECT 9.925 2.065 10.185 2.225 ;
    END
  END D7
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.6 2.46 1.86 ;
      RECT 0.52 1.65 0.78 1.81 ;
      RECT 1.505 1.6 1.665 2.13 ;
      RECT 1.505 2.08 1.665 2.68 ;
      RECT 2.46 1.6 11.04 1.86 ;
      RECT 3.595 0.5 3.755 1.1 ;
      RECT 3.595 1.05 3.755 1.6 ;
      RECT 5.505 0.5 5.665 1.1 ;
      RECT 5.505 1.05 5.665 1.6 ;
      RECT 7.415 0.5 7.575 1.1 ;
      RECT 7.415 1.05 7.575 1.6 ;
      RECT 9.325 0.5 9.485 1.1 ;
      RECT 9.325 1.05 9.485 1.6 ;
  END
END cidra_dmux8

MACRO cidra_dmux16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cidra_dmux16 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 0.18 0 0.34 0.55 ;
        RECT 0.18 0.5 0.34 0.76 ;
        RECT 2.62 0 2.78 0.55 ;
        RECT 2.62 0.5 2.78 1.1 ;
        RECT 4.53 0 4.69 0.55 ;
        RECT 4.53 0.5 4.69 1.1 ;
        RECT 6.44 0 6.6 0.55 ;
        RECT 6.44 0.5 6.6 1.1 ;
        RECT 8.35 0 8.51 0.55 ;
        RECT 8.35 0.5 8.51 1.1 ;
        RECT 10.26 0 10.42 0.55 ;
        RECT 10.26 0.5 10.42 1.1 ;
        RECT 12.17 0 12.33 0.55 ;
        RECT 12.17 0.5 12.33 1.1 ;
        RECT 14.08 0 14.24 0.55 ;
        RECT 14.08 0.5 14.24 1.1 ;
        RECT 15.99 0 16.15 0.55 ;
        RECT 15.99 0.5 16.15 1.1 ;
        RECT 17.9 0 18.06 0.55 ;
        RECT 17.9 0.5 18.06 1.1 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 0.69 2.08 0.85 3.02 ;
        RECT 0.69 2.97 0.85 3.78 ;
        RECT 2.015 2.08 2.175 2.68 ;
        RECT 2.015 2.63 2.175 3.78 ;
    END
  END VDD
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.94 1.34 1.15 ;
        RECT 0.18 0.94 0.34 2.13 ;
        RECT 0.18 2.08 0.34 3.02 ;
        RECT 0.69 0.5 0.85 0.76 ;
        RECT 0.69 0.5 0.85 1.15 ;
        RECT 1.05 0.965 1.31 1.125 ;
    END
  END Z
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 0.44 2.28 0.65 ;
        RECT 1.71 0.465 1.97 0.625 ;
    END
  END CLK
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.53 2.04 3.78 2.25 ;
        RECT 2.875 2.065 3.135 2.225 ;
    END
  END D0
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.53 2.52 3.78 2.73 ;
        RECT 3.27 2.545 3.53 2.705 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.79 3 4.04 3.21 ;
        RECT 3.78 3.025 4.04 3.185 ;
    END
  END S1
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.96 2.04 5.21 2.25 ;
        RECT 4.175 2.065 4.435 2.225 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.96 2.52 5.21 2.73 ;
        RECT 4.785 2.545 5.045 2.705 ;
    END
  END D2
  PIN S2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.22 3 5.47 3.21 ;
        RECT 5.18 3.025 5.44 3.185 ;
    END
  END S2
  PIN S3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.39 2.04 6.64 2.25 ;
        RECT 5.69 2.065 5.95 2.225 ;
    END
  END S3
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.39 2.52 6.64 2.73 ;
        RECT 6.085 2.545 6.345 2.705 ;
    END
  END D3
  PIN D4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.705 3 6.955 3.21 ;
        RECT 6.695 3.025 6.955 3.185 ;
    END
  END D4
  PIN S4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.82 2.04 8.07 2.25 ;
        RECT 7.09 2.065 7.35 2.225 ;
    END
  END S4
  PIN S5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.82 2.52 8.07 2.73 ;
        RECT 7.6 2.545 7.86 2.705 ;
    END
  END S5
  PIN D5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.135 3 8.385 3.21 ;
        RECT 7.995 3.025 8.255 3.185 ;
    END
  END D5
  PIN D6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.25 2.04 9.5 2.25 ;
        RECT 8.605 2.065 8.865 2.225 ;
    END
  END D6
  PIN S6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.25 2.52 9.5 2.73 ;
        RECT 9 2.545 9.26 2.705 ;
    END
  END S6
  PIN S7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.565 3 9.815 3.21 ;
        RECT 9.51 3.025 9.77 3.185 ;
    END
  END S7
  PIN D7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.68 2.04 10.93 2.25 ;
        RECT 9.905 2.065 10.165 2.225 ;
    END
  END D7
  PIN D8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.68 2.52 10.93 2.73 ;
        RECT 10.515 2.545 10.775 2.705 ;
    END
  END D8
  PIN S8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.995 3 11.245 3.21 ;
        RECT 10.91 3.025 11.17 3.185 ;
    END
  END S8
  PIN S9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.11 2.04 12.36 2.25 ;
        RECT 11.42 2.065 11.68 2.225 ;
    END
  END S9
  PIN D9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.11 2.52 12.36 2.73 ;
        RECT 11.815 2.545 12.075 2.705 ;
    END
  END D9
  PIN D10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.435 3 12.685 3.21 ;
        RECT 12.425 3.025 12.685 3.185 ;
    END
  END D10
  PIN S10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.54 2.04 13.79 2.25 ;
        RECT 12.82 2.065 13.08 2.225 ;
    END
  END S10
  PIN S11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.54 2.52 13.79 2.73 ;
        RECT 13.33 2.545 13.59 2.705 ;
    END
  END S11
  PIN D11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.865 3 14.115 3.21 ;
        RECT 13.725 3.025 13.985 3.185 ;
    END
  END D11
  PIN D12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.97 2.04 15.22 2.25 ;
        RECT 14.335 2.065 14.595 2.225 ;
    END
  END D12
  PIN S12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.97 2.52 15.22 2.73 ;
        RECT 14.73 2.545 14.99 2.705 ;
    END
  END S12
  PIN S13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.295 3 15.545 3.21 ;
        RECT 15.24 3.025 15.5 3.185 ;
    END
  END S13
  PIN D13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.4 2.04 16.65 2.25 ;
        RECT 15.635 2.065 15.895 2.225 ;
    END
  END D13
  PIN D14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.4 2.52 16.65 2.73 ;
        RECT 16.245 2.545 16.505 2.705 ;
    END
  END D14
  PIN S14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.725 3 16.975 3.21 ;
        RECT 16.64 3.025 16.9 3.185 ;
    END
  END S14
  PIN S15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.83 2.04 18.08 2.25 ;
        RECT 17.15 2.065 17.41 2.225 ;
    END
  END S15
  PIN D15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.83 2.52 18.08 2.73 ;
        RECT 17.545 2.545 17.805 2.705 ;
    END
  END D15
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.6 2.44 1.86 ;
      RECT 0.52 1.65 0.78 1.81 ;
      RECT 1.505 1.6 1.665 2.13 ;
      RECT 1.505 2.08 1.665 2.68 ;
      RECT 2.44 1.6 18.24 1.86 ;
      RECT 3.575 0.5 3.735 1.1 ;
      RECT 3.575 1.05 3.735 1.6 ;
      RECT 5.485 0.5 5.645 1.1 ;
      RECT 5.485 1.05 5.645 1.6 ;
      RECT 7.395 0.5 7.555 1.1 ;
      RECT 7.395 1.05 7.555 1.6 ;
      RECT 9.305 0.5 9.465 1.1 ;
      RECT 9.305 1.05 9.465 1.6 ;
      RECT 11.215 0.5 11.375 1.1 ;
      RECT 11.215 1.05 11.375 1.6 ;
      RECT 13.125 0.5 13.285 1.1 ;
      RECT 13.125 1.05 13.285 1.6 ;
      RECT 15.035 0.5 15.195 1.1 ;
      RECT 15.035 1.05 15.195 1.6 ;
      RECT 16.945 0.5 17.105 1.1 ;
      RECT 16.945 1.05 17.105 1.6 ;
  END
END cidra_dmux16

END LIBRARY
