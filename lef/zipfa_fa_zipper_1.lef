# written by zipfa.lef from the layout of zipfa_fa_zipper_1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zipfa_fa_zipper_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zipfa_fa_zipper_1 0 0 ;
  SIZE 9.12 BY 7.56 ;
  SYMMETRY X Y ;
  SITE zipfa_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.435 5.8 4.595 7.16 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.945 5.8 5.105 7.16 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.455 5.8 5.615 5.85 ;
        RECT 5.455 5.85 7.495 6.01 ;
        RECT 5.455 6.01 5.615 7.16 ;
        RECT 7.495 5.8 7.655 6.06 ;
    END
  END CI
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.5 2.28 3.66 2.49 ;
        RECT 3.5 2.49 3.66 2.54 ;
        RECT 3.66 2.33 7.705 2.49 ;
        RECT 4.69 2.49 4.85 3.38 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.5 5.8 3.66 6.01 ;
        RECT 3.5 6.01 3.66 6.06 ;
        RECT 3.66 5.85 4.17 6.01 ;
        RECT 4.01 6.01 4.17 7.16 ;
    END
  END CLK_N
  PIN S_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 5.41 0.77 5.46 ;
        RECT 0.61 5.46 8.6 5.62 ;
        RECT 0.61 5.62 0.77 5.67 ;
        RECT 3.16 5.62 3.32 6.52 ;
        RECT 7.7 5.01 7.96 5.17 ;
        RECT 7.75 5.17 7.91 5.46 ;
        RECT 8.6 5.46 8.76 7.16 ;
    END
  END S_N
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.61 1.89 0.77 1.94 ;
        RECT 0.61 1.94 8.215 2.1 ;
        RECT 0.61 2.1 0.77 2.15 ;
        RECT 3.16 2.1 3.32 3.18 ;
        RECT 4.64 1.15 4.9 1.31 ;
        RECT 4.69 1.31 4.85 1.94 ;
        RECT 8.005 2.1 8.165 3.38 ;
    END
  END CO_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
        RECT 0.78 2.92 0.94 3.56 ;
        RECT 0.78 4 0.94 5.22 ;
        RECT 3.67 2.92 3.83 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.78 0.22 0.94 1.23 ;
        RECT 7.75 0.22 7.91 1.23 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 9.12 7.78 ;
        RECT 0.78 6.26 0.94 7.34 ;
        RECT 3.67 6.26 3.83 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.22 7 0.48 7.16 ;
      RECT 0.27 0.63 0.43 3.18 ;
      RECT 0.27 4.28 0.43 7 ;
      RECT 0.43 1.55 2.18 1.71 ;
      RECT 3.62 4.67 5.41 4.83 ;
      RECT 4.13 0.81 5.92 0.97 ;
      RECT 4.64 4.33 8.47 4.49 ;
      RECT 5.15 1.15 5.41 1.31 ;
      RECT 5.2 1.31 5.36 1.55 ;
      RECT 5.2 1.55 6.73 1.71 ;
      RECT 6.17 0.81 7.45 0.97 ;
      RECT 6.68 1.15 6.94 1.31 ;
      RECT 6.73 1.31 6.89 1.71 ;
  END
END zipfa_fa_zipper_1

END LIBRARY
