# Written by cestor.lef from the GDS and the CDL of CPLT_X1; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CPLT_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CPLT_X1 0 0 ;
  SIZE 27.84 BY 3.78 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.52 2.1 6.72 2.52 ;
        RECT 6.72 2.1 27.485 2.3 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 0.415 2.74 3.28 ;
    END
  END GATE
  PIN SC_FF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 0.5 3.7 3.28 ;
        RECT 3.7 2.92 18.185 3.12 ;
    END
  END SC_FF
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.13 0.67 17.29 3.13 ;
    END
  END Q
  PIN VBN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.58 0.5 1.78 3.28 ;
    END
  END VBN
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
    PORT
      LAYER Metal1 ;
        RECT 10.81 2.17 10.97 3.56 ;
        RECT 24.49 2.175 24.65 3.56 ;
        RECT 25.83 2.175 25.99 3.56 ;
        RECT 26.85 2.175 27.01 3.56 ;
        RECT 16.62 2.19 16.78 3.56 ;
        RECT 23.62 2.19 23.78 3.56 ;
        RECT 12.21 2.49 12.37 3.56 ;
        RECT 13.77 2.49 13.93 3.56 ;
        RECT 15.33 2.49 15.49 3.56 ;
        RECT 0 3.56 27.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 27.84 0.22 ;
        RECT 12.16 0.22 12.32 1.05 ;
        RECT 15.38 0.22 15.54 1.05 ;
        RECT 22.6 0.22 22.76 1.17 ;
        RECT 23.62 0.22 23.78 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 25.06 0.41 25.36 0.71 ;
      RECT 2.495 0.455 2.785 0.48 ;
      RECT 3.91 0.455 4.2 0.665 ;
      RECT 2.495 0.48 3.91 0.64 ;
      RECT 23.11 0.57 23.27 1.56 ;
      RECT 25.83 0.62 25.99 0.825 ;
      RECT 26.34 0.62 26.5 1.645 ;
      RECT 26.85 0.62 27.01 0.825 ;
      RECT 2.495 0.64 2.785 0.665 ;
      RECT 16.62 0.67 16.78 0.825 ;
      RECT 12.99 0.79 13.15 1.78 ;
      RECT 14.55 0.79 14.71 1.42 ;
      RECT 16.595 0.825 16.805 1.115 ;
      RECT 24.465 0.825 24.675 1.115 ;
      RECT 25.805 0.825 26.015 1.115 ;
      RECT 26.825 0.825 27.035 1.115 ;
      RECT 0.575 0.835 0.865 1.02 ;
      RECT 24.39 0.84 24.465 1.1 ;
      RECT 24.675 0.84 24.75 1.1 ;
      RECT 0.865 0.86 4.425 1.02 ;
      RECT 4.425 0.86 4.57 1.075 ;
      RECT 4.57 0.865 4.715 1.075 ;
      RECT 25.13 0.92 25.29 2.775 ;
      RECT 0.575 1.02 0.865 1.045 ;
      RECT 16.62 1.115 16.78 1.27 ;
      RECT 24.49 1.115 24.65 1.18 ;
      RECT 8.91 1.2 9.07 1.46 ;
      RECT 13.33 1.2 13.49 1.25 ;
      RECT 13.33 1.25 14.55 1.41 ;
      RECT 2.97 1.26 8.91 1.42 ;
      RECT 14.71 1.26 16.21 1.42 ;
      RECT 16.21 1.26 16.37 1.74 ;
      RECT 2.49 1.35 2.79 1.65 ;
      RECT 19.15 1.4 23.11 1.56 ;
      RECT 13.33 1.41 13.49 1.46 ;
      RECT 2.97 1.42 3.13 2.06 ;
      RECT 14.55 1.42 14.71 2.75 ;
      RECT 23.72 1.52 24.02 1.59 ;
      RECT 19.15 1.56 19.31 2.465 ;
      RECT 20.71 1.56 20.87 2.99 ;
      RECT 22.27 1.56 22.43 2.99 ;
      RECT 23.72 1.59 25.13 1.75 ;
      RECT 26.315 1.645 26.525 1.935 ;
      RECT 10.555 1.68 10.715 1.78 ;
      RECT 14.21 1.73 14.37 1.9 ;
      RECT 23.72 1.75 24.02 1.82 ;
      RECT 8.46 1.78 14.21 1.9 ;
      RECT 3.13 1.9 5.01 2.06 ;
      RECT 5.01 1.9 5.17 2.505 ;
      RECT 5.52 1.9 14.21 1.94 ;
      RECT 14.21 1.9 14.37 1.99 ;
      RECT 26.34 1.935 26.5 2.775 ;
      RECT 5.52 1.94 8.62 2.06 ;
      RECT 11.32 1.94 11.48 2.43 ;
      RECT 12.99 1.94 13.15 2.75 ;
      RECT 27.19 2.05 27.49 2.35 ;
      RECT 2.97 2.06 3.13 2.505 ;
      RECT 5.52 2.06 5.68 2.505 ;
      RECT 7.56 2.06 7.72 2.505 ;
      RECT 9.93 2.17 10.46 2.43 ;
      RECT 23.11 2.19 23.27 3.33 ;
      RECT 1.575 2.23 1.785 2.52 ;
      RECT 1.785 2.245 2.62 2.505 ;
      RECT 3.48 2.245 3.64 2.69 ;
      RECT 3.89 2.245 4.25 2.505 ;
      RECT 4.5 2.245 4.66 2.85 ;
      RECT 6.03 2.245 6.19 2.69 ;
      RECT 6.44 2.245 6.8 2.505 ;
      RECT 7.05 2.245 7.21 2.85 ;
      RECT 18.37 2.39 18.53 3.17 ;
      RECT 19.93 2.39 20.09 3.17 ;
      RECT 21.49 2.39 21.65 3.17 ;
      RECT 7.985 2.465 8.195 2.755 ;
      RECT 19.125 2.465 19.335 2.755 ;
      RECT 3.48 2.69 4.5 2.85 ;
      RECT 6.03 2.69 7.05 2.85 ;
      RECT 8.01 2.755 8.17 3 ;
      RECT 19.15 2.755 19.31 2.99 ;
      RECT 17.89 2.87 18.19 3.17 ;
      RECT 7.94 3 8.24 3.3 ;
      RECT 18.37 3.17 23.11 3.33 ;
    LAYER Metal2 ;
      RECT 3.91 0.46 25.355 0.66 ;
      RECT 4.425 0.87 27.075 1.07 ;
      RECT 3.97 1.69 4.17 2.52 ;
      RECT 4.17 1.69 26.565 1.89 ;
      RECT 7.945 2.51 19.375 2.71 ;
  END
END CPLT_X1

END LIBRARY
