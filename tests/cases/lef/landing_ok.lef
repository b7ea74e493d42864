# Planted case for the landing check, not a cell view: every signal pin holds one Via1 landing.
# A is a plain strip on the 0.48 track. B holds its landing only across its two touching
# rectangles, on the 0.96 track. Z holds only the wide (0.29 x 0.21) landing, on the 1.92 track.
# C has no USE, so it counts as a signal pin, and it is exactly 0.21 x 0.29 on the 2.4 track.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO erhyst_landing_ok_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erhyst_landing_ok_1 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1 0.61 2 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 2.3 1.5 2.46 ;
        RECT 0.855 2.46 1.065 2.6 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 2.5 2.505 2.79 ;
    END
  END C
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 0.6 2.5 0.82 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.6 1.2 2.5 1.36 ;
  END
END erhyst_landing_ok_1

END LIBRARY
