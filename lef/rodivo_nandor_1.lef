VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_nandor_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_nandor_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.575 2.17 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.415 1.66 2.625 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 1.575 1.075 1.785 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.53 2.835 2.35 3.045 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 2.88 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 2.88 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.105 0.4 1.265 1.25 ;
        RECT 0.57 1.055 0.78 1.345 ;
        RECT 0.595 0.69 0.755 1.055 ;
        RECT 1.59 1.055 1.8 1.345 ;
        RECT 1.615 0.69 1.775 1.055 ;
        RECT 2.1 1.055 2.31 1.345 ;
        RECT 2.125 0.69 2.285 1.055 ;
        RECT 2.125 3.045 2.285 4.34 ;
        RECT 0.595 3.045 0.755 4.4 ;
        RECT 1.615 3.44 1.775 4.64 ;
    LAYER Metal2 ;
        RECT 0.53 1.1 1.84 1.3 ;
        RECT 2.105 1.055 2.305 3.085 ;
  END
END rodivo_nandor_1

END LIBRARY
