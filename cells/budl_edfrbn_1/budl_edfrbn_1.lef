VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_edfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_edfrbn_1 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.095 1.035 3.355 1.09 ;
        RECT 3.095 1.09 4.015 1.25 ;
        RECT 3.095 1.25 3.355 1.305 ;
        RECT 3.725 1.01 4.015 1.09 ;
        RECT 3.725 1.25 4.015 1.33 ;
        RECT 3.725 2.05 4.015 2.25 ;
        RECT 3.725 2.25 4.645 2.37 ;
        RECT 3.735 0.955 3.945 1.01 ;
        RECT 3.735 1.33 3.945 1.385 ;
        RECT 3.79 2.37 4.645 2.41 ;
        RECT 4.385 2.195 4.645 2.25 ;
        RECT 4.385 2.41 4.645 2.465 ;
      LAYER Via1 ;
        RECT 3.775 1.075 3.965 1.265 ;
        RECT 3.775 2.115 3.965 2.305 ;
      LAYER Metal2 ;
        RECT 3.725 0.92 4.015 1.42 ;
        RECT 3.725 1.96 4.015 2.46 ;
        RECT 3.77 1.42 3.97 1.96 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.73 1.17 2.585 1.305 ;
        RECT 1.73 1.305 2.48 1.33 ;
        RECT 1.73 1.33 1.89 2.17 ;
        RECT 1.73 2.17 2.585 2.33 ;
        RECT 2.295 2.035 2.505 2.115 ;
        RECT 2.295 2.115 2.585 2.17 ;
        RECT 2.295 2.33 2.585 2.385 ;
        RECT 2.295 2.385 2.505 2.465 ;
        RECT 2.32 1.09 2.585 1.17 ;
        RECT 2.325 1.035 2.585 1.09 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.29 1.115 1.55 1.385 ;
        RECT 1.335 1.035 1.545 1.115 ;
        RECT 1.335 1.385 1.545 1.465 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.055 0.555 16.425 0.825 ;
        RECT 16.055 2.955 16.315 3.225 ;
        RECT 16.105 0.825 16.425 0.83 ;
        RECT 16.105 2.25 16.4 2.41 ;
        RECT 16.105 2.41 16.265 2.955 ;
        RECT 16.215 0.475 16.425 0.555 ;
        RECT 16.215 0.83 16.425 0.905 ;
        RECT 16.24 0.905 16.4 2.25 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.02 2.475 15.465 2.725 ;
        RECT 15.02 2.725 15.28 2.745 ;
        RECT 15.255 2.295 15.465 2.475 ;
        RECT 15.265 2.17 15.44 2.295 ;
        RECT 15.28 1.26 16.06 1.305 ;
        RECT 15.28 1.305 16.01 1.42 ;
        RECT 15.28 1.42 15.44 2.17 ;
        RECT 15.8 1.035 16.06 1.26 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.42 2.075 5.84 2.13 ;
        RECT 5.42 2.13 6.8 2.16 ;
        RECT 5.42 2.16 7.765 2.29 ;
        RECT 5.42 2.29 5.68 2.345 ;
        RECT 5.655 1.445 5.865 1.875 ;
        RECT 5.68 1.875 5.84 2.075 ;
        RECT 6.64 2.29 7.765 2.32 ;
        RECT 7.605 1.42 9.24 1.445 ;
        RECT 7.605 1.445 9.485 1.51 ;
        RECT 7.605 1.51 8.41 1.58 ;
        RECT 7.605 1.58 7.765 2.16 ;
        RECT 8.25 1.35 9.24 1.42 ;
        RECT 9.08 1.51 9.485 1.66 ;
        RECT 9.225 1.66 9.485 1.715 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 0.305 3.02 0.465 3.56 ;
        RECT 1.73 3.02 1.89 3.56 ;
        RECT 3.79 3.02 3.95 3.56 ;
        RECT 5.855 3.02 6.015 3.56 ;
        RECT 9.47 3.02 9.63 3.56 ;
        RECT 10.895 2.96 11.055 3.56 ;
        RECT 13.535 3.02 13.695 3.56 ;
        RECT 16.885 2.96 17.045 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 0.305 0.22 0.465 0.77 ;
        RECT 1.73 0.22 1.89 0.76 ;
        RECT 3.79 0.22 3.95 0.76 ;
        RECT 5.215 0.22 5.375 0.82 ;
        RECT 8.825 0.22 8.985 0.76 ;
        RECT 10.895 0.22 11.055 0.82 ;
        RECT 13.535 0.22 13.695 0.76 ;
        RECT 16.885 0.22 17.045 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.9 0.505 1.16 0.775 ;
      RECT 0.9 2.075 1.16 2.345 ;
      RECT 0.95 0.775 1.11 2.075 ;
      RECT 0.95 2.345 1.11 2.62 ;
      RECT 0.95 2.62 1.52 2.66 ;
      RECT 0.95 2.66 2.28 2.71 ;
      RECT 0.95 2.71 2.535 2.78 ;
      RECT 1.36 2.78 2.535 2.82 ;
      RECT 2.07 1.525 2.33 1.58 ;
      RECT 2.07 1.58 2.48 1.69 ;
      RECT 2.07 1.69 4.595 1.74 ;
      RECT 2.07 1.74 3.92 1.795 ;
      RECT 2.12 2.82 2.535 2.87 ;
      RECT 2.32 1.795 3.92 1.85 ;
      RECT 2.375 2.87 2.535 3.07 ;
      RECT 2.375 3.07 3.505 3.23 ;
      RECT 3.095 2.375 3.44 2.62 ;
      RECT 3.095 2.62 3.95 2.645 ;
      RECT 3.215 2.99 3.505 3.07 ;
      RECT 3.215 3.23 3.505 3.31 ;
      RECT 3.28 1.85 3.56 1.96 ;
      RECT 3.28 1.96 3.44 2.375 ;
      RECT 3.28 2.645 3.95 2.66 ;
      RECT 3.28 2.66 4.88 2.78 ;
      RECT 3.76 1.58 4.595 1.69 ;
      RECT 3.79 2.78 4.88 2.82 ;
      RECT 4.385 0.835 4.645 0.9 ;
      RECT 4.385 0.9 4.88 1 ;
      RECT 4.385 1 5.84 1.09 ;
      RECT 4.385 1.09 6.45 1.105 ;
      RECT 4.435 1.105 6.45 1.16 ;
      RECT 4.435 1.16 4.595 1.58 ;
      RECT 4.72 2.82 4.88 3.01 ;
      RECT 4.72 3.01 5.44 3.17 ;
      RECT 4.89 2.02 5.18 2.34 ;
      RECT 4.905 1.865 5.165 2.02 ;
      RECT 5.15 2.99 5.44 3.01 ;
      RECT 5.15 3.17 5.44 3.31 ;
      RECT 5.165 2.525 5.425 2.58 ;
      RECT 5.165 2.58 6.84 2.74 ;
      RECT 5.165 2.74 5.425 2.795 ;
      RECT 5.68 1.16 6.45 1.25 ;
      RECT 6.19 1.035 6.45 1.09 ;
      RECT 6.19 1.25 6.45 1.305 ;
      RECT 6.37 2.99 6.66 3.07 ;
      RECT 6.37 3.07 8.79 3.11 ;
      RECT 6.37 3.11 8.24 3.23 ;
      RECT 6.37 3.23 6.66 3.31 ;
      RECT 6.575 1.5 6.865 1.82 ;
      RECT 6.58 2.525 6.84 2.58 ;
      RECT 6.58 2.74 6.84 2.795 ;
      RECT 6.76 0.42 7.05 0.74 ;
      RECT 6.775 1.035 7.035 1.305 ;
      RECT 6.825 0.74 6.985 1.035 ;
      RECT 7.345 2.5 7.635 2.82 ;
      RECT 7.36 0.835 7.62 0.92 ;
      RECT 7.36 0.92 7.825 1.105 ;
      RECT 7.41 1.105 7.825 1.16 ;
      RECT 7.535 1.16 7.825 1.24 ;
      RECT 7.99 1.76 8.28 2.08 ;
      RECT 8.005 0.835 8.265 0.94 ;
      RECT 8.005 0.94 9.68 1 ;
      RECT 8.005 1 10.325 1.1 ;
      RECT 8.005 1.1 8.265 1.105 ;
      RECT 8.08 2.95 9.24 3.04 ;
      RECT 8.08 3.04 8.79 3.07 ;
      RECT 8.39 2.375 10.325 2.41 ;
      RECT 8.39 2.41 8.79 2.59 ;
      RECT 8.39 2.59 8.65 2.645 ;
      RECT 8.565 1.72 8.855 2.04 ;
      RECT 8.63 2.25 10.325 2.375 ;
      RECT 8.63 2.88 9.24 2.95 ;
      RECT 9.08 2.66 10.02 2.82 ;
      RECT 9.08 2.82 9.24 2.88 ;
      RECT 9.52 1.1 10.325 1.16 ;
      RECT 9.86 2.82 10.02 2.88 ;
      RECT 9.86 2.88 10.64 3.04 ;
      RECT 10.065 0.945 10.325 1 ;
      RECT 10.065 1.16 10.325 1.215 ;
      RECT 10.065 2.195 10.325 2.25 ;
      RECT 10.065 2.41 10.325 2.465 ;
      RECT 10.115 1.215 10.275 1.58 ;
      RECT 10.115 1.58 11.36 1.74 ;
      RECT 10.115 1.74 10.275 2.195 ;
      RECT 10.415 3.04 10.705 3.36 ;
      RECT 10.585 1.035 12.075 1.16 ;
      RECT 10.585 1.16 10.845 1.305 ;
      RECT 10.585 2.005 10.845 2.275 ;
      RECT 10.635 1 12.075 1.035 ;
      RECT 10.635 2.275 10.845 2.4 ;
      RECT 10.635 2.4 11.055 2.56 ;
      RECT 10.895 2.56 11.055 2.62 ;
      RECT 10.895 2.62 11.595 2.78 ;
      RECT 11.1 1.525 11.36 1.58 ;
      RECT 11.1 1.74 11.36 1.795 ;
      RECT 11.435 2.78 11.595 2.95 ;
      RECT 11.435 2.95 12.08 2.955 ;
      RECT 11.435 2.955 12.32 3.11 ;
      RECT 11.67 1.525 11.93 1.58 ;
      RECT 11.67 1.58 12.075 1.68 ;
      RECT 11.67 1.68 12.14 1.69 ;
      RECT 11.67 1.69 14 1.795 ;
      RECT 11.85 1.795 14 1.85 ;
      RECT 11.85 1.85 12.14 2 ;
      RECT 11.915 0.61 12.32 0.825 ;
      RECT 11.915 0.825 12.075 1 ;
      RECT 11.92 2 12.14 2.1 ;
      RECT 11.92 2.1 12.27 2.2 ;
      RECT 11.92 2.2 12.465 2.26 ;
      RECT 11.92 3.11 12.32 3.17 ;
      RECT 12.06 0.555 12.32 0.61 ;
      RECT 12.06 3.17 12.32 3.225 ;
      RECT 12.11 2.26 12.465 2.36 ;
      RECT 12.305 2.36 12.465 2.43 ;
      RECT 12.305 2.43 12.66 2.475 ;
      RECT 12.305 2.475 12.71 2.59 ;
      RECT 12.335 1.01 12.625 1.035 ;
      RECT 12.335 1.035 12.71 1.09 ;
      RECT 12.335 1.09 14.255 1.25 ;
      RECT 12.335 1.25 12.71 1.305 ;
      RECT 12.335 1.305 12.625 1.33 ;
      RECT 12.45 2.59 12.71 2.745 ;
      RECT 12.705 0.555 13.24 0.825 ;
      RECT 12.705 2.955 13.175 3.17 ;
      RECT 12.705 3.17 12.965 3.225 ;
      RECT 12.95 0.53 13.24 0.555 ;
      RECT 12.95 0.825 13.24 0.85 ;
      RECT 12.95 2.58 13.24 2.9 ;
      RECT 12.95 2.9 13.175 2.955 ;
      RECT 12.965 1.25 13.225 1.475 ;
      RECT 12.965 2.045 13.225 2.13 ;
      RECT 12.965 2.13 13.52 2.17 ;
      RECT 12.965 2.17 13.95 2.315 ;
      RECT 13.36 2.315 13.95 2.33 ;
      RECT 13.74 1.635 14 1.69 ;
      RECT 13.74 1.85 14 1.905 ;
      RECT 13.79 2.33 13.95 2.375 ;
      RECT 13.79 2.375 14.255 2.59 ;
      RECT 13.98 3.04 14.27 3.12 ;
      RECT 13.98 3.12 15.025 3.225 ;
      RECT 13.98 3.225 14.975 3.28 ;
      RECT 13.98 3.28 14.27 3.36 ;
      RECT 13.995 1.035 14.255 1.09 ;
      RECT 13.995 1.25 14.255 1.305 ;
      RECT 13.995 2.59 14.255 2.645 ;
      RECT 14.56 0.89 14.975 1.05 ;
      RECT 14.56 1.05 14.72 2.955 ;
      RECT 14.56 2.955 15.025 3.12 ;
      RECT 14.765 0.555 15.025 0.825 ;
      RECT 14.765 0.825 14.975 0.89 ;
      RECT 15.215 0.53 15.505 0.555 ;
      RECT 15.215 0.555 15.67 0.825 ;
      RECT 15.215 0.825 15.505 0.85 ;
      RECT 15.41 2.955 15.815 3.17 ;
      RECT 15.41 3.17 15.67 3.225 ;
      RECT 15.655 2.66 15.92 2.82 ;
      RECT 15.655 2.82 15.815 2.955 ;
      RECT 15.695 1.61 15.985 1.93 ;
      RECT 15.76 1.93 15.92 2.66 ;
      RECT 16.575 2.475 16.835 2.53 ;
      RECT 16.575 2.53 17.555 2.69 ;
      RECT 16.575 2.69 16.835 2.745 ;
      RECT 17.345 0.555 17.605 0.825 ;
      RECT 17.345 2.955 17.605 3.225 ;
      RECT 17.395 0.825 17.555 2.53 ;
      RECT 17.395 2.69 17.555 2.955 ;
    LAYER Via1 ;
      RECT 3.265 3.055 3.455 3.245 ;
      RECT 4.94 2.085 5.13 2.275 ;
      RECT 5.2 3.055 5.39 3.245 ;
      RECT 6.42 3.055 6.61 3.245 ;
      RECT 6.625 1.565 6.815 1.755 ;
      RECT 6.81 0.485 7 0.675 ;
      RECT 7.395 2.565 7.585 2.755 ;
      RECT 7.585 0.985 7.775 1.175 ;
      RECT 8.04 1.825 8.23 2.015 ;
      RECT 8.615 1.785 8.805 1.975 ;
      RECT 10.465 3.105 10.655 3.295 ;
      RECT 11.9 1.745 12.09 1.935 ;
      RECT 12.385 1.075 12.575 1.265 ;
      RECT 13 0.595 13.19 0.785 ;
      RECT 13 2.645 13.19 2.835 ;
      RECT 14.03 3.105 14.22 3.295 ;
      RECT 15.265 0.595 15.455 0.785 ;
      RECT 15.745 1.675 15.935 1.865 ;
    LAYER Metal2 ;
      RECT 3.215 2.9 3.505 3.05 ;
      RECT 3.215 3.05 3.97 3.25 ;
      RECT 3.215 3.25 3.505 3.4 ;
      RECT 3.77 2.69 4.615 2.71 ;
      RECT 3.77 2.71 4.42 2.84 ;
      RECT 3.77 2.84 4.36 2.89 ;
      RECT 3.77 2.89 3.97 3.05 ;
      RECT 4.16 2.64 4.615 2.69 ;
      RECT 4.22 2.51 4.615 2.64 ;
      RECT 4.415 1.19 5.395 1.39 ;
      RECT 4.415 1.39 4.615 2.51 ;
      RECT 4.89 1.93 5.18 2.08 ;
      RECT 4.89 2.08 5.38 2.14 ;
      RECT 4.89 2.14 7.78 2.34 ;
      RECT 4.89 2.34 5.18 2.43 ;
      RECT 5.15 2.9 5.44 3.05 ;
      RECT 5.15 3.05 6.66 3.25 ;
      RECT 5.15 3.25 5.44 3.4 ;
      RECT 5.195 0.98 6.225 1.02 ;
      RECT 5.195 1.02 6.34 1.18 ;
      RECT 5.195 1.18 5.395 1.19 ;
      RECT 6.025 1.18 6.34 1.22 ;
      RECT 6.14 1.22 6.34 1.56 ;
      RECT 6.14 1.56 6.865 1.76 ;
      RECT 6.37 2.9 6.66 3.05 ;
      RECT 6.37 3.25 6.66 3.4 ;
      RECT 6.575 1.41 6.865 1.56 ;
      RECT 6.575 1.76 6.865 1.91 ;
      RECT 6.76 0.33 7.05 0.38 ;
      RECT 6.76 0.38 8.235 0.48 ;
      RECT 6.76 0.48 11.615 0.58 ;
      RECT 6.76 0.58 7.3 0.68 ;
      RECT 6.76 0.68 7.05 0.83 ;
      RECT 7.345 2.34 7.78 2.76 ;
      RECT 7.345 2.76 7.635 2.91 ;
      RECT 7.535 0.83 7.825 1.33 ;
      RECT 7.58 1.33 7.78 2.14 ;
      RECT 7.99 1.67 8.28 2.17 ;
      RECT 8.035 0.58 11.615 0.68 ;
      RECT 8.035 0.68 8.235 1.67 ;
      RECT 8.565 1.63 8.855 1.86 ;
      RECT 8.565 1.86 12.14 1.94 ;
      RECT 8.565 1.94 11.62 1.98 ;
      RECT 8.565 1.98 11.14 2.06 ;
      RECT 8.565 2.06 8.855 2.13 ;
      RECT 10.415 2.95 10.705 3.1 ;
      RECT 10.415 3.1 11.62 3.2 ;
      RECT 10.415 3.2 14.27 3.3 ;
      RECT 10.415 3.3 10.705 3.45 ;
      RECT 10.94 1.78 12.14 1.86 ;
      RECT 11.415 0.68 11.615 0.92 ;
      RECT 11.415 0.92 12.625 1.12 ;
      RECT 11.42 1.74 12.14 1.78 ;
      RECT 11.42 3.3 14.27 3.4 ;
      RECT 11.85 1.59 12.14 1.74 ;
      RECT 11.85 1.94 12.14 2.09 ;
      RECT 12.335 1.12 12.625 1.42 ;
      RECT 12.95 0.44 13.24 0.59 ;
      RECT 12.95 0.59 15.505 0.79 ;
      RECT 12.95 0.79 13.455 0.94 ;
      RECT 12.95 2.49 13.455 2.84 ;
      RECT 12.95 2.84 13.24 2.99 ;
      RECT 13.255 0.94 13.455 2.49 ;
      RECT 13.98 2.95 14.27 3.2 ;
      RECT 13.98 3.4 14.27 3.45 ;
      RECT 15.215 0.44 15.505 0.59 ;
      RECT 15.215 0.79 15.505 0.94 ;
      RECT 15.26 0.94 15.46 1.56 ;
      RECT 15.26 1.56 15.985 1.76 ;
      RECT 15.695 1.52 15.985 1.56 ;
      RECT 15.695 1.76 15.985 2.02 ;
  END
END budl_edfrbn_1

END LIBRARY
