VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_tspc_div34_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_tspc_div34_4 0 0 ;
  SIZE 20.16 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.58 1.995 17.62 2.205 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.7 2.835 12.52 3.045 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.115 2.835 20.065 3.045 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.605 1.575 20.065 1.785 ;
    END
  END QN
  PIN QD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.835 3.16 3.045 ;
    END
  END QD
  PIN CKO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 1.995 2.83 2.205 ;
    END
  END CKO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 20.16 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 20.16 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 2.35 0.4 2.51 0.81 ;
        RECT 0.31 0.4 0.47 0.86 ;
        RECT 1.33 0.4 1.49 0.86 ;
        RECT 8.98 0.4 9.14 0.86 ;
        RECT 5.92 0.4 6.08 0.91 ;
        RECT 7.96 0.4 8.12 0.91 ;
        RECT 12.04 0.4 12.2 0.91 ;
        RECT 18.16 0.4 18.32 0.91 ;
        RECT 13.57 0.4 13.73 1.13 ;
        RECT 15.61 0.4 15.77 1.13 ;
        RECT 17.65 0.4 17.81 1.165 ;
        RECT 19.69 0.4 19.85 1.18 ;
        RECT 3.88 0.4 4.04 1.25 ;
        RECT 0.795 1.055 1.005 1.345 ;
        RECT 0.82 0.64 0.98 1.055 ;
        RECT 1.815 1.055 2.025 1.345 ;
        RECT 1.84 0.64 2 1.055 ;
        RECT 2.835 1.055 3.045 1.345 ;
        RECT 2.86 0.59 3.02 1.055 ;
        RECT 4.365 1.055 4.575 1.345 ;
        RECT 4.39 0.69 4.55 1.055 ;
        RECT 6.915 1.055 7.125 1.345 ;
        RECT 6.94 0.69 7.1 1.055 ;
        RECT 9.465 1.055 9.675 1.345 ;
        RECT 9.49 0.64 9.65 1.055 ;
        RECT 10.995 1.055 11.205 1.345 ;
        RECT 11.02 0.69 11.18 1.055 ;
        RECT 13.035 1.055 13.245 1.345 ;
        RECT 13.06 0.69 13.22 1.055 ;
        RECT 16.605 1.055 16.815 1.345 ;
        RECT 16.63 0.685 16.79 1.055 ;
        RECT 19.155 1.055 19.365 1.345 ;
        RECT 19.18 0.62 19.34 1.055 ;
        RECT 18.67 0.69 18.83 1.575 ;
        RECT 0.5 1.575 3.595 1.785 ;
        RECT 4.835 1.575 7.42 1.785 ;
        RECT 4.9 0.69 5.06 1.575 ;
        RECT 7.895 1.575 13.03 1.785 ;
        RECT 8.47 0.69 8.63 1.575 ;
        RECT 14.525 1.575 17.11 1.785 ;
        RECT 14.59 0.74 14.75 1.575 ;
        RECT 4.07 2.415 18.64 2.625 ;
        RECT 3.23 4.095 3.67 4.305 ;
        RECT 4.9 3.045 5.06 4.31 ;
        RECT 4.325 2.835 5.38 3.045 ;
        RECT 16.63 3.565 16.79 4.32 ;
        RECT 16.605 3.275 16.815 3.565 ;
        RECT 18.67 3.565 18.83 4.32 ;
        RECT 18.645 3.275 18.855 3.565 ;
        RECT 5.41 3.565 5.57 4.34 ;
        RECT 5.385 3.275 5.595 3.565 ;
        RECT 6.94 3.045 7.1 4.34 ;
        RECT 6.875 2.835 9.46 3.045 ;
        RECT 10 3.565 10.16 4.34 ;
        RECT 9.975 3.275 10.185 3.565 ;
        RECT 11.53 3.565 11.69 4.34 ;
        RECT 11.505 3.275 11.715 3.565 ;
        RECT 13.06 3.565 13.22 4.34 ;
        RECT 13.035 3.275 13.245 3.565 ;
        RECT 12.995 2.835 15.07 3.045 ;
        RECT 13.57 3.045 13.73 4.34 ;
        RECT 14.08 3.565 14.24 4.34 ;
        RECT 14.055 3.275 14.265 3.565 ;
        RECT 15.61 3.565 15.77 4.34 ;
        RECT 15.585 3.275 15.795 3.565 ;
        RECT 19.18 3.045 19.34 4.34 ;
        RECT 2.86 3.565 3.02 4.35 ;
        RECT 2.835 3.275 3.045 3.565 ;
        RECT 0.82 3.565 0.98 4.42 ;
        RECT 0.795 3.275 1.005 3.565 ;
        RECT 1.84 3.565 2 4.42 ;
        RECT 1.815 3.275 2.025 3.565 ;
        RECT 9.49 4.305 9.65 4.42 ;
        RECT 9.35 4.095 9.79 4.305 ;
        RECT 9.49 3.565 9.65 4.095 ;
        RECT 9.465 3.275 9.675 3.565 ;
        RECT 7.96 3.565 8.12 4.445 ;
        RECT 7.935 3.275 8.145 3.565 ;
        RECT 0.31 3.86 0.47 4.64 ;
        RECT 1.33 3.86 1.49 4.64 ;
        RECT 2.35 4.13 2.51 4.64 ;
        RECT 3.88 3.44 4.04 4.64 ;
        RECT 5.92 3.44 6.08 4.64 ;
        RECT 6.43 3.44 6.59 4.64 ;
        RECT 7.45 3.885 7.61 4.64 ;
        RECT 8.47 3.885 8.63 4.64 ;
        RECT 8.98 3.86 9.14 4.64 ;
        RECT 10.51 3.44 10.67 4.64 ;
        RECT 12.55 3.44 12.71 4.64 ;
        RECT 15.1 3.44 15.26 4.64 ;
        RECT 16.12 3.59 16.28 4.64 ;
        RECT 17.14 3.59 17.3 4.64 ;
        RECT 18.16 3.59 18.32 4.64 ;
        RECT 19.69 3.44 19.85 4.64 ;
    LAYER Metal2 ;
        RECT 4.37 1.055 4.57 3.085 ;
        RECT 6.92 1.055 7.12 3.085 ;
        RECT 13.24 1.1 13.285 1.3 ;
        RECT 13.04 1.055 13.24 3.085 ;
        RECT 10.955 1.1 13.04 1.3 ;
        RECT 19.16 1.055 19.36 3.085 ;
        RECT 9.935 3.32 14.305 3.52 ;
        RECT 0.8 1.055 1 3.565 ;
        RECT 1.82 1.055 2.02 3.565 ;
        RECT 2.84 1.055 3.04 3.565 ;
        RECT 5.39 1.535 5.59 3.565 ;
        RECT 7.94 1.535 8.14 3.565 ;
        RECT 9.47 1.055 9.67 3.565 ;
        RECT 15.59 1.535 15.79 3.565 ;
        RECT 16.61 1.055 16.81 3.565 ;
        RECT 18.65 1.535 18.85 3.565 ;
        RECT 3.35 4.3 3.55 4.345 ;
        RECT 3.305 4.1 9.715 4.3 ;
        RECT 3.35 1.535 3.55 4.1 ;
  END
END rodivo_tspc_div34_4

END LIBRARY
