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
        RECT 0.65 1.57 0.81 2.02 ;
        RECT 2.605 1.57 2.765 2.18 ;
        RECT 2.255 1.995 2.545 2.205 ;
        RECT 2.545 1.995 2.605 2.18 ;
        RECT 0.65 2.02 2.255 2.18 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 1.57 1.32 1.6 ;
        RECT 2.01 1.57 2.17 1.83 ;
        RECT 1.32 1.575 1.585 1.6 ;
        RECT 1.16 1.6 2.01 1.76 ;
        RECT 1.16 1.76 1.585 1.785 ;
        RECT 1.16 1.785 1.32 1.83 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.53 3.02 0.735 ;
        RECT 2.795 0.735 3.085 0.945 ;
        RECT 3.37 2.39 3.53 3.07 ;
        RECT 3.215 2.415 3.37 2.625 ;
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
      RECT 0.82 0.5 0.98 1.18 ;
      RECT 0.31 1.18 3.115 1.34 ;
      RECT 3.115 1.18 3.275 1.83 ;
      RECT 0.31 1.34 0.47 2.6 ;
      RECT 1.84 2.39 2 3.07 ;
      RECT 2.86 2.39 3.02 3.07 ;
      RECT 1.775 2.415 1.84 2.625 ;
      RECT 2 2.415 2.065 2.625 ;
      RECT 2.735 2.415 2.86 2.625 ;
      RECT 3.02 2.415 3.025 2.625 ;
      RECT 0.47 2.44 1.33 2.6 ;
      RECT 1.33 2.44 1.49 3.07 ;
    LAYER Metal2 ;
      RECT 2.84 0.695 3.04 0.94 ;
      RECT 3.04 0.74 3.46 0.94 ;
      RECT 2.84 0.94 3.04 0.985 ;
      RECT 3.26 0.94 3.46 2.665 ;
      RECT 1.82 1.58 2.78 1.78 ;
      RECT 2.78 1.58 2.98 2.665 ;
      RECT 1.82 1.78 2.02 2.665 ;
    LAYER Via1 ;
      RECT 2.845 0.745 3.035 0.935 ;
      RECT 1.825 2.425 2.015 2.615 ;
      RECT 2.785 2.425 2.975 2.615 ;
      RECT 3.265 2.425 3.455 2.615 ;
  END
END XOR2_1

END LIBRARY
