# Written by cestor.lef from the GDS and the CDL of CPFF_X2; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CPFF_X2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CPFF_X2 0 0 ;
  SIZE 25.44 BY 3.78 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.52 2.1 6.72 2.52 ;
        RECT 6.72 2.1 25.115 2.3 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 0.415 2.74 3.28 ;
    END
  END CLK
  PIN SC_FF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 0.5 3.7 3.12 ;
        RECT 3.7 2.92 18.85 3.12 ;
        RECT 18.85 2.92 19.05 3.375 ;
        RECT 3.5 3.12 3.7 3.28 ;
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
        RECT 22.12 2.14 22.28 3.56 ;
        RECT 10.81 2.17 10.97 3.56 ;
        RECT 23.46 2.175 23.62 3.56 ;
        RECT 24.48 2.175 24.64 3.56 ;
        RECT 16.62 2.19 16.78 3.56 ;
        RECT 17.64 2.19 17.8 3.56 ;
        RECT 20.61 2.19 20.77 3.56 ;
        RECT 12.21 2.49 12.37 3.56 ;
        RECT 13.77 2.49 13.93 3.56 ;
        RECT 15.33 2.49 15.49 3.56 ;
        RECT 0 3.56 25.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 25.44 0.22 ;
        RECT 12.16 0.22 12.32 1.05 ;
        RECT 15.38 0.22 15.54 1.05 ;
        RECT 19.59 0.22 19.75 1.17 ;
        RECT 20.61 0.22 20.77 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 22.69 0.41 22.99 0.71 ;
      RECT 2.495 0.455 2.785 0.48 ;
      RECT 3.91 0.455 4.2 0.665 ;
      RECT 2.495 0.48 3.91 0.64 ;
      RECT 20.1 0.57 20.26 1.56 ;
      RECT 23.46 0.62 23.62 0.825 ;
      RECT 23.97 0.62 24.13 1.645 ;
      RECT 24.48 0.62 24.64 0.825 ;
      RECT 2.495 0.64 2.785 0.665 ;
      RECT 16.62 0.67 16.78 0.825 ;
      RECT 17.64 0.67 17.8 0.825 ;
      RECT 12.99 0.79 13.15 1.78 ;
      RECT 14.55 0.79 14.71 1.42 ;
      RECT 16.595 0.825 16.805 1.115 ;
      RECT 17.615 0.825 17.825 1.115 ;
      RECT 22.095 0.825 22.305 0.84 ;
      RECT 23.435 0.825 23.645 1.115 ;
      RECT 24.455 0.825 24.665 1.115 ;
      RECT 0.575 0.835 0.865 1.02 ;
      RECT 22.02 0.84 22.38 1.1 ;
      RECT 0.865 0.86 4.425 1.02 ;
      RECT 4.425 0.86 4.57 1.075 ;
      RECT 4.57 0.865 4.715 1.075 ;
      RECT 0.575 1.02 0.865 1.045 ;
      RECT 21.48 1.02 21.64 2.4 ;
      RECT 22.76 1.02 22.92 2.4 ;
      RECT 22.095 1.1 22.305 1.115 ;
      RECT 16.62 1.115 16.78 1.27 ;
      RECT 17.64 1.115 17.8 1.27 ;
      RECT 22.12 1.115 22.28 1.28 ;
      RECT 8.91 1.2 9.07 1.46 ;
      RECT 13.33 1.2 13.49 1.25 ;
      RECT 13.33 1.25 14.55 1.41 ;
      RECT 2.97 1.26 8.91 1.42 ;
      RECT 14.71 1.26 16.21 1.42 ;
      RECT 16.21 1.26 16.37 1.74 ;
      RECT 2.49 1.35 2.79 1.65 ;
      RECT 18.48 1.4 18.64 2.465 ;
      RECT 18.64 1.4 20.1 1.56 ;
      RECT 13.33 1.41 13.49 1.46 ;
      RECT 2.97 1.42 3.13 2.06 ;
      RECT 14.55 1.42 14.71 2.75 ;
      RECT 20.71 1.52 21.01 1.59 ;
      RECT 21.98 1.54 22.14 1.59 ;
      RECT 20.71 1.59 21.48 1.75 ;
      RECT 21.98 1.59 22.76 1.75 ;
      RECT 23.945 1.645 24.155 1.935 ;
      RECT 10.555 1.68 10.715 1.78 ;
      RECT 14.21 1.73 14.37 1.9 ;
      RECT 20.71 1.75 21.01 1.82 ;
      RECT 21.98 1.75 22.14 1.8 ;
      RECT 8.46 1.78 14.21 1.9 ;
      RECT 3.13 1.9 5.01 2.06 ;
      RECT 5.01 1.9 5.17 2.505 ;
      RECT 5.52 1.9 14.21 1.94 ;
      RECT 14.21 1.9 14.37 1.99 ;
      RECT 23.97 1.935 24.13 2.775 ;
      RECT 5.52 1.94 8.62 2.06 ;
      RECT 11.32 1.94 11.48 2.43 ;
      RECT 12.99 1.94 13.15 2.75 ;
      RECT 24.82 2.05 25.12 2.35 ;
      RECT 2.97 2.06 3.13 2.505 ;
      RECT 5.52 2.06 5.68 2.505 ;
      RECT 7.56 2.06 7.72 2.505 ;
      RECT 9.93 2.17 10.46 2.43 ;
      RECT 20.1 2.19 20.26 3.13 ;
      RECT 1.575 2.23 1.785 2.52 ;
      RECT 1.785 2.245 2.62 2.505 ;
      RECT 3.48 2.245 3.64 2.69 ;
      RECT 3.89 2.245 4.25 2.505 ;
      RECT 4.5 2.245 4.66 2.85 ;
      RECT 6.03 2.245 6.19 2.69 ;
      RECT 6.44 2.245 6.8 2.505 ;
      RECT 7.05 2.245 7.21 2.85 ;
      RECT 19.26 2.39 19.42 2.83 ;
      RECT 7.985 2.465 8.195 2.755 ;
      RECT 18.455 2.465 18.665 2.755 ;
      RECT 3.48 2.69 4.5 2.85 ;
      RECT 6.03 2.69 7.05 2.85 ;
      RECT 8.01 2.755 8.17 3 ;
      RECT 18.48 2.755 18.64 2.99 ;
      RECT 19.26 2.83 20.1 2.99 ;
      RECT 7.94 3 8.24 3.3 ;
      RECT 18.8 3.08 19.1 3.38 ;
    LAYER Metal2 ;
      RECT 3.91 0.46 22.985 0.66 ;
      RECT 4.425 0.87 24.705 1.07 ;
      RECT 3.97 1.69 4.17 2.52 ;
      RECT 4.17 1.69 24.195 1.89 ;
      RECT 7.945 2.51 18.705 2.71 ;
  END
END CPFF_X2

END LIBRARY
