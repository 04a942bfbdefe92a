# written by zipfa.lef from the layout of zipfa_fa_cmos_1
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zipfa_fa_cmos_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zipfa_fa_cmos_1 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE zipfa_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.12 1.105 1.28 2.585 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.8 4.555 4.96 6.955 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.675 4.375 5.835 ;
        RECT 4.375 5.115 4.535 6.495 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.27 4.35 0.43 6.79 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.86 0.77 2.02 3.21 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.865 4 1.025 4.925 ;
        RECT 2.505 2.27 2.665 3.56 ;
        RECT 3.015 4 3.175 4.925 ;
        RECT 4.035 4 4.195 5.29 ;
        RECT 4.545 2.635 4.705 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 2.505 0.22 2.665 1.37 ;
        RECT 4.545 0.22 4.705 1.005 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 7.34 5.76 7.78 ;
        RECT 0.865 6.555 1.025 7.34 ;
        RECT 3.015 6.555 3.175 7.34 ;
        RECT 4.035 6.19 4.195 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.61 5.15 0.77 6.2 ;
      RECT 0.61 6.2 2.205 6.36 ;
      RECT 0.77 5.15 2.205 5.31 ;
      RECT 2.2 1.725 3.525 1.885 ;
      RECT 2.455 5.15 3.735 5.31 ;
      RECT 2.455 6.2 3.735 6.36 ;
      RECT 3.525 0.77 3.685 3.21 ;
      RECT 3.985 1.2 5.265 1.36 ;
      RECT 3.985 2.25 5.265 2.41 ;
  END
END zipfa_fa_cmos_1

END LIBRARY
