VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_nandor_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_nandor_1 0 0 ;
  SIZE 2.4 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 1.575 1.93 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.98 2.415 1.42 2.625 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 1.575 0.865 1.785 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.29 2.835 2.11 3.045 ;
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
        RECT 0.865 0.4 1.025 0.82 ;
        RECT 0.33 1.055 0.54 1.345 ;
        RECT 0.355 0.6 0.515 1.055 ;
        RECT 1.35 1.055 1.56 1.345 ;
        RECT 1.375 0.69 1.535 1.055 ;
        RECT 1.86 1.055 2.07 1.345 ;
        RECT 1.885 0.69 2.045 1.055 ;
        RECT 1.885 3.045 2.045 4.34 ;
        RECT 0.355 3.045 0.515 4.4 ;
        RECT 1.375 3.44 1.535 4.64 ;
    LAYER Metal2 ;
        RECT 0.29 1.1 1.6 1.3 ;
        RECT 1.865 1.055 2.065 3.085 ;
  END
END rodivo_nandor_1

END LIBRARY
