VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfrbn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfrbn_2 0 0 ;
  SIZE 20.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3328 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.01 3.35 1.33 ;
        RECT 3.06 1.98 3.35 2.2 ;
        RECT 3.06 2.2 4.145 2.3 ;
        RECT 3.125 2.3 4.145 2.36 ;
        RECT 3.735 2.115 3.945 2.195 ;
        RECT 3.735 2.195 4.145 2.2 ;
        RECT 3.735 2.36 4.145 2.465 ;
        RECT 3.735 2.465 3.945 2.545 ;
      LAYER Via1 ;
        RECT 3.11 1.075 3.3 1.265 ;
        RECT 3.11 2.045 3.3 2.235 ;
      LAYER Metal2 ;
        RECT 3.06 0.92 3.35 1.42 ;
        RECT 3.06 1.89 3.35 2.39 ;
        RECT 3.105 1.42 3.305 1.89 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3872 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.045 1.195 1.305 ;
        RECT 0.855 1.305 1.145 1.475 ;
        RECT 0.935 1.035 1.195 1.045 ;
        RECT 0.935 2.115 1.195 2.385 ;
        RECT 0.985 1.475 1.145 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.695 1.84 15.985 2.16 ;
        RECT 15.695 2.87 15.985 3.19 ;
        RECT 15.735 3.19 15.945 3.305 ;
      LAYER Via1 ;
        RECT 15.745 1.905 15.935 2.095 ;
        RECT 15.745 2.935 15.935 3.125 ;
      LAYER Metal2 ;
        RECT 15.695 1.75 15.985 2.25 ;
        RECT 15.695 2.78 15.985 3.28 ;
        RECT 15.74 2.25 15.94 2.78 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.37 0.85 16.66 1.17 ;
        RECT 16.37 1.91 16.66 2.23 ;
        RECT 16.435 0.61 16.915 0.825 ;
        RECT 16.435 0.825 16.66 0.85 ;
        RECT 16.435 2.23 16.595 2.875 ;
        RECT 16.435 2.875 16.905 2.955 ;
        RECT 16.435 2.955 16.915 3.17 ;
        RECT 16.655 0.555 16.915 0.61 ;
        RECT 16.655 3.17 16.915 3.225 ;
        RECT 16.695 3.225 16.905 3.305 ;
      LAYER Via1 ;
        RECT 16.42 0.915 16.61 1.105 ;
        RECT 16.42 1.975 16.61 2.165 ;
      LAYER Metal2 ;
        RECT 16.37 0.76 16.66 1.26 ;
        RECT 16.37 1.82 16.66 2.32 ;
        RECT 16.415 1.26 16.615 1.82 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 2.025 6.345 2.045 ;
        RECT 6.135 2.045 6.49 2.12 ;
        RECT 6.135 2.12 6.505 2.44 ;
        RECT 6.135 2.44 6.345 2.455 ;
        RECT 6.415 3.04 6.705 3.12 ;
        RECT 6.415 3.12 9.235 3.28 ;
        RECT 6.415 3.28 6.705 3.36 ;
        RECT 9.075 2.58 9.845 2.74 ;
        RECT 9.075 2.74 9.235 3.12 ;
        RECT 9.685 2.4 10.15 2.465 ;
        RECT 9.685 2.465 10.1 2.56 ;
        RECT 9.685 2.56 9.845 2.58 ;
        RECT 9.89 2.195 10.15 2.4 ;
      LAYER Via1 ;
        RECT 6.265 2.185 6.455 2.375 ;
        RECT 6.465 3.105 6.655 3.295 ;
      LAYER Metal2 ;
        RECT 6.215 2.03 6.505 2.38 ;
        RECT 6.215 2.38 6.66 2.53 ;
        RECT 6.26 2.53 6.66 2.58 ;
        RECT 6.415 2.95 6.705 3.45 ;
        RECT 6.46 2.58 6.66 2.95 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.985 0.555 18.245 0.825 ;
        RECT 17.985 2.955 18.385 3.225 ;
        RECT 18.035 0.825 18.195 1.18 ;
        RECT 18.035 1.18 18.385 1.42 ;
        RECT 18.095 1.42 18.385 1.5 ;
        RECT 18.095 2.93 18.385 2.955 ;
        RECT 18.095 3.225 18.385 3.25 ;
        RECT 18.135 2.875 18.345 2.93 ;
        RECT 18.135 3.25 18.345 3.305 ;
      LAYER Via1 ;
        RECT 18.145 1.245 18.335 1.435 ;
        RECT 18.145 2.995 18.335 3.185 ;
      LAYER Metal2 ;
        RECT 18.095 1.09 18.385 1.59 ;
        RECT 18.095 2.84 18.385 3.34 ;
        RECT 18.14 1.59 18.34 2.84 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.615 2.065 18.825 2.145 ;
        RECT 18.615 2.145 19.055 2.415 ;
        RECT 18.615 2.415 18.825 2.495 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 20.16 4 ;
        RECT 0.325 3.02 0.485 3.56 ;
        RECT 1.645 3.02 1.805 3.56 ;
        RECT 3.125 3.02 3.285 3.56 ;
        RECT 4.595 3.02 4.755 3.56 ;
        RECT 6.075 3.02 6.235 3.56 ;
        RECT 10.345 3.02 10.505 3.56 ;
        RECT 11.825 2.96 11.985 3.56 ;
        RECT 15.235 3.02 15.395 3.56 ;
        RECT 18.845 2.96 19.005 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
        RECT 0.325 0.22 0.485 0.76 ;
        RECT 2.055 0.22 2.215 0.76 ;
        RECT 3.935 0.22 4.095 0.76 ;
        RECT 6.735 0.22 6.895 0.82 ;
        RECT 9.685 0.22 9.845 0.76 ;
        RECT 11.825 0.22 11.985 0.82 ;
        RECT 15.235 0.22 15.395 0.76 ;
        RECT 18.845 0.22 19.005 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.34 1.465 1.6 1.52 ;
      RECT 1.34 1.52 2.48 1.68 ;
      RECT 1.34 1.68 1.6 1.735 ;
      RECT 2.32 0.93 2.88 1.09 ;
      RECT 2.32 1.09 2.48 1.52 ;
      RECT 2.32 1.68 2.48 2.115 ;
      RECT 2.32 2.115 2.675 2.33 ;
      RECT 2.415 2.33 2.675 2.385 ;
      RECT 2.67 1.535 2.93 1.59 ;
      RECT 2.67 1.59 3.89 1.65 ;
      RECT 2.67 1.65 8.37 1.75 ;
      RECT 2.67 1.75 2.93 1.805 ;
      RECT 2.72 0.67 3.69 0.83 ;
      RECT 2.72 0.83 2.88 0.93 ;
      RECT 3.48 1.535 3.74 1.59 ;
      RECT 3.48 1.75 8.37 1.805 ;
      RECT 3.53 0.83 3.69 1 ;
      RECT 3.53 1 3.89 1.09 ;
      RECT 3.53 1.09 5.41 1.16 ;
      RECT 3.73 1.16 5.41 1.25 ;
      RECT 3.73 1.805 8.37 1.81 ;
      RECT 4.29 1.595 4.55 1.65 ;
      RECT 4.29 1.81 4.55 1.865 ;
      RECT 4.545 1.035 4.805 1.09 ;
      RECT 4.545 1.25 4.805 1.305 ;
      RECT 5.15 1.035 5.41 1.09 ;
      RECT 5.15 1.25 5.41 1.305 ;
      RECT 5.365 0.555 5.625 0.61 ;
      RECT 5.365 0.61 5.84 0.825 ;
      RECT 5.365 2.955 5.84 3.17 ;
      RECT 5.365 3.17 5.625 3.225 ;
      RECT 5.68 0.825 5.84 1 ;
      RECT 5.68 1 7.3 1.16 ;
      RECT 5.68 2.66 7.35 2.82 ;
      RECT 5.68 2.82 5.84 2.955 ;
      RECT 7.09 2.605 7.35 2.66 ;
      RECT 7.09 2.82 7.35 2.875 ;
      RECT 7.14 0.61 7.755 0.77 ;
      RECT 7.14 0.77 7.3 1 ;
      RECT 7.495 0.555 7.755 0.61 ;
      RECT 7.495 0.77 7.755 0.825 ;
      RECT 7.535 1.14 7.825 1.46 ;
      RECT 7.55 1.035 7.81 1.14 ;
      RECT 7.55 2.045 7.81 2.1 ;
      RECT 7.55 2.1 7.96 2.315 ;
      RECT 7.8 2.315 7.96 2.58 ;
      RECT 7.8 2.58 8.305 2.74 ;
      RECT 8.015 2.74 8.305 2.9 ;
      RECT 8.16 1.035 8.42 1.305 ;
      RECT 8.16 2.115 8.42 2.385 ;
      RECT 8.21 1.305 8.37 1.65 ;
      RECT 8.21 1.81 8.37 2.115 ;
      RECT 8.825 0.615 9.085 0.885 ;
      RECT 8.875 0.885 9.035 1.52 ;
      RECT 8.875 1.52 9.2 1.68 ;
      RECT 9.04 1.68 9.2 1.84 ;
      RECT 9.04 1.84 10.505 2 ;
      RECT 9.04 2 9.49 2.33 ;
      RECT 9.23 1.035 9.49 1.09 ;
      RECT 9.23 1.09 9.64 1.305 ;
      RECT 9.23 2.33 9.49 2.385 ;
      RECT 9.48 1.305 9.64 1.34 ;
      RECT 9.48 1.34 9.91 1.46 ;
      RECT 9.48 1.46 11.12 1.62 ;
      RECT 9.62 1.62 9.91 1.66 ;
      RECT 10.345 2 10.505 2.2 ;
      RECT 10.345 2.2 12.29 2.36 ;
      RECT 10.955 0.985 11.215 1.04 ;
      RECT 10.955 1.04 12.13 1.2 ;
      RECT 10.955 1.2 11.215 1.255 ;
      RECT 10.955 2.195 11.215 2.2 ;
      RECT 10.955 2.36 11.215 2.465 ;
      RECT 10.96 1.62 11.12 1.65 ;
      RECT 10.96 1.65 12.915 1.81 ;
      RECT 11.39 2.565 11.65 2.62 ;
      RECT 11.39 2.62 12.445 2.78 ;
      RECT 11.39 2.78 11.65 2.835 ;
      RECT 11.87 1.035 12.13 1.04 ;
      RECT 11.87 1.2 12.13 1.305 ;
      RECT 12.03 2.145 12.29 2.2 ;
      RECT 12.03 2.36 12.29 2.415 ;
      RECT 12.285 2.78 12.445 2.95 ;
      RECT 12.285 2.95 13.255 2.955 ;
      RECT 12.285 2.955 13.305 3.11 ;
      RECT 12.335 0.42 12.625 0.74 ;
      RECT 12.4 0.74 12.56 1.035 ;
      RECT 12.4 1.035 12.9 1.25 ;
      RECT 12.625 1.61 12.915 1.65 ;
      RECT 12.625 1.81 12.915 1.93 ;
      RECT 12.64 1.25 12.9 1.305 ;
      RECT 12.64 2.475 12.9 2.745 ;
      RECT 12.69 1.93 12.85 2.475 ;
      RECT 13.045 0.555 13.305 0.825 ;
      RECT 13.045 3.11 13.305 3.225 ;
      RECT 13.095 0.825 13.255 2.95 ;
      RECT 13.435 1.61 13.725 1.93 ;
      RECT 13.45 1.035 13.71 1.305 ;
      RECT 13.5 1.305 13.66 1.61 ;
      RECT 13.705 0.555 13.965 0.67 ;
      RECT 13.705 0.67 14 0.74 ;
      RECT 13.705 0.74 14.19 0.825 ;
      RECT 13.705 2.955 14.19 3.17 ;
      RECT 13.705 3.17 13.965 3.225 ;
      RECT 13.755 0.825 14.19 0.83 ;
      RECT 13.84 0.83 14.19 0.9 ;
      RECT 13.965 0.9 14.19 0.96 ;
      RECT 13.965 0.96 14.255 1.28 ;
      RECT 14.03 1.28 14.19 2.955 ;
      RECT 14.51 1.61 14.8 1.93 ;
      RECT 14.525 0.835 14.785 1.105 ;
      RECT 14.525 2.375 14.785 2.645 ;
      RECT 14.575 1.105 14.735 1.61 ;
      RECT 14.575 1.93 14.735 2.375 ;
      RECT 14.965 0.96 15.255 1.26 ;
      RECT 14.965 1.26 15.92 1.28 ;
      RECT 14.98 1.935 15.24 2.205 ;
      RECT 15.03 1.28 15.92 1.42 ;
      RECT 15.03 2.205 15.24 2.36 ;
      RECT 15.03 2.36 15.395 2.43 ;
      RECT 15.03 2.43 16.105 2.52 ;
      RECT 15.235 2.52 16.105 2.59 ;
      RECT 15.695 0.42 15.985 0.495 ;
      RECT 15.695 0.495 16.105 0.74 ;
      RECT 15.76 1.42 15.92 1.46 ;
      RECT 15.76 1.46 16.645 1.62 ;
      RECT 15.845 0.74 16.105 0.765 ;
      RECT 15.845 2.375 16.105 2.43 ;
      RECT 15.845 2.59 16.105 2.645 ;
      RECT 16.385 1.405 16.645 1.46 ;
      RECT 16.385 1.62 16.645 1.675 ;
      RECT 16.91 1.165 17.17 1.435 ;
      RECT 16.91 1.935 17.17 1.98 ;
      RECT 16.91 1.98 17.595 2.205 ;
      RECT 16.96 1.435 17.17 1.52 ;
      RECT 16.96 1.52 17.84 1.65 ;
      RECT 16.96 1.65 17.94 1.68 ;
      RECT 17.165 2.205 17.595 2.3 ;
      RECT 17.165 2.3 17.36 2.59 ;
      RECT 17.2 2.59 17.36 2.955 ;
      RECT 17.2 2.955 17.58 3.17 ;
      RECT 17.32 0.555 17.58 0.61 ;
      RECT 17.32 0.61 17.735 0.825 ;
      RECT 17.32 3.17 17.58 3.225 ;
      RECT 17.51 1.01 17.8 1.33 ;
      RECT 17.575 0.825 17.735 1.01 ;
      RECT 17.68 1.68 17.94 1.69 ;
      RECT 17.68 1.69 19.515 1.81 ;
      RECT 17.73 2.475 18.32 2.69 ;
      RECT 17.73 2.69 17.99 2.745 ;
      RECT 17.78 1.81 19.515 1.85 ;
      RECT 18.16 1.85 18.465 1.96 ;
      RECT 18.16 1.96 18.32 2.475 ;
      RECT 19.305 0.555 19.565 0.825 ;
      RECT 19.305 2.955 19.565 3.225 ;
      RECT 19.355 0.825 19.515 1.69 ;
      RECT 19.355 1.85 19.515 2.955 ;
    LAYER Via1 ;
      RECT 7.585 1.205 7.775 1.395 ;
      RECT 8.065 2.645 8.255 2.835 ;
      RECT 9.67 1.405 9.86 1.595 ;
      RECT 12.385 0.485 12.575 0.675 ;
      RECT 12.675 1.675 12.865 1.865 ;
      RECT 13.485 1.675 13.675 1.865 ;
      RECT 14.015 1.025 14.205 1.215 ;
      RECT 14.56 1.675 14.75 1.865 ;
      RECT 15.015 1.025 15.205 1.215 ;
      RECT 15.745 0.485 15.935 0.675 ;
      RECT 17.355 2.045 17.545 2.235 ;
      RECT 17.56 1.075 17.75 1.265 ;
    LAYER Metal2 ;
      RECT 7.535 1.05 7.825 1.5 ;
      RECT 7.535 1.5 7.98 1.55 ;
      RECT 7.58 1.55 7.98 1.57 ;
      RECT 7.58 1.57 8.26 1.7 ;
      RECT 7.78 1.7 8.26 1.77 ;
      RECT 8.015 2.49 8.305 2.64 ;
      RECT 8.015 2.64 12.1 2.84 ;
      RECT 8.015 2.84 8.305 2.99 ;
      RECT 8.06 1.77 8.26 2.08 ;
      RECT 8.06 2.08 8.74 2.14 ;
      RECT 8.06 2.14 8.8 2.23 ;
      RECT 8.06 2.23 9.865 2.28 ;
      RECT 8.54 2.28 9.865 2.34 ;
      RECT 8.6 2.34 9.865 2.38 ;
      RECT 8.6 2.38 9.66 2.43 ;
      RECT 9.46 2.18 9.865 2.23 ;
      RECT 9.62 1.25 9.91 1.75 ;
      RECT 9.665 1.75 9.865 2.18 ;
      RECT 11.9 0.38 15.985 0.58 ;
      RECT 11.9 0.58 12.1 2.64 ;
      RECT 12.335 0.33 12.625 0.38 ;
      RECT 12.335 0.58 12.625 0.83 ;
      RECT 12.625 1.52 12.915 1.67 ;
      RECT 12.625 1.67 14.8 1.87 ;
      RECT 12.625 1.87 12.915 2.02 ;
      RECT 13.435 1.52 13.725 1.67 ;
      RECT 13.435 1.87 13.725 2.02 ;
      RECT 13.965 0.87 14.255 1.02 ;
      RECT 13.965 1.02 15.255 1.22 ;
      RECT 13.965 1.22 14.255 1.37 ;
      RECT 14.51 1.52 14.8 1.67 ;
      RECT 14.51 1.87 14.8 2.02 ;
      RECT 14.965 0.87 15.255 1.02 ;
      RECT 14.965 1.22 15.255 1.37 ;
      RECT 15.695 0.33 15.985 0.38 ;
      RECT 15.695 0.58 15.985 0.83 ;
      RECT 17.305 1.89 17.755 2.17 ;
      RECT 17.305 2.17 17.595 2.39 ;
      RECT 17.51 0.92 17.8 1.42 ;
      RECT 17.555 1.42 17.755 1.89 ;
  END
END budl_sdfrbn_2

END LIBRARY
