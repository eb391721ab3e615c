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
        RECT 2.32 1.18 2.68 1.34 ;
        RECT 2.52 1.34 2.68 1.83 ;
        RECT 0.335 1.51 0.64 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 1.505 2.17 1.83 ;
        RECT 0.99 1.57 1.15 1.83 ;
        RECT 0.88 1.62 0.99 1.995 ;
        RECT 0.99 1.83 1.105 2.205 ;
        RECT 0.815 1.995 0.99 2.205 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.8 0.46 3.02 0.92 ;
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
      RECT 0.82 0.5 0.98 0.58 ;
      RECT 0.82 0.58 1.04 0.76 ;
      RECT 0.88 0.76 1.04 1.18 ;
      RECT 0.88 1.18 1.33 1.34 ;
      RECT 1.33 1.18 1.49 2.02 ;
      RECT 3.03 1.57 3.19 2.18 ;
      RECT 1.33 2.02 1.49 3.07 ;
      RECT 1.49 2.02 3.03 2.18 ;
      RECT 1.84 2.39 2 3.07 ;
      RECT 2.86 2.39 3.02 3.07 ;
      RECT 1.775 2.415 1.84 2.625 ;
      RECT 2 2.415 2.065 2.625 ;
      RECT 2.735 2.415 2.86 2.625 ;
      RECT 3.02 2.415 3.025 2.625 ;
    LAYER Metal2 ;
      RECT 1.82 2.375 2.02 2.42 ;
      RECT 2.78 2.375 2.98 2.665 ;
      RECT 1.82 2.42 2.78 2.62 ;
      RECT 1.82 2.62 2.02 2.665 ;
    LAYER Via1 ;
      RECT 1.825 2.425 2.015 2.615 ;
      RECT 2.785 2.425 2.975 2.615 ;
  END
END XOR2_1

END LIBRARY
