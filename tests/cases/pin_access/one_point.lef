# A cell whose pin A takes one Via1: Metal2 obstructions leave one track over it
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO PA_ONE
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN PA_ONE 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.865 1.535 1.055 1.825 ;
    END
  END A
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
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0 0 0.62 3.78 ;
      RECT 1.30 0 1.92 3.78 ;
      RECT 0.62 0 1.30 1.2 ;
  END
END PA_ONE

END LIBRARY
