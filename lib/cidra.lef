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

END LIBRARY
