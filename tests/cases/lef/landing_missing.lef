# Deliberate planted case for the landing check, not a cell view: the check must fail on pin B.
# Pin B and the rails are copied from MACRO erhyst_th22_separate_1 of views/lef/erhyst.lef as
# committed. B is a 0.16 um tall Metal1 track, too low for either Via1 landing (0.21 x 0.29).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO erhyst_th22_separate_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erhyst_th22_separate_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 1.94 1.995 2.1 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
END erhyst_th22_separate_1

END LIBRARY
