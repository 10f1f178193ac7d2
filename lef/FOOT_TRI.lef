# Written by cestor.lef from the GDS and the CDL of FOOT_TRI; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FOOT_TRI
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN FOOT_TRI 0 0 ;
  SIZE 24.48 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 20.3 0.86 20.5 3.375 ;
    END
  END SLEEP
  PIN DROWSY
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.42 0.45 23.03 0.65 ;
        RECT 22.22 0.65 22.42 3.28 ;
    END
  END DROWSY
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
        RECT 19.07 2.39 19.23 3.56 ;
        RECT 20.73 2.39 20.89 3.56 ;
        RECT 22.39 2.39 22.55 3.56 ;
        RECT 0 3.56 24.48 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.48 0.22 ;
        RECT 1.76 0.22 1.92 2.75 ;
        RECT 3.42 0.22 3.58 2.75 ;
        RECT 5.08 0.22 5.24 2.75 ;
        RECT 6.74 0.22 6.9 2.75 ;
        RECT 8.4 0.22 8.56 2.75 ;
        RECT 10.06 0.22 10.22 2.75 ;
        RECT 11.72 0.22 11.88 2.75 ;
        RECT 13.38 0.22 13.54 2.75 ;
        RECT 15.04 0.22 15.2 2.75 ;
        RECT 16.7 0.22 16.86 2.75 ;
        RECT 22.39 0.22 22.55 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 19.46 0.405 19.67 0.835 ;
      RECT 22.78 0.405 22.99 0.835 ;
      RECT 17.53 0.44 19.07 0.6 ;
      RECT 19.07 0.44 19.23 1.05 ;
      RECT 19.9 0.44 21.56 0.6 ;
      RECT 21.56 0.44 21.72 1.05 ;
      RECT 17.53 0.6 17.69 3.26 ;
      RECT 19.9 0.6 20.06 1.05 ;
      RECT 0.93 0.79 1.09 2.96 ;
      RECT 2.59 0.79 2.75 2.96 ;
      RECT 4.25 0.79 4.41 2.96 ;
      RECT 5.91 0.79 6.07 2.96 ;
      RECT 7.57 0.79 7.73 2.96 ;
      RECT 9.23 0.79 9.39 2.96 ;
      RECT 10.89 0.79 11.05 2.96 ;
      RECT 12.55 0.79 12.71 2.96 ;
      RECT 14.21 0.79 14.37 2.96 ;
      RECT 15.87 0.79 16.03 2.96 ;
      RECT 20.73 0.79 20.89 1.6 ;
      RECT 23.22 0.79 23.38 2.99 ;
      RECT 21.975 1.16 22.135 1.23 ;
      RECT 21.975 1.23 23.22 1.42 ;
      RECT 17.9 1.55 18.06 1.6 ;
      RECT 17.9 1.6 21.56 1.76 ;
      RECT 21.56 1.6 21.72 2.99 ;
      RECT 17.9 1.76 18.06 1.81 ;
      RECT 19.9 1.76 20.06 2.99 ;
      RECT 20.295 2.945 20.505 3.375 ;
      RECT 0.57 2.96 17.53 3.26 ;
  END
END FOOT_TRI

END LIBRARY
