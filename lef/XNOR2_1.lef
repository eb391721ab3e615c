# XNOR2_1: written by edder from its generated layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO XNOR2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN XNOR2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.57 0.64 1.89 ;
        RECT 2.52 1.57 2.68 2.02 ;
        RECT 2.32 2.02 2.68 2.18 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.99 1.57 1.15 1.83 ;
        RECT 1.84 1.57 2.17 1.895 ;
        RECT 1.15 1.575 1.585 1.785 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 0.57 3.53 0.97 ;
        RECT 2.735 2.735 3.025 3.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 2.39 2 3.56 ;
        RECT 3.37 2.81 3.53 3.56 ;
        RECT 0.31 2.975 0.47 3.56 ;
        RECT 1.33 2.975 1.49 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 1.33 0.22 1.49 0.835 ;
        RECT 2.35 0.22 2.51 0.97 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.31 0.575 0.47 1.18 ;
      RECT 1.84 0.71 2 1.18 ;
      RECT 2.86 0.71 3.02 0.97 ;
      RECT 2.8 0.76 2.86 0.97 ;
      RECT 2.8 0.97 2.96 1.34 ;
      RECT 0.755 1.155 1.045 1.365 ;
      RECT 0.31 1.18 0.755 1.34 ;
      RECT 1.84 1.18 2.8 1.34 ;
      RECT 2.965 1.57 3.255 1.905 ;
      RECT 0.755 2.415 1.045 2.625 ;
      RECT 0.82 2.625 0.98 3.235 ;
    LAYER Metal2 ;
      RECT 0.8 1.115 1 1.36 ;
      RECT 1 1.16 3.01 1.36 ;
      RECT 3.01 1.16 3.21 1.825 ;
      RECT 0.8 1.36 1 2.665 ;
    LAYER Via1 ;
      RECT 0.805 1.165 0.995 1.355 ;
      RECT 3.015 1.585 3.205 1.775 ;
      RECT 0.805 2.425 0.995 2.615 ;
  END
END XNOR2_1

END LIBRARY
