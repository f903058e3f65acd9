VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nokit_obs_joins_pins
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN nokit_obs_joins_pins 0 0 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.835 1.345 3.045 ;
    END
  END B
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
    LAYER Metal1 ;
        RECT 0.165 2.205 0.325 3.0 ;
        RECT 0.165 3.0 0.915 3.16 ;
  END
END nokit_obs_joins_pins

END LIBRARY
