VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nokit_metal2_outside
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nokit_metal2_outside 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.385 2.205 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 1.44 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 1.44 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
        RECT 0.55 1.0 0.75 3.0 ;
  END
END nokit_metal2_outside

END LIBRARY
