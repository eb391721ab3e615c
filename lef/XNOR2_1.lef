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
        RECT 0.48 1.55 0.64 2.44 ;
        RECT 2.52 1.55 2.68 1.6 ;
        RECT 0.335 1.575 0.48 1.785 ;
        RECT 2.35 1.6 2.68 1.81 ;
        RECT 2.35 1.81 2.51 2.18 ;
        RECT 1.36 2.02 1.52 2.415 ;
        RECT 1.52 2.02 2.35 2.18 ;
        RECT 1.295 2.415 1.585 2.625 ;
        RECT 0.48 2.44 1.295 2.6 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.99 1.55 1.15 1.575 ;
        RECT 2.01 1.55 2.17 1.81 ;
        RECT 0.99 1.575 2.01 1.785 ;
        RECT 0.99 1.785 1.15 1.81 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.37 0.71 3.53 2.415 ;
        RECT 3.215 2.415 3.53 2.6 ;
        RECT 2.86 2.44 3.215 2.6 ;
        RECT 2.86 2.6 3.02 2.835 ;
        RECT 3.215 2.6 3.505 2.625 ;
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
      RECT 0.31 0.575 0.47 1.18 ;
      RECT 1.84 0.71 2 1.18 ;
      RECT 2.86 0.71 3.02 0.97 ;
      RECT 2.8 0.76 2.86 0.97 ;
      RECT 2.8 0.97 2.96 1.34 ;
      RECT 0.755 1.155 1.045 1.365 ;
      RECT 0.31 1.18 0.755 1.34 ;
      RECT 1.84 1.18 2.8 1.34 ;
      RECT 3.03 1.55 3.085 2.205 ;
      RECT 3.085 1.55 3.19 1.81 ;
      RECT 2.86 1.6 3.03 1.995 ;
      RECT 2.795 1.995 3.03 2.205 ;
      RECT 0.755 2.835 1.045 3.045 ;
      RECT 0.82 3.045 0.98 3.235 ;
    LAYER Metal2 ;
      RECT 0.8 1.115 1 2 ;
      RECT 2.84 1.955 3.04 2.245 ;
      RECT 0.8 2 2.84 2.2 ;
      RECT 0.8 2.2 1 3.085 ;
    LAYER Via1 ;
      RECT 0.805 1.165 0.995 1.355 ;
      RECT 2.845 2.005 3.035 2.195 ;
      RECT 0.805 2.845 0.995 3.035 ;
  END
END XNOR2_1

END LIBRARY
