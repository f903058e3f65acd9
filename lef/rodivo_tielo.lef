VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_tielo 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN L
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.995 1.36 2.205 ;
    END
  END L
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 1.92 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 1.92 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.37 0.4 0.53 0.82 ;
        RECT 0.88 0.6 1.04 1.995 ;
        RECT 1.39 3.045 1.55 4.35 ;
        RECT 0.56 2.835 1.615 3.045 ;
        RECT 0.88 4.13 1.04 4.64 ;
  END
END rodivo_tielo

END LIBRARY
