VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_tspc_div23_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_tspc_div23_4 0 0 ;
  SIZE 19.68 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.565 1.995 17.155 2.205 ;
    END
  END CLK
  PIN MC
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.225 2.835 12.025 3.045 ;
    END
  END MC
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.65 2.835 19.585 3.045 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.14 1.575 19.585 1.785 ;
    END
  END QN
  PIN QD
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.44 4.095 9.985 4.305 ;
    END
  END QD
  PIN QDN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.39 2.835 10.465 3.045 ;
    END
  END QDN
  PIN CKO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 2.835 2.05 3.045 ;
    END
  END CKO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.64 19.68 5.44 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.4 19.68 0.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
        RECT 15.145 0.4 15.305 0.76 ;
        RECT 8.965 0.4 9.125 0.765 ;
        RECT 0.295 0.4 0.455 0.86 ;
        RECT 1.315 0.4 1.475 0.86 ;
        RECT 2.335 0.4 2.495 0.86 ;
        RECT 3.865 0.4 4.025 0.86 ;
        RECT 17.695 0.4 17.855 0.91 ;
        RECT 5.905 0.4 6.065 1.1 ;
        RECT 13.075 0.4 13.235 1.13 ;
        RECT 17.185 0.4 17.345 1.165 ;
        RECT 10.525 0.4 10.685 1.17 ;
        RECT 19.225 0.4 19.385 1.18 ;
        RECT 7.435 0.4 7.595 1.25 ;
        RECT 0.78 1.055 0.99 1.345 ;
        RECT 0.805 0.64 0.965 1.055 ;
        RECT 1.8 1.055 2.01 1.345 ;
        RECT 1.825 0.64 1.985 1.055 ;
        RECT 2.82 1.055 3.03 1.345 ;
        RECT 2.845 0.64 3.005 1.055 ;
        RECT 4.35 1.055 4.56 1.345 ;
        RECT 4.375 0.64 4.535 1.055 ;
        RECT 6.9 1.055 7.11 1.345 ;
        RECT 6.925 0.635 7.085 1.055 ;
        RECT 8.43 1.055 8.64 1.345 ;
        RECT 8.455 0.59 8.615 1.055 ;
        RECT 9.48 1.055 9.69 1.345 ;
        RECT 9.505 0.58 9.665 1.055 ;
        RECT 12.03 1.055 12.24 1.345 ;
        RECT 12.055 0.74 12.215 1.055 ;
        RECT 14.07 1.055 14.28 1.345 ;
        RECT 14.095 0.74 14.255 1.055 ;
        RECT 16.14 1.055 16.35 1.345 ;
        RECT 16.165 0.685 16.325 1.055 ;
        RECT 18.69 1.055 18.9 1.345 ;
        RECT 18.715 0.62 18.875 1.055 ;
        RECT 18.205 0.69 18.365 1.575 ;
        RECT 0.485 1.575 3.07 1.785 ;
        RECT 4.82 1.575 7.405 1.785 ;
        RECT 4.885 0.635 5.045 1.575 ;
        RECT 7.88 1.575 11.005 1.785 ;
        RECT 7.945 0.69 8.105 1.575 ;
        RECT 11.545 0.69 11.705 1.575 ;
        RECT 11.48 1.575 14.83 1.785 ;
        RECT 14.605 0.58 14.765 1.575 ;
        RECT 4.055 2.415 18.175 2.625 ;
        RECT 2.525 2.835 3.58 3.045 ;
        RECT 10.015 3.565 10.175 3.9 ;
        RECT 9.99 3.275 10.2 3.565 ;
        RECT 9.505 3.565 9.665 4.095 ;
        RECT 9.48 3.275 9.69 3.565 ;
        RECT 3.215 4.095 3.655 4.305 ;
        RECT 11.035 3.565 11.195 4.32 ;
        RECT 11.01 3.275 11.22 3.565 ;
        RECT 12.055 3.565 12.215 4.32 ;
        RECT 12.03 3.275 12.24 3.565 ;
        RECT 16.165 3.565 16.325 4.32 ;
        RECT 16.14 3.275 16.35 3.565 ;
        RECT 18.205 3.565 18.365 4.32 ;
        RECT 18.18 3.275 18.39 3.565 ;
        RECT 4.885 3.045 5.045 4.34 ;
        RECT 4.31 2.835 5.365 3.045 ;
        RECT 13.075 3.045 13.235 4.34 ;
        RECT 12.935 2.835 13.375 3.045 ;
        RECT 14.095 3.565 14.255 4.34 ;
        RECT 14.07 3.275 14.28 3.565 ;
        RECT 17.185 3.045 17.345 4.34 ;
        RECT 14.03 2.835 17.41 3.045 ;
        RECT 18.715 3.045 18.875 4.34 ;
        RECT 8.455 3.045 8.615 4.35 ;
        RECT 9.505 4.305 9.665 4.35 ;
        RECT 5.395 3.565 5.555 4.355 ;
        RECT 5.37 3.275 5.58 3.565 ;
        RECT 7.945 3.565 8.105 4.355 ;
        RECT 7.92 3.275 8.13 3.565 ;
        RECT 0.805 3.045 0.965 4.42 ;
        RECT 1.825 3.045 1.985 4.42 ;
        RECT 2.845 3.565 3.005 4.42 ;
        RECT 2.82 3.275 3.03 3.565 ;
        RECT 7.085 4.095 7.225 4.305 ;
        RECT 6.86 2.835 7.915 3.045 ;
        RECT 6.785 4.095 6.925 4.305 ;
        RECT 6.925 3.045 7.085 4.435 ;
        RECT 0.295 3.86 0.455 4.64 ;
        RECT 1.315 3.86 1.475 4.64 ;
        RECT 2.335 3.86 2.495 4.64 ;
        RECT 3.865 4.135 4.025 4.64 ;
        RECT 5.905 4.135 6.065 4.64 ;
        RECT 6.415 3.875 6.575 4.64 ;
        RECT 7.435 4.135 7.595 4.64 ;
        RECT 8.965 4.13 9.125 4.64 ;
        RECT 10.525 3.44 10.685 4.64 ;
        RECT 11.545 3.59 11.705 4.64 ;
        RECT 15.655 3.59 15.815 4.64 ;
        RECT 16.675 3.59 16.835 4.64 ;
        RECT 17.695 3.59 17.855 4.64 ;
        RECT 19.225 3.44 19.385 4.64 ;
    LAYER Metal2 ;
        RECT 0.785 1.055 0.985 3.085 ;
        RECT 1.805 1.055 2.005 3.085 ;
        RECT 4.355 1.055 4.555 3.085 ;
        RECT 6.905 1.055 7.105 3.085 ;
        RECT 8.435 1.055 8.635 3.085 ;
        RECT 13.055 1.535 13.255 3.085 ;
        RECT 14.275 1.1 14.32 1.3 ;
        RECT 14.075 1.055 14.275 3.085 ;
        RECT 11.99 1.1 14.075 1.3 ;
        RECT 18.695 1.055 18.895 3.085 ;
        RECT 9.95 3.32 14.32 3.52 ;
        RECT 2.825 1.055 3.025 3.565 ;
        RECT 5.375 1.535 5.575 3.565 ;
        RECT 7.925 1.535 8.125 3.565 ;
        RECT 9.485 1.055 9.685 3.565 ;
        RECT 16.145 1.055 16.345 3.565 ;
        RECT 18.185 1.535 18.385 3.565 ;
        RECT 3.335 4.3 3.535 4.345 ;
        RECT 3.29 4.1 7.15 4.3 ;
        RECT 3.335 2.795 3.535 4.1 ;
  END
END rodivo_tspc_div23_4

END LIBRARY
