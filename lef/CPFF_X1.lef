# Written by cestor.lef from the GDS and the CDL of CPFF_X1; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CPFF_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CPFF_X1 0 0 ;
  SIZE 22.56 BY 3.78 ;
  SYMMETRY X Y ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.98 1.28 4.18 2.52 ;
        RECT 4.18 1.28 15.515 1.48 ;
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
        RECT 3.7 2.92 10.68 3.12 ;
        RECT 10.68 2.92 10.88 3.375 ;
        RECT 3.5 3.12 3.7 3.28 ;
    END
  END SC_FF
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.13 0.57 22.29 3.13 ;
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
        RECT 13.95 2.175 14.11 3.56 ;
        RECT 15.29 2.175 15.45 3.56 ;
        RECT 16.31 2.175 16.47 3.56 ;
        RECT 12.44 2.19 12.6 3.56 ;
        RECT 21.62 2.19 21.78 3.56 ;
        RECT 17.93 2.49 18.09 3.56 ;
        RECT 20 2.49 20.16 3.56 ;
        RECT 0 3.56 22.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 22.56 0.22 ;
        RECT 11.42 0.22 11.58 1.17 ;
        RECT 12.44 0.22 12.6 1.17 ;
        RECT 18.965 0.22 19.125 1.05 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.52 0.41 14.82 0.71 ;
      RECT 15.225 0.45 15.515 0.91 ;
      RECT 2.495 0.455 2.785 0.48 ;
      RECT 3.91 0.455 4.2 0.665 ;
      RECT 2.495 0.48 3.91 0.64 ;
      RECT 11.93 0.57 12.09 1.56 ;
      RECT 21.62 0.57 21.78 0.825 ;
      RECT 15.8 0.62 15.96 1.645 ;
      RECT 16.31 0.62 16.47 0.825 ;
      RECT 2.495 0.64 2.785 0.665 ;
      RECT 18.135 0.79 18.295 2.095 ;
      RECT 19.795 0.79 19.955 1.95 ;
      RECT 13.925 0.825 14.135 1.115 ;
      RECT 16.285 0.825 16.495 1.115 ;
      RECT 21.595 0.825 21.805 1.115 ;
      RECT 0.575 0.835 0.865 1.02 ;
      RECT 13.85 0.84 13.925 1.1 ;
      RECT 14.135 0.84 14.21 1.1 ;
      RECT 0.865 0.86 4.435 1.02 ;
      RECT 4.435 0.86 4.58 1.075 ;
      RECT 4.58 0.865 4.725 1.075 ;
      RECT 13.31 0.92 13.47 2.775 ;
      RECT 14.59 0.92 14.75 2.775 ;
      RECT 0.575 1.02 0.865 1.045 ;
      RECT 13.95 1.115 14.11 1.18 ;
      RECT 21.62 1.115 21.78 1.17 ;
      RECT 15.22 1.23 15.52 1.53 ;
      RECT 18.55 1.25 19.795 1.41 ;
      RECT 2.49 1.35 2.79 1.65 ;
      RECT 10.31 1.4 11.93 1.56 ;
      RECT 18.55 1.41 18.71 1.87 ;
      RECT 12.54 1.52 12.84 1.59 ;
      RECT 13.81 1.54 13.97 1.59 ;
      RECT 21.55 1.55 21.85 1.85 ;
      RECT 2.98 1.56 8.52 1.72 ;
      RECT 8.52 1.56 8.68 2.055 ;
      RECT 10.31 1.56 10.47 2.99 ;
      RECT 12.54 1.59 13.31 1.75 ;
      RECT 13.81 1.59 14.59 1.75 ;
      RECT 20.32 1.59 20.62 1.89 ;
      RECT 15.775 1.645 15.985 1.935 ;
      RECT 2.98 1.72 3.14 2.06 ;
      RECT 12.54 1.75 12.84 1.82 ;
      RECT 13.81 1.75 13.97 1.8 ;
      RECT 3.14 1.9 5.02 2.06 ;
      RECT 5.02 1.9 5.18 2.505 ;
      RECT 5.53 1.9 8.02 2.06 ;
      RECT 8.02 1.9 8.18 2.465 ;
      RECT 15.8 1.935 15.96 2.775 ;
      RECT 19.22 1.95 19.38 2.465 ;
      RECT 19.38 1.95 19.955 2.11 ;
      RECT 8.495 2.055 8.705 2.345 ;
      RECT 17.125 2.055 17.335 2.345 ;
      RECT 18.685 2.055 18.895 2.345 ;
      RECT 2.98 2.06 3.14 2.505 ;
      RECT 5.53 2.06 5.69 2.505 ;
      RECT 7.57 2.06 7.73 2.505 ;
      RECT 18.07 2.095 18.36 2.305 ;
      RECT 11.93 2.19 12.09 3.13 ;
      RECT 1.575 2.23 1.785 2.52 ;
      RECT 1.785 2.245 2.62 2.505 ;
      RECT 3.49 2.245 3.65 2.69 ;
      RECT 3.9 2.245 4.26 2.505 ;
      RECT 4.51 2.245 4.67 2.85 ;
      RECT 6.04 2.245 6.2 2.69 ;
      RECT 6.45 2.245 6.81 2.505 ;
      RECT 7.06 2.245 7.22 2.85 ;
      RECT 17.15 2.345 17.31 2.75 ;
      RECT 18.71 2.345 18.87 2.75 ;
      RECT 11.09 2.39 11.25 2.83 ;
      RECT 9.02 2.42 10.31 2.58 ;
      RECT 7.995 2.465 8.205 2.755 ;
      RECT 19.195 2.465 19.405 2.755 ;
      RECT 20.755 2.465 20.965 2.755 ;
      RECT 20.68 2.48 20.755 2.74 ;
      RECT 20.965 2.48 21.04 2.74 ;
      RECT 9.02 2.58 9.18 3 ;
      RECT 3.49 2.69 4.51 2.85 ;
      RECT 6.04 2.69 7.06 2.85 ;
      RECT 11.09 2.83 11.93 2.99 ;
      RECT 8.95 3 9.25 3.3 ;
      RECT 10.63 3.08 10.93 3.38 ;
    LAYER Metal2 ;
      RECT 3.91 0.46 14.815 0.66 ;
      RECT 15.27 0.62 15.47 0.87 ;
      RECT 4.435 0.87 21.845 1.07 ;
      RECT 21.6 1.555 21.8 2.71 ;
      RECT 20.37 1.595 20.57 2.3 ;
      RECT 6.53 1.69 6.73 2.52 ;
      RECT 6.73 1.69 16.025 1.89 ;
      RECT 8.455 2.1 20.37 2.3 ;
      RECT 7.955 2.51 21.6 2.71 ;
  END
END CPFF_X1

END LIBRARY
