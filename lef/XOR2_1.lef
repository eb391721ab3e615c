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
        RECT 0.48 1.55 0.64 1.995 ;
        RECT 2.52 1.55 2.68 1.81 ;
        RECT 0.335 1.575 0.48 1.785 ;
        RECT 2.35 1.6 2.52 1.81 ;
        RECT 2.35 1.81 2.51 2.18 ;
        RECT 0.48 1.995 1.105 2.02 ;
        RECT 0.48 2.02 2.35 2.18 ;
        RECT 0.815 2.18 1.105 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 1.155 2.545 1.365 ;
        RECT 2.01 1.18 2.255 1.365 ;
        RECT 2.01 1.365 2.17 1.81 ;
        RECT 0.99 1.55 1.15 1.6 ;
        RECT 1.775 1.575 2.01 1.785 ;
        RECT 0.99 1.6 1.775 1.76 ;
        RECT 0.99 1.76 1.15 1.81 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.53 3.02 0.735 ;
        RECT 2.735 0.735 3.025 0.945 ;
        RECT 2.86 0.945 3.02 1.18 ;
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
      RECT 1.265 1.155 1.555 1.365 ;
      RECT 0.88 1.18 1.265 1.34 ;
      RECT 3.03 1.55 3.19 1.995 ;
      RECT 2.795 1.995 3.085 2.205 ;
      RECT 3.085 1.995 3.19 2.18 ;
      RECT 1.84 2.39 2 2.625 ;
      RECT 2.86 2.39 3.02 2.625 ;
      RECT 1.265 2.415 1.555 2.625 ;
      RECT 1.33 2.625 1.49 3.07 ;
      RECT 1.775 2.625 2.065 2.835 ;
      RECT 2.735 2.625 3.025 2.835 ;
      RECT 1.84 2.835 2 3.07 ;
      RECT 2.86 2.835 3.02 3.07 ;
    LAYER Metal2 ;
      RECT 1.31 1.115 1.51 2 ;
      RECT 2.84 1.955 3.04 2.245 ;
      RECT 1.31 2 2.84 2.2 ;
      RECT 1.31 2.2 1.51 2.665 ;
      RECT 1.82 2.585 2.02 2.63 ;
      RECT 2.78 2.585 2.98 2.875 ;
      RECT 1.82 2.63 2.78 2.83 ;
      RECT 1.82 2.83 2.02 2.875 ;
    LAYER Via1 ;
      RECT 1.315 1.165 1.505 1.355 ;
      RECT 2.845 2.005 3.035 2.195 ;
      RECT 1.315 2.425 1.505 2.615 ;
      RECT 1.825 2.635 2.015 2.825 ;
      RECT 2.785 2.635 2.975 2.825 ;
  END
END XOR2_1

END LIBRARY
