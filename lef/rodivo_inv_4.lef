VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_inv_4 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 2.35 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.835 2.095 3.045 ;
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
        RECT 0.34 0.4 0.5 1.15 ;
        RECT 1.36 0.4 1.52 1.15 ;
        RECT 2.38 0.4 2.54 1.15 ;
        RECT 0.825 1.055 1.035 1.345 ;
        RECT 0.85 0.59 1.01 1.055 ;
        RECT 1.845 1.055 2.055 1.345 ;
        RECT 1.87 0.59 2.03 1.055 ;
        RECT 0.85 3.565 1.01 4.43 ;
        RECT 0.825 3.275 1.035 3.565 ;
        RECT 1.87 3.565 2.03 4.43 ;
        RECT 1.845 3.275 2.055 3.565 ;
        RECT 0.34 3.53 0.5 4.64 ;
        RECT 1.36 3.53 1.52 4.64 ;
        RECT 2.38 3.53 2.54 4.64 ;
    LAYER Metal2 ;
        RECT 0.83 1.055 1.03 3.565 ;
        RECT 1.85 1.055 2.05 3.565 ;
  END
END rodivo_inv_4

END LIBRARY
