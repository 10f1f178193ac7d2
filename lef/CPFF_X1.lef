# Written by cestor.lef from the GDS and the CDL of CPFF_X1; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CPFF_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CPFF_X1 0 0 ;
  SIZE 24.96 BY 3.78 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.52 2.1 6.72 2.52 ;
        RECT 6.72 2.1 24.605 2.3 ;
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
        RECT 3.7 2.92 18.34 3.12 ;
        RECT 18.34 2.92 18.54 3.375 ;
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
        RECT 21.61 2.14 21.77 3.56 ;
        RECT 10.81 2.17 10.97 3.56 ;
        RECT 22.95 2.175 23.11 3.56 ;
        RECT 23.97 2.175 24.13 3.56 ;
        RECT 16.62 2.19 16.78 3.56 ;
        RECT 20.1 2.19 20.26 3.56 ;
        RECT 12.21 2.49 12.37 3.56 ;
        RECT 13.77 2.49 13.93 3.56 ;
        RECT 15.33 2.49 15.49 3.56 ;
        RECT 0 3.56 24.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 12.16 0.22 12.32 1.05 ;
        RECT 15.38 0.22 15.54 1.05 ;
        RECT 19.08 0.22 19.24 1.17 ;
        RECT 20.1 0.22 20.26 1.17 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 22.18 0.41 22.48 0.71 ;
      RECT 2.495 0.455 2.785 0.48 ;
      RECT 3.91 0.455 4.2 0.665 ;
      RECT 2.495 0.48 3.91 0.64 ;
      RECT 19.59 0.57 19.75 1.56 ;
      RECT 22.95 0.62 23.11 0.825 ;
      RECT 23.46 0.62 23.62 1.645 ;
      RECT 23.97 0.62 24.13 0.825 ;
      RECT 2.495 0.64 2.785 0.665 ;
      RECT 16.62 0.67 16.78 0.825 ;
      RECT 12.99 0.79 13.15 1.78 ;
      RECT 14.55 0.79 14.71 1.42 ;
      RECT 16.595 0.825 16.805 1.115 ;
      RECT 21.585 0.825 21.795 0.84 ;
      RECT 22.925 0.825 23.135 1.115 ;
      RECT 23.945 0.825 24.155 1.115 ;
      RECT 0.575 0.835 0.865 1.02 ;
      RECT 21.51 0.84 21.87 1.1 ;
      RECT 0.865 0.86 4.425 1.02 ;
      RECT 4.425 0.86 4.57 1.075 ;
      RECT 4.57 0.865 4.715 1.075 ;
      RECT 0.575 1.02 0.865 1.045 ;
      RECT 20.97 1.02 21.13 2.4 ;
      RECT 22.25 1.02 22.41 2.4 ;
      RECT 21.585 1.1 21.795 1.115 ;
      RECT 16.62 1.115 16.78 1.27 ;
      RECT 21.61 1.115 21.77 1.28 ;
      RECT 8.91 1.2 9.07 1.46 ;
      RECT 13.33 1.2 13.49 1.25 ;
      RECT 13.33 1.25 14.55 1.41 ;
      RECT 2.97 1.26 8.91 1.42 ;
      RECT 14.71 1.26 16.21 1.42 ;
      RECT 16.21 1.26 16.37 1.74 ;
      RECT 2.49 1.35 2.79 1.65 ;
      RECT 17.97 1.4 18.13 2.465 ;
      RECT 18.13 1.4 19.59 1.56 ;
      RECT 13.33 1.41 13.49 1.46 ;
      RECT 2.97 1.42 3.13 2.06 ;
      RECT 14.55 1.42 14.71 2.75 ;
      RECT 20.2 1.52 20.5 1.59 ;
      RECT 21.47 1.54 21.63 1.59 ;
      RECT 20.2 1.59 20.97 1.75 ;
      RECT 21.47 1.59 22.25 1.75 ;
      RECT 23.435 1.645 23.645 1.935 ;
      RECT 10.555 1.68 10.715 1.78 ;
      RECT 14.21 1.73 14.37 1.9 ;
      RECT 20.2 1.75 20.5 1.82 ;
      RECT 21.47 1.75 21.63 1.8 ;
      RECT 8.46 1.78 14.21 1.9 ;
      RECT 3.13 1.9 5.01 2.06 ;
      RECT 5.01 1.9 5.17 2.505 ;
      RECT 5.52 1.9 14.21 1.94 ;
      RECT 14.21 1.9 14.37 1.99 ;
      RECT 23.46 1.935 23.62 2.775 ;
      RECT 5.52 1.94 8.62 2.06 ;
      RECT 11.32 1.94 11.48 2.43 ;
      RECT 12.99 1.94 13.15 2.75 ;
      RECT 24.31 2.05 24.61 2.35 ;
      RECT 2.97 2.06 3.13 2.505 ;
      RECT 5.52 2.06 5.68 2.505 ;
      RECT 7.56 2.06 7.72 2.505 ;
      RECT 9.93 2.17 10.46 2.43 ;
      RECT 19.59 2.19 19.75 3.13 ;
      RECT 1.575 2.23 1.785 2.52 ;
      RECT 1.785 2.245 2.62 2.505 ;
      RECT 3.48 2.245 3.64 2.69 ;
      RECT 3.89 2.245 4.25 2.505 ;
      RECT 4.5 2.245 4.66 2.85 ;
      RECT 6.03 2.245 6.19 2.69 ;
      RECT 6.44 2.245 6.8 2.505 ;
      RECT 7.05 2.245 7.21 2.85 ;
      RECT 18.75 2.39 18.91 2.83 ;
      RECT 7.985 2.465 8.195 2.755 ;
      RECT 17.945 2.465 18.155 2.755 ;
      RECT 3.48 2.69 4.5 2.85 ;
      RECT 6.03 2.69 7.05 2.85 ;
      RECT 8.01 2.755 8.17 3 ;
      RECT 17.97 2.755 18.13 2.99 ;
      RECT 18.75 2.83 19.59 2.99 ;
      RECT 7.94 3 8.24 3.3 ;
      RECT 18.29 3.08 18.59 3.38 ;
    LAYER Metal2 ;
      RECT 3.91 0.46 22.475 0.66 ;
      RECT 4.425 0.87 24.195 1.07 ;
      RECT 3.97 1.69 4.17 2.52 ;
      RECT 4.17 1.69 23.685 1.89 ;
      RECT 7.945 2.51 18.195 2.71 ;
  END
END CPFF_X1

END LIBRARY
