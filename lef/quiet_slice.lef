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
      RECT 4.01 3.295 4.17 4.135 ;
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
        RECT 2.265 1.37 4.455 1.57 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.535 1.79 5.185 1.99 ;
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
      RECT 2.16 1.325 2.37 1.615 ;
      RECT 4.35 1.325 4.56 1.615 ;
      RECT 0.725 1.595 1.25 1.755 ;
      RECT 5.63 1.595 5.995 1.755 ;
      RECT 2.185 1.615 2.345 3.015 ;
      RECT 4.375 1.615 4.535 3.015 ;
      RECT 1.43 1.745 1.64 2.035 ;
      RECT 5.08 1.745 5.29 2.035 ;
      RECT 0.725 1.755 0.885 5.385 ;
      RECT 5.835 1.755 5.995 5.385 ;
      RECT 1.09 1.975 1.25 2.585 ;
      RECT 1.82 1.975 1.98 4.265 ;
      RECT 2.55 1.975 2.71 2.165 ;
      RECT 4.01 1.975 4.17 3.005 ;
      RECT 4.74 1.975 4.9 4.265 ;
      RECT 5.47 1.975 5.63 2.585 ;
      RECT 1.455 2.035 1.615 3.015 ;
      RECT 5.105 2.035 5.265 3.015 ;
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
      RECT 4.01 3.295 4.17 4.135 ;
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
      RECT 0.805 1.37 1.435 1.57 ;
      RECT 1.435 1.37 1.635 1.79 ;
      RECT 1.905 1.37 2.625 1.57 ;
      RECT 4.095 1.37 4.815 1.57 ;
      RECT 5.085 1.37 5.285 1.79 ;
      RECT 5.285 1.37 5.915 1.57 ;
      RECT 1.39 1.79 1.68 1.99 ;
      RECT 5.04 1.79 5.33 1.99 ;
      RECT 2.485 2.21 4.72 2.41 ;
      RECT 4.72 2.21 4.92 2.83 ;
      RECT 1.025 2.63 2 2.83 ;
      RECT 2.525 2.63 3.245 2.83 ;
      RECT 3.475 2.63 4.195 2.83 ;
      RECT 4.92 2.63 5.695 2.83 ;
      RECT 1.8 2.83 2 3.25 ;
      RECT 2 3.05 4.235 3.25 ;
      RECT 1.17 4.31 3.14 4.51 ;
      RECT 3.58 4.31 5.55 4.51 ;
      RECT 0.34 4.73 6.38 4.93 ;
      RECT 1.025 5.15 4.235 5.35 ;
      RECT 2.485 5.57 5.695 5.77 ;
      RECT 0.34 5.99 6.38 6.19 ;
    LAYER Metal3 ;
      RECT 2.12 1.37 2.265 1.57 ;
      RECT 4.455 1.37 4.6 1.57 ;
      RECT 1.39 1.79 1.535 1.99 ;
      RECT 5.185 1.79 5.33 1.99 ;
      RECT 2.995 2.63 3.14 2.83 ;
      RECT 3.58 2.63 3.725 2.83 ;
  END
END qs_xor2_sabl_1

MACRO qs_and2_sw1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN qs_and2_sw1_1 0 0 ;
  SIZE 19.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE qs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.38 1.79 9.11 1.99 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.3 1.79 12.03 1.99 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.38 3.47 9.11 3.67 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 10.205 3.47 10.935 3.67 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.95 0.34 6.19 ;
        RECT 19.34 0.95 19.54 6.19 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.92 0.53 7.65 0.73 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.03 0.53 12.76 0.73 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.35 19.68 7.77 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.21 19.68 0.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.935 0.21 8.095 1.015 ;
      RECT 9.03 0.21 9.19 1.015 ;
      RECT 10.49 0.21 10.65 1.015 ;
      RECT 11.585 0.21 11.745 1.015 ;
      RECT 6.84 0.445 7.18 0.605 ;
      RECT 7.18 0.445 7.365 0.485 ;
      RECT 9.76 0.445 9.92 2.545 ;
      RECT 12.315 0.445 12.84 0.485 ;
      RECT 6.475 0.485 6.635 7.35 ;
      RECT 7.18 0.485 7.39 0.775 ;
      RECT 12.29 0.485 12.84 0.605 ;
      RECT 13.045 0.485 13.205 7.35 ;
      RECT 6.84 0.605 7 6.38 ;
      RECT 12.29 0.605 12.5 0.775 ;
      RECT 12.68 0.605 12.84 6.38 ;
      RECT 7.205 0.775 7.365 1.015 ;
      RECT 12.315 0.775 12.475 1.015 ;
      RECT 9.37 0.905 9.58 1.195 ;
      RECT 10.1 0.905 10.31 1.195 ;
      RECT 7.57 1.185 7.73 1.595 ;
      RECT 11.95 1.185 12.11 1.755 ;
      RECT 9.395 1.195 9.555 1.755 ;
      RECT 10.125 1.195 10.285 1.755 ;
      RECT 7.205 1.595 7.73 1.755 ;
      RECT 12.11 1.595 12.475 1.755 ;
      RECT 8.64 1.745 8.85 2.035 ;
      RECT 11.56 1.745 11.77 2.035 ;
      RECT 7.205 1.755 7.365 5.385 ;
      RECT 12.315 1.755 12.475 5.385 ;
      RECT 7.57 1.975 7.73 2.585 ;
      RECT 8.3 1.975 8.46 4.265 ;
      RECT 9.03 1.975 9.19 2.165 ;
      RECT 10.49 1.975 10.65 3.005 ;
      RECT 11.22 1.975 11.38 4.265 ;
      RECT 11.95 1.975 12.11 2.585 ;
      RECT 8.665 2.035 8.825 3.015 ;
      RECT 11.585 2.035 11.745 3.015 ;
      RECT 5.355 2.165 5.565 2.455 ;
      RECT 9.005 2.165 9.215 2.455 ;
      RECT 14.14 2.165 14.3 3.005 ;
      RECT 7.935 2.445 8.095 3.425 ;
      RECT 9.395 2.445 9.555 3.425 ;
      RECT 10.125 2.445 10.285 3.425 ;
      RECT 10.855 2.445 11.015 3.425 ;
      RECT 5.38 2.455 5.54 6.365 ;
      RECT 9.03 2.455 9.19 3.295 ;
      RECT 6.085 2.585 6.295 2.875 ;
      RECT 7.545 2.585 7.755 2.875 ;
      RECT 11.925 2.585 12.135 2.875 ;
      RECT 13.385 2.585 13.595 2.875 ;
      RECT 6.11 2.875 6.27 6.785 ;
      RECT 13.41 2.875 13.57 6.785 ;
      RECT 10.465 3.005 10.675 3.295 ;
      RECT 14.115 3.005 14.325 3.295 ;
      RECT 10.49 3.295 10.65 4.135 ;
      RECT 14.14 3.295 14.3 6.365 ;
      RECT 7.91 3.425 8.12 3.715 ;
      RECT 9.37 3.425 9.58 3.715 ;
      RECT 10.1 3.425 10.31 3.715 ;
      RECT 10.83 3.425 11.04 3.715 ;
      RECT 8.275 4.265 8.485 4.555 ;
      RECT 9.37 4.265 9.58 4.555 ;
      RECT 10.1 4.265 10.31 4.555 ;
      RECT 11.195 4.265 11.405 4.555 ;
      RECT 8.665 4.495 8.825 5.105 ;
      RECT 10.855 4.495 11.015 5.525 ;
      RECT 9.395 4.555 9.555 4.965 ;
      RECT 10.125 4.555 10.285 4.965 ;
      RECT 9.03 4.965 9.19 5.525 ;
      RECT 9.76 4.965 9.92 7.35 ;
      RECT 10.49 4.965 10.65 5.105 ;
      RECT 7.545 5.105 7.755 5.395 ;
      RECT 8.64 5.105 8.85 5.395 ;
      RECT 10.465 5.105 10.675 5.395 ;
      RECT 7.205 5.385 7.545 5.545 ;
      RECT 11.95 5.385 12.135 5.815 ;
      RECT 12.135 5.385 12.475 5.545 ;
      RECT 7.545 5.395 7.73 5.545 ;
      RECT 8.665 5.395 8.825 7.115 ;
      RECT 10.49 5.395 10.65 6.375 ;
      RECT 9.005 5.525 9.215 5.815 ;
      RECT 10.83 5.525 11.04 5.815 ;
      RECT 11.925 5.525 11.95 5.815 ;
      RECT 7.57 5.545 7.73 5.955 ;
      RECT 0.635 5.805 0.795 5.945 ;
      RECT 1.365 5.805 1.525 5.945 ;
      RECT 2.095 5.805 2.255 5.945 ;
      RECT 2.825 5.805 2.985 5.945 ;
      RECT 3.555 5.805 3.715 5.945 ;
      RECT 4.285 5.805 4.445 5.945 ;
      RECT 5.015 5.805 5.175 5.945 ;
      RECT 5.745 5.805 5.905 5.945 ;
      RECT 8.3 5.805 8.46 5.945 ;
      RECT 11.22 5.805 11.38 5.945 ;
      RECT 13.775 5.805 13.935 5.945 ;
      RECT 14.505 5.805 14.665 5.945 ;
      RECT 15.235 5.805 15.395 5.945 ;
      RECT 15.965 5.805 16.125 5.945 ;
      RECT 16.695 5.805 16.855 5.945 ;
      RECT 17.425 5.805 17.585 5.945 ;
      RECT 18.155 5.805 18.315 5.945 ;
      RECT 18.885 5.805 19.045 5.945 ;
      RECT 9.03 5.815 9.19 6.375 ;
      RECT 10.855 5.815 11.015 7.115 ;
      RECT 11.95 5.815 12.11 5.955 ;
      RECT 0.61 5.945 0.82 6.235 ;
      RECT 1.34 5.945 1.55 6.235 ;
      RECT 2.07 5.945 2.28 6.235 ;
      RECT 2.8 5.945 3.01 6.235 ;
      RECT 3.53 5.945 3.74 6.235 ;
      RECT 4.26 5.945 4.47 6.235 ;
      RECT 4.99 5.945 5.2 6.235 ;
      RECT 5.72 5.945 5.93 6.235 ;
      RECT 8.275 5.945 8.485 6.235 ;
      RECT 11.195 5.945 11.405 6.235 ;
      RECT 13.75 5.945 13.96 6.235 ;
      RECT 14.48 5.945 14.69 6.235 ;
      RECT 15.21 5.945 15.42 6.235 ;
      RECT 15.94 5.945 16.15 6.235 ;
      RECT 16.67 5.945 16.88 6.235 ;
      RECT 17.4 5.945 17.61 6.235 ;
      RECT 18.13 5.945 18.34 6.235 ;
      RECT 18.86 5.945 19.07 6.235 ;
      RECT 0.635 6.235 0.795 6.375 ;
      RECT 1.365 6.235 1.525 6.375 ;
      RECT 2.095 6.235 2.255 6.375 ;
      RECT 2.825 6.235 2.985 6.375 ;
      RECT 3.555 6.235 3.715 6.375 ;
      RECT 4.285 6.235 4.445 6.375 ;
      RECT 5.015 6.235 5.175 6.375 ;
      RECT 5.745 6.235 5.905 6.375 ;
      RECT 8.3 6.235 8.46 6.375 ;
      RECT 11.22 6.235 11.38 6.375 ;
      RECT 13.775 6.235 13.935 6.375 ;
      RECT 14.505 6.235 14.665 6.375 ;
      RECT 15.235 6.235 15.395 6.375 ;
      RECT 15.965 6.235 16.125 6.375 ;
      RECT 16.695 6.235 16.855 6.375 ;
      RECT 17.425 6.235 17.585 6.375 ;
      RECT 18.155 6.235 18.315 6.375 ;
      RECT 18.885 6.235 19.045 6.375 ;
      RECT 0.975 6.365 1.185 6.655 ;
      RECT 2.435 6.365 2.645 6.655 ;
      RECT 3.895 6.365 4.105 6.655 ;
      RECT 5.355 6.365 5.565 6.655 ;
      RECT 14.115 6.365 14.325 6.655 ;
      RECT 15.575 6.365 15.785 6.655 ;
      RECT 17.035 6.365 17.245 6.655 ;
      RECT 18.495 6.365 18.705 6.655 ;
      RECT 6.84 6.38 7.365 6.54 ;
      RECT 12.315 6.38 12.475 6.98 ;
      RECT 12.475 6.38 12.84 6.54 ;
      RECT 0.27 6.405 0.43 6.785 ;
      RECT 1.73 6.405 1.89 6.785 ;
      RECT 3.19 6.405 3.35 6.785 ;
      RECT 4.65 6.405 4.81 6.785 ;
      RECT 14.87 6.405 15.03 6.785 ;
      RECT 16.33 6.405 16.49 6.785 ;
      RECT 17.79 6.405 17.95 6.785 ;
      RECT 19.25 6.405 19.41 6.785 ;
      RECT 7.205 6.54 7.365 6.98 ;
      RECT 7.935 6.545 8.095 7.35 ;
      RECT 9.395 6.545 9.555 7.35 ;
      RECT 10.125 6.545 10.285 7.35 ;
      RECT 11.585 6.545 11.745 7.35 ;
      RECT 1 6.655 1.16 7.005 ;
      RECT 2.46 6.655 2.62 7.005 ;
      RECT 3.92 6.655 4.08 7.005 ;
      RECT 5.38 6.655 5.54 7.005 ;
      RECT 14.14 6.655 14.3 7.005 ;
      RECT 15.6 6.655 15.76 7.005 ;
      RECT 17.06 6.655 17.22 7.005 ;
      RECT 18.52 6.655 18.68 7.005 ;
      RECT 0.245 6.785 0.455 7.075 ;
      RECT 1.705 6.785 1.915 7.075 ;
      RECT 3.165 6.785 3.375 7.075 ;
      RECT 4.625 6.785 4.835 7.075 ;
      RECT 6.085 6.785 6.295 7.075 ;
      RECT 13.385 6.785 13.595 7.075 ;
      RECT 14.845 6.785 15.055 7.075 ;
      RECT 16.305 6.785 16.515 7.075 ;
      RECT 17.765 6.785 17.975 7.075 ;
      RECT 19.225 6.785 19.435 7.075 ;
    LAYER Metal2 ;
      RECT 6.925 0.53 7.645 0.73 ;
      RECT 12.035 0.53 12.755 0.73 ;
      RECT 0.34 0.95 19.34 1.15 ;
      RECT 8.385 1.79 9.105 1.99 ;
      RECT 11.305 1.79 12.025 1.99 ;
      RECT 5.315 2.21 11.2 2.41 ;
      RECT 11.2 2.21 11.4 2.83 ;
      RECT 6.045 2.63 8.48 2.83 ;
      RECT 11.4 2.63 13.635 2.83 ;
      RECT 8.28 2.83 8.48 3.25 ;
      RECT 8.48 3.05 14.365 3.25 ;
      RECT 7.87 3.47 9.62 3.67 ;
      RECT 10.06 3.47 11.665 3.67 ;
      RECT 7.65 4.31 9.62 4.51 ;
      RECT 10.06 4.31 12.03 4.51 ;
      RECT 0.34 4.73 19.34 4.93 ;
      RECT 7.505 5.15 10.715 5.35 ;
      RECT 8.965 5.57 12.175 5.77 ;
      RECT 0.34 5.99 19.34 6.19 ;
      RECT 0.935 6.41 5.605 6.61 ;
      RECT 14.075 6.41 18.745 6.61 ;
      RECT 0.205 6.83 6.335 7.03 ;
      RECT 13.345 6.83 19.475 7.03 ;
  END
END qs_and2_sw1_1

MACRO qs_xor2_sw1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN qs_xor2_sw1_1 0 0 ;
  SIZE 11.04 BY 7.56 ;
  SYMMETRY X Y ;
  SITE qs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.425 1.37 6.615 1.57 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.695 1.79 7.345 1.99 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.885 2.63 6.615 2.83 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.425 2.63 5.155 2.83 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.95 0.34 6.19 ;
        RECT 10.7 0.95 10.9 6.19 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.6 0.53 3.33 0.73 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.71 0.53 8.44 0.73 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.35 11.04 7.77 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.21 11.04 0.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.615 0.21 3.775 1.015 ;
      RECT 4.71 0.21 4.87 1.015 ;
      RECT 6.17 0.21 6.33 1.015 ;
      RECT 7.265 0.21 7.425 1.015 ;
      RECT 2.52 0.445 2.86 0.605 ;
      RECT 2.86 0.445 3.045 0.485 ;
      RECT 5.44 0.445 5.6 2.545 ;
      RECT 7.995 0.445 8.52 0.485 ;
      RECT 2.155 0.485 2.315 7.35 ;
      RECT 2.86 0.485 3.07 0.775 ;
      RECT 7.97 0.485 8.52 0.605 ;
      RECT 8.725 0.485 8.885 7.35 ;
      RECT 2.52 0.605 2.68 6.38 ;
      RECT 7.97 0.605 8.18 0.775 ;
      RECT 8.36 0.605 8.52 6.38 ;
      RECT 2.885 0.775 3.045 1.015 ;
      RECT 7.995 0.775 8.155 1.015 ;
      RECT 5.05 0.905 5.26 1.195 ;
      RECT 5.78 0.905 5.99 1.195 ;
      RECT 3.25 1.185 3.41 1.595 ;
      RECT 7.63 1.185 7.79 1.755 ;
      RECT 5.075 1.195 5.235 1.755 ;
      RECT 5.805 1.195 5.965 1.755 ;
      RECT 4.32 1.325 4.53 1.615 ;
      RECT 6.51 1.325 6.72 1.615 ;
      RECT 2.885 1.595 3.41 1.755 ;
      RECT 7.79 1.595 8.155 1.755 ;
      RECT 4.345 1.615 4.505 3.015 ;
      RECT 6.535 1.615 6.695 3.015 ;
      RECT 3.59 1.745 3.8 2.035 ;
      RECT 7.24 1.745 7.45 2.035 ;
      RECT 2.885 1.755 3.045 5.385 ;
      RECT 7.995 1.755 8.155 5.385 ;
      RECT 3.25 1.975 3.41 2.585 ;
      RECT 3.98 1.975 4.14 4.265 ;
      RECT 4.71 1.975 4.87 2.165 ;
      RECT 6.17 1.975 6.33 3.005 ;
      RECT 6.9 1.975 7.06 4.265 ;
      RECT 7.63 1.975 7.79 2.585 ;
      RECT 3.615 2.035 3.775 3.015 ;
      RECT 7.265 2.035 7.425 3.015 ;
      RECT 1.035 2.165 1.245 2.455 ;
      RECT 4.685 2.165 4.895 2.455 ;
      RECT 9.82 2.165 9.98 3.005 ;
      RECT 5.075 2.445 5.235 2.585 ;
      RECT 5.805 2.445 5.965 2.585 ;
      RECT 1.06 2.455 1.22 7.005 ;
      RECT 4.71 2.455 4.87 3.295 ;
      RECT 1.765 2.585 1.975 2.875 ;
      RECT 3.225 2.585 3.435 2.875 ;
      RECT 5.05 2.585 5.26 2.875 ;
      RECT 5.78 2.585 5.99 2.875 ;
      RECT 7.605 2.585 7.815 2.875 ;
      RECT 9.065 2.585 9.275 2.875 ;
      RECT 1.79 2.875 1.95 6.785 ;
      RECT 5.075 2.875 5.235 3.015 ;
      RECT 5.805 2.875 5.965 3.015 ;
      RECT 9.09 2.875 9.25 6.785 ;
      RECT 6.145 3.005 6.355 3.295 ;
      RECT 9.795 3.005 10.005 3.295 ;
      RECT 6.17 3.295 6.33 4.135 ;
      RECT 9.82 3.295 9.98 7.005 ;
      RECT 3.955 4.265 4.165 4.555 ;
      RECT 5.05 4.265 5.26 4.555 ;
      RECT 5.78 4.265 5.99 4.555 ;
      RECT 6.875 4.265 7.085 4.555 ;
      RECT 4.345 4.495 4.505 5.105 ;
      RECT 6.535 4.495 6.695 5.525 ;
      RECT 5.075 4.555 5.235 4.965 ;
      RECT 5.805 4.555 5.965 4.965 ;
      RECT 4.71 4.965 4.87 5.525 ;
      RECT 5.44 4.965 5.6 7.35 ;
      RECT 6.17 4.965 6.33 5.105 ;
      RECT 3.225 5.105 3.435 5.395 ;
      RECT 4.32 5.105 4.53 5.395 ;
      RECT 6.145 5.105 6.355 5.395 ;
      RECT 2.885 5.385 3.225 5.545 ;
      RECT 7.63 5.385 7.815 5.815 ;
      RECT 7.815 5.385 8.155 5.545 ;
      RECT 3.225 5.395 3.41 5.545 ;
      RECT 4.345 5.395 4.505 7.115 ;
      RECT 6.17 5.395 6.33 6.375 ;
      RECT 4.685 5.525 4.895 5.815 ;
      RECT 6.51 5.525 6.72 5.815 ;
      RECT 7.605 5.525 7.63 5.815 ;
      RECT 3.25 5.545 3.41 5.955 ;
      RECT 0.695 5.805 0.855 5.945 ;
      RECT 1.425 5.805 1.585 5.945 ;
      RECT 3.98 5.805 4.14 5.945 ;
      RECT 6.9 5.805 7.06 5.945 ;
      RECT 9.455 5.805 9.615 5.945 ;
      RECT 10.185 5.805 10.345 5.945 ;
      RECT 4.71 5.815 4.87 6.375 ;
      RECT 6.535 5.815 6.695 7.115 ;
      RECT 7.63 5.815 7.79 5.955 ;
      RECT 0.67 5.945 0.88 6.235 ;
      RECT 1.4 5.945 1.61 6.235 ;
      RECT 3.955 5.945 4.165 6.235 ;
      RECT 6.875 5.945 7.085 6.235 ;
      RECT 9.43 5.945 9.64 6.235 ;
      RECT 10.16 5.945 10.37 6.235 ;
      RECT 0.695 6.235 0.855 6.375 ;
      RECT 1.425 6.235 1.585 6.375 ;
      RECT 3.98 6.235 4.14 6.375 ;
      RECT 6.9 6.235 7.06 6.375 ;
      RECT 9.455 6.235 9.615 6.375 ;
      RECT 10.185 6.235 10.345 6.375 ;
      RECT 2.52 6.38 3.045 6.54 ;
      RECT 7.995 6.38 8.155 6.98 ;
      RECT 8.155 6.38 8.52 6.54 ;
      RECT 0.33 6.405 0.49 6.785 ;
      RECT 10.55 6.405 10.71 6.785 ;
      RECT 2.885 6.54 3.045 6.98 ;
      RECT 3.615 6.545 3.775 7.35 ;
      RECT 5.075 6.545 5.235 7.35 ;
      RECT 5.805 6.545 5.965 7.35 ;
      RECT 7.265 6.545 7.425 7.35 ;
      RECT 0.305 6.785 0.515 7.075 ;
      RECT 1.765 6.785 1.975 7.075 ;
      RECT 9.065 6.785 9.275 7.075 ;
      RECT 10.525 6.785 10.735 7.075 ;
    LAYER Metal2 ;
      RECT 2.605 0.53 3.325 0.73 ;
      RECT 7.715 0.53 8.435 0.73 ;
      RECT 0.34 0.95 10.7 1.15 ;
      RECT 2.965 1.37 3.595 1.57 ;
      RECT 3.595 1.37 3.795 1.79 ;
      RECT 4.065 1.37 4.785 1.57 ;
      RECT 6.255 1.37 6.975 1.57 ;
      RECT 7.245 1.37 7.445 1.79 ;
      RECT 7.445 1.37 8.075 1.57 ;
      RECT 3.55 1.79 3.84 1.99 ;
      RECT 7.2 1.79 7.49 1.99 ;
      RECT 0.995 2.21 6.88 2.41 ;
      RECT 6.88 2.21 7.08 2.83 ;
      RECT 1.725 2.63 4.16 2.83 ;
      RECT 4.685 2.63 5.405 2.83 ;
      RECT 5.635 2.63 6.355 2.83 ;
      RECT 7.08 2.63 9.315 2.83 ;
      RECT 3.96 2.83 4.16 3.25 ;
      RECT 4.16 3.05 10.045 3.25 ;
      RECT 3.33 4.31 5.3 4.51 ;
      RECT 5.74 4.31 7.71 4.51 ;
      RECT 0.34 4.73 10.7 4.93 ;
      RECT 3.185 5.15 6.395 5.35 ;
      RECT 4.645 5.57 7.855 5.77 ;
      RECT 0.34 5.99 10.7 6.19 ;
      RECT 0.265 6.83 2.015 7.03 ;
      RECT 9.025 6.83 10.775 7.03 ;
    LAYER Metal3 ;
      RECT 4.28 1.37 4.425 1.57 ;
      RECT 6.615 1.37 6.76 1.57 ;
      RECT 3.55 1.79 3.695 1.99 ;
      RECT 7.345 1.79 7.49 1.99 ;
      RECT 5.155 2.63 5.3 2.83 ;
      RECT 5.74 2.63 5.885 2.83 ;
  END
END qs_xor2_sw1_1

MACRO qs_and2_sw2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN qs_and2_sw2_1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE qs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.34 1.79 4.07 1.99 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.26 1.79 6.99 1.99 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.34 3.47 4.07 3.67 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.165 3.47 5.895 3.67 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.95 0.34 6.19 ;
        RECT 9.26 0.95 9.46 6.19 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.88 0.53 2.61 0.73 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.99 0.53 7.72 0.73 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.35 9.6 7.77 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.21 9.6 0.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.895 0.21 3.055 1.015 ;
      RECT 3.99 0.21 4.15 1.015 ;
      RECT 5.45 0.21 5.61 1.015 ;
      RECT 6.545 0.21 6.705 1.015 ;
      RECT 1.8 0.445 2.14 0.605 ;
      RECT 2.14 0.445 2.325 0.485 ;
      RECT 4.72 0.445 4.88 2.545 ;
      RECT 7.275 0.445 7.8 0.485 ;
      RECT 1.435 0.485 1.595 7.35 ;
      RECT 2.14 0.485 2.35 0.775 ;
      RECT 7.25 0.485 7.8 0.605 ;
      RECT 8.005 0.485 8.165 7.35 ;
      RECT 1.8 0.605 1.96 6.38 ;
      RECT 7.25 0.605 7.46 0.775 ;
      RECT 7.64 0.605 7.8 6.38 ;
      RECT 2.165 0.775 2.325 1.015 ;
      RECT 7.275 0.775 7.435 1.015 ;
      RECT 4.33 0.905 4.54 1.195 ;
      RECT 5.06 0.905 5.27 1.195 ;
      RECT 2.53 1.185 2.69 1.595 ;
      RECT 6.91 1.185 7.07 1.755 ;
      RECT 4.355 1.195 4.515 1.755 ;
      RECT 5.085 1.195 5.245 1.755 ;
      RECT 2.165 1.595 2.69 1.755 ;
      RECT 7.07 1.595 7.435 1.755 ;
      RECT 3.6 1.745 3.81 2.035 ;
      RECT 6.52 1.745 6.73 2.035 ;
      RECT 2.165 1.755 2.325 5.385 ;
      RECT 7.275 1.755 7.435 5.385 ;
      RECT 2.53 1.975 2.69 2.585 ;
      RECT 3.26 1.975 3.42 4.265 ;
      RECT 3.99 1.975 4.15 2.165 ;
      RECT 5.45 1.975 5.61 3.005 ;
      RECT 6.18 1.975 6.34 4.265 ;
      RECT 6.91 1.975 7.07 2.585 ;
      RECT 3.625 2.035 3.785 3.015 ;
      RECT 6.545 2.035 6.705 3.015 ;
      RECT 3.965 2.165 4.175 2.455 ;
      RECT 2.895 2.445 3.055 3.425 ;
      RECT 4.355 2.445 4.515 3.425 ;
      RECT 5.085 2.445 5.245 3.425 ;
      RECT 5.815 2.445 5.975 3.425 ;
      RECT 3.99 2.455 4.15 3.295 ;
      RECT 1.045 2.585 1.255 2.875 ;
      RECT 2.505 2.585 2.715 2.875 ;
      RECT 6.885 2.585 7.095 2.875 ;
      RECT 8.345 2.585 8.555 2.875 ;
      RECT 1.07 2.875 1.23 7.17 ;
      RECT 8.37 2.875 8.53 7.17 ;
      RECT 5.425 3.005 5.635 3.295 ;
      RECT 5.45 3.295 5.61 4.135 ;
      RECT 2.87 3.425 3.08 3.715 ;
      RECT 4.33 3.425 4.54 3.715 ;
      RECT 5.06 3.425 5.27 3.715 ;
      RECT 5.79 3.425 6 3.715 ;
      RECT 3.235 4.265 3.445 4.555 ;
      RECT 4.33 4.265 4.54 4.555 ;
      RECT 5.06 4.265 5.27 4.555 ;
      RECT 6.155 4.265 6.365 4.555 ;
      RECT 3.625 4.495 3.785 5.105 ;
      RECT 5.815 4.495 5.975 5.525 ;
      RECT 4.355 4.555 4.515 4.965 ;
      RECT 5.085 4.555 5.245 4.965 ;
      RECT 3.99 4.965 4.15 5.525 ;
      RECT 4.72 4.965 4.88 7.35 ;
      RECT 5.45 4.965 5.61 5.105 ;
      RECT 2.505 5.105 2.715 5.395 ;
      RECT 3.6 5.105 3.81 5.395 ;
      RECT 5.425 5.105 5.635 5.395 ;
      RECT 2.165 5.385 2.505 5.545 ;
      RECT 6.91 5.385 7.095 5.815 ;
      RECT 7.095 5.385 7.435 5.545 ;
      RECT 2.505 5.395 2.69 5.545 ;
      RECT 3.625 5.395 3.785 7.115 ;
      RECT 5.45 5.395 5.61 6.375 ;
      RECT 3.965 5.525 4.175 5.815 ;
      RECT 5.79 5.525 6 5.815 ;
      RECT 6.885 5.525 6.91 5.815 ;
      RECT 2.53 5.545 2.69 5.955 ;
      RECT 3.26 5.805 3.42 5.945 ;
      RECT 6.18 5.805 6.34 5.945 ;
      RECT 3.99 5.815 4.15 6.375 ;
      RECT 5.815 5.815 5.975 7.115 ;
      RECT 6.91 5.815 7.07 5.955 ;
      RECT 0.68 5.945 0.89 6.235 ;
      RECT 3.235 5.945 3.445 6.235 ;
      RECT 6.155 5.945 6.365 6.235 ;
      RECT 8.71 5.945 8.92 6.235 ;
      RECT 0.705 6.235 0.865 6.795 ;
      RECT 3.26 6.235 3.42 6.375 ;
      RECT 6.18 6.235 6.34 6.375 ;
      RECT 8.735 6.235 8.895 6.795 ;
      RECT 1.8 6.38 2.325 6.54 ;
      RECT 7.275 6.38 7.435 6.98 ;
      RECT 7.435 6.38 7.8 6.54 ;
      RECT 2.165 6.54 2.325 6.98 ;
      RECT 2.895 6.545 3.055 7.35 ;
      RECT 4.355 6.545 4.515 7.35 ;
      RECT 5.085 6.545 5.245 7.35 ;
      RECT 6.545 6.545 6.705 7.35 ;
      RECT 0.34 6.6 0.5 7.35 ;
      RECT 9.1 6.6 9.26 7.35 ;
    LAYER Metal2 ;
      RECT 1.885 0.53 2.605 0.73 ;
      RECT 6.995 0.53 7.715 0.73 ;
      RECT 0.34 0.95 9.26 1.15 ;
      RECT 3.345 1.79 4.065 1.99 ;
      RECT 6.265 1.79 6.985 1.99 ;
      RECT 3.925 2.21 6.36 2.41 ;
      RECT 6.16 2.41 6.36 2.83 ;
      RECT 1.005 2.63 3.44 2.83 ;
      RECT 6.36 2.63 8.595 2.83 ;
      RECT 3.24 2.83 3.44 3.25 ;
      RECT 3.44 3.05 5.675 3.25 ;
      RECT 2.83 3.47 4.58 3.67 ;
      RECT 5.02 3.47 6.625 3.67 ;
      RECT 2.61 4.31 4.58 4.51 ;
      RECT 5.02 4.31 6.99 4.51 ;
      RECT 0.34 4.73 9.26 4.93 ;
      RECT 2.465 5.15 5.675 5.35 ;
      RECT 3.925 5.57 7.135 5.77 ;
      RECT 0.34 5.99 9.26 6.19 ;
  END
END qs_and2_sw2_1

MACRO qs_xor2_sw2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN qs_xor2_sw2_1 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE qs_slice ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.705 1.37 5.895 1.57 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.975 1.79 6.625 1.99 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.165 2.63 5.895 2.83 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 3.705 2.63 4.435 2.83 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.95 0.34 6.19 ;
        RECT 9.26 0.95 9.46 6.19 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.88 0.53 2.61 0.73 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.99 0.53 7.72 0.73 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.35 9.6 7.77 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.21 9.6 0.21 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.895 0.21 3.055 1.015 ;
      RECT 3.99 0.21 4.15 1.015 ;
      RECT 5.45 0.21 5.61 1.015 ;
      RECT 6.545 0.21 6.705 1.015 ;
      RECT 1.8 0.445 2.14 0.605 ;
      RECT 2.14 0.445 2.325 0.485 ;
      RECT 4.72 0.445 4.88 2.545 ;
      RECT 7.275 0.445 7.8 0.485 ;
      RECT 1.435 0.485 1.595 7.35 ;
      RECT 2.14 0.485 2.35 0.775 ;
      RECT 7.25 0.485 7.8 0.605 ;
      RECT 8.005 0.485 8.165 7.35 ;
      RECT 1.8 0.605 1.96 6.38 ;
      RECT 7.25 0.605 7.46 0.775 ;
      RECT 7.64 0.605 7.8 6.38 ;
      RECT 2.165 0.775 2.325 1.015 ;
      RECT 7.275 0.775 7.435 1.015 ;
      RECT 4.33 0.905 4.54 1.195 ;
      RECT 5.06 0.905 5.27 1.195 ;
      RECT 2.53 1.185 2.69 1.595 ;
      RECT 6.91 1.185 7.07 1.755 ;
      RECT 4.355 1.195 4.515 1.755 ;
      RECT 5.085 1.195 5.245 1.755 ;
      RECT 3.6 1.325 3.81 1.615 ;
      RECT 5.79 1.325 6 1.615 ;
      RECT 2.165 1.595 2.69 1.755 ;
      RECT 7.07 1.595 7.435 1.755 ;
      RECT 3.625 1.615 3.785 3.015 ;
      RECT 5.815 1.615 5.975 3.015 ;
      RECT 2.87 1.745 3.08 2.035 ;
      RECT 6.52 1.745 6.73 2.035 ;
      RECT 2.165 1.755 2.325 5.385 ;
      RECT 7.275 1.755 7.435 5.385 ;
      RECT 2.53 1.975 2.69 2.585 ;
      RECT 3.26 1.975 3.42 4.265 ;
      RECT 3.99 1.975 4.15 2.165 ;
      RECT 5.45 1.975 5.61 3.005 ;
      RECT 6.18 1.975 6.34 4.265 ;
      RECT 6.91 1.975 7.07 2.585 ;
      RECT 2.895 2.035 3.055 3.015 ;
      RECT 6.545 2.035 6.705 3.015 ;
      RECT 3.965 2.165 4.175 2.455 ;
      RECT 4.355 2.445 4.515 2.585 ;
      RECT 5.085 2.445 5.245 2.585 ;
      RECT 3.99 2.455 4.15 3.295 ;
      RECT 1.045 2.585 1.255 2.875 ;
      RECT 2.505 2.585 2.715 2.875 ;
      RECT 4.33 2.585 4.54 2.875 ;
      RECT 5.06 2.585 5.27 2.875 ;
      RECT 6.885 2.585 7.095 2.875 ;
      RECT 8.345 2.585 8.555 2.875 ;
      RECT 1.07 2.875 1.23 7.17 ;
      RECT 4.355 2.875 4.515 3.015 ;
      RECT 5.085 2.875 5.245 3.015 ;
      RECT 8.37 2.875 8.53 7.17 ;
      RECT 5.425 3.005 5.635 3.295 ;
      RECT 5.45 3.295 5.61 4.135 ;
      RECT 3.235 4.265 3.445 4.555 ;
      RECT 4.33 4.265 4.54 4.555 ;
      RECT 5.06 4.265 5.27 4.555 ;
      RECT 6.155 4.265 6.365 4.555 ;
      RECT 3.625 4.495 3.785 5.105 ;
      RECT 5.815 4.495 5.975 5.525 ;
      RECT 4.355 4.555 4.515 4.965 ;
      RECT 5.085 4.555 5.245 4.965 ;
      RECT 3.99 4.965 4.15 5.525 ;
      RECT 4.72 4.965 4.88 7.35 ;
      RECT 5.45 4.965 5.61 5.105 ;
      RECT 2.505 5.105 2.715 5.395 ;
      RECT 3.6 5.105 3.81 5.395 ;
      RECT 5.425 5.105 5.635 5.395 ;
      RECT 2.165 5.385 2.505 5.545 ;
      RECT 6.91 5.385 7.095 5.815 ;
      RECT 7.095 5.385 7.435 5.545 ;
      RECT 2.505 5.395 2.69 5.545 ;
      RECT 3.625 5.395 3.785 7.115 ;
      RECT 5.45 5.395 5.61 6.375 ;
      RECT 3.965 5.525 4.175 5.815 ;
      RECT 5.79 5.525 6 5.815 ;
      RECT 6.885 5.525 6.91 5.815 ;
      RECT 2.53 5.545 2.69 5.955 ;
      RECT 3.26 5.805 3.42 5.945 ;
      RECT 6.18 5.805 6.34 5.945 ;
      RECT 3.99 5.815 4.15 6.375 ;
      RECT 5.815 5.815 5.975 7.115 ;
      RECT 6.91 5.815 7.07 5.955 ;
      RECT 0.68 5.945 0.89 6.235 ;
      RECT 3.235 5.945 3.445 6.235 ;
      RECT 6.155 5.945 6.365 6.235 ;
      RECT 8.71 5.945 8.92 6.235 ;
      RECT 0.705 6.235 0.865 6.795 ;
      RECT 3.26 6.235 3.42 6.375 ;
      RECT 6.18 6.235 6.34 6.375 ;
      RECT 8.735 6.235 8.895 6.795 ;
      RECT 1.8 6.38 2.325 6.54 ;
      RECT 7.275 6.38 7.435 6.98 ;
      RECT 7.435 6.38 7.8 6.54 ;
      RECT 2.165 6.54 2.325 6.98 ;
      RECT 2.895 6.545 3.055 7.35 ;
      RECT 4.355 6.545 4.515 7.35 ;
      RECT 5.085 6.545 5.245 7.35 ;
      RECT 6.545 6.545 6.705 7.35 ;
      RECT 0.34 6.6 0.5 7.35 ;
      RECT 9.1 6.6 9.26 7.35 ;
    LAYER Metal2 ;
      RECT 1.885 0.53 2.605 0.73 ;
      RECT 6.995 0.53 7.715 0.73 ;
      RECT 0.34 0.95 9.26 1.15 ;
      RECT 2.245 1.37 2.875 1.57 ;
      RECT 2.875 1.37 3.075 1.79 ;
      RECT 3.345 1.37 4.065 1.57 ;
      RECT 5.535 1.37 6.255 1.57 ;
      RECT 6.525 1.37 6.725 1.79 ;
      RECT 6.725 1.37 7.355 1.57 ;
      RECT 2.83 1.79 3.12 1.99 ;
      RECT 6.48 1.79 6.77 1.99 ;
      RECT 3.925 2.21 6.36 2.41 ;
      RECT 6.16 2.41 6.36 2.83 ;
      RECT 1.005 2.63 3.44 2.83 ;
      RECT 3.965 2.63 4.685 2.83 ;
      RECT 4.915 2.63 5.635 2.83 ;
      RECT 6.36 2.63 8.595 2.83 ;
      RECT 3.24 2.83 3.44 3.25 ;
      RECT 3.44 3.05 5.675 3.25 ;
      RECT 2.61 4.31 4.58 4.51 ;
      RECT 5.02 4.31 6.99 4.51 ;
      RECT 0.34 4.73 9.26 4.93 ;
      RECT 2.465 5.15 5.675 5.35 ;
      RECT 3.925 5.57 7.135 5.77 ;
      RECT 0.34 5.99 9.26 6.19 ;
    LAYER Metal3 ;
      RECT 3.56 1.37 3.705 1.57 ;
      RECT 5.895 1.37 6.04 1.57 ;
      RECT 2.83 1.79 2.975 1.99 ;
      RECT 6.625 1.79 6.77 1.99 ;
      RECT 4.435 2.63 4.58 2.83 ;
      RECT 5.02 2.63 5.165 2.83 ;
  END
END qs_xor2_sw2_1

END LIBRARY
