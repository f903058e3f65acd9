VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_buf_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_buf_4 0 0 ;
  SIZE 3.84 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.61 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.575 3.745 1.785 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 3.84 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 3.84 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.31 0.4 0.47 1.15 ;
        RECT 1.33 0.4 1.49 1.15 ;
        RECT 2.35 0.4 2.51 1.15 ;
        RECT 3.37 0.4 3.53 1.15 ;
        RECT 1.815 1.055 2.025 1.345 ;
        RECT 1.84 0.59 2 1.055 ;
        RECT 2.835 1.055 3.045 1.345 ;
        RECT 2.86 0.59 3.02 1.055 ;
        RECT 0.82 2.625 0.98 4.43 ;
        RECT 0.755 2.415 3.34 2.625 ;
        RECT 0.82 0.59 0.98 2.415 ;
        RECT 1.84 3.565 2 4.43 ;
        RECT 1.815 3.275 2.025 3.565 ;
        RECT 2.86 3.565 3.02 4.43 ;
        RECT 2.835 3.275 3.045 3.565 ;
        RECT 0.31 3.53 0.47 4.64 ;
        RECT 1.33 3.53 1.49 4.64 ;
        RECT 2.35 3.53 2.51 4.64 ;
        RECT 3.37 3.53 3.53 4.64 ;
    LAYER Metal2 ;
        RECT 1.82 1.055 2.02 3.565 ;
        RECT 2.84 1.055 3.04 3.565 ;
  END
END rodivo_buf_4

END LIBRARY
