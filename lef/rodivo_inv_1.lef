VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.685 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.415 1.345 2.625 ;
    END
  END Y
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
        RECT 0.385 0.4 0.545 1.15 ;
        RECT 0.895 0.59 1.055 2.415 ;
        RECT 0.895 2.625 1.055 4.43 ;
        RECT 0.385 3.53 0.545 4.64 ;
  END
END rodivo_inv_1

END LIBRARY
