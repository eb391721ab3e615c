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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3634 LAYER Metal1 ;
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
      ANTENNAGATEAREA 0.3634 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.16 1.55 1.32 1.575 ;
        RECT 2.095 1.55 2.255 1.81 ;
        RECT 1.16 1.575 2.095 1.785 ;
        RECT 1.16 1.785 1.32 1.81 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6213 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.37 0.71 3.53 0.97 ;
        RECT 3.53 0.76 3.75 0.97 ;
        RECT 3.59 0.97 3.75 2.415 ;
        RECT 3.215 2.415 3.505 2.625 ;
        RECT 3.505 2.415 3.75 2.6 ;
        RECT 2.86 2.44 3.215 2.6 ;
        RECT 2.86 2.6 3.02 2.835 ;
        RECT 2.735 2.835 3.025 3.045 ;
        RECT 2.86 3.045 3.02 3.07 ;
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
      RECT 0.31 0.575 0.47 0.835 ;
      RECT 0.09 0.625 0.31 0.835 ;
      RECT 1.84 0.71 2 0.97 ;
      RECT 2.86 0.71 3.02 0.97 ;
      RECT 1.67 0.735 1.84 0.945 ;
      RECT 2 0.735 2.065 0.945 ;
      RECT 2.735 0.735 2.86 0.945 ;
      RECT 3.02 0.735 3.13 0.945 ;
      RECT 0.09 0.835 0.25 1.34 ;
      RECT 0.25 1.18 3.115 1.34 ;
      RECT 3.115 1.18 3.275 1.81 ;
      RECT 0.09 1.34 0.25 2.6 ;
      RECT 0.25 2.44 0.98 2.6 ;
      RECT 0.82 2.6 0.98 3.235 ;
    LAYER Metal2 ;
      RECT 1.82 0.695 2.02 0.74 ;
      RECT 2.78 0.695 2.98 0.985 ;
      RECT 1.82 0.74 2.78 0.94 ;
      RECT 1.82 0.94 2.02 0.985 ;
    LAYER Via1 ;
      RECT 1.825 0.745 2.015 0.935 ;
      RECT 2.785 0.745 2.975 0.935 ;
  END
END XNOR2_1

END LIBRARY
