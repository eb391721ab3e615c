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
        RECT 1.005 1.97 1.165 2.02 ;
        RECT 2.245 1.97 2.405 2.02 ;
        RECT 4.195 1.97 4.355 2.02 ;
        RECT 5.435 1.97 5.595 2.23 ;
        RECT 1.165 1.995 1.585 2.02 ;
        RECT 1.005 2.02 5.435 2.18 ;
        RECT 1.005 2.18 1.165 2.23 ;
        RECT 1.165 2.18 1.585 2.205 ;
        RECT 2.245 2.18 2.405 2.23 ;
        RECT 4.195 2.18 4.355 2.23 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.24 1.18 5.435 1.34 ;
        RECT 5.435 1.18 5.595 1.6 ;
        RECT 4.24 1.34 4.4 1.78 ;
        RECT 0.495 1.57 0.655 1.6 ;
        RECT 2.725 1.57 2.885 1.6 ;
        RECT 3.715 1.57 3.875 1.62 ;
        RECT 5.945 1.57 6.105 1.83 ;
        RECT 2.255 1.575 2.725 1.6 ;
        RECT 0.495 1.6 3.715 1.62 ;
        RECT 5.435 1.6 5.945 1.76 ;
        RECT 0.495 1.62 3.715 1.76 ;
        RECT 3.715 1.62 3.875 1.83 ;
        RECT 3.875 1.62 4.24 1.78 ;
        RECT 0.495 1.76 0.655 1.83 ;
        RECT 2.255 1.76 2.725 1.785 ;
        RECT 2.725 1.76 2.885 1.83 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 1.13 1.675 1.18 ;
        RECT 3.235 1.13 3.395 1.18 ;
        RECT 6.455 1.13 6.615 1.39 ;
        RECT 2.255 1.155 2.545 1.18 ;
        RECT 3.695 1.155 3.985 1.365 ;
        RECT 5.88 1.155 6.17 1.18 ;
        RECT 1.515 1.18 3.695 1.34 ;
        RECT 5.88 1.18 6.455 1.34 ;
        RECT 1.515 1.34 1.675 1.39 ;
        RECT 2.255 1.34 2.545 1.365 ;
        RECT 3.235 1.34 3.395 1.39 ;
        RECT 5.88 1.34 6.17 1.365 ;
    END
  END CI
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.24 0.53 8.4 1.34 ;
        RECT 7.535 1.155 7.825 1.18 ;
        RECT 7.535 1.18 8.24 1.34 ;
        RECT 7.535 1.34 7.825 1.365 ;
        RECT 7.6 1.365 7.76 2.44 ;
        RECT 7.6 2.44 8.08 2.6 ;
        RECT 8.08 2.44 8.24 3.02 ;
        RECT 8.24 2.81 8.4 3.07 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.22 0.53 7.38 0.735 ;
        RECT 7.12 0.58 7.22 0.735 ;
        RECT 7.055 0.735 7.38 0.79 ;
        RECT 7.055 0.79 7.345 0.945 ;
        RECT 7.12 0.945 7.28 1.155 ;
        RECT 7.055 1.155 7.345 1.365 ;
        RECT 7.055 2.415 7.22 2.625 ;
        RECT 7.22 2.415 7.345 2.81 ;
        RECT 7.12 2.625 7.22 3.02 ;
        RECT 7.22 2.81 7.38 3.07 ;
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
      RECT 5.135 0.425 5.425 0.76 ;
      RECT 6.095 0.425 6.385 0.76 ;
      RECT 0.24 0.5 0.4 1.18 ;
      RECT 1.26 0.5 1.42 0.735 ;
      RECT 1.88 0.5 2.04 0.735 ;
      RECT 4.56 0.5 4.72 0.92 ;
      RECT 1.195 0.735 1.485 0.945 ;
      RECT 1.815 0.735 2.105 0.945 ;
      RECT 3.65 0.735 3.94 0.76 ;
      RECT 3.65 0.76 3.94 0.945 ;
      RECT 3.94 0.76 4.56 0.92 ;
      RECT 0.94 1.155 1.23 1.365 ;
      RECT 0.24 1.18 0.94 1.34 ;
      RECT 4.775 1.57 5.15 1.83 ;
      RECT 6.965 1.57 7.125 2.18 ;
      RECT 7.985 1.57 8.145 1.955 ;
      RECT 6.39 1.575 6.68 1.785 ;
      RECT 6.455 1.785 6.615 2.02 ;
      RECT 7.96 1.955 8.17 2.245 ;
      RECT 5.945 2.02 6.105 2.6 ;
      RECT 6.105 2.02 6.965 2.18 ;
      RECT 1.815 2.415 2.105 2.44 ;
      RECT 0.24 2.44 1.26 2.6 ;
      RECT 1.26 2.44 1.42 3.07 ;
      RECT 1.815 2.44 2.105 2.625 ;
      RECT 2.105 2.44 5.945 2.6 ;
      RECT 0.24 2.6 0.4 3.07 ;
      RECT 1.88 2.625 2.04 3.07 ;
      RECT 4.56 2.81 4.72 3.07 ;
      RECT 5.135 2.81 5.425 3.145 ;
      RECT 6.095 2.81 6.385 3.145 ;
      RECT 3.65 2.835 3.94 2.86 ;
      RECT 3.65 2.86 4.56 3.02 ;
      RECT 3.65 3.02 3.94 3.045 ;
    LAYER Metal2 ;
      RECT 5.18 0.485 5.38 0.53 ;
      RECT 6.14 0.485 6.34 0.775 ;
      RECT 5.18 0.53 6.14 0.73 ;
      RECT 1.24 0.695 1.44 1.115 ;
      RECT 1.86 0.695 2.06 2.665 ;
      RECT 5.18 0.73 5.38 0.775 ;
      RECT 3.26 0.74 3.94 0.94 ;
      RECT 3.26 0.94 3.46 2.2 ;
      RECT 0.985 1.115 1.185 1.405 ;
      RECT 1.185 1.115 1.44 1.36 ;
      RECT 7.1 1.115 7.3 2.42 ;
      RECT 3.695 1.16 6.17 1.36 ;
      RECT 4.86 1.58 6.68 1.78 ;
      RECT 7.965 1.955 8.165 3.04 ;
      RECT 3.46 2 6.62 2.2 ;
      RECT 6.62 2 6.82 2.84 ;
      RECT 3.26 2.2 3.46 2.84 ;
      RECT 7.055 2.42 7.345 2.62 ;
      RECT 3.695 2.795 3.895 3.085 ;
      RECT 5.18 2.795 5.38 2.84 ;
      RECT 6.14 2.795 6.34 3.085 ;
      RECT 3.26 2.84 3.695 3.04 ;
      RECT 5.18 2.84 6.14 3.04 ;
      RECT 6.62 2.84 7.965 3.04 ;
      RECT 5.18 3.04 5.38 3.085 ;
    LAYER Via1 ;
      RECT 5.185 0.535 5.375 0.725 ;
      RECT 6.145 0.535 6.335 0.725 ;
      RECT 1.245 0.745 1.435 0.935 ;
      RECT 1.865 0.745 2.055 0.935 ;
      RECT 3.7 0.745 3.89 0.935 ;
      RECT 0.99 1.165 1.18 1.355 ;
      RECT 3.745 1.165 3.935 1.355 ;
      RECT 5.93 1.165 6.12 1.355 ;
      RECT 7.105 1.165 7.295 1.355 ;
      RECT 4.91 1.585 5.1 1.775 ;
      RECT 6.44 1.585 6.63 1.775 ;
      RECT 7.97 2.005 8.16 2.195 ;
      RECT 1.865 2.425 2.055 2.615 ;
      RECT 7.105 2.425 7.295 2.615 ;
      RECT 3.7 2.845 3.89 3.035 ;
      RECT 5.185 2.845 5.375 3.035 ;
      RECT 6.145 2.845 6.335 3.035 ;
  END
END FA_1

END LIBRARY
