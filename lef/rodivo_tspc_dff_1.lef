VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_tspc_dff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_tspc_dff_1 0 0 ;
  SIZE 7.2 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.025 1.995 4.94 2.205 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 0.805 2.205 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.2 1.575 6.685 1.785 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.575 4.095 7.105 4.305 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 7.2 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 7.2 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 2.795 0.4 2.955 0.76 ;
        RECT 0.835 0.4 0.995 0.82 ;
        RECT 5.185 0.4 5.345 0.91 ;
        RECT 6.205 0.4 6.365 1.15 ;
        RECT 2.26 1.055 2.47 1.345 ;
        RECT 2.285 0.69 2.445 1.055 ;
        RECT 3.71 1.055 3.92 1.345 ;
        RECT 3.735 0.58 3.895 1.055 ;
        RECT 6.69 1.055 6.9 1.345 ;
        RECT 6.715 0.59 6.875 1.055 ;
        RECT 5.695 0.59 5.855 1.575 ;
        RECT 0.26 1.575 2.04 1.785 ;
        RECT 0.325 0.6 0.485 1.575 ;
        RECT 3.2 2.415 5.665 2.625 ;
        RECT 6.715 3.565 6.875 4.095 ;
        RECT 6.69 3.275 6.9 3.565 ;
        RECT 5.695 3.045 5.855 4.43 ;
        RECT 4.65 2.835 5.92 3.045 ;
        RECT 6.715 4.305 6.875 4.43 ;
        RECT 1.345 3.565 1.505 4.46 ;
        RECT 1.32 3.275 1.53 3.565 ;
        RECT 1.75 2.835 4.215 3.045 ;
        RECT 2.795 3.045 2.955 4.46 ;
        RECT 4.245 3.565 4.405 4.46 ;
        RECT 4.22 3.275 4.43 3.565 ;
        RECT 0.325 4.13 0.485 4.64 ;
        RECT 2.285 4.28 2.445 4.64 ;
        RECT 3.735 4.28 3.895 4.64 ;
        RECT 5.185 4.28 5.345 4.64 ;
        RECT 6.205 3.53 6.365 4.64 ;
    LAYER Metal2 ;
        RECT 3.715 1.055 3.915 2.665 ;
        RECT 2.265 1.055 2.465 3.085 ;
        RECT 5.675 1.535 5.875 3.085 ;
        RECT 1.325 1.535 1.525 3.565 ;
        RECT 4.225 2.375 4.425 3.565 ;
        RECT 6.695 1.055 6.895 3.565 ;
  END
END rodivo_tspc_dff_1

END LIBRARY
