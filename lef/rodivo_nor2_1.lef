VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_nor2_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 2.415 1.165 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.995 1.675 2.205 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.575 1.855 1.785 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 2.4 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 2.4 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 1.12 0.4 1.28 1.15 ;
        RECT 0.61 0.59 0.77 1.575 ;
        RECT 1.63 0.59 1.79 1.575 ;
        RECT 1.63 3.565 1.79 4.39 ;
        RECT 1.605 3.275 1.815 3.565 ;
        RECT 0.61 3.49 0.77 4.64 ;
    LAYER Metal2 ;
        RECT 1.61 1.535 1.81 3.565 ;
  END
END rodivo_nor2_1

END LIBRARY
