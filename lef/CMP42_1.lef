# CMP42_1: written by edder from its generated layout; do not edit
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE DoubleHeightSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleHeightSite

MACRO CMP42_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN CMP42_1 0 0 ;
  SIZE 9.12 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleHeightSite ;
  PIN X1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4797 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.52 1.13 1.68 1.18 ;
        RECT 2.76 1.13 2.92 1.18 ;
        RECT 5.25 1.13 5.41 1.18 ;
        RECT 6.49 1.13 6.65 1.39 ;
        RECT 1.68 1.155 2.545 1.18 ;
        RECT 1.52 1.18 6.49 1.34 ;
        RECT 1.52 1.34 1.68 1.39 ;
        RECT 1.68 1.34 2.545 1.365 ;
        RECT 2.76 1.34 2.92 1.39 ;
        RECT 5.25 1.34 5.41 1.39 ;
    END
  END X1
  PIN X2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4797 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 1.55 1.2 1.6 ;
        RECT 3.27 1.55 3.43 1.6 ;
        RECT 4.77 1.55 4.93 1.6 ;
        RECT 7 1.55 7.16 1.81 ;
        RECT 1.2 1.575 1.585 1.6 ;
        RECT 2.735 1.575 3.025 1.6 ;
        RECT 1.04 1.6 7 1.76 ;
        RECT 1.04 1.76 1.2 1.81 ;
        RECT 1.2 1.76 1.585 1.785 ;
        RECT 2.735 1.76 3.025 1.785 ;
        RECT 3.27 1.76 3.43 1.81 ;
        RECT 4.77 1.76 4.93 1.81 ;
    END
  END X2
  PIN X3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3731 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.25 1.97 2.41 2.02 ;
        RECT 4.29 1.97 4.45 2.02 ;
        RECT 7.51 1.97 7.67 2.6 ;
        RECT 3.215 1.995 3.985 2.02 ;
        RECT 2.25 2.02 6.49 2.18 ;
        RECT 6.49 2.02 6.65 2.44 ;
        RECT 2.25 2.18 2.41 2.23 ;
        RECT 3.215 2.18 3.985 2.205 ;
        RECT 4.29 2.18 4.45 2.23 ;
        RECT 6.49 2.44 7.51 2.6 ;
    END
  END X3
  PIN X4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4797 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.04 5.75 1.2 5.8 ;
        RECT 3.27 5.75 3.43 5.8 ;
        RECT 4.77 5.75 4.93 5.8 ;
        RECT 7 5.75 7.16 6.01 ;
        RECT 1.2 5.775 2.065 5.8 ;
        RECT 1.04 5.8 7 5.96 ;
        RECT 1.04 5.96 1.2 6.01 ;
        RECT 1.2 5.96 2.065 5.985 ;
        RECT 3.27 5.96 3.43 6.01 ;
        RECT 4.77 5.96 4.93 6.01 ;
    END
  END X4
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3731 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.49 4.96 7.51 5.12 ;
        RECT 7.51 4.96 7.67 5.59 ;
        RECT 6.49 5.12 6.65 5.54 ;
        RECT 2.25 5.33 2.41 5.38 ;
        RECT 4.29 5.33 4.45 5.38 ;
        RECT 2.41 5.355 3.025 5.38 ;
        RECT 2.25 5.38 6.49 5.54 ;
        RECT 2.25 5.54 2.41 5.59 ;
        RECT 2.41 5.54 3.025 5.565 ;
        RECT 4.29 5.54 4.45 5.59 ;
    END
  END CI
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3349 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.275 4.49 8.435 5.38 ;
        RECT 8.275 5.38 8.52 5.54 ;
        RECT 8.36 5.54 8.52 6.195 ;
        RECT 8.52 5.775 8.785 5.985 ;
        RECT 8.015 6.195 8.275 6.405 ;
        RECT 8.275 6.195 8.52 6.38 ;
        RECT 8.275 6.38 8.435 7.03 ;
    END
  END SUM
  PIN CARRY
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3349 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 4.49 0.435 4.935 ;
        RECT 0.09 4.54 0.275 4.935 ;
        RECT 0.09 4.935 1.105 5.145 ;
        RECT 0.09 5.145 0.25 6.77 ;
        RECT 0.09 6.77 0.435 6.98 ;
        RECT 0.275 6.98 0.435 7.03 ;
    END
  END CARRY
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3349 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 0.53 0.435 0.58 ;
        RECT 0.09 0.58 0.435 0.79 ;
        RECT 0.09 0.79 0.25 2.415 ;
        RECT 0.09 2.415 1.105 2.625 ;
        RECT 0.09 2.625 0.275 3.02 ;
        RECT 0.275 2.625 0.435 3.07 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.785 2.81 0.945 3.56 ;
        RECT 3.015 2.81 3.175 3.56 ;
        RECT 4.035 2.81 4.195 3.56 ;
        RECT 6.745 2.81 6.905 3.56 ;
        RECT 7.765 2.81 7.925 4.75 ;
        RECT 0 3.56 7.765 4 ;
        RECT 7.925 3.56 9.12 4 ;
        RECT 0.785 4 0.945 4.75 ;
        RECT 3.015 4 3.175 4.75 ;
        RECT 4.035 4 4.195 4.75 ;
        RECT 6.745 4 6.905 4.75 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 0.785 0.22 0.945 0.76 ;
        RECT 3.015 0.22 3.175 0.76 ;
        RECT 4.035 0.22 4.195 0.835 ;
        RECT 6.745 0.22 6.905 0.76 ;
        RECT 7.765 0.22 7.925 0.76 ;
        RECT 4.035 6.725 4.195 7.34 ;
        RECT 0.785 6.8 0.945 7.34 ;
        RECT 3.015 6.8 3.175 7.34 ;
        RECT 6.745 6.8 6.905 7.34 ;
        RECT 7.765 6.8 7.925 7.34 ;
        RECT 0 7.34 9.12 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.095 0.48 7.305 0.775 ;
      RECT 1.885 0.5 2.045 0.58 ;
      RECT 2.505 0.5 2.665 0.76 ;
      RECT 3.525 0.5 3.685 0.76 ;
      RECT 5.615 0.5 5.775 0.735 ;
      RECT 6.235 0.5 6.395 0.76 ;
      RECT 7.305 0.5 7.415 0.76 ;
      RECT 2.335 0.525 2.505 0.735 ;
      RECT 2.665 0.525 2.73 0.735 ;
      RECT 3.355 0.525 3.525 0.735 ;
      RECT 3.685 0.525 3.75 0.735 ;
      RECT 6.065 0.525 6.235 0.735 ;
      RECT 6.395 0.525 6.46 0.735 ;
      RECT 8.275 0.53 8.435 0.74 ;
      RECT 1.84 0.58 2.045 0.76 ;
      RECT 8.435 0.58 8.86 0.74 ;
      RECT 1.295 0.735 1.585 0.76 ;
      RECT 5.55 0.735 5.84 0.945 ;
      RECT 8.275 0.74 8.435 0.79 ;
      RECT 8.7 0.74 8.86 2.86 ;
      RECT 1.295 0.76 1.585 0.945 ;
      RECT 1.585 0.76 2 0.92 ;
      RECT 0.975 1.155 1.265 1.365 ;
      RECT 6.935 1.155 7.225 1.34 ;
      RECT 0.53 1.18 0.975 1.34 ;
      RECT 7.225 1.18 8.02 1.34 ;
      RECT 8.02 1.18 8.18 1.81 ;
      RECT 0.53 1.34 0.69 2.18 ;
      RECT 6.935 1.34 7.225 1.365 ;
      RECT 0.69 2.02 1.84 2.18 ;
      RECT 1.84 2.02 2 2.44 ;
      RECT 0.53 2.18 0.69 2.23 ;
      RECT 5.98 2.39 6.14 2.65 ;
      RECT 1.84 2.44 5.98 2.6 ;
      RECT 1.84 2.6 2 2.81 ;
      RECT 7.095 2.79 7.305 3.085 ;
      RECT 1.84 2.81 1.885 3.02 ;
      RECT 1.885 2.81 2.045 3.07 ;
      RECT 2.505 2.81 2.665 3.07 ;
      RECT 3.525 2.81 3.685 3.07 ;
      RECT 5.615 2.81 5.775 3.07 ;
      RECT 6.235 2.81 6.395 3.07 ;
      RECT 7.305 2.81 7.415 3.07 ;
      RECT 8.275 2.81 8.435 2.86 ;
      RECT 2.335 2.835 2.505 3.045 ;
      RECT 2.665 2.835 2.73 3.045 ;
      RECT 3.355 2.835 3.525 3.045 ;
      RECT 3.685 2.835 3.75 3.045 ;
      RECT 5.445 2.835 5.615 3.045 ;
      RECT 5.775 2.835 5.84 3.045 ;
      RECT 6.065 2.835 6.235 3.045 ;
      RECT 6.395 2.835 6.46 3.045 ;
      RECT 8.275 2.86 8.435 3.07 ;
      RECT 8.435 2.86 8.86 3.02 ;
      RECT 7.095 4.475 7.305 4.77 ;
      RECT 1.885 4.49 2.045 4.75 ;
      RECT 2.505 4.49 2.665 4.75 ;
      RECT 3.525 4.49 3.685 4.75 ;
      RECT 5.615 4.49 5.775 4.75 ;
      RECT 6.235 4.49 6.395 4.75 ;
      RECT 7.305 4.49 7.415 4.75 ;
      RECT 2.335 4.515 2.505 4.725 ;
      RECT 2.665 4.515 2.73 4.725 ;
      RECT 3.355 4.515 3.525 4.725 ;
      RECT 3.685 4.515 3.75 4.725 ;
      RECT 5.445 4.515 5.615 4.725 ;
      RECT 5.775 4.515 5.84 4.725 ;
      RECT 6.065 4.515 6.235 4.725 ;
      RECT 6.395 4.515 6.46 4.725 ;
      RECT 1.84 4.54 1.885 4.75 ;
      RECT 1.84 4.75 2 4.96 ;
      RECT 5.98 4.91 6.14 5.17 ;
      RECT 1.84 4.96 5.98 5.12 ;
      RECT 1.84 5.12 2 5.54 ;
      RECT 0.53 5.33 0.69 5.38 ;
      RECT 0.53 5.38 0.69 6.22 ;
      RECT 0.69 5.38 1.84 5.54 ;
      RECT 8.02 5.75 8.18 6.01 ;
      RECT 7.535 5.775 7.825 5.8 ;
      RECT 7.535 5.8 8.02 5.96 ;
      RECT 7.535 5.96 7.825 5.985 ;
      RECT 1.52 6.17 1.68 6.22 ;
      RECT 2.76 6.17 2.92 6.22 ;
      RECT 5.25 6.17 5.41 6.22 ;
      RECT 6.49 6.17 6.65 6.22 ;
      RECT 8.7 6.17 8.86 6.615 ;
      RECT 0.975 6.195 1.265 6.405 ;
      RECT 7.535 6.195 7.825 6.405 ;
      RECT 0.53 6.22 0.975 6.38 ;
      RECT 1.52 6.22 7.535 6.38 ;
      RECT 1.52 6.38 1.68 6.43 ;
      RECT 2.76 6.38 2.92 6.43 ;
      RECT 5.25 6.38 5.41 6.43 ;
      RECT 6.49 6.38 6.65 6.43 ;
      RECT 1.295 6.615 1.585 6.8 ;
      RECT 5.55 6.615 5.84 6.825 ;
      RECT 8.635 6.615 8.925 6.825 ;
      RECT 1.585 6.64 2 6.8 ;
      RECT 7.095 6.785 7.305 7.08 ;
      RECT 1.295 6.8 1.585 6.825 ;
      RECT 1.84 6.8 2.045 6.98 ;
      RECT 2.505 6.8 2.665 7.06 ;
      RECT 3.525 6.8 3.685 7.06 ;
      RECT 6.235 6.8 6.395 7.06 ;
      RECT 7.305 6.8 7.415 7.06 ;
      RECT 2.335 6.825 2.505 7.035 ;
      RECT 2.665 6.825 2.73 7.035 ;
      RECT 3.355 6.825 3.525 7.035 ;
      RECT 3.685 6.825 3.75 7.035 ;
      RECT 5.615 6.825 5.775 7.06 ;
      RECT 6.065 6.825 6.235 7.035 ;
      RECT 6.395 6.825 6.46 7.035 ;
      RECT 1.885 6.98 2.045 7.06 ;
    LAYER Metal2 ;
      RECT 2.485 0.485 2.685 0.53 ;
      RECT 3.505 0.485 3.705 0.775 ;
      RECT 6.215 0.485 6.415 0.53 ;
      RECT 7.1 0.485 7.3 0.775 ;
      RECT 2.485 0.53 3.505 0.73 ;
      RECT 6.215 0.53 7.1 0.73 ;
      RECT 1.34 0.695 1.54 1.36 ;
      RECT 5.595 0.695 5.795 1.16 ;
      RECT 2.485 0.73 2.685 0.775 ;
      RECT 6.215 0.73 6.415 0.775 ;
      RECT 1.02 1.115 1.22 1.405 ;
      RECT 1.22 1.115 1.34 1.36 ;
      RECT 6.98 1.115 7.18 1.405 ;
      RECT 5.595 1.16 6.98 1.36 ;
      RECT 5.595 1.36 5.795 3.085 ;
      RECT 2.485 2.795 2.685 2.84 ;
      RECT 3.505 2.795 3.705 3.085 ;
      RECT 6.215 2.795 6.415 2.84 ;
      RECT 7.1 2.795 7.3 3.085 ;
      RECT 2.485 2.84 3.505 3.04 ;
      RECT 6.215 2.84 7.1 3.04 ;
      RECT 2.485 3.04 2.685 3.085 ;
      RECT 6.215 3.04 6.415 3.085 ;
      RECT 2.485 4.475 2.685 4.52 ;
      RECT 3.505 4.475 3.705 4.765 ;
      RECT 5.595 4.475 5.795 6.865 ;
      RECT 6.215 4.475 6.415 4.52 ;
      RECT 7.1 4.475 7.3 4.765 ;
      RECT 2.485 4.52 3.505 4.72 ;
      RECT 6.215 4.52 7.1 4.72 ;
      RECT 2.485 4.72 2.685 4.765 ;
      RECT 6.215 4.72 6.415 4.765 ;
      RECT 5.795 5.78 7.825 5.98 ;
      RECT 1.02 6.155 1.22 6.445 ;
      RECT 1.22 6.2 1.34 6.445 ;
      RECT 1.34 6.2 1.54 6.865 ;
      RECT 7.535 6.2 7.825 6.4 ;
      RECT 7.58 6.4 7.825 6.62 ;
      RECT 8.68 6.575 8.88 6.865 ;
      RECT 7.58 6.62 8.68 6.82 ;
      RECT 2.485 6.785 2.685 6.83 ;
      RECT 3.505 6.785 3.705 7.075 ;
      RECT 6.215 6.785 6.415 6.83 ;
      RECT 7.1 6.785 7.3 7.075 ;
      RECT 2.485 6.83 3.505 7.03 ;
      RECT 6.215 6.83 7.1 7.03 ;
      RECT 2.485 7.03 2.685 7.075 ;
      RECT 6.215 7.03 6.415 7.075 ;
    LAYER Via1 ;
      RECT 2.49 0.535 2.68 0.725 ;
      RECT 3.51 0.535 3.7 0.725 ;
      RECT 6.22 0.535 6.41 0.725 ;
      RECT 7.105 0.535 7.295 0.725 ;
      RECT 1.345 0.745 1.535 0.935 ;
      RECT 5.6 0.745 5.79 0.935 ;
      RECT 1.025 1.165 1.215 1.355 ;
      RECT 6.985 1.165 7.175 1.355 ;
      RECT 2.49 2.845 2.68 3.035 ;
      RECT 3.51 2.845 3.7 3.035 ;
      RECT 5.6 2.845 5.79 3.035 ;
      RECT 6.22 2.845 6.41 3.035 ;
      RECT 7.105 2.845 7.295 3.035 ;
      RECT 2.49 4.525 2.68 4.715 ;
      RECT 3.51 4.525 3.7 4.715 ;
      RECT 5.6 4.525 5.79 4.715 ;
      RECT 6.22 4.525 6.41 4.715 ;
      RECT 7.105 4.525 7.295 4.715 ;
      RECT 7.585 5.785 7.775 5.975 ;
      RECT 1.025 6.205 1.215 6.395 ;
      RECT 7.585 6.205 7.775 6.395 ;
      RECT 1.345 6.625 1.535 6.815 ;
      RECT 5.6 6.625 5.79 6.815 ;
      RECT 8.685 6.625 8.875 6.815 ;
      RECT 2.49 6.835 2.68 7.025 ;
      RECT 3.51 6.835 3.7 7.025 ;
      RECT 6.22 6.835 6.41 7.025 ;
      RECT 7.105 6.835 7.295 7.025 ;
  END
END CMP42_1

END LIBRARY
