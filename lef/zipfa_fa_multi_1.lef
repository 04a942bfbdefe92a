# written by zipfa.lef from the layout of zipfa_fa_multi_1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zipfa_fa_multi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zipfa_fa_multi_1 0 0 ;
  SIZE 14.88 BY 7.56 ;
  SYMMETRY X Y ;
  SITE zipfa_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.645 2.375 9.805 3.085 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.155 2.375 10.315 3.085 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.665 2.375 10.825 3.085 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.855 1.535 12.015 2.245 ;
    END
  END CLK
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.945 1.52 9.6 1.68 ;
        RECT 8.995 1.68 9.155 2.02 ;
        RECT 8.995 2.02 9.155 2.245 ;
        RECT 9.155 1.86 11.09 2.02 ;
        RECT 9.34 1.15 9.6 1.31 ;
        RECT 9.39 1.31 9.55 1.52 ;
        RECT 11.09 1.86 11.25 3.08 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.475 1.52 3.3 1.68 ;
        RECT 0.525 1.68 0.685 2.245 ;
        RECT 3.04 1.15 3.3 1.31 ;
        RECT 3.09 1.31 3.25 1.52 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.88 4 ;
        RECT 0.81 4 0.97 5.23 ;
        RECT 1.175 3.02 1.335 3.56 ;
        RECT 3.34 4 3.5 5.23 ;
        RECT 7.07 3.02 7.23 3.56 ;
        RECT 8.09 3.02 8.25 3.56 ;
        RECT 11.6 3.02 11.76 3.56 ;
        RECT 13.505 4 13.665 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
        RECT 7.07 0.22 7.23 1.36 ;
        RECT 8.09 0.22 8.25 1.36 ;
        RECT 11.6 0.22 11.76 1.23 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 14.88 7.78 ;
        RECT 0.78 6.8 0.94 7.34 ;
        RECT 1.86 6.8 2.02 7.34 ;
        RECT 13.505 6.8 13.665 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.475 5.86 3.58 6.02 ;
      RECT 1.015 5.52 3.97 5.68 ;
      RECT 1.27 5.02 2.83 5.18 ;
      RECT 1.3 6.25 2.54 6.41 ;
      RECT 1.32 4.29 1.48 5.02 ;
      RECT 1.32 5.18 1.48 5.23 ;
      RECT 1.35 6.41 1.51 7.06 ;
      RECT 2.53 0.81 4.32 0.97 ;
      RECT 2.785 1.86 8.6 2.02 ;
      RECT 2.8 6.25 3.295 6.41 ;
      RECT 2.8 6.41 2.96 7.06 ;
      RECT 2.83 4.29 2.99 5.23 ;
      RECT 2.99 5.02 3.04 5.18 ;
      RECT 3.295 2.2 7.58 2.36 ;
      RECT 3.53 6.25 11.13 6.41 ;
      RECT 3.55 1.15 3.81 1.31 ;
      RECT 3.55 1.52 5.34 1.68 ;
      RECT 3.58 5.86 3.74 6.25 ;
      RECT 3.6 1.31 3.76 1.52 ;
      RECT 3.805 2.54 6.56 2.7 ;
      RECT 3.92 5.86 9.205 6.02 ;
      RECT 3.97 5.52 4.13 5.86 ;
      RECT 4.36 5.52 4.875 5.68 ;
      RECT 4.41 4.29 4.57 5.52 ;
      RECT 4.57 0.81 5.52 0.97 ;
      RECT 4.615 6.59 10.62 6.75 ;
      RECT 5.055 4.29 5.215 5.86 ;
      RECT 5.08 1.15 5.34 1.31 ;
      RECT 5.13 1.31 5.29 1.52 ;
      RECT 5.395 5.52 5.91 5.68 ;
      RECT 5.52 0.4 5.78 0.97 ;
      RECT 5.52 1.52 6.56 1.68 ;
      RECT 5.565 3.07 6.195 3.23 ;
      RECT 5.7 4.29 5.86 5.52 ;
      RECT 6.56 1.1 6.72 1.68 ;
      RECT 6.56 2.54 6.72 3.08 ;
      RECT 6.765 5.52 10.875 5.68 ;
      RECT 7.385 1.52 7.74 1.68 ;
      RECT 7.58 1.1 7.74 1.52 ;
      RECT 7.58 2.2 7.74 3.08 ;
      RECT 7.785 4.66 10.365 4.82 ;
      RECT 8.295 5 9.855 5.16 ;
      RECT 8.6 1.1 8.76 3.08 ;
      RECT 8.94 0.4 9.2 0.97 ;
      RECT 9.2 0.81 11.13 0.97 ;
      RECT 10.92 5.86 11.08 6.25 ;
      RECT 11.08 5.86 13.97 6.02 ;
      RECT 11.125 4.98 11.285 5.86 ;
      RECT 12.06 2.87 13.97 3.03 ;
      RECT 12.265 5.52 14.355 5.68 ;
      RECT 13.965 5.03 14.515 5.19 ;
      RECT 13.965 6.85 14.515 7.01 ;
      RECT 14.355 5.19 14.515 6.85 ;
  END
END zipfa_fa_multi_1

END LIBRARY
