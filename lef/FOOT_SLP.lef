# Written by cestor.lef from the GDS and the CDL of FOOT_SLP; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FOOT_SLP
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN FOOT_SLP 0 0 ;
  SIZE 18.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.5 0.34 3.28 ;
    END
  END SC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 0.62 0.5 0.82 3.28 ;
    END
  END VGND
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.72 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
        RECT 0.98 0.22 1.14 2.75 ;
        RECT 2.64 0.22 2.8 2.75 ;
        RECT 4.3 0.22 4.46 2.75 ;
        RECT 5.96 0.22 6.12 2.75 ;
        RECT 7.62 0.22 7.78 2.75 ;
        RECT 9.28 0.22 9.44 2.75 ;
        RECT 10.94 0.22 11.1 2.75 ;
        RECT 12.6 0.22 12.76 2.75 ;
        RECT 14.26 0.22 14.42 2.75 ;
        RECT 15.92 0.22 16.08 2.75 ;
        RECT 17.58 0.22 17.74 2.75 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.4 0.32 0.705 ;
      RECT 0.135 0.705 0.345 0.995 ;
      RECT 1.81 0.79 1.97 2.96 ;
      RECT 3.47 0.79 3.63 2.96 ;
      RECT 5.13 0.79 5.29 2.96 ;
      RECT 6.79 0.79 6.95 2.96 ;
      RECT 8.45 0.79 8.61 2.96 ;
      RECT 10.11 0.79 10.27 2.96 ;
      RECT 11.77 0.79 11.93 2.96 ;
      RECT 13.43 0.79 13.59 2.96 ;
      RECT 15.09 0.79 15.25 2.96 ;
      RECT 16.75 0.79 16.91 3.26 ;
      RECT 0.57 2.96 16.75 3.26 ;
  END
END FOOT_SLP

END LIBRARY
