VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_xnor2_1 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 1.995 2.305 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 2.835 2.815 3.045 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.78 1.995 4.225 2.205 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 4.32 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 4.32 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.315 0.4 1.475 0.91 ;
        RECT 2.335 0.4 2.495 1.15 ;
        RECT 0.27 1.055 0.48 1.345 ;
        RECT 0.295 0.69 0.455 1.055 ;
        RECT 3.33 1.055 3.54 1.345 ;
        RECT 3.355 0.59 3.515 1.055 ;
        RECT 1.825 0.59 1.985 1.575 ;
        RECT 1.76 1.575 3.07 1.785 ;
        RECT 2.845 0.59 3.005 1.575 ;
        RECT 0.23 2.415 3.325 2.625 ;
        RECT 2.845 3.565 3.005 4.32 ;
        RECT 2.82 3.275 3.03 3.565 ;
        RECT 0.805 3.565 0.965 4.35 ;
        RECT 0.78 3.275 0.99 3.565 ;
        RECT 0.295 4.13 0.455 4.64 ;
        RECT 1.315 4.13 1.475 4.64 ;
        RECT 1.825 3.49 1.985 4.64 ;
        RECT 3.355 3.59 3.515 4.64 ;
    LAYER Metal2 ;
        RECT 3.335 1.055 3.535 2.245 ;
        RECT 0.275 1.055 0.475 2.665 ;
        RECT 0.785 2.375 0.985 3.565 ;
        RECT 2.825 1.955 3.025 3.565 ;
  END
END rodivo_xnor2_1

END LIBRARY
