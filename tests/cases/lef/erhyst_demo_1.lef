MACRO erhyst_demo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN erhyst_demo_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 0.5 0.6 0.8 ;
        RECT 0.2 0.8 0.4 1.8 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.5 0.6 1.73 3.1 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.7 0.22 0.85 1.215 ;
      RECT 0.9 1 1.13 2.5 ;
    LAYER Metal2 ;
      RECT 0.8 2.6 1.4 2.8 ;
  END
END erhyst_demo_1
