VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_inv_16
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_inv_16 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 1.995 8.53 2.205 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 2.835 8.275 3.045 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 9.12 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 9.12 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 0.4 0.4 0.56 1.15 ;
        RECT 1.42 0.4 1.58 1.15 ;
        RECT 2.44 0.4 2.6 1.15 ;
        RECT 3.46 0.4 3.62 1.15 ;
        RECT 4.48 0.4 4.64 1.15 ;
        RECT 5.5 0.4 5.66 1.15 ;
        RECT 6.52 0.4 6.68 1.15 ;
        RECT 7.54 0.4 7.7 1.15 ;
        RECT 8.56 0.4 8.72 1.15 ;
        RECT 0.885 1.055 1.095 1.345 ;
        RECT 0.91 0.59 1.07 1.055 ;
        RECT 1.905 1.055 2.115 1.345 ;
        RECT 1.93 0.59 2.09 1.055 ;
        RECT 2.925 1.055 3.135 1.345 ;
        RECT 2.95 0.59 3.11 1.055 ;
        RECT 3.945 1.055 4.155 1.345 ;
        RECT 3.97 0.59 4.13 1.055 ;
        RECT 4.965 1.055 5.175 1.345 ;
        RECT 4.99 0.59 5.15 1.055 ;
        RECT 5.985 1.055 6.195 1.345 ;
        RECT 6.01 0.59 6.17 1.055 ;
        RECT 7.005 1.055 7.215 1.345 ;
        RECT 7.03 0.59 7.19 1.055 ;
        RECT 8.025 1.055 8.235 1.345 ;
        RECT 8.05 0.59 8.21 1.055 ;
        RECT 0.91 3.565 1.07 4.43 ;
        RECT 0.885 3.275 1.095 3.565 ;
        RECT 1.93 3.565 2.09 4.43 ;
        RECT 1.905 3.275 2.115 3.565 ;
        RECT 2.95 3.565 3.11 4.43 ;
        RECT 2.925 3.275 3.135 3.565 ;
        RECT 3.97 3.565 4.13 4.43 ;
        RECT 3.945 3.275 4.155 3.565 ;
        RECT 4.99 3.565 5.15 4.43 ;
        RECT 4.965 3.275 5.175 3.565 ;
        RECT 6.01 3.565 6.17 4.43 ;
        RECT 5.985 3.275 6.195 3.565 ;
        RECT 7.03 3.565 7.19 4.43 ;
        RECT 7.005 3.275 7.215 3.565 ;
        RECT 8.05 3.565 8.21 4.43 ;
        RECT 8.025 3.275 8.235 3.565 ;
        RECT 0.4 3.53 0.56 4.64 ;
        RECT 1.42 3.53 1.58 4.64 ;
        RECT 2.44 3.53 2.6 4.64 ;
        RECT 3.46 3.53 3.62 4.64 ;
        RECT 4.48 3.53 4.64 4.64 ;
        RECT 5.5 3.53 5.66 4.64 ;
        RECT 6.52 3.53 6.68 4.64 ;
        RECT 7.54 3.53 7.7 4.64 ;
        RECT 8.56 3.53 8.72 4.64 ;
    LAYER Metal2 ;
        RECT 0.89 1.055 1.09 3.565 ;
        RECT 1.91 1.055 2.11 3.565 ;
        RECT 2.93 1.055 3.13 3.565 ;
        RECT 3.95 1.055 4.15 3.565 ;
        RECT 4.97 1.055 5.17 3.565 ;
        RECT 5.99 1.055 6.19 3.565 ;
        RECT 7.01 1.055 7.21 3.565 ;
        RECT 8.03 1.055 8.23 3.565 ;
  END
END rodivo_inv_16

END LIBRARY
