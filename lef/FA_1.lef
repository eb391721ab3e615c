# FA_1: written by edder from its generated layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FA_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN FA_1 0 0 ;
  SIZE 8.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.13 1.165 1.18 ;
        RECT 2.245 1.13 2.405 1.155 ;
        RECT 4.195 1.13 4.355 1.18 ;
        RECT 5.435 1.13 5.595 1.39 ;
        RECT 1.165 1.155 1.585 1.18 ;
        RECT 2.245 1.155 2.545 1.18 ;
        RECT 1.005 1.18 5.435 1.34 ;
        RECT 1.005 1.34 1.165 1.39 ;
        RECT 1.165 1.34 1.585 1.365 ;
        RECT 2.245 1.34 2.545 1.365 ;
        RECT 4.195 1.34 4.355 1.39 ;
        RECT 2.245 1.365 2.405 1.39 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.495 1.55 0.655 1.575 ;
        RECT 2.725 1.55 2.885 1.6 ;
        RECT 3.715 1.55 3.875 1.81 ;
        RECT 5.945 1.55 6.105 1.81 ;
        RECT 0.335 1.575 1.105 1.6 ;
        RECT 3.695 1.575 3.715 1.785 ;
        RECT 3.875 1.575 3.985 1.785 ;
        RECT 5.37 1.575 5.66 1.6 ;
        RECT 0.335 1.6 3.695 1.76 ;
        RECT 5.37 1.6 5.945 1.76 ;
        RECT 0.335 1.76 1.105 1.785 ;
        RECT 2.725 1.76 2.885 1.81 ;
        RECT 5.37 1.76 5.66 1.785 ;
        RECT 0.495 1.785 0.655 1.81 ;
      LAYER Metal2 ;
        RECT 3.695 1.58 5.66 1.78 ;
      LAYER Via1 ;
        RECT 3.745 1.585 3.935 1.775 ;
        RECT 5.42 1.585 5.61 1.775 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 1.97 1.675 2.02 ;
        RECT 3.235 1.97 3.395 2.23 ;
        RECT 6.455 1.97 6.615 2.23 ;
        RECT 3.215 1.995 3.235 2.205 ;
        RECT 3.395 1.995 3.505 2.205 ;
        RECT 5.88 1.995 6.17 2.02 ;
        RECT 6.615 1.995 6.865 2.205 ;
        RECT 1.515 2.02 3.215 2.18 ;
        RECT 5.88 2.02 6.455 2.18 ;
        RECT 1.515 2.18 1.675 2.23 ;
        RECT 5.88 2.18 6.17 2.205 ;
      LAYER Metal2 ;
        RECT 3.26 1.955 3.46 2 ;
        RECT 5.925 1.955 6.125 2.245 ;
        RECT 3.26 2 5.925 2.2 ;
        RECT 3.26 2.2 3.46 2.245 ;
      LAYER Via1 ;
        RECT 3.265 2.005 3.455 2.195 ;
        RECT 5.93 2.005 6.12 2.195 ;
    END
  END CI
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.24 0.53 8.4 1.18 ;
        RECT 7.6 1.18 7.76 1.995 ;
        RECT 7.76 1.18 8.4 1.34 ;
        RECT 7.535 1.995 7.825 2.205 ;
        RECT 7.6 2.205 7.76 2.44 ;
        RECT 8.015 2.415 8.24 2.625 ;
        RECT 8.24 2.415 8.305 2.81 ;
        RECT 7.6 2.44 8.015 2.6 ;
        RECT 8.08 2.625 8.24 3.02 ;
        RECT 8.24 2.81 8.4 3.07 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.22 0.53 7.28 1.34 ;
        RECT 7.28 0.53 7.38 0.79 ;
        RECT 7.12 0.58 7.22 1.34 ;
        RECT 7.055 0.735 7.12 0.945 ;
        RECT 7.28 0.79 7.345 0.945 ;
        RECT 6.455 1.18 6.615 1.575 ;
        RECT 6.615 1.18 7.12 1.34 ;
        RECT 6.39 1.575 6.68 1.785 ;
        RECT 7.055 2.81 7.38 3.115 ;
      LAYER Metal2 ;
        RECT 6.39 1.58 7.3 1.78 ;
        RECT 7.1 1.78 7.3 3.085 ;
      LAYER Via1 ;
        RECT 6.44 1.585 6.63 1.775 ;
        RECT 7.105 2.845 7.295 3.035 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.75 2.81 0.91 3.56 ;
        RECT 2.98 2.81 3.14 3.56 ;
        RECT 5.69 2.81 5.85 3.56 ;
        RECT 6.71 2.81 6.87 3.56 ;
        RECT 7.73 2.81 7.89 3.56 ;
        RECT 0 3.56 8.64 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.75 0.22 0.91 0.76 ;
        RECT 2.98 0.22 3.14 0.76 ;
        RECT 5.69 0.22 5.85 0.76 ;
        RECT 6.71 0.22 6.87 0.76 ;
        RECT 7.73 0.22 7.89 0.79 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.425 0.465 0.76 ;
      RECT 1.195 0.425 1.485 0.76 ;
      RECT 5.135 0.425 5.425 0.76 ;
      RECT 6.095 0.425 6.385 0.76 ;
      RECT 1.88 0.5 2.04 0.735 ;
      RECT 4.56 0.5 4.655 0.92 ;
      RECT 4.655 0.5 4.72 0.945 ;
      RECT 1.815 0.735 2.105 0.945 ;
      RECT 3.65 0.735 3.94 0.76 ;
      RECT 4.72 0.735 4.945 0.945 ;
      RECT 3.65 0.76 4.56 0.92 ;
      RECT 3.65 0.92 3.94 0.945 ;
      RECT 7.96 1.535 8.275 1.825 ;
      RECT 4.925 1.55 5.085 1.81 ;
      RECT 6.965 1.55 7.125 1.81 ;
      RECT 4.195 1.6 4.925 1.76 ;
      RECT 7.125 1.6 7.28 1.81 ;
      RECT 4.195 1.76 4.355 2.44 ;
      RECT 7.12 1.81 7.28 2.6 ;
      RECT 1.815 2.415 2.105 2.44 ;
      RECT 0.24 2.44 1.26 2.6 ;
      RECT 1.26 2.44 1.42 3.07 ;
      RECT 1.815 2.44 2.105 2.625 ;
      RECT 2.105 2.44 7.12 2.6 ;
      RECT 0.24 2.6 0.4 3.07 ;
      RECT 1.88 2.625 2.04 3.07 ;
      RECT 4.56 2.81 4.72 3.07 ;
      RECT 5.135 2.81 5.425 3.145 ;
      RECT 6.095 2.81 6.385 3.145 ;
      RECT 3.65 2.835 3.94 2.86 ;
      RECT 3.65 2.86 4.56 3.02 ;
      RECT 3.65 3.02 3.94 3.045 ;
    LAYER Metal2 ;
      RECT 0.22 0.485 0.42 0.53 ;
      RECT 1.24 0.485 1.44 0.775 ;
      RECT 5.18 0.485 5.38 0.53 ;
      RECT 6.14 0.485 6.34 0.775 ;
      RECT 0.22 0.53 1.24 0.73 ;
      RECT 5.18 0.53 6.14 0.73 ;
      RECT 1.86 0.695 2.06 2.665 ;
      RECT 3.695 0.695 3.895 0.985 ;
      RECT 4.7 0.695 4.9 1.36 ;
      RECT 0.22 0.73 0.42 0.775 ;
      RECT 5.18 0.73 5.38 0.775 ;
      RECT 2.78 0.74 3.695 0.94 ;
      RECT 2.78 0.94 2.98 2.84 ;
      RECT 4.9 1.16 7.965 1.36 ;
      RECT 7.965 1.16 8.165 1.825 ;
      RECT 3.695 2.795 3.895 3.085 ;
      RECT 5.18 2.795 5.38 2.84 ;
      RECT 6.14 2.795 6.34 3.085 ;
      RECT 2.78 2.84 3.695 3.04 ;
      RECT 5.18 2.84 6.14 3.04 ;
      RECT 5.18 3.04 5.38 3.085 ;
    LAYER Via1 ;
      RECT 0.225 0.535 0.415 0.725 ;
      RECT 1.245 0.535 1.435 0.725 ;
      RECT 5.185 0.535 5.375 0.725 ;
      RECT 6.145 0.535 6.335 0.725 ;
      RECT 1.865 0.745 2.055 0.935 ;
      RECT 3.7 0.745 3.89 0.935 ;
      RECT 4.705 0.745 4.895 0.935 ;
      RECT 7.97 1.585 8.16 1.775 ;
      RECT 1.865 2.425 2.055 2.615 ;
      RECT 3.7 2.845 3.89 3.035 ;
      RECT 5.185 2.845 5.375 3.035 ;
      RECT 6.145 2.845 6.335 3.035 ;
  END
END FA_1

END LIBRARY
