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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4797 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.13 1.645 1.18 ;
        RECT 2.725 1.13 2.885 1.155 ;
        RECT 5.215 1.13 5.375 1.18 ;
        RECT 6.455 1.13 6.615 1.39 ;
        RECT 2.255 1.155 3.025 1.18 ;
        RECT 1.485 1.18 6.455 1.34 ;
        RECT 1.485 1.34 1.645 1.39 ;
        RECT 2.255 1.34 3.025 1.365 ;
        RECT 5.215 1.34 5.375 1.39 ;
        RECT 2.725 1.365 2.885 1.39 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4797 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 1.97 1.165 2.02 ;
        RECT 3.235 1.97 3.395 2.02 ;
        RECT 4.735 1.97 4.895 2.02 ;
        RECT 6.965 1.97 7.125 2.23 ;
        RECT 1.775 1.995 2.065 2.02 ;
        RECT 2.735 1.995 3.025 2.02 ;
        RECT 1.005 2.02 6.965 2.18 ;
        RECT 1.005 2.18 1.165 2.23 ;
        RECT 1.775 2.18 2.065 2.205 ;
        RECT 2.735 2.18 3.025 2.205 ;
        RECT 3.235 2.18 3.395 2.23 ;
        RECT 4.735 2.18 4.895 2.23 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3731 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 1.55 2.375 1.6 ;
        RECT 4.255 1.55 4.415 1.6 ;
        RECT 7.475 1.55 7.635 1.81 ;
        RECT 3.215 1.575 3.985 1.6 ;
        RECT 2.215 1.6 7.475 1.76 ;
        RECT 2.215 1.76 2.375 1.81 ;
        RECT 3.215 1.76 3.985 1.785 ;
        RECT 4.255 1.76 4.415 1.81 ;
    END
  END CI
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3349 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.24 0.53 8.4 0.79 ;
        RECT 8.4 0.58 8.55 0.79 ;
        RECT 8.39 0.79 8.55 2.81 ;
        RECT 7.535 1.995 8.39 2.205 ;
        RECT 8.24 2.81 8.4 3.07 ;
        RECT 8.4 2.81 8.55 3.02 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3349 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.24 0.53 0.4 0.58 ;
        RECT 0.09 0.58 0.4 0.79 ;
        RECT 0.09 0.79 0.25 2.81 ;
        RECT 0.25 1.155 1.105 1.365 ;
        RECT 0.09 2.81 0.24 3.02 ;
        RECT 0.24 2.81 0.4 3.07 ;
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
        RECT 4 2.81 4.16 3.56 ;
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
        RECT 4 0.22 4.16 0.835 ;
        RECT 6.71 0.22 6.87 0.76 ;
        RECT 7.73 0.22 7.89 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.85 0.5 2.01 0.76 ;
      RECT 2.47 0.5 2.63 0.76 ;
      RECT 3.49 0.5 3.65 0.76 ;
      RECT 5.58 0.5 5.74 0.735 ;
      RECT 6.2 0.5 6.36 0.76 ;
      RECT 7.22 0.5 7.435 0.76 ;
      RECT 2.3 0.525 2.47 0.735 ;
      RECT 2.63 0.525 2.695 0.735 ;
      RECT 3.32 0.525 3.49 0.735 ;
      RECT 3.65 0.525 3.715 0.735 ;
      RECT 6.03 0.525 6.2 0.735 ;
      RECT 6.36 0.525 6.425 0.735 ;
      RECT 7.055 0.525 7.22 0.735 ;
      RECT 1.485 0.58 1.71 0.735 ;
      RECT 1.71 0.58 1.85 0.76 ;
      RECT 1.42 0.735 1.71 0.945 ;
      RECT 5.515 0.735 5.805 0.945 ;
      RECT 6.9 1.155 7.19 1.34 ;
      RECT 7.19 1.18 7.985 1.34 ;
      RECT 7.985 1.18 8.145 1.81 ;
      RECT 6.9 1.34 7.19 1.365 ;
      RECT 1.42 1.575 1.71 1.785 ;
      RECT 0.495 1.6 1.42 1.76 ;
      RECT 0.495 1.76 0.655 2.44 ;
      RECT 5.945 2.39 6.105 2.65 ;
      RECT 0.495 2.44 5.945 2.6 ;
      RECT 1.84 2.6 2 2.81 ;
      RECT 1.84 2.81 2.01 3.02 ;
      RECT 2.47 2.81 2.63 3.07 ;
      RECT 3.49 2.81 3.65 3.07 ;
      RECT 5.58 2.81 5.74 3.07 ;
      RECT 6.2 2.81 6.36 3.07 ;
      RECT 7.22 2.81 7.435 3.07 ;
      RECT 2.3 2.835 2.47 3.045 ;
      RECT 2.63 2.835 2.695 3.045 ;
      RECT 3.32 2.835 3.49 3.045 ;
      RECT 3.65 2.835 3.715 3.045 ;
      RECT 5.41 2.835 5.58 3.045 ;
      RECT 5.74 2.835 5.805 3.045 ;
      RECT 6.03 2.835 6.2 3.045 ;
      RECT 6.36 2.835 6.425 3.045 ;
      RECT 7.055 2.835 7.22 3.045 ;
      RECT 1.85 3.02 2.01 3.07 ;
    LAYER Metal2 ;
      RECT 2.45 0.485 2.65 0.53 ;
      RECT 3.47 0.485 3.67 0.775 ;
      RECT 6.18 0.485 6.38 0.53 ;
      RECT 7.1 0.485 7.3 0.775 ;
      RECT 2.45 0.53 3.47 0.73 ;
      RECT 6.18 0.53 7.1 0.73 ;
      RECT 1.465 0.695 1.665 1.825 ;
      RECT 5.56 0.695 5.76 1.16 ;
      RECT 2.45 0.73 2.65 0.775 ;
      RECT 6.18 0.73 6.38 0.775 ;
      RECT 6.945 1.115 7.145 1.405 ;
      RECT 5.56 1.16 6.945 1.36 ;
      RECT 5.56 1.36 5.76 3.085 ;
      RECT 2.45 2.795 2.65 2.84 ;
      RECT 3.47 2.795 3.67 3.085 ;
      RECT 6.18 2.795 6.38 2.84 ;
      RECT 7.1 2.795 7.3 3.085 ;
      RECT 2.45 2.84 3.47 3.04 ;
      RECT 6.18 2.84 7.1 3.04 ;
      RECT 2.45 3.04 2.65 3.085 ;
      RECT 6.18 3.04 6.38 3.085 ;
    LAYER Via1 ;
      RECT 2.455 0.535 2.645 0.725 ;
      RECT 3.475 0.535 3.665 0.725 ;
      RECT 6.185 0.535 6.375 0.725 ;
      RECT 7.105 0.535 7.295 0.725 ;
      RECT 1.47 0.745 1.66 0.935 ;
      RECT 5.565 0.745 5.755 0.935 ;
      RECT 6.95 1.165 7.14 1.355 ;
      RECT 1.47 1.585 1.66 1.775 ;
      RECT 2.455 2.845 2.645 3.035 ;
      RECT 3.475 2.845 3.665 3.035 ;
      RECT 5.565 2.845 5.755 3.035 ;
      RECT 6.185 2.845 6.375 3.035 ;
      RECT 7.105 2.845 7.295 3.035 ;
  END
END FA_1

END LIBRARY
