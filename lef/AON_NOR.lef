# Written by cestor.lef from the GDS and the CDL of AON_NOR; do not edit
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
        RECT 0.28 1.5 0.5 1.98 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.2 1.45 3.5 2.6 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.89 0.57 1.05 1.65 ;
        RECT 1.05 1.45 2.51 1.65 ;
        RECT 2.51 1.45 2.67 2.99 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 2.19 0.54 3.56 ;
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
        RECT 0.38 0.22 0.54 1.17 ;
        RECT 1.4 0.22 1.56 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 2.19 1.05 2.93 ;
      RECT 1.73 2.39 1.89 3.13 ;
      RECT 0.89 2.93 1.73 3.13 ;
  END
END AON_NOR

END LIBRARY
