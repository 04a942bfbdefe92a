# written by zipfa.lef from the layout of zipfa_fa_multi_1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zipfa_fa_multi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zipfa_fa_multi_1 0 0 ;
  SIZE 19.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE zipfa_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.35 2.375 11.51 3.085 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.86 2.375 12.02 3.085 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.37 2.375 12.53 3.085 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.69 2.375 13.85 3.085 ;
    END
  END CLK
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.035 4.31 19.195 7.03 ;
    END
  END S_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 4.31 0.43 7.03 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 19.68 4 ;
        RECT 0.92 4 1.08 4.91 ;
        RECT 2.215 4 2.375 4.54 ;
        RECT 8.775 3.02 8.935 3.56 ;
        RECT 9.795 3.02 9.955 3.56 ;
        RECT 14.03 3.02 14.19 3.56 ;
        RECT 14.54 4 14.7 4.54 ;
        RECT 16.93 4 17.09 4.54 ;
        RECT 18.385 4 18.545 4.91 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.68 0.22 ;
        RECT 8.775 0.22 8.935 1.16 ;
        RECT 9.795 0.22 9.955 1.16 ;
        RECT 13.945 0.22 14.105 1.13 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 19.68 7.78 ;
        RECT 0.92 6.43 1.08 7.34 ;
        RECT 2.215 6.8 2.375 7.34 ;
        RECT 18.385 6.43 18.545 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.615 5.74 3.145 5.9 ;
      RECT 1.57 4.28 1.73 5.74 ;
      RECT 1.57 5.9 1.73 7.06 ;
      RECT 1.91 6.08 10.655 6.24 ;
      RECT 3.655 4.28 3.815 6.08 ;
      RECT 3.89 1.52 5.005 1.68 ;
      RECT 4.235 0.61 6.025 0.77 ;
      RECT 4.49 1.86 10.305 2.02 ;
      RECT 4.745 0.95 5.005 1.11 ;
      RECT 4.795 1.11 4.955 1.52 ;
      RECT 5 2.2 9.285 2.36 ;
      RECT 5.255 0.95 5.515 1.11 ;
      RECT 5.255 1.52 7.045 1.68 ;
      RECT 5.305 1.11 5.465 1.52 ;
      RECT 5.51 2.54 8.265 2.7 ;
      RECT 6.275 0.61 7.225 0.77 ;
      RECT 6.785 0.95 7.045 1.11 ;
      RECT 6.835 1.11 6.995 1.52 ;
      RECT 7.225 0.4 7.485 0.77 ;
      RECT 7.225 1.52 8.265 1.68 ;
      RECT 8.265 0.9 8.425 1.68 ;
      RECT 8.265 2.54 8.425 3.28 ;
      RECT 8.47 5.52 12.58 5.68 ;
      RECT 9.09 1.52 9.445 1.68 ;
      RECT 9.285 0.9 9.445 1.52 ;
      RECT 9.285 2.2 9.445 3.28 ;
      RECT 9.49 4.66 12.07 4.82 ;
      RECT 10 5 11.56 5.16 ;
      RECT 10.305 0.9 10.465 3.28 ;
      RECT 10.605 6.45 12.835 6.61 ;
      RECT 10.645 0.4 10.905 0.77 ;
      RECT 10.655 6.08 10.815 6.45 ;
      RECT 10.905 0.61 12.835 0.77 ;
      RECT 11.045 0.95 11.305 1.11 ;
      RECT 11.045 1.86 18.31 2.02 ;
      RECT 11.045 6.79 14.24 6.95 ;
      RECT 11.095 1.11 11.255 1.86 ;
      RECT 12.625 6.08 12.785 6.45 ;
      RECT 12.785 6.08 13.06 6.24 ;
      RECT 12.8 3.07 13.51 3.23 ;
      RECT 13.98 5.74 17.395 5.9 ;
      RECT 14.03 4.28 14.19 5.74 ;
      RECT 14.03 5.9 14.19 6.79 ;
      RECT 14.54 2.02 14.7 3.28 ;
      RECT 14.96 6.08 18.85 6.24 ;
      RECT 15.48 4.28 15.64 5.74 ;
      RECT 15.94 5.4 18.395 5.56 ;
      RECT 15.99 4.28 16.15 5.4 ;
      RECT 16.93 6.24 17.09 7.06 ;
      RECT 17.615 5.06 17.875 5.22 ;
      RECT 17.665 4.28 17.825 5.06 ;
  END
END zipfa_fa_multi_1

END LIBRARY
