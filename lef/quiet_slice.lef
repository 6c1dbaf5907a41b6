VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO qs_and2_sabl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN qs_and2_sabl_1 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE qs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.705 2.63 2.425 2.83 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.165 3.89 3.885 4.09 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.705 0.95 2.425 1.15 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.435 4.73 3.155 4.93 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.95 0.34 6.61 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.26 0.53 4.98 0.73 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.895 5.99 4.615 6.19 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.35 6.72 7.77 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.21 6.72 0.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 0.21 1.05 1.45 ;
      RECT 5.27 0.21 5.43 1.015 ;
      RECT 1.62 0.445 1.78 4.325 ;
      RECT 2.35 0.445 2.51 2.165 ;
      RECT 3.08 0.445 3.24 3.005 ;
      RECT 3.81 0.445 3.97 0.905 ;
      RECT 4.54 0.445 4.7 6.98 ;
      RECT 6 0.445 6.16 1.745 ;
      RECT 4.515 0.485 4.54 0.775 ;
      RECT 4.7 0.485 4.725 0.775 ;
      RECT 1.96 0.905 2.17 1.195 ;
      RECT 3.785 0.905 3.995 1.195 ;
      RECT 4.88 0.905 5.09 1.195 ;
      RECT 2.715 1.185 2.875 2.585 ;
      RECT 3.445 1.185 3.605 1.325 ;
      RECT 5.635 1.185 5.795 1.325 ;
      RECT 1.985 1.195 2.145 1.755 ;
      RECT 3.81 1.195 3.97 2.585 ;
      RECT 4.905 1.195 5.065 1.755 ;
      RECT 3.42 1.325 3.63 1.615 ;
      RECT 5.61 1.325 5.82 1.615 ;
      RECT 6.34 1.325 6.55 1.615 ;
      RECT 1.255 1.605 1.415 2.585 ;
      RECT 3.445 1.615 3.605 1.755 ;
      RECT 5.635 1.615 5.795 1.755 ;
      RECT 6.365 1.615 6.525 6.365 ;
      RECT 4.15 1.745 4.36 2.035 ;
      RECT 5.975 1.745 6.185 2.035 ;
      RECT 4.175 2.035 4.335 5.945 ;
      RECT 2.325 2.165 2.535 2.455 ;
      RECT 5.245 2.165 5.455 2.455 ;
      RECT 5.27 2.455 5.43 3.425 ;
      RECT 0.5 2.585 0.71 2.875 ;
      RECT 1.23 2.585 1.44 2.875 ;
      RECT 1.96 2.585 2.17 2.875 ;
      RECT 2.69 2.585 2.9 2.875 ;
      RECT 3.785 2.585 3.995 2.875 ;
      RECT 5.975 2.585 6.185 2.875 ;
      RECT 0.525 2.875 0.685 5.525 ;
      RECT 1.985 2.875 2.145 3.855 ;
      RECT 6 2.875 6.16 5.105 ;
      RECT 3.055 3.005 3.265 3.295 ;
      RECT 4.88 3.005 5.09 3.295 ;
      RECT 1.255 3.285 1.415 3.845 ;
      RECT 2.715 3.285 2.875 4.685 ;
      RECT 3.445 3.285 3.605 3.845 ;
      RECT 4.905 3.295 5.065 4.225 ;
      RECT 0.865 3.425 1.075 3.715 ;
      RECT 2.325 3.425 2.535 3.715 ;
      RECT 3.785 3.425 3.995 3.715 ;
      RECT 5.245 3.425 5.455 3.715 ;
      RECT 5.635 3.655 5.795 4.265 ;
      RECT 0.89 3.715 1.05 4.325 ;
      RECT 2.35 3.715 2.51 4.325 ;
      RECT 3.81 3.715 3.97 4.325 ;
      RECT 3.08 3.755 3.24 4.265 ;
      RECT 1.23 3.845 1.44 4.135 ;
      RECT 3.42 3.845 3.63 4.135 ;
      RECT 5.27 4.125 5.43 7.35 ;
      RECT 3.055 4.265 3.265 4.555 ;
      RECT 5.61 4.265 5.82 4.555 ;
      RECT 2.69 4.685 2.9 4.975 ;
      RECT 0.865 5.105 1.075 5.395 ;
      RECT 3.785 5.105 3.995 5.395 ;
      RECT 4.88 5.105 5.09 5.395 ;
      RECT 5.975 5.105 6.185 5.395 ;
      RECT 5.635 5.385 5.795 6.365 ;
      RECT 0.89 5.395 1.05 5.945 ;
      RECT 3.81 5.395 3.97 7.115 ;
      RECT 4.905 5.395 5.065 5.955 ;
      RECT 0.5 5.525 0.71 5.815 ;
      RECT 1.23 5.525 1.44 5.815 ;
      RECT 1.96 5.525 2.17 5.815 ;
      RECT 2.715 5.805 2.875 5.945 ;
      RECT 3.445 5.805 3.605 6.365 ;
      RECT 1.255 5.815 1.415 6.375 ;
      RECT 1.985 5.815 2.145 6.375 ;
      RECT 0.865 5.945 1.075 6.235 ;
      RECT 2.69 5.945 2.9 6.235 ;
      RECT 4.15 5.945 4.36 6.235 ;
      RECT 5.975 5.945 6.185 6.235 ;
      RECT 0.89 6.235 1.05 7.115 ;
      RECT 2.715 6.235 2.875 6.375 ;
      RECT 6 6.235 6.16 6.98 ;
      RECT 2.325 6.365 2.535 6.655 ;
      RECT 3.42 6.365 3.63 6.655 ;
      RECT 5.61 6.365 5.82 6.655 ;
      RECT 6.34 6.365 6.55 6.655 ;
      RECT 1.62 6.545 1.78 7.35 ;
      RECT 3.08 6.545 3.24 7.35 ;
      RECT 2.35 6.655 2.51 7.115 ;
    LAYER Metal2 ;
      RECT 4.26 0.53 4.98 0.73 ;
      RECT 1.705 0.95 2.425 1.15 ;
      RECT 3.745 0.95 5.13 1.15 ;
      RECT 3.38 1.37 6.59 1.57 ;
      RECT 4.11 1.79 6.225 1.99 ;
      RECT 2.285 2.21 5.495 2.41 ;
      RECT 0.34 2.63 1.48 2.83 ;
      RECT 1.92 2.63 2.94 2.83 ;
      RECT 3.745 2.63 6.225 2.83 ;
      RECT 3.015 3.05 5.13 3.25 ;
      RECT 0.825 3.47 2.575 3.67 ;
      RECT 3.745 3.47 5.495 3.67 ;
      RECT 1.19 3.89 3.67 4.09 ;
      RECT 3.015 4.31 5.86 4.51 ;
      RECT 2.435 4.73 3.155 4.93 ;
      RECT 0.825 5.15 6.225 5.35 ;
      RECT 0.34 5.57 2.21 5.77 ;
      RECT 0.825 5.99 2.94 6.19 ;
      RECT 4.11 5.99 6.225 6.19 ;
      RECT 2.285 6.41 6.59 6.61 ;
  END
END qs_and2_sabl_1

END LIBRARY
