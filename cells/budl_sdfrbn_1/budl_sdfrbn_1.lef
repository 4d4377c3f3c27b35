VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfrbn_1 0 0 ;
  SIZE 17.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6708 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.445 2.195 1.705 2.465 ;
        RECT 1.495 1 2.96 1.06 ;
        RECT 1.495 1.06 2.885 1.1 ;
        RECT 1.495 1.1 2.45 1.16 ;
        RECT 1.495 1.16 1.655 2.195 ;
        RECT 2.29 0.94 2.985 0.945 ;
        RECT 2.29 0.945 2.96 1 ;
        RECT 2.725 0.9 2.985 0.94 ;
        RECT 2.775 0.515 2.985 0.595 ;
        RECT 2.775 0.595 3.035 0.865 ;
        RECT 2.775 0.865 2.985 0.9 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 1.035 0.995 1.305 ;
        RECT 0.735 2.115 1.065 2.135 ;
        RECT 0.735 2.135 0.995 2.385 ;
        RECT 0.785 1.305 0.945 1.705 ;
        RECT 0.785 1.705 1.065 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.255 1.525 13.545 1.795 ;
        RECT 13.335 1.445 13.545 1.525 ;
        RECT 13.335 1.795 13.545 1.875 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.715 2.17 14.005 2.49 ;
        RECT 13.775 0.53 14.065 0.555 ;
        RECT 13.775 0.555 14.225 0.825 ;
        RECT 13.775 0.825 14.065 0.85 ;
        RECT 13.78 2.49 14.005 2.645 ;
        RECT 13.78 2.645 14.025 2.87 ;
        RECT 13.815 2.87 14.025 2.955 ;
        RECT 13.815 2.955 14.225 3.075 ;
        RECT 13.84 3.075 14.225 3.17 ;
        RECT 13.965 3.17 14.225 3.225 ;
      LAYER Via1 ;
        RECT 13.765 2.235 13.955 2.425 ;
        RECT 13.825 0.595 14.015 0.785 ;
      LAYER Metal2 ;
        RECT 13.715 2.08 14.02 2.43 ;
        RECT 13.715 2.43 14.005 2.58 ;
        RECT 13.775 0.44 14.065 0.94 ;
        RECT 13.82 0.94 14.02 2.08 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.13 2.475 3.39 2.745 ;
        RECT 3.18 2.745 3.34 3.01 ;
        RECT 3.18 3.01 3.985 3.17 ;
        RECT 3.695 2.93 3.985 3.01 ;
        RECT 3.695 3.17 3.985 3.25 ;
        RECT 4.655 2.93 4.945 3.01 ;
        RECT 4.655 3.01 5.84 3.17 ;
        RECT 4.655 3.17 4.945 3.25 ;
        RECT 5.68 2.78 7.155 2.82 ;
        RECT 5.68 2.82 6.32 2.94 ;
        RECT 5.68 2.94 5.84 3.01 ;
        RECT 6.16 2.66 7.305 2.725 ;
        RECT 6.16 2.725 7.28 2.74 ;
        RECT 6.16 2.74 7.155 2.78 ;
        RECT 6.995 2.58 7.305 2.66 ;
        RECT 7.07 2.195 7.33 2.465 ;
        RECT 7.07 2.465 7.305 2.58 ;
      LAYER Via1 ;
        RECT 3.745 2.995 3.935 3.185 ;
        RECT 4.705 2.995 4.895 3.185 ;
      LAYER Metal2 ;
        RECT 3.695 2.84 3.985 2.99 ;
        RECT 3.695 2.99 4.945 3.19 ;
        RECT 3.695 3.19 3.985 3.34 ;
        RECT 4.655 2.84 4.945 2.99 ;
        RECT 4.655 3.19 4.945 3.34 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.18 2.93 15.47 3.25 ;
        RECT 15.195 0.555 15.465 0.65 ;
        RECT 15.195 0.65 15.64 0.825 ;
        RECT 15.255 0.415 15.465 0.555 ;
        RECT 15.255 0.825 15.64 0.845 ;
        RECT 15.415 1.04 15.705 1.36 ;
        RECT 15.48 0.845 15.64 1.04 ;
      LAYER Via1 ;
        RECT 15.23 2.995 15.42 3.185 ;
        RECT 15.465 1.105 15.655 1.295 ;
      LAYER Metal2 ;
        RECT 15.18 2.84 15.47 3.34 ;
        RECT 15.225 2.6 15.66 2.8 ;
        RECT 15.225 2.8 15.47 2.84 ;
        RECT 15.415 0.95 15.705 1.45 ;
        RECT 15.46 1.45 15.66 2.6 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.22 2.475 14.48 2.745 ;
        RECT 14.27 2.43 14.48 2.475 ;
        RECT 14.32 1.8 14.96 1.85 ;
        RECT 14.32 1.85 14.61 1.96 ;
        RECT 14.32 1.96 14.48 2.43 ;
        RECT 14.45 1.69 16.425 1.7 ;
        RECT 14.45 1.7 14.96 1.8 ;
        RECT 14.8 1.54 16.4 1.555 ;
        RECT 14.8 1.555 16.425 1.69 ;
        RECT 14.94 1.025 15.2 1.295 ;
        RECT 14.99 1.295 15.15 1.54 ;
        RECT 16.215 1.7 16.425 1.985 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.28 4 ;
        RECT 0.275 3.02 0.435 3.56 ;
        RECT 2.11 3.02 2.27 3.56 ;
        RECT 4.245 3.02 4.405 3.56 ;
        RECT 7.605 3.02 7.765 3.56 ;
        RECT 8.925 2.96 9.085 3.56 ;
        RECT 11.985 3.02 12.145 3.56 ;
        RECT 13.305 3.02 13.465 3.56 ;
        RECT 15.955 2.96 16.115 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.275 0.22 0.435 0.76 ;
        RECT 2.11 0.22 2.27 0.76 ;
        RECT 3.535 0.22 3.695 0.86 ;
        RECT 6.995 0.22 7.155 0.76 ;
        RECT 8.925 0.22 9.085 0.82 ;
        RECT 11.985 0.22 12.145 0.76 ;
        RECT 13.305 0.22 13.465 0.77 ;
        RECT 15.955 0.22 16.115 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 0.96 0.5 1.28 ;
      RECT 0.225 1.485 0.485 1.755 ;
      RECT 0.275 1.28 0.435 1.485 ;
      RECT 0.275 1.755 0.435 2.66 ;
      RECT 0.275 2.66 2.935 2.82 ;
      RECT 0.72 0.53 1.01 0.61 ;
      RECT 0.72 0.61 1.705 0.77 ;
      RECT 0.72 0.77 1.01 0.85 ;
      RECT 1.445 0.505 1.705 0.61 ;
      RECT 1.445 0.77 1.705 0.775 ;
      RECT 2.675 2.605 2.935 2.66 ;
      RECT 2.675 2.82 2.935 2.875 ;
      RECT 2.725 2.16 4.81 2.29 ;
      RECT 2.725 2.29 2.985 2.32 ;
      RECT 2.725 2.32 2.885 2.605 ;
      RECT 2.825 2.13 4.81 2.16 ;
      RECT 3.13 1.155 3.39 1.21 ;
      RECT 3.13 1.21 4.05 1.25 ;
      RECT 3.13 1.25 3.92 1.37 ;
      RECT 3.13 1.37 3.39 1.425 ;
      RECT 3.585 2.475 3.845 2.53 ;
      RECT 3.585 2.53 5.165 2.69 ;
      RECT 3.585 2.69 3.845 2.745 ;
      RECT 3.76 1.09 4.05 1.21 ;
      RECT 3.89 0.89 4.4 1.05 ;
      RECT 3.89 1.05 4.05 1.09 ;
      RECT 4.24 0.65 5.88 0.81 ;
      RECT 4.24 0.81 4.4 0.89 ;
      RECT 4.245 2.1 4.81 2.13 ;
      RECT 4.55 2.045 4.81 2.1 ;
      RECT 4.55 2.29 4.81 2.315 ;
      RECT 4.905 2.475 5.165 2.53 ;
      RECT 4.905 2.69 5.165 2.745 ;
      RECT 5.065 1.38 5.355 1.7 ;
      RECT 5.08 2.005 5.83 2.08 ;
      RECT 5.08 2.08 5.34 2.275 ;
      RECT 5.13 1.09 5.41 1.295 ;
      RECT 5.13 1.295 5.355 1.38 ;
      RECT 5.13 1.92 6.385 1.93 ;
      RECT 5.13 1.93 6.32 1.96 ;
      RECT 5.13 1.96 5.83 2.005 ;
      RECT 5.15 1.025 5.41 1.09 ;
      RECT 5.605 0.81 5.895 1.13 ;
      RECT 5.605 2.28 5.895 2.6 ;
      RECT 5.62 0.595 5.88 0.65 ;
      RECT 5.67 1.8 6.385 1.92 ;
      RECT 5.98 1.295 6.24 1.54 ;
      RECT 5.98 1.54 6.32 1.565 ;
      RECT 6.03 1.565 6.32 1.61 ;
      RECT 6.03 1.61 6.385 1.8 ;
      RECT 6.235 0.835 6.495 0.94 ;
      RECT 6.235 0.94 6.62 1.105 ;
      RECT 6.46 1.105 6.62 1.26 ;
      RECT 6.46 1.26 7.765 1.42 ;
      RECT 6.59 2.195 6.85 2.465 ;
      RECT 6.64 1.42 6.8 2.195 ;
      RECT 7.605 1.09 9.39 1.25 ;
      RECT 7.605 1.25 7.765 1.26 ;
      RECT 8.015 2.93 8.61 3.17 ;
      RECT 8.015 3.17 8.305 3.25 ;
      RECT 8.08 1.25 8.425 1.305 ;
      RECT 8.08 1.305 8.24 2.195 ;
      RECT 8.08 2.195 8.425 2.41 ;
      RECT 8.165 1.035 8.425 1.09 ;
      RECT 8.165 2.41 8.425 2.465 ;
      RECT 8.45 2.66 9.9 2.74 ;
      RECT 8.45 2.74 9.34 2.78 ;
      RECT 8.45 2.78 8.72 2.82 ;
      RECT 8.45 2.82 8.61 2.93 ;
      RECT 8.495 1.61 8.785 1.69 ;
      RECT 8.495 1.69 9.85 1.74 ;
      RECT 8.495 1.74 9.595 1.85 ;
      RECT 8.495 1.85 8.785 1.93 ;
      RECT 8.56 2.62 9.9 2.66 ;
      RECT 8.64 2.115 8.9 2.17 ;
      RECT 8.64 2.17 9.405 2.33 ;
      RECT 8.64 2.33 8.9 2.385 ;
      RECT 9.115 2.05 9.405 2.17 ;
      RECT 9.115 2.33 9.405 2.37 ;
      RECT 9.13 1.035 9.39 1.09 ;
      RECT 9.13 1.25 9.39 1.305 ;
      RECT 9.18 2.58 9.9 2.62 ;
      RECT 9.37 0.48 9.66 0.56 ;
      RECT 9.37 0.56 10.26 0.72 ;
      RECT 9.37 0.72 9.66 0.8 ;
      RECT 9.435 1.58 9.85 1.69 ;
      RECT 9.64 1.025 9.9 1.08 ;
      RECT 9.64 1.08 10.21 1.22 ;
      RECT 9.64 1.22 10.39 1.295 ;
      RECT 9.64 2.475 9.9 2.58 ;
      RECT 9.64 2.74 9.9 2.745 ;
      RECT 9.69 1.295 9.85 1.58 ;
      RECT 9.935 3.04 10.26 3.225 ;
      RECT 9.935 3.225 10.225 3.36 ;
      RECT 10 0.555 10.26 0.56 ;
      RECT 10 0.72 10.26 0.825 ;
      RECT 10 2.955 10.26 3.04 ;
      RECT 10.05 1.295 10.39 1.38 ;
      RECT 10.05 2.1 10.39 2.36 ;
      RECT 10.23 1.38 10.39 1.42 ;
      RECT 10.23 1.42 11.79 1.58 ;
      RECT 10.23 1.58 10.39 2.1 ;
      RECT 10.23 2.36 10.39 2.43 ;
      RECT 10.23 2.43 10.57 2.475 ;
      RECT 10.23 2.475 10.62 2.59 ;
      RECT 10.36 2.59 10.62 2.745 ;
      RECT 10.615 0.555 10.875 0.825 ;
      RECT 10.615 1.785 10.875 1.84 ;
      RECT 10.615 1.84 11.365 2 ;
      RECT 10.615 2 10.875 2.055 ;
      RECT 10.615 2.955 10.875 3.01 ;
      RECT 10.615 3.01 11.6 3.04 ;
      RECT 10.615 3.04 11.665 3.17 ;
      RECT 10.615 3.17 10.875 3.225 ;
      RECT 10.665 0.825 10.825 1.04 ;
      RECT 10.665 1.04 14.675 1.2 ;
      RECT 11.075 0.53 11.365 0.555 ;
      RECT 11.075 0.555 11.585 0.825 ;
      RECT 11.075 0.825 11.365 0.85 ;
      RECT 11.075 1.76 11.365 1.84 ;
      RECT 11.075 2 11.365 2.08 ;
      RECT 11.14 2.08 11.3 2.375 ;
      RECT 11.14 2.375 11.585 2.59 ;
      RECT 11.325 2.59 11.585 2.645 ;
      RECT 11.375 3.17 11.665 3.36 ;
      RECT 11.58 1.58 11.79 1.635 ;
      RECT 11.58 1.635 11.84 1.69 ;
      RECT 11.58 1.69 12.92 1.7 ;
      RECT 11.58 1.7 12.855 1.85 ;
      RECT 11.58 1.85 11.84 1.905 ;
      RECT 12.095 1.2 12.385 1.5 ;
      RECT 12.63 0.53 12.92 0.85 ;
      RECT 12.63 1.38 12.92 1.69 ;
      RECT 12.645 0.505 12.905 0.53 ;
      RECT 12.645 2.075 12.905 2.345 ;
      RECT 12.695 1.85 12.855 2.075 ;
      RECT 14.27 1 14.61 1.04 ;
      RECT 14.385 1.2 14.675 1.36 ;
      RECT 14.45 0.61 14.84 0.825 ;
      RECT 14.45 0.825 14.61 1 ;
      RECT 14.58 0.555 14.84 0.61 ;
      RECT 14.58 2.955 14.96 3.17 ;
      RECT 14.58 3.17 14.84 3.225 ;
      RECT 14.735 2.09 15.025 2.41 ;
      RECT 14.8 2.41 14.96 2.955 ;
      RECT 15.71 2.115 15.97 2.17 ;
      RECT 15.71 2.17 16.88 2.33 ;
      RECT 15.71 2.33 15.97 2.385 ;
      RECT 16.415 0.555 16.675 0.825 ;
      RECT 16.415 2.955 16.88 3.17 ;
      RECT 16.415 3.17 16.675 3.225 ;
      RECT 16.465 0.825 16.625 1.12 ;
      RECT 16.465 1.12 16.88 1.28 ;
      RECT 16.72 1.28 16.88 2.17 ;
      RECT 16.72 2.33 16.88 2.955 ;
    LAYER Via1 ;
      RECT 0.26 1.025 0.45 1.215 ;
      RECT 0.77 0.595 0.96 0.785 ;
      RECT 5.115 1.445 5.305 1.635 ;
      RECT 5.655 0.875 5.845 1.065 ;
      RECT 5.655 2.345 5.845 2.535 ;
      RECT 6.145 1.675 6.335 1.865 ;
      RECT 8.065 2.995 8.255 3.185 ;
      RECT 8.545 1.675 8.735 1.865 ;
      RECT 9.165 2.115 9.355 2.305 ;
      RECT 9.42 0.545 9.61 0.735 ;
      RECT 9.985 3.105 10.175 3.295 ;
      RECT 11.125 0.595 11.315 0.785 ;
      RECT 11.125 1.825 11.315 2.015 ;
      RECT 11.425 3.105 11.615 3.295 ;
      RECT 12.145 1.245 12.335 1.435 ;
      RECT 12.68 0.595 12.87 0.785 ;
      RECT 12.68 1.445 12.87 1.635 ;
      RECT 14.435 1.105 14.625 1.295 ;
      RECT 14.785 2.155 14.975 2.345 ;
    LAYER Metal2 ;
      RECT 0.21 0.87 0.5 1.02 ;
      RECT 0.21 1.02 0.965 1.22 ;
      RECT 0.21 1.22 0.5 1.37 ;
      RECT 0.72 0.44 1.01 0.94 ;
      RECT 0.72 0.94 0.965 1.02 ;
      RECT 5.065 1.29 5.355 1.52 ;
      RECT 5.065 1.52 5.38 1.79 ;
      RECT 5.18 1.79 5.38 2.93 ;
      RECT 5.18 2.93 6.82 2.99 ;
      RECT 5.18 2.99 8.305 3.13 ;
      RECT 5.605 0.72 5.895 1.22 ;
      RECT 5.605 2.19 5.895 2.69 ;
      RECT 5.65 1.22 5.85 2.19 ;
      RECT 6.095 1.52 6.385 1.67 ;
      RECT 6.095 1.67 8.785 1.87 ;
      RECT 6.095 1.87 6.385 2.02 ;
      RECT 6.62 3.13 8.305 3.19 ;
      RECT 8.015 2.84 8.305 2.99 ;
      RECT 8.015 3.19 8.305 3.34 ;
      RECT 8.495 1.52 8.785 1.67 ;
      RECT 8.495 1.87 8.785 2.02 ;
      RECT 9.115 1.96 9.615 2.41 ;
      RECT 9.115 2.41 10.05 2.46 ;
      RECT 9.37 0.39 9.66 0.89 ;
      RECT 9.415 0.89 9.615 1.96 ;
      RECT 9.415 2.46 10.05 2.51 ;
      RECT 9.415 2.51 10.18 2.61 ;
      RECT 9.85 2.61 10.18 2.71 ;
      RECT 9.935 2.95 10.225 3.45 ;
      RECT 9.98 2.71 10.18 2.95 ;
      RECT 11.075 0.44 11.365 0.94 ;
      RECT 11.075 1.67 11.365 2.17 ;
      RECT 11.12 0.94 11.32 1.67 ;
      RECT 11.375 2.95 11.665 3.2 ;
      RECT 11.375 3.2 12.58 3.3 ;
      RECT 11.375 3.3 12.52 3.4 ;
      RECT 11.375 3.4 11.665 3.45 ;
      RECT 12.095 1.09 12.385 1.59 ;
      RECT 12.14 1.59 12.34 2.04 ;
      RECT 12.14 2.04 12.52 2.11 ;
      RECT 12.14 2.11 12.58 2.24 ;
      RECT 12.32 2.24 12.58 2.31 ;
      RECT 12.32 3.1 12.58 3.2 ;
      RECT 12.38 2.31 12.58 3.1 ;
      RECT 12.63 0.44 12.92 0.94 ;
      RECT 12.63 1.29 12.92 1.79 ;
      RECT 12.675 0.94 12.875 1.29 ;
      RECT 14.385 0.95 14.675 1.45 ;
      RECT 14.43 1.45 14.63 2 ;
      RECT 14.43 2 15.025 2.35 ;
      RECT 14.735 2.35 15.025 2.5 ;
  END
END budl_sdfrbn_1

END LIBRARY
