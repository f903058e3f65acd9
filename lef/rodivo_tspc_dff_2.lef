VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_tspc_dff_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_tspc_dff_2 0 0 ;
  SIZE 7.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.01 1.995 4.925 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.79 2.205 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 1.575 7.18 1.785 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.56 2.835 7.585 3.045 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 7.68 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 7.68 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 2.78 0.4 2.94 0.76 ;
        RECT 0.82 0.4 0.98 0.82 ;
        RECT 5.17 0.4 5.33 0.91 ;
        RECT 6.19 0.4 6.35 1.15 ;
        RECT 7.21 0.4 7.37 1.15 ;
        RECT 2.245 1.055 2.455 1.345 ;
        RECT 2.27 0.69 2.43 1.055 ;
        RECT 3.695 1.055 3.905 1.345 ;
        RECT 3.72 0.58 3.88 1.055 ;
        RECT 6.675 1.055 6.885 1.345 ;
        RECT 6.7 0.59 6.86 1.055 ;
        RECT 5.68 0.59 5.84 1.575 ;
        RECT 0.245 1.575 2.025 1.785 ;
        RECT 0.31 0.6 0.47 1.575 ;
        RECT 3.185 2.415 6.16 2.625 ;
        RECT 5.68 3.045 5.84 4.43 ;
        RECT 4.635 2.835 5.905 3.045 ;
        RECT 6.7 3.565 6.86 4.43 ;
        RECT 6.675 3.275 6.885 3.565 ;
        RECT 1.33 3.565 1.49 4.46 ;
        RECT 1.305 3.275 1.515 3.565 ;
        RECT 1.735 2.835 4.2 3.045 ;
        RECT 2.78 3.045 2.94 4.46 ;
        RECT 4.23 3.565 4.39 4.46 ;
        RECT 4.205 3.275 4.415 3.565 ;
        RECT 0.31 4.13 0.47 4.64 ;
        RECT 2.27 4.28 2.43 4.64 ;
        RECT 3.72 4.28 3.88 4.64 ;
        RECT 5.17 4.28 5.33 4.64 ;
        RECT 6.19 3.53 6.35 4.64 ;
        RECT 7.21 3.53 7.37 4.64 ;
    LAYER Metal2 ;
        RECT 3.7 1.055 3.9 2.665 ;
        RECT 2.25 1.055 2.45 3.085 ;
        RECT 5.66 1.535 5.86 3.085 ;
        RECT 1.31 1.535 1.51 3.565 ;
        RECT 4.21 2.375 4.41 3.565 ;
        RECT 6.68 1.055 6.88 3.565 ;
  END
END rodivo_tspc_dff_2

END LIBRARY
