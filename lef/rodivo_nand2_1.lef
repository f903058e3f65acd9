VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_nand2_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 2.415 1.345 2.625 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 1.575 1.825 1.785 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 2.835 1.855 3.045 ;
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
        RECT 1.63 0.4 1.79 1.25 ;
        RECT 0.585 1.055 0.795 1.345 ;
        RECT 0.61 0.69 0.77 1.055 ;
        RECT 0.61 3.045 0.77 4.39 ;
        RECT 1.63 3.045 1.79 4.39 ;
        RECT 1.12 3.49 1.28 4.64 ;
    LAYER Metal2 ;
        RECT 0.59 1.055 0.79 3.085 ;
  END
END rodivo_nand2_1

END LIBRARY
