VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_tspc_dff_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_tspc_dff_2 0 0 ;
  SIZE 9.12 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.95 1.995 6.425 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.73 2.205 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.685 1.575 8.68 1.785 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.06 2.835 9.025 3.045 ;
    END
  END QN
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
        RECT 2.69 0.4 2.85 0.76 ;
        RECT 4.28 0.4 4.44 0.76 ;
        RECT 0.76 0.4 0.92 0.82 ;
        RECT 6.67 0.4 6.83 0.91 ;
        RECT 7.69 0.4 7.85 1.15 ;
        RECT 8.71 0.4 8.87 1.15 ;
        RECT 2.155 1.055 2.365 1.345 ;
        RECT 2.18 0.69 2.34 1.055 ;
        RECT 3.235 1.055 3.445 1.345 ;
        RECT 3.26 0.58 3.42 1.055 ;
        RECT 5.195 1.055 5.405 1.345 ;
        RECT 5.22 0.58 5.38 1.055 ;
        RECT 8.175 1.055 8.385 1.345 ;
        RECT 8.2 0.59 8.36 1.055 ;
        RECT 7.18 0.59 7.34 1.575 ;
        RECT 0.185 1.575 1.965 1.785 ;
        RECT 0.25 0.6 0.41 1.575 ;
        RECT 2.37 1.575 3.485 1.785 ;
        RECT 4.685 2.415 7.66 2.625 ;
        RECT 7.18 3.045 7.34 4.43 ;
        RECT 6.135 2.835 7.405 3.045 ;
        RECT 8.2 3.565 8.36 4.43 ;
        RECT 8.175 3.275 8.385 3.565 ;
        RECT 1.27 3.565 1.43 4.46 ;
        RECT 1.245 3.275 1.455 3.565 ;
        RECT 3.26 3.565 3.42 4.46 ;
        RECT 3.235 3.275 3.445 3.565 ;
        RECT 4.28 3.045 4.44 4.46 ;
        RECT 1.675 2.835 5.7 3.045 ;
        RECT 5.73 3.565 5.89 4.46 ;
        RECT 5.705 3.275 5.915 3.565 ;
        RECT 0.25 3.49 0.41 4.64 ;
        RECT 2.69 4.28 2.85 4.64 ;
        RECT 3.77 4.18 3.93 4.64 ;
        RECT 5.22 4.28 5.38 4.64 ;
        RECT 6.67 4.28 6.83 4.64 ;
        RECT 7.69 3.53 7.85 4.64 ;
        RECT 8.71 3.53 8.87 4.64 ;
    LAYER Metal2 ;
        RECT 5.2 1.055 5.4 2.665 ;
        RECT 2.16 1.055 2.36 3.085 ;
        RECT 7.16 1.535 7.36 3.085 ;
        RECT 1.25 1.535 1.45 3.565 ;
        RECT 3.24 1.055 3.44 3.565 ;
        RECT 5.71 2.375 5.91 3.565 ;
        RECT 8.18 1.055 8.38 3.565 ;
  END
END rodivo_tspc_dff_2

END LIBRARY
