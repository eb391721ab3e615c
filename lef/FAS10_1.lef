# FAS10_1: written by edder from its generated layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO FAS10_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN FAS10_1 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.36 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.078 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.66 0.5 5.82 0.735 ;
        RECT 5.82 0.58 5.84 2.02 ;
        RECT 5.615 0.735 5.82 0.945 ;
        RECT 5.84 0.735 5.905 0.945 ;
        RECT 5.68 0.945 5.82 2.02 ;
        RECT 7.775 1.13 7.935 1.18 ;
        RECT 7.52 1.18 8.24 1.39 ;
        RECT 7.52 1.39 7.68 2.18 ;
        RECT 8.08 1.39 8.24 2.44 ;
        RECT 5.68 2.02 5.82 2.835 ;
        RECT 5.82 2.02 5.84 3.23 ;
        RECT 5.84 2.02 7.52 2.18 ;
        RECT 8.795 2.39 8.955 2.65 ;
        RECT 8.08 2.44 8.795 2.6 ;
        RECT 5.615 2.835 5.82 3.045 ;
        RECT 5.84 2.835 5.905 3.045 ;
        RECT 5.66 3.045 5.82 3.28 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.102 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1456 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.85 0.5 3.01 0.735 ;
        RECT 2.735 0.735 3.025 0.945 ;
        RECT 2.85 0.945 3.01 1.18 ;
        RECT 2.085 1.13 2.245 1.18 ;
        RECT 3.835 1.13 3.995 1.39 ;
        RECT 2.245 1.155 2.545 1.18 ;
        RECT 2.085 1.18 3.835 1.34 ;
        RECT 2.085 1.34 2.245 1.39 ;
        RECT 2.245 1.34 2.545 1.365 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.426 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1066 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.2 0.5 4.36 0.735 ;
        RECT 4.175 0.735 4.465 0.945 ;
        RECT 4.2 0.945 4.36 2.835 ;
        RECT 3.105 1.55 3.265 1.6 ;
        RECT 3.105 1.6 4.2 1.76 ;
        RECT 3.105 1.76 3.265 1.81 ;
        RECT 4.175 2.835 4.465 3.045 ;
        RECT 4.2 3.045 4.36 3.28 ;
    END
  END CI
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3349 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.58 0.53 10.74 0.945 ;
        RECT 10.74 0.58 10.95 0.945 ;
        RECT 10.415 0.735 10.58 0.945 ;
        RECT 10.79 0.945 10.95 2.81 ;
        RECT 10.58 2.81 10.74 3.07 ;
        RECT 10.74 2.81 10.95 3.02 ;
        RECT 10.415 2.835 10.58 3.045 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3349 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 0.53 0.46 0.945 ;
        RECT 0.09 0.58 0.3 0.945 ;
        RECT 0.46 0.735 0.625 0.945 ;
        RECT 0.09 0.945 0.25 2.81 ;
        RECT 0.09 2.81 0.3 3.02 ;
        RECT 0.3 2.81 0.46 3.07 ;
        RECT 0.46 2.835 0.625 3.045 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.81 2.81 0.97 3.56 ;
        RECT 1.83 2.81 1.99 3.56 ;
        RECT 10.07 2.81 10.23 3.56 ;
        RECT 8.285 3.02 8.445 3.56 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 0.81 0.22 0.97 0.76 ;
        RECT 1.83 0.22 1.99 0.76 ;
        RECT 8.54 0.22 8.7 0.76 ;
        RECT 10.07 0.22 10.23 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.32 0.5 1.48 1.18 ;
      RECT 2.34 0.5 2.5 0.58 ;
      RECT 3.47 0.5 3.63 0.58 ;
      RECT 4.93 0.5 5.09 1.955 ;
      RECT 6.39 0.5 6.55 0.76 ;
      RECT 7.265 0.5 7.28 1.535 ;
      RECT 7.28 0.5 7.425 0.76 ;
      RECT 8.03 0.5 8.19 0.58 ;
      RECT 9.05 0.5 9.21 0.58 ;
      RECT 9.56 0.5 9.72 1.34 ;
      RECT 2.32 0.58 2.5 0.735 ;
      RECT 3.28 0.58 3.63 0.76 ;
      RECT 6.55 0.58 6.8 0.76 ;
      RECT 7.12 0.58 7.265 1.535 ;
      RECT 8.03 0.58 8.24 0.735 ;
      RECT 9.04 0.58 9.21 0.735 ;
      RECT 2.255 0.735 2.545 0.945 ;
      RECT 3.215 0.735 3.28 0.945 ;
      RECT 6.8 0.735 6.865 0.945 ;
      RECT 8.015 0.735 8.305 0.945 ;
      RECT 8.975 0.735 9.265 0.945 ;
      RECT 3.28 0.76 3.505 0.945 ;
      RECT 6.575 0.76 6.8 0.945 ;
      RECT 5.295 1.13 5.455 2.375 ;
      RECT 6.755 1.13 6.915 1.39 ;
      RECT 8.475 1.155 8.765 1.365 ;
      RECT 0.555 1.18 0.715 2.44 ;
      RECT 0.715 1.18 1.48 1.34 ;
      RECT 6.16 1.18 6.755 1.34 ;
      RECT 9.72 1.18 10.485 1.34 ;
      RECT 6.16 1.34 6.32 1.575 ;
      RECT 10.325 1.34 10.485 2.44 ;
      RECT 8.54 1.365 8.765 1.55 ;
      RECT 4.54 1.395 4.75 1.825 ;
      RECT 7.095 1.535 7.265 1.825 ;
      RECT 7.265 1.535 7.305 1.825 ;
      RECT 1.065 1.55 1.225 1.995 ;
      RECT 8.54 1.55 8.795 1.76 ;
      RECT 8.795 1.55 8.955 1.81 ;
      RECT 9.815 1.55 9.975 1.81 ;
      RECT 1.765 1.575 2.055 1.785 ;
      RECT 6.095 1.575 6.385 1.785 ;
      RECT 9.52 1.6 9.815 1.81 ;
      RECT 1.83 1.785 1.99 2.02 ;
      RECT 9.52 1.81 9.68 2.18 ;
      RECT 4.905 1.955 5.115 2.245 ;
      RECT 3.835 1.97 3.995 2.23 ;
      RECT 1.065 1.995 1.295 2.18 ;
      RECT 1.295 1.995 1.585 2.205 ;
      RECT 8.475 1.995 8.765 2.02 ;
      RECT 1.83 2.02 3.835 2.18 ;
      RECT 8.475 2.02 8.765 2.205 ;
      RECT 8.765 2.02 9.52 2.18 ;
      RECT 2.85 2.18 3.01 2.81 ;
      RECT 5.27 2.375 5.48 2.665 ;
      RECT 4.565 2.39 4.725 2.44 ;
      RECT 6.025 2.39 6.185 2.44 ;
      RECT 3.215 2.415 3.505 2.625 ;
      RECT 6.185 2.415 6.385 2.44 ;
      RECT 7.535 2.415 7.825 2.625 ;
      RECT 0.555 2.44 1.32 2.6 ;
      RECT 1.32 2.44 1.48 3.07 ;
      RECT 4.565 2.44 5.27 2.6 ;
      RECT 6.025 2.44 7.535 2.6 ;
      RECT 9.56 2.44 9.72 3.07 ;
      RECT 9.72 2.44 10.485 2.6 ;
      RECT 4.565 2.6 4.725 2.65 ;
      RECT 6.025 2.6 6.185 2.65 ;
      RECT 6.185 2.6 6.385 2.625 ;
      RECT 3.28 2.625 3.505 2.81 ;
      RECT 7.6 2.625 7.76 3.02 ;
      RECT 6.615 2.795 6.825 3.085 ;
      RECT 2.595 2.81 2.755 3.07 ;
      RECT 2.755 2.81 3.01 3.02 ;
      RECT 3.28 2.81 3.63 3.02 ;
      RECT 4.655 2.835 4.72 3.045 ;
      RECT 4.72 2.835 4.945 3.02 ;
      RECT 6.39 2.86 6.615 3.085 ;
      RECT 7.095 3.005 7.33 3.295 ;
      RECT 3.47 3.02 3.63 3.07 ;
      RECT 4.72 3.02 5.09 3.23 ;
      RECT 7.01 3.02 7.095 3.28 ;
      RECT 7.52 3.02 7.68 3.28 ;
      RECT 7.68 3.02 7.76 3.23 ;
      RECT 9.05 3.02 9.21 3.28 ;
      RECT 8.73 3.045 9.05 3.255 ;
      RECT 6.39 3.085 6.55 3.28 ;
      RECT 4.93 3.23 5.09 3.28 ;
    LAYER Metal2 ;
      RECT 3.26 0.695 3.46 2 ;
      RECT 6.62 0.695 6.82 0.94 ;
      RECT 8.06 0.695 8.26 1.16 ;
      RECT 9.02 0.695 9.22 2.42 ;
      RECT 1.81 0.74 2.545 0.94 ;
      RECT 6.82 0.74 7.58 0.94 ;
      RECT 7.58 0.74 7.78 1.58 ;
      RECT 1.81 0.94 2.01 1.825 ;
      RECT 6.62 0.94 6.82 3.085 ;
      RECT 8.52 1.115 8.72 1.405 ;
      RECT 8.06 1.16 8.52 1.36 ;
      RECT 6.14 1.535 6.34 2.665 ;
      RECT 7.1 1.535 7.3 3.05 ;
      RECT 4.22 1.58 4.42 2 ;
      RECT 4.42 1.58 4.79 1.78 ;
      RECT 7.58 1.58 8.06 1.78 ;
      RECT 8.06 1.58 8.26 2 ;
      RECT 1.34 1.955 1.54 3.05 ;
      RECT 4.91 1.955 5.11 2 ;
      RECT 3.26 2 3.46 2.665 ;
      RECT 3.46 2 4.42 2.2 ;
      RECT 4.7 2 5.11 2.245 ;
      RECT 8.06 2 8.765 2.2 ;
      RECT 4.7 2.245 4.9 3.085 ;
      RECT 5.275 2.375 5.475 2.42 ;
      RECT 7.58 2.375 7.78 2.42 ;
      RECT 3.74 2.42 4.7 2.62 ;
      RECT 5.275 2.42 6.14 2.62 ;
      RECT 7.58 2.42 7.78 2.665 ;
      RECT 7.78 2.42 9.22 2.62 ;
      RECT 3.74 2.62 3.94 3.25 ;
      RECT 5.275 2.62 5.475 2.665 ;
      RECT 8.775 3.005 8.975 3.295 ;
      RECT 1.34 3.05 3.74 3.25 ;
      RECT 7.1 3.05 8.775 3.25 ;
      RECT 7.1 3.25 7.3 3.295 ;
    LAYER Via1 ;
      RECT 2.305 0.745 2.495 0.935 ;
      RECT 3.265 0.745 3.455 0.935 ;
      RECT 6.625 0.745 6.815 0.935 ;
      RECT 8.065 0.745 8.255 0.935 ;
      RECT 9.025 0.745 9.215 0.935 ;
      RECT 8.525 1.165 8.715 1.355 ;
      RECT 1.815 1.585 2.005 1.775 ;
      RECT 4.55 1.585 4.74 1.775 ;
      RECT 6.145 1.585 6.335 1.775 ;
      RECT 7.105 1.585 7.295 1.775 ;
      RECT 1.345 2.005 1.535 2.195 ;
      RECT 4.915 2.005 5.105 2.195 ;
      RECT 8.525 2.005 8.715 2.195 ;
      RECT 3.265 2.425 3.455 2.615 ;
      RECT 5.28 2.425 5.47 2.615 ;
      RECT 6.145 2.425 6.335 2.615 ;
      RECT 7.585 2.425 7.775 2.615 ;
      RECT 4.705 2.845 4.895 3.035 ;
      RECT 6.625 2.845 6.815 3.035 ;
      RECT 7.105 3.055 7.295 3.245 ;
      RECT 8.78 3.055 8.97 3.245 ;
  END
END FAS10_1

END LIBRARY
