# Made-up test cell: 4 sites wide, input A a 1.045 um bar (x 0.50 .. 1.545): at the placement that
# serves it worst it still reaches exactly 2 vertical Metal2 tracks on either grid (track file,
# pitch 0.42; tech LEF, pitch 0.48). pin_one_track.lef is the same bar one grid step (5 nm)
# shorter: exactly 1 track there. The narrowest Via1 pad is 0.21 wide, so a track lands on the
# bar when it is at least 0.105 inside both ends.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO cidra_test_wide
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cidra_test_wide 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.50 1.50 1.545 1.80 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.20 2.30 1.72 2.56 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4.00 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.20 0.60 1.72 1.00 ;
    LAYER Metal2 ;
      RECT 0.00 2.90 1.92 3.20 ;
  END
END cidra_test_wide

END LIBRARY
