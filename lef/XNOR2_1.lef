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
        RECT 0.335 1.51 0.64 1.83 ;
        RECT 2.37 1.57 2.745 1.83 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.155 1.585 1.365 ;
        RECT 1.36 1.365 1.52 1.57 ;
        RECT 1.16 1.57 1.52 1.6 ;
        RECT 2.01 1.57 2.17 1.83 ;
        RECT 1.16 1.6 2.01 1.76 ;
        RECT 1.16 1.76 1.32 1.83 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.37 0.71 3.53 2.44 ;
        RECT 2.86 2.44 3.02 2.835 ;
        RECT 3.02 2.44 3.53 2.6 ;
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
      RECT 0.31 0.575 0.47 0.785 ;
      RECT 0.47 0.625 0.98 0.785 ;
      RECT 1.84 0.71 2 1.18 ;
      RECT 2.86 0.71 3.02 0.97 ;
      RECT 2.8 0.76 2.86 0.97 ;
      RECT 0.31 0.785 0.47 0.835 ;
      RECT 0.82 0.785 0.98 2.44 ;
      RECT 2.8 0.97 2.96 1.34 ;
      RECT 1.84 1.18 2.8 1.34 ;
      RECT 3.03 1.57 3.19 2.18 ;
      RECT 1.36 2.02 1.52 2.44 ;
      RECT 1.52 2.02 3.03 2.18 ;
      RECT 0.82 2.44 1.52 2.6 ;
      RECT 0.82 2.6 0.98 3.235 ;
    LAYER Metal2 ;
      RECT 0.38 1.535 0.58 1.58 ;
      RECT 2.5 1.535 2.7 1.825 ;
      RECT 0.38 1.58 2.5 1.78 ;
      RECT 0.38 1.78 0.58 1.825 ;
    LAYER Via1 ;
      RECT 0.385 1.585 0.575 1.775 ;
      RECT 2.505 1.585 2.695 1.775 ;
  END
END XNOR2_1

END LIBRARY
