VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_inv_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_inv_8 0 0 ;
  SIZE 4.8 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 4.33 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.725 2.835 4.705 3.045 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 4.8 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 4.8 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.28 0.4 0.44 1.15 ;
        RECT 1.3 0.4 1.46 1.15 ;
        RECT 2.32 0.4 2.48 1.15 ;
        RECT 3.34 0.4 3.5 1.15 ;
        RECT 4.36 0.4 4.52 1.15 ;
        RECT 0.765 1.055 0.975 1.345 ;
        RECT 0.79 0.59 0.95 1.055 ;
        RECT 1.785 1.055 1.995 1.345 ;
        RECT 1.81 0.59 1.97 1.055 ;
        RECT 2.805 1.055 3.015 1.345 ;
        RECT 2.83 0.59 2.99 1.055 ;
        RECT 3.825 1.055 4.035 1.345 ;
        RECT 3.85 0.59 4.01 1.055 ;
        RECT 0.79 3.565 0.95 4.43 ;
        RECT 0.765 3.275 0.975 3.565 ;
        RECT 1.81 3.565 1.97 4.43 ;
        RECT 1.785 3.275 1.995 3.565 ;
        RECT 2.83 3.565 2.99 4.43 ;
        RECT 2.805 3.275 3.015 3.565 ;
        RECT 3.85 3.565 4.01 4.43 ;
        RECT 3.825 3.275 4.035 3.565 ;
        RECT 0.28 3.53 0.44 4.64 ;
        RECT 1.3 3.53 1.46 4.64 ;
        RECT 2.32 3.53 2.48 4.64 ;
        RECT 3.34 3.53 3.5 4.64 ;
        RECT 4.36 3.53 4.52 4.64 ;
    LAYER Metal2 ;
        RECT 0.77 1.055 0.97 3.565 ;
        RECT 1.79 1.055 1.99 3.565 ;
        RECT 2.81 1.055 3.01 3.565 ;
        RECT 3.83 1.055 4.03 3.565 ;
  END
END rodivo_inv_8

END LIBRARY
