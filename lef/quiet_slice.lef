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
        RECT 1.9 1.79 2.63 1.99 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.82 1.79 5.55 1.99 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.9 3.47 2.63 3.67 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.725 3.47 4.455 3.67 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.95 0.34 6.19 ;
        RECT 6.38 0.95 6.58 6.19 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.44 0.53 1.17 0.73 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.55 0.53 6.28 0.73 ;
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
      RECT 1.455 0.21 1.615 1.015 ;
      RECT 2.55 0.21 2.71 1.015 ;
      RECT 4.01 0.21 4.17 1.015 ;
      RECT 5.105 0.21 5.265 1.015 ;
      RECT 0.36 0.445 0.7 0.605 ;
      RECT 0.7 0.445 0.885 0.485 ;
      RECT 3.28 0.445 3.44 2.545 ;
      RECT 5.835 0.445 6.36 0.485 ;
      RECT 0.7 0.485 0.91 0.775 ;
      RECT 5.81 0.485 6.36 0.605 ;
      RECT 0.36 0.605 0.52 6.38 ;
      RECT 5.81 0.605 6.02 0.775 ;
      RECT 6.2 0.605 6.36 6.38 ;
      RECT 0.725 0.775 0.885 1.015 ;
      RECT 5.835 0.775 5.995 1.015 ;
      RECT 2.89 0.905 3.1 1.195 ;
      RECT 3.62 0.905 3.83 1.195 ;
      RECT 1.09 1.185 1.25 1.595 ;
      RECT 5.47 1.185 5.63 1.755 ;
      RECT 2.915 1.195 3.075 1.755 ;
      RECT 3.645 1.195 3.805 1.755 ;
      RECT 0.725 1.595 1.25 1.755 ;
      RECT 5.63 1.595 5.995 1.755 ;
      RECT 2.16 1.745 2.37 2.035 ;
      RECT 5.08 1.745 5.29 2.035 ;
      RECT 0.725 1.755 0.885 5.385 ;
      RECT 5.835 1.755 5.995 5.385 ;
      RECT 1.09 1.975 1.25 2.585 ;
      RECT 1.82 1.975 1.98 4.265 ;
      RECT 2.55 1.975 2.71 2.165 ;
      RECT 4.01 1.975 4.17 3.005 ;
      RECT 4.74 1.975 4.9 4.265 ;
      RECT 5.47 1.975 5.63 2.585 ;
      RECT 2.185 2.035 2.345 3.015 ;
      RECT 5.105 2.035 5.265 3.015 ;
      RECT 2.525 2.165 2.735 2.455 ;
      RECT 1.455 2.445 1.615 3.425 ;
      RECT 2.915 2.445 3.075 3.425 ;
      RECT 3.645 2.445 3.805 3.425 ;
      RECT 4.375 2.445 4.535 3.425 ;
      RECT 2.55 2.455 2.71 3.295 ;
      RECT 1.065 2.585 1.275 2.875 ;
      RECT 5.445 2.585 5.655 2.875 ;
      RECT 3.985 3.005 4.195 3.295 ;
      RECT 1.43 3.425 1.64 3.715 ;
      RECT 2.89 3.425 3.1 3.715 ;
      RECT 3.62 3.425 3.83 3.715 ;
      RECT 4.35 3.425 4.56 3.715 ;
      RECT 1.795 4.265 2.005 4.555 ;
      RECT 2.89 4.265 3.1 4.555 ;
      RECT 3.62 4.265 3.83 4.555 ;
      RECT 4.715 4.265 4.925 4.555 ;
      RECT 2.185 4.495 2.345 5.105 ;
      RECT 4.375 4.495 4.535 5.525 ;
      RECT 2.915 4.555 3.075 4.965 ;
      RECT 3.645 4.555 3.805 4.965 ;
      RECT 2.55 4.965 2.71 5.525 ;
      RECT 3.28 4.965 3.44 7.35 ;
      RECT 4.01 4.965 4.17 5.105 ;
      RECT 1.065 5.105 1.275 5.395 ;
      RECT 2.16 5.105 2.37 5.395 ;
      RECT 3.985 5.105 4.195 5.395 ;
      RECT 0.725 5.385 1.065 5.545 ;
      RECT 5.47 5.385 5.655 5.815 ;
      RECT 5.655 5.385 5.995 5.545 ;
      RECT 1.065 5.395 1.25 5.545 ;
      RECT 2.185 5.395 2.345 7.115 ;
      RECT 4.01 5.395 4.17 6.375 ;
      RECT 2.525 5.525 2.735 5.815 ;
      RECT 4.35 5.525 4.56 5.815 ;
      RECT 5.445 5.525 5.47 5.815 ;
      RECT 1.09 5.545 1.25 5.955 ;
      RECT 1.82 5.805 1.98 5.945 ;
      RECT 4.74 5.805 4.9 5.945 ;
      RECT 2.55 5.815 2.71 6.375 ;
      RECT 4.375 5.815 4.535 7.115 ;
      RECT 5.47 5.815 5.63 5.955 ;
      RECT 1.795 5.945 2.005 6.235 ;
      RECT 4.715 5.945 4.925 6.235 ;
      RECT 1.82 6.235 1.98 6.375 ;
      RECT 4.74 6.235 4.9 6.375 ;
      RECT 0.36 6.38 0.885 6.54 ;
      RECT 5.835 6.38 5.995 6.98 ;
      RECT 5.995 6.38 6.36 6.54 ;
      RECT 0.725 6.54 0.885 6.98 ;
      RECT 1.455 6.545 1.615 7.35 ;
      RECT 2.915 6.545 3.075 7.35 ;
      RECT 3.645 6.545 3.805 7.35 ;
      RECT 5.105 6.545 5.265 7.35 ;
    LAYER Metal2 ;
      RECT 0.445 0.53 1.165 0.73 ;
      RECT 5.555 0.53 6.275 0.73 ;
      RECT 0.34 0.95 6.38 1.15 ;
      RECT 1.905 1.79 2.625 1.99 ;
      RECT 4.825 1.79 5.545 1.99 ;
      RECT 2.485 2.21 4.72 2.41 ;
      RECT 4.72 2.21 4.92 2.83 ;
      RECT 1.025 2.63 2 2.83 ;
      RECT 4.92 2.63 5.695 2.83 ;
      RECT 1.8 2.83 2 3.25 ;
      RECT 2 3.05 4.235 3.25 ;
      RECT 1.39 3.47 3.14 3.67 ;
      RECT 3.58 3.47 5.185 3.67 ;
      RECT 1.17 4.31 3.14 4.51 ;
      RECT 3.58 4.31 5.55 4.51 ;
      RECT 0.34 4.73 6.38 4.93 ;
      RECT 1.025 5.15 4.235 5.35 ;
      RECT 2.485 5.57 5.695 5.77 ;
      RECT 0.34 5.99 6.38 6.19 ;
  END
END qs_and2_sabl_1

MACRO qs_xor2_sabl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN qs_xor2_sabl_1 0 0 ;
  SIZE 6.72 BY 7.56 ;
  SYMMETRY X Y ;
  SITE qs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.265 3.89 4.455 4.09 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.535 1.37 5.185 1.57 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.725 2.63 4.455 2.83 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.265 2.63 2.995 2.83 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.95 0.34 6.19 ;
        RECT 6.38 0.95 6.58 6.19 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.44 0.53 1.17 0.73 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.55 0.53 6.28 0.73 ;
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
      RECT 1.455 0.21 1.615 1.015 ;
      RECT 2.55 0.21 2.71 1.015 ;
      RECT 4.01 0.21 4.17 1.015 ;
      RECT 5.105 0.21 5.265 1.015 ;
      RECT 0.36 0.445 0.7 0.605 ;
      RECT 0.7 0.445 0.885 0.485 ;
      RECT 3.28 0.445 3.44 2.545 ;
      RECT 5.835 0.445 6.36 0.485 ;
      RECT 0.7 0.485 0.91 0.775 ;
      RECT 5.81 0.485 6.36 0.605 ;
      RECT 0.36 0.605 0.52 6.38 ;
      RECT 5.81 0.605 6.02 0.775 ;
      RECT 6.2 0.605 6.36 6.38 ;
      RECT 0.725 0.775 0.885 1.015 ;
      RECT 5.835 0.775 5.995 1.015 ;
      RECT 2.89 0.905 3.1 1.195 ;
      RECT 3.62 0.905 3.83 1.195 ;
      RECT 1.09 1.185 1.25 1.595 ;
      RECT 5.47 1.185 5.63 1.755 ;
      RECT 2.915 1.195 3.075 1.755 ;
      RECT 3.645 1.195 3.805 1.755 ;
      RECT 1.43 1.325 1.64 1.615 ;
      RECT 2.185 1.325 2.345 3.845 ;
      RECT 4.375 1.325 4.535 3.845 ;
      RECT 5.08 1.325 5.29 1.615 ;
      RECT 0.725 1.595 1.25 1.755 ;
      RECT 5.63 1.595 5.995 1.755 ;
      RECT 1.455 1.615 1.615 4.135 ;
      RECT 5.105 1.615 5.265 4.135 ;
      RECT 0.725 1.755 0.885 5.385 ;
      RECT 5.835 1.755 5.995 5.385 ;
      RECT 1.09 1.975 1.25 2.585 ;
      RECT 1.82 1.975 1.98 4.265 ;
      RECT 2.55 1.975 2.71 2.165 ;
      RECT 4.01 1.975 4.17 3.005 ;
      RECT 4.74 1.975 4.9 4.265 ;
      RECT 5.47 1.975 5.63 2.585 ;
      RECT 2.525 2.165 2.735 2.455 ;
      RECT 2.915 2.445 3.075 2.585 ;
      RECT 3.645 2.445 3.805 2.585 ;
      RECT 2.55 2.455 2.71 3.295 ;
      RECT 1.065 2.585 1.275 2.875 ;
      RECT 2.89 2.585 3.1 2.875 ;
      RECT 3.62 2.585 3.83 2.875 ;
      RECT 5.445 2.585 5.655 2.875 ;
      RECT 2.915 2.875 3.075 3.015 ;
      RECT 3.645 2.875 3.805 3.015 ;
      RECT 3.985 3.005 4.195 3.295 ;
      RECT 2.16 3.845 2.37 4.135 ;
      RECT 4.35 3.845 4.56 4.135 ;
      RECT 1.795 4.265 2.005 4.555 ;
      RECT 2.89 4.265 3.1 4.555 ;
      RECT 3.62 4.265 3.83 4.555 ;
      RECT 4.715 4.265 4.925 4.555 ;
      RECT 2.185 4.495 2.345 5.105 ;
      RECT 4.375 4.495 4.535 5.525 ;
      RECT 2.915 4.555 3.075 4.965 ;
      RECT 3.645 4.555 3.805 4.965 ;
      RECT 2.55 4.965 2.71 5.525 ;
      RECT 3.28 4.965 3.44 7.35 ;
      RECT 4.01 4.965 4.17 5.105 ;
      RECT 1.065 5.105 1.275 5.395 ;
      RECT 2.16 5.105 2.37 5.395 ;
      RECT 3.985 5.105 4.195 5.395 ;
      RECT 0.725 5.385 1.065 5.545 ;
      RECT 5.47 5.385 5.655 5.815 ;
      RECT 5.655 5.385 5.995 5.545 ;
      RECT 1.065 5.395 1.25 5.545 ;
      RECT 2.185 5.395 2.345 7.115 ;
      RECT 4.01 5.395 4.17 6.375 ;
      RECT 2.525 5.525 2.735 5.815 ;
      RECT 4.35 5.525 4.56 5.815 ;
      RECT 5.445 5.525 5.47 5.815 ;
      RECT 1.09 5.545 1.25 5.955 ;
      RECT 1.82 5.805 1.98 5.945 ;
      RECT 4.74 5.805 4.9 5.945 ;
      RECT 2.55 5.815 2.71 6.375 ;
      RECT 4.375 5.815 4.535 7.115 ;
      RECT 5.47 5.815 5.63 5.955 ;
      RECT 1.795 5.945 2.005 6.235 ;
      RECT 4.715 5.945 4.925 6.235 ;
      RECT 1.82 6.235 1.98 6.375 ;
      RECT 4.74 6.235 4.9 6.375 ;
      RECT 0.36 6.38 0.885 6.54 ;
      RECT 5.835 6.38 5.995 6.98 ;
      RECT 5.995 6.38 6.36 6.54 ;
      RECT 0.725 6.54 0.885 6.98 ;
      RECT 1.455 6.545 1.615 7.35 ;
      RECT 2.915 6.545 3.075 7.35 ;
      RECT 3.645 6.545 3.805 7.35 ;
      RECT 5.105 6.545 5.265 7.35 ;
    LAYER Metal2 ;
      RECT 0.445 0.53 1.165 0.73 ;
      RECT 5.555 0.53 6.275 0.73 ;
      RECT 0.34 0.95 6.38 1.15 ;
      RECT 1.175 1.37 1.895 1.57 ;
      RECT 4.825 1.37 5.545 1.57 ;
      RECT 2.485 2.21 4.72 2.41 ;
      RECT 4.72 2.21 4.92 2.83 ;
      RECT 1.025 2.63 2 2.83 ;
      RECT 2.525 2.63 3.245 2.83 ;
      RECT 3.475 2.63 4.195 2.83 ;
      RECT 4.92 2.63 5.695 2.83 ;
      RECT 1.8 2.83 2 3.25 ;
      RECT 2 3.05 4.235 3.25 ;
      RECT 1.905 3.89 2.625 4.09 ;
      RECT 4.095 3.89 4.815 4.09 ;
      RECT 1.17 4.31 3.14 4.51 ;
      RECT 3.58 4.31 5.55 4.51 ;
      RECT 0.34 4.73 6.38 4.93 ;
      RECT 1.025 5.15 4.235 5.35 ;
      RECT 2.485 5.57 5.695 5.77 ;
      RECT 0.34 5.99 6.38 6.19 ;
    LAYER Metal3 ;
      RECT 1.39 1.37 1.535 1.57 ;
      RECT 5.185 1.37 5.33 1.57 ;
      RECT 2.995 2.63 3.14 2.83 ;
      RECT 3.58 2.63 3.725 2.83 ;
      RECT 2.12 3.89 2.265 4.09 ;
      RECT 4.455 3.89 4.6 4.09 ;
  END
END qs_xor2_sabl_1

END LIBRARY
