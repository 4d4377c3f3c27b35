VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfrbn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfrbn_2 0 0 ;
  SIZE 18.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1172 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.74 1.035 3 1.305 ;
        RECT 2.775 1.785 2.985 2.2 ;
        RECT 2.775 2.2 3.7 2.215 ;
        RECT 2.79 1.305 2.95 1.785 ;
        RECT 2.8 2.215 3.7 2.36 ;
        RECT 3.315 2.36 3.7 2.41 ;
        RECT 3.44 2.195 3.7 2.2 ;
        RECT 3.44 2.41 3.7 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1628 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.035 1.09 1.305 ;
        RECT 0.83 2.115 1.09 2.385 ;
        RECT 0.855 1.925 1.065 2.115 ;
        RECT 0.88 1.305 1.04 1.925 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.57 1.405 14.985 1.675 ;
        RECT 14.775 1.325 14.985 1.405 ;
        RECT 14.775 1.675 14.985 1.755 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.255 2.065 15.465 2.2 ;
        RECT 15.255 2.2 15.92 2.36 ;
        RECT 15.255 2.36 15.465 2.495 ;
        RECT 15.34 0.67 15.785 0.825 ;
        RECT 15.34 0.825 15.735 0.83 ;
        RECT 15.34 0.83 15.5 1.54 ;
        RECT 15.34 1.54 15.92 1.7 ;
        RECT 15.525 0.555 15.785 0.67 ;
        RECT 15.525 2.955 15.785 3.225 ;
        RECT 15.575 2.66 15.92 2.82 ;
        RECT 15.575 2.82 15.785 2.955 ;
        RECT 15.76 1.7 15.92 2.2 ;
        RECT 15.76 2.36 15.92 2.66 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 1.995 5.865 2.05 ;
        RECT 5.655 2.05 5.985 2.37 ;
        RECT 5.655 2.37 5.865 2.425 ;
        RECT 8.815 1.8 9.105 2.12 ;
      LAYER Via1 ;
        RECT 5.745 2.115 5.935 2.305 ;
        RECT 8.865 1.865 9.055 2.055 ;
      LAYER Metal2 ;
        RECT 5.695 1.96 5.985 2.46 ;
        RECT 5.74 2.46 5.985 2.6 ;
        RECT 5.74 2.6 6.37 2.76 ;
        RECT 5.74 2.76 7.3 2.8 ;
        RECT 6.17 2.8 7.3 2.96 ;
        RECT 7.1 2.56 7.325 2.76 ;
        RECT 7.125 2.34 7.78 2.43 ;
        RECT 7.125 2.43 7.675 2.54 ;
        RECT 7.125 2.54 7.325 2.56 ;
        RECT 7.475 2.23 9.06 2.24 ;
        RECT 7.475 2.24 8.28 2.34 ;
        RECT 7.58 2.14 9.105 2.21 ;
        RECT 7.58 2.21 9.06 2.23 ;
        RECT 8.08 2.04 9.105 2.14 ;
        RECT 8.815 1.71 9.105 2.04 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.655 0.66 16.995 0.825 ;
        RECT 16.655 0.825 16.945 0.98 ;
        RECT 16.695 0.535 16.905 0.555 ;
        RECT 16.695 0.555 16.995 0.66 ;
        RECT 16.735 2.955 17.18 3.17 ;
        RECT 16.735 3.17 16.995 3.225 ;
        RECT 16.955 2.45 17.245 2.77 ;
        RECT 17.02 2.77 17.18 2.955 ;
      LAYER Via1 ;
        RECT 16.705 0.725 16.895 0.915 ;
        RECT 17.005 2.515 17.195 2.705 ;
      LAYER Metal2 ;
        RECT 16.655 0.57 16.945 1.07 ;
        RECT 16.7 1.07 16.9 2.36 ;
        RECT 16.7 2.36 17.245 2.61 ;
        RECT 16.765 2.61 17.245 2.71 ;
        RECT 16.955 2.71 17.245 2.86 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.175 1.625 17.385 1.705 ;
        RECT 17.175 1.705 17.695 1.975 ;
        RECT 17.175 1.975 17.385 2.055 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.72 4 ;
        RECT 0.275 3.02 0.435 3.56 ;
        RECT 1.485 3.02 1.645 3.56 ;
        RECT 2.79 3.02 2.95 3.56 ;
        RECT 4.095 3.02 4.255 3.56 ;
        RECT 5.41 3.02 5.57 3.56 ;
        RECT 9.235 3.02 9.395 3.56 ;
        RECT 10.545 2.96 10.705 3.56 ;
        RECT 13.565 3.02 13.725 3.56 ;
        RECT 14.875 3.02 15.035 3.56 ;
        RECT 17.485 2.96 17.645 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.72 0.22 ;
        RECT 0.275 0.22 0.435 0.76 ;
        RECT 1.835 0.22 1.995 0.76 ;
        RECT 3.49 0.22 3.65 0.76 ;
        RECT 6.015 0.22 6.175 0.82 ;
        RECT 8.625 0.22 8.785 0.76 ;
        RECT 10.545 0.22 10.705 0.82 ;
        RECT 13.565 0.22 13.725 0.76 ;
        RECT 14.875 0.22 15.035 0.77 ;
        RECT 17.485 0.22 17.645 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.31 1.705 1.57 1.76 ;
      RECT 1.31 1.76 1.995 1.8 ;
      RECT 1.31 1.8 2.345 1.92 ;
      RECT 1.31 1.92 1.57 1.975 ;
      RECT 1.835 1.92 2.345 1.96 ;
      RECT 2.135 2.605 2.395 2.66 ;
      RECT 2.135 2.66 4.49 2.82 ;
      RECT 2.135 2.82 2.395 2.875 ;
      RECT 2.185 1.96 2.345 2.605 ;
      RECT 3.79 1.635 4.05 1.69 ;
      RECT 3.79 1.69 5.285 1.85 ;
      RECT 3.79 1.85 4.05 1.905 ;
      RECT 4.045 1.035 4.305 1.09 ;
      RECT 4.045 1.09 5.015 1.25 ;
      RECT 4.045 1.25 4.305 1.305 ;
      RECT 4.33 2.25 5.27 2.385 ;
      RECT 4.33 2.385 5.22 2.41 ;
      RECT 4.33 2.41 4.49 2.66 ;
      RECT 4.755 0.555 5.015 0.61 ;
      RECT 4.755 0.61 5.395 0.77 ;
      RECT 4.755 0.77 5.015 0.825 ;
      RECT 4.755 1.035 5.015 1.09 ;
      RECT 4.755 1.25 5.015 1.305 ;
      RECT 4.755 2.955 5.015 3.225 ;
      RECT 4.805 2.66 6.575 2.82 ;
      RECT 4.805 2.82 5.015 2.955 ;
      RECT 4.995 1.61 5.285 1.69 ;
      RECT 4.995 1.85 5.285 1.93 ;
      RECT 5.01 2.115 5.27 2.25 ;
      RECT 5.235 0.77 5.395 1 ;
      RECT 5.235 1 6.525 1.16 ;
      RECT 5.615 1.34 5.905 1.58 ;
      RECT 5.615 1.58 6.175 1.66 ;
      RECT 5.68 1.66 6.175 1.69 ;
      RECT 5.68 1.69 6.32 1.74 ;
      RECT 6.015 1.74 6.32 1.8 ;
      RECT 6.015 1.8 6.35 1.85 ;
      RECT 6.16 1.85 6.35 1.865 ;
      RECT 6.16 1.865 6.575 1.96 ;
      RECT 6.19 1.96 6.575 2.08 ;
      RECT 6.315 2.08 6.575 2.135 ;
      RECT 6.315 2.605 6.575 2.66 ;
      RECT 6.315 2.82 6.575 2.875 ;
      RECT 6.365 0.61 6.925 0.825 ;
      RECT 6.365 0.825 6.525 1 ;
      RECT 6.65 1.34 6.94 1.66 ;
      RECT 6.665 0.555 6.925 0.61 ;
      RECT 7.145 1.21 7.53 1.305 ;
      RECT 7.145 1.305 7.48 1.37 ;
      RECT 7.145 1.37 7.305 2.145 ;
      RECT 7.145 2.145 7.53 2.36 ;
      RECT 7.27 1.035 7.53 1.21 ;
      RECT 7.27 2.36 7.53 2.415 ;
      RECT 7.32 2.415 7.48 3.04 ;
      RECT 7.32 3.04 7.825 3.28 ;
      RECT 7.535 3.28 7.825 3.36 ;
      RECT 7.605 1.5 7.895 1.8 ;
      RECT 7.605 1.8 8.085 1.82 ;
      RECT 7.67 1.82 8.085 1.88 ;
      RECT 7.67 1.88 8.24 1.96 ;
      RECT 7.875 0.885 8.135 0.94 ;
      RECT 7.875 0.94 10.055 1.09 ;
      RECT 7.875 1.09 10.755 1.1 ;
      RECT 7.875 1.1 8.135 1.155 ;
      RECT 7.925 1.96 8.24 2.04 ;
      RECT 8.08 2.04 8.24 2.16 ;
      RECT 8.08 2.16 8.61 2.32 ;
      RECT 8.21 1.34 8.5 1.66 ;
      RECT 8.225 1.66 8.485 1.675 ;
      RECT 8.225 3.015 8.85 3.285 ;
      RECT 8.45 2.32 8.61 2.62 ;
      RECT 8.45 2.62 9.68 2.71 ;
      RECT 8.45 2.71 9.75 2.78 ;
      RECT 8.56 2.99 8.85 3.015 ;
      RECT 8.56 3.285 8.85 3.31 ;
      RECT 9.345 1.5 9.635 1.82 ;
      RECT 9.41 1.1 9.57 1.5 ;
      RECT 9.52 2.78 9.75 2.87 ;
      RECT 9.525 2.12 9.815 2.195 ;
      RECT 9.525 2.195 10.055 2.44 ;
      RECT 9.59 2.87 9.75 3.12 ;
      RECT 9.59 3.12 10.305 3.28 ;
      RECT 9.795 0.885 10.055 0.94 ;
      RECT 9.795 1.1 10.755 1.155 ;
      RECT 9.795 2.44 10.055 2.465 ;
      RECT 9.845 1.155 10.755 1.25 ;
      RECT 10.015 3.04 10.305 3.12 ;
      RECT 10.015 3.28 10.305 3.36 ;
      RECT 10.26 1.525 10.52 1.58 ;
      RECT 10.26 1.58 11.12 1.74 ;
      RECT 10.26 1.74 10.52 1.795 ;
      RECT 10.495 1.035 10.755 1.09 ;
      RECT 10.495 1.25 10.755 1.305 ;
      RECT 10.8 1.74 10.96 2.62 ;
      RECT 10.8 2.62 11.12 2.78 ;
      RECT 10.96 1.25 11.21 1.41 ;
      RECT 10.96 1.41 11.12 1.58 ;
      RECT 10.96 2.78 11.12 2.95 ;
      RECT 10.96 2.95 11.635 2.955 ;
      RECT 10.96 2.955 11.86 3.11 ;
      RECT 11.05 1.09 11.6 1.25 ;
      RECT 11.375 2.45 11.665 2.77 ;
      RECT 11.44 0.61 11.86 0.825 ;
      RECT 11.44 0.825 11.6 1.09 ;
      RECT 11.475 3.11 11.86 3.17 ;
      RECT 11.6 0.555 11.86 0.61 ;
      RECT 11.6 3.17 11.86 3.225 ;
      RECT 11.825 1.88 12.145 2.12 ;
      RECT 11.825 2.12 12.08 2.305 ;
      RECT 11.825 2.305 12.13 2.36 ;
      RECT 11.855 1.8 12.145 1.88 ;
      RECT 11.87 2.36 12.13 2.575 ;
      RECT 12.205 0.555 12.625 0.74 ;
      RECT 12.205 0.74 12.465 0.825 ;
      RECT 12.205 2.955 12.465 3.01 ;
      RECT 12.205 3.01 13.18 3.17 ;
      RECT 12.205 3.17 12.465 3.225 ;
      RECT 12.255 0.5 12.625 0.555 ;
      RECT 12.335 0.42 12.625 0.5 ;
      RECT 12.425 1.13 13.18 1.45 ;
      RECT 12.425 2.28 12.715 2.53 ;
      RECT 12.425 2.53 13.165 2.6 ;
      RECT 12.49 2.6 13.165 2.69 ;
      RECT 12.89 2.93 13.18 3.01 ;
      RECT 12.89 3.17 13.18 3.25 ;
      RECT 12.905 2.475 13.165 2.53 ;
      RECT 12.905 2.69 13.165 2.745 ;
      RECT 13.34 1.635 13.6 1.69 ;
      RECT 13.34 1.69 14.255 1.85 ;
      RECT 13.34 1.85 13.6 1.905 ;
      RECT 14.095 1.09 14.43 1.25 ;
      RECT 14.095 1.25 14.255 1.69 ;
      RECT 14.095 1.85 14.255 2.075 ;
      RECT 14.095 2.075 14.48 2.29 ;
      RECT 14.22 0.505 14.48 0.775 ;
      RECT 14.22 2.29 14.48 2.345 ;
      RECT 14.27 0.775 14.43 1.09 ;
      RECT 15.78 1.035 16.04 1.09 ;
      RECT 15.78 1.09 16.34 1.21 ;
      RECT 15.78 1.21 18.155 1.305 ;
      RECT 16.115 0.42 16.405 0.74 ;
      RECT 16.115 2.93 16.405 3.25 ;
      RECT 16.13 0.74 16.39 0.825 ;
      RECT 16.18 1.305 18.155 1.37 ;
      RECT 16.48 2.475 16.74 2.745 ;
      RECT 16.53 1.37 16.69 2.475 ;
      RECT 17.945 0.555 18.205 0.825 ;
      RECT 17.945 2.955 18.205 3.225 ;
      RECT 17.995 0.825 18.155 1.21 ;
      RECT 17.995 1.37 18.155 2.955 ;
    LAYER Via1 ;
      RECT 5.045 1.675 5.235 1.865 ;
      RECT 5.665 1.405 5.855 1.595 ;
      RECT 6.7 1.405 6.89 1.595 ;
      RECT 7.585 3.105 7.775 3.295 ;
      RECT 7.655 1.565 7.845 1.755 ;
      RECT 8.26 1.405 8.45 1.595 ;
      RECT 8.61 3.055 8.8 3.245 ;
      RECT 9.395 1.565 9.585 1.755 ;
      RECT 9.575 2.185 9.765 2.375 ;
      RECT 10.065 3.105 10.255 3.295 ;
      RECT 11.425 2.515 11.615 2.705 ;
      RECT 11.905 1.865 12.095 2.055 ;
      RECT 12.385 0.485 12.575 0.675 ;
      RECT 12.475 1.195 12.665 1.385 ;
      RECT 12.475 2.345 12.665 2.535 ;
      RECT 12.94 1.195 13.13 1.385 ;
      RECT 12.94 2.995 13.13 3.185 ;
      RECT 16.165 0.485 16.355 0.675 ;
      RECT 16.165 2.995 16.355 3.185 ;
    LAYER Metal2 ;
      RECT 4.995 1.52 5.285 1.67 ;
      RECT 4.995 1.67 5.38 2.02 ;
      RECT 5.18 2.02 5.38 2.56 ;
      RECT 5.18 2.56 5.415 2.76 ;
      RECT 5.215 2.76 5.415 2.99 ;
      RECT 5.215 2.99 5.59 3.05 ;
      RECT 5.215 3.05 5.94 3.19 ;
      RECT 5.39 3.19 5.94 3.2 ;
      RECT 5.39 3.2 7.825 3.25 ;
      RECT 5.615 1.25 5.905 1.75 ;
      RECT 5.66 0.54 12.1 0.68 ;
      RECT 5.66 0.68 5.94 0.74 ;
      RECT 5.66 0.74 5.86 1.25 ;
      RECT 5.74 0.48 7.3 0.53 ;
      RECT 5.74 0.53 7.675 0.54 ;
      RECT 5.74 3.25 7.825 3.4 ;
      RECT 6.65 1.25 6.94 1.4 ;
      RECT 6.65 1.4 7.85 1.41 ;
      RECT 6.65 1.41 7.895 1.6 ;
      RECT 6.65 1.6 6.94 1.75 ;
      RECT 7.1 0.68 12.1 0.73 ;
      RECT 7.475 0.73 12.1 0.74 ;
      RECT 7.535 2.95 7.825 3.2 ;
      RECT 7.535 3.4 7.825 3.45 ;
      RECT 7.605 1.6 7.895 1.91 ;
      RECT 8.21 1.25 8.5 1.75 ;
      RECT 8.255 0.74 8.455 1.25 ;
      RECT 8.56 2.9 8.85 2.93 ;
      RECT 8.56 2.93 9.7 3.13 ;
      RECT 8.56 3.13 9.22 3.25 ;
      RECT 8.56 3.25 8.85 3.4 ;
      RECT 9.345 1.41 9.635 1.82 ;
      RECT 9.345 1.82 9.7 1.91 ;
      RECT 9.39 1.91 9.7 2.02 ;
      RECT 9.5 2.02 9.7 2.03 ;
      RECT 9.5 2.03 9.815 2.53 ;
      RECT 9.5 2.53 9.7 2.93 ;
      RECT 10.015 2.95 10.305 3.2 ;
      RECT 10.015 3.2 12.005 3.3 ;
      RECT 10.015 3.3 11.14 3.4 ;
      RECT 10.015 3.4 10.305 3.45 ;
      RECT 10.94 3.1 12.005 3.2 ;
      RECT 11.375 2.36 11.665 2.51 ;
      RECT 11.375 2.51 12.715 2.69 ;
      RECT 11.375 2.69 12.435 2.71 ;
      RECT 11.375 2.71 12.005 2.86 ;
      RECT 11.805 2.86 12.005 3.1 ;
      RECT 11.855 1.71 12.145 2.21 ;
      RECT 11.9 0.74 12.1 1.71 ;
      RECT 12.235 2.41 12.715 2.51 ;
      RECT 12.335 0.33 12.625 0.48 ;
      RECT 12.335 0.48 16.405 0.68 ;
      RECT 12.335 0.68 12.625 0.83 ;
      RECT 12.425 1.04 13.18 1.54 ;
      RECT 12.425 2.19 12.715 2.41 ;
      RECT 12.47 1.54 12.67 2.19 ;
      RECT 12.89 2.84 13.18 2.99 ;
      RECT 12.89 2.99 16.405 3.19 ;
      RECT 12.89 3.19 13.18 3.34 ;
      RECT 16.115 0.33 16.405 0.48 ;
      RECT 16.115 0.68 16.405 0.83 ;
      RECT 16.115 2.84 16.405 2.99 ;
      RECT 16.115 3.19 16.405 3.34 ;
      RECT 16.16 0.83 16.36 2.84 ;
  END
END budl_sdfrbn_2

END LIBRARY
