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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3946 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.48 1.55 0.64 1.995 ;
        RECT 2.605 1.55 2.765 2.18 ;
        RECT 0.48 1.995 1.585 2.02 ;
        RECT 0.48 2.02 2.605 2.18 ;
        RECT 0.815 2.18 1.585 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3946 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.99 1.55 1.15 1.575 ;
        RECT 2.095 1.55 2.255 1.81 ;
        RECT 0.99 1.575 2.095 1.785 ;
        RECT 0.99 1.785 1.15 1.81 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6401 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.86 0.53 3.02 0.735 ;
        RECT 2.735 0.735 3.025 0.945 ;
        RECT 2.86 0.945 3.02 1.34 ;
        RECT 3.02 1.18 3.75 1.34 ;
        RECT 3.59 1.34 3.75 2.39 ;
        RECT 3.37 2.39 3.75 2.6 ;
        RECT 3.215 2.415 3.37 2.625 ;
        RECT 3.37 2.6 3.53 3.07 ;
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
      RECT 2.285 1.155 2.575 1.365 ;
      RECT 0.09 1.18 2.285 1.34 ;
      RECT 0.09 1.34 0.25 2.6 ;
      RECT 3.115 1.55 3.275 1.81 ;
      RECT 2.945 1.575 3.115 1.785 ;
      RECT 3.275 1.575 3.34 1.785 ;
      RECT 1.84 2.39 2 3.07 ;
      RECT 2.86 2.39 3.02 3.07 ;
      RECT 1.775 2.415 1.84 2.625 ;
      RECT 2 2.415 2.065 2.625 ;
      RECT 2.735 2.415 2.86 2.625 ;
      RECT 3.02 2.415 3.025 2.625 ;
      RECT 0.25 2.44 1.33 2.6 ;
      RECT 1.33 2.44 1.49 3.07 ;
    LAYER Metal2 ;
      RECT 2.33 1.115 2.53 1.36 ;
      RECT 2.53 1.16 3.095 1.36 ;
      RECT 3.095 1.16 3.295 1.825 ;
      RECT 2.33 1.36 2.53 1.405 ;
      RECT 1.82 2.375 2.02 2.42 ;
      RECT 2.78 2.375 2.98 2.665 ;
      RECT 1.82 2.42 2.78 2.62 ;
      RECT 1.82 2.62 2.02 2.665 ;
    LAYER Via1 ;
      RECT 2.335 1.165 2.525 1.355 ;
      RECT 3.1 1.585 3.29 1.775 ;
      RECT 1.825 2.425 2.015 2.615 ;
      RECT 2.785 2.425 2.975 2.615 ;
  END
END XOR2_1

END LIBRARY
