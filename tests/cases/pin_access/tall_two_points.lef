# A double-height cell with two_points.lef's pin in each half: A below the VDD rail, B above it, mirrored
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE DoubleHeightSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 7.56 ;
END DoubleHeightSite

MACRO PA_TALL
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN PA_TALL 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleHeightSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 1.535 1.055 1.825 ;
        RECT 0.865 2.375 1.055 2.665 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 4.895 1.055 5.185 ;
        RECT 0.865 5.735 1.055 6.025 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0 7.34 1.92 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 0 0.62 7.56 ;
      RECT 1.30 0 1.92 7.56 ;
      RECT 0.62 0 1.30 1.2 ;
      RECT 0.62 6.36 1.30 7.56 ;
  END
END PA_TALL

END LIBRARY
