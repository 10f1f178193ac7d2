VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO AON_NOR
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN AON_NOR 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.3 1.45 3.5 2.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.98 1.57 1.43 1.97 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.39 0.57 2.55 1.45 ;
        RECT 2.39 1.45 2.9 1.65 ;
        RECT 2.9 1.45 3.06 3.13 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 2.39 0.93 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.88 0.22 2.04 1.17 ;
        RECT 2.9 0.22 3.06 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.39 2.19 2.55 3.13 ;
      RECT 1.55 2.39 1.71 2.93 ;
      RECT 1.55 2.93 2.39 3.13 ;
  END
END AON_NOR

END LIBRARY
