VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_tspc_div23_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_tspc_div23_1 0 0 ;
  SIZE 16.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.1 1.995 13.69 2.205 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.76 2.835 8.56 3.045 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.185 2.835 16.225 3.045 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.675 1.575 16.225 1.785 ;
    END
  END QN
  PIN QD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.975 4.095 6.625 4.305 ;
    END
  END QD
  PIN QDN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.925 2.835 5.98 3.045 ;
    END
  END QDN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 16.32 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 16.32 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 11.68 0.4 11.84 0.76 ;
        RECT 5.5 0.4 5.66 0.765 ;
        RECT 0.4 0.4 0.56 0.86 ;
        RECT 14.23 0.4 14.39 0.91 ;
        RECT 2.44 0.4 2.6 1.1 ;
        RECT 9.61 0.4 9.77 1.13 ;
        RECT 13.72 0.4 13.88 1.165 ;
        RECT 7.06 0.4 7.22 1.17 ;
        RECT 15.76 0.4 15.92 1.18 ;
        RECT 3.97 0.4 4.13 1.25 ;
        RECT 0.885 1.055 1.095 1.345 ;
        RECT 0.91 0.64 1.07 1.055 ;
        RECT 3.435 1.055 3.645 1.345 ;
        RECT 3.46 0.635 3.62 1.055 ;
        RECT 4.965 1.055 5.175 1.345 ;
        RECT 4.99 0.59 5.15 1.055 ;
        RECT 6.015 1.055 6.225 1.345 ;
        RECT 6.04 0.58 6.2 1.055 ;
        RECT 8.565 1.055 8.775 1.345 ;
        RECT 8.59 0.74 8.75 1.055 ;
        RECT 10.605 1.055 10.815 1.345 ;
        RECT 10.63 0.74 10.79 1.055 ;
        RECT 12.675 1.055 12.885 1.345 ;
        RECT 12.7 0.685 12.86 1.055 ;
        RECT 15.225 1.055 15.435 1.345 ;
        RECT 15.25 0.62 15.41 1.055 ;
        RECT 14.74 0.69 14.9 1.575 ;
        RECT 1.355 1.575 3.94 1.785 ;
        RECT 1.42 0.635 1.58 1.575 ;
        RECT 4.415 1.575 7.54 1.785 ;
        RECT 4.48 0.69 4.64 1.575 ;
        RECT 8.08 0.69 8.24 1.575 ;
        RECT 8.015 1.575 11.365 1.785 ;
        RECT 11.14 0.58 11.3 1.575 ;
        RECT 0.59 2.415 14.71 2.625 ;
        RECT 6.55 3.565 6.71 3.9 ;
        RECT 6.525 3.275 6.735 3.565 ;
        RECT 6.04 3.565 6.2 4.095 ;
        RECT 6.015 3.275 6.225 3.565 ;
        RECT 7.57 3.565 7.73 4.32 ;
        RECT 7.545 3.275 7.755 3.565 ;
        RECT 8.59 3.565 8.75 4.32 ;
        RECT 8.565 3.275 8.775 3.565 ;
        RECT 12.7 3.565 12.86 4.32 ;
        RECT 12.675 3.275 12.885 3.565 ;
        RECT 14.74 3.565 14.9 4.32 ;
        RECT 14.715 3.275 14.925 3.565 ;
        RECT 1.42 3.045 1.58 4.34 ;
        RECT 0.845 2.835 1.9 3.045 ;
        RECT 9.61 3.045 9.77 4.34 ;
        RECT 9.47 2.835 9.91 3.045 ;
        RECT 10.63 3.565 10.79 4.34 ;
        RECT 10.605 3.275 10.815 3.565 ;
        RECT 13.72 3.045 13.88 4.34 ;
        RECT 10.565 2.835 13.945 3.045 ;
        RECT 15.25 3.045 15.41 4.34 ;
        RECT 4.99 3.045 5.15 4.35 ;
        RECT 6.04 4.305 6.2 4.35 ;
        RECT 1.93 3.565 2.09 4.355 ;
        RECT 1.905 3.275 2.115 3.565 ;
        RECT 4.48 3.565 4.64 4.355 ;
        RECT 4.455 3.275 4.665 3.565 ;
        RECT 3.395 2.835 4.45 3.045 ;
        RECT 3.46 3.045 3.62 4.435 ;
        RECT 0.4 4.135 0.56 4.64 ;
        RECT 2.44 4.135 2.6 4.64 ;
        RECT 2.95 3.875 3.11 4.64 ;
        RECT 3.97 4.135 4.13 4.64 ;
        RECT 5.5 4.13 5.66 4.64 ;
        RECT 7.06 3.44 7.22 4.64 ;
        RECT 8.08 3.59 8.24 4.64 ;
        RECT 12.19 3.59 12.35 4.64 ;
        RECT 13.21 3.59 13.37 4.64 ;
        RECT 14.23 3.59 14.39 4.64 ;
        RECT 15.76 3.44 15.92 4.64 ;
    LAYER Metal2 ;
        RECT 0.89 1.055 1.09 3.085 ;
        RECT 3.44 1.055 3.64 3.085 ;
        RECT 4.97 1.055 5.17 3.085 ;
        RECT 9.59 1.535 9.79 3.085 ;
        RECT 10.81 1.1 10.855 1.3 ;
        RECT 10.61 1.055 10.81 3.085 ;
        RECT 8.525 1.1 10.61 1.3 ;
        RECT 15.23 1.055 15.43 3.085 ;
        RECT 6.485 3.32 10.855 3.52 ;
        RECT 1.91 1.535 2.11 3.565 ;
        RECT 4.46 1.535 4.66 3.565 ;
        RECT 6.02 1.055 6.22 3.565 ;
        RECT 12.68 1.055 12.88 3.565 ;
        RECT 14.72 1.535 14.92 3.565 ;
  END
END rodivo_tspc_div23_1

END LIBRARY
