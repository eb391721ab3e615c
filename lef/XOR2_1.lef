# XOR2_1: written by edder from its generated layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO XOR2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN XOR2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.115 0.48 1.785 ;
        RECT 0.48 1.115 0.665 1.405 ;
        RECT 1.775 1.155 2.065 1.34 ;
        RECT 2.065 1.18 2.52 1.34 ;
        RECT 2.52 1.18 2.68 1.83 ;
        RECT 1.775 1.34 2.065 1.365 ;
        RECT 0.48 1.405 0.64 1.83 ;
        RECT 0.335 1.575 0.455 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.965 1.535 1.15 1.83 ;
        RECT 1.15 1.535 1.175 1.825 ;
        RECT 2.01 1.57 2.17 1.83 ;
        RECT 1.775 1.575 2.01 1.785 ;
        RECT 0.88 1.62 0.965 1.995 ;
        RECT 0.965 1.83 1.105 2.205 ;
        RECT 0.815 1.995 0.965 2.205 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.53 3.02 1.18 ;
        RECT 3.215 1.155 3.505 1.18 ;
        RECT 2.86 1.18 3.215 1.34 ;
        RECT 3.215 1.18 3.53 1.365 ;
        RECT 3.37 1.365 3.53 3.07 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.35 2.39 2.51 3.56 ;
        RECT 0.31 2.81 0.47 3.56 ;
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
        RECT 0.31 0.22 0.47 0.76 ;
        RECT 1.33 0.22 1.49 0.76 ;
        RECT 1.84 0.22 2 0.97 ;
        RECT 3.37 0.22 3.53 0.79 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.82 0.5 0.98 0.58 ;
      RECT 0.82 0.58 1.04 0.76 ;
      RECT 0.88 0.76 1.04 1.18 ;
      RECT 0.88 1.18 1.36 1.34 ;
      RECT 1.36 1.18 1.52 2.02 ;
      RECT 3.03 1.57 3.19 1.83 ;
      RECT 2.86 1.62 3.03 1.83 ;
      RECT 2.86 1.83 3.02 2.18 ;
      RECT 1.36 2.02 1.52 2.81 ;
      RECT 1.52 2.02 2.86 2.18 ;
      RECT 1.84 2.39 2 3.07 ;
      RECT 2.86 2.39 3.02 3.07 ;
      RECT 1.775 2.415 1.84 2.625 ;
      RECT 2 2.415 2.065 2.625 ;
      RECT 2.735 2.415 2.86 2.625 ;
      RECT 3.02 2.415 3.025 2.625 ;
      RECT 1.33 2.81 1.52 3.02 ;
      RECT 1.33 3.02 1.49 3.07 ;
    LAYER Metal2 ;
      RECT 0.46 1.115 0.66 1.405 ;
      RECT 0.66 1.16 2.065 1.36 ;
      RECT 0.925 1.58 2.065 1.78 ;
      RECT 1.82 2.375 2.02 2.42 ;
      RECT 2.78 2.375 2.98 2.665 ;
      RECT 1.82 2.42 2.78 2.62 ;
      RECT 1.82 2.62 2.02 2.665 ;
    LAYER Via1 ;
      RECT 0.465 1.165 0.655 1.355 ;
      RECT 1.825 1.165 2.015 1.355 ;
      RECT 0.975 1.585 1.165 1.775 ;
      RECT 1.825 1.585 2.015 1.775 ;
      RECT 1.825 2.425 2.015 2.615 ;
      RECT 2.785 2.425 2.975 2.615 ;
  END
END XOR2_1

END LIBRARY
