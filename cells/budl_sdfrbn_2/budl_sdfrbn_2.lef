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
    PORT
      LAYER Metal1 ;
        RECT 3.06 1.01 3.35 1.33 ;
        RECT 3.06 1.98 3.35 2.25 ;
        RECT 3.06 2.25 4.145 2.3 ;
        RECT 3.075 1.965 3.335 1.98 ;
        RECT 3.075 2.3 4.145 2.315 ;
        RECT 3.125 2.315 4.145 2.41 ;
        RECT 3.885 2.195 4.145 2.25 ;
        RECT 3.885 2.41 4.145 2.465 ;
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
    PORT
      LAYER Metal1 ;
        RECT 0.935 1.035 1.195 1.305 ;
        RECT 0.935 1.895 1.195 2.385 ;
        RECT 0.985 1.305 1.145 1.895 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.59 1.365 15.85 1.715 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.385 1.365 16.645 1.715 ;
        RECT 16.435 0.67 16.915 0.825 ;
        RECT 16.435 0.825 16.865 0.83 ;
        RECT 16.435 0.83 16.595 1.365 ;
        RECT 16.435 1.715 16.595 2.955 ;
        RECT 16.435 2.955 16.915 3.17 ;
        RECT 16.655 0.555 16.915 0.67 ;
        RECT 16.655 3.17 16.915 3.225 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.415 2.02 6.705 2.34 ;
        RECT 6.415 3.04 6.705 3.07 ;
        RECT 6.415 3.07 8.37 3.23 ;
        RECT 6.415 3.23 6.705 3.36 ;
        RECT 6.43 3.025 6.69 3.04 ;
        RECT 6.43 3.36 6.69 3.375 ;
        RECT 8.21 2.62 9.845 2.74 ;
        RECT 8.21 2.74 9.235 2.78 ;
        RECT 8.21 2.78 8.37 3.07 ;
        RECT 9.075 2.58 9.845 2.62 ;
        RECT 9.685 2.4 10.15 2.465 ;
        RECT 9.685 2.465 10.1 2.56 ;
        RECT 9.685 2.56 9.845 2.58 ;
        RECT 9.89 2.195 10.15 2.4 ;
      LAYER Via1 ;
        RECT 6.465 2.085 6.655 2.275 ;
        RECT 6.465 3.105 6.655 3.295 ;
      LAYER Metal2 ;
        RECT 6.415 1.93 6.705 2.43 ;
        RECT 6.415 2.95 6.705 3.45 ;
        RECT 6.46 2.43 6.66 2.95 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.985 0.555 18.245 0.825 ;
        RECT 17.985 2.955 18.465 3.17 ;
        RECT 17.985 3.17 18.245 3.225 ;
        RECT 18.035 0.825 18.245 0.96 ;
        RECT 18.035 0.96 18.53 1.2 ;
        RECT 18.24 1.2 18.53 1.28 ;
        RECT 18.24 1.8 18.53 2.12 ;
        RECT 18.255 2.12 18.515 2.415 ;
        RECT 18.305 2.415 18.465 2.955 ;
      LAYER Via1 ;
        RECT 18.29 1.025 18.48 1.215 ;
        RECT 18.29 1.865 18.48 2.055 ;
      LAYER Metal2 ;
        RECT 18.24 0.87 18.53 1.37 ;
        RECT 18.24 1.71 18.53 2.21 ;
        RECT 18.285 1.37 18.485 1.71 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.795 1.965 19.055 2.315 ;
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
      RECT 1.34 1.52 2.42 1.68 ;
      RECT 1.34 1.68 1.6 1.735 ;
      RECT 2.26 1.18 2.88 1.34 ;
      RECT 2.26 1.34 2.42 1.52 ;
      RECT 2.26 1.68 2.42 2.115 ;
      RECT 2.26 2.115 2.675 2.33 ;
      RECT 2.415 2.33 2.675 2.385 ;
      RECT 2.465 2.385 2.625 2.66 ;
      RECT 2.465 2.66 4.5 2.82 ;
      RECT 2.67 1.535 2.93 1.59 ;
      RECT 2.67 1.59 4.5 1.595 ;
      RECT 2.67 1.595 4.55 1.65 ;
      RECT 2.67 1.65 8.37 1.75 ;
      RECT 2.67 1.75 2.93 1.805 ;
      RECT 2.72 0.67 3.69 0.83 ;
      RECT 2.72 0.83 2.88 1.18 ;
      RECT 3.48 1.535 3.74 1.59 ;
      RECT 3.48 1.75 3.74 1.805 ;
      RECT 3.53 0.83 3.69 1 ;
      RECT 3.53 1 4.805 1.16 ;
      RECT 4.29 1.75 8.37 1.81 ;
      RECT 4.29 1.81 4.55 1.865 ;
      RECT 4.34 2.25 5.88 2.41 ;
      RECT 4.34 2.41 4.5 2.66 ;
      RECT 4.545 0.945 4.805 1 ;
      RECT 4.545 1.16 4.805 1.215 ;
      RECT 5.365 0.555 5.625 0.825 ;
      RECT 5.365 2.955 5.625 3.225 ;
      RECT 5.415 0.825 5.625 1 ;
      RECT 5.415 1 7.3 1.16 ;
      RECT 5.415 2.66 7.35 2.82 ;
      RECT 5.415 2.82 5.625 2.955 ;
      RECT 5.62 2.195 5.88 2.25 ;
      RECT 5.62 2.41 5.88 2.465 ;
      RECT 7.075 2.02 7.365 2.34 ;
      RECT 7.09 2.605 7.35 2.66 ;
      RECT 7.09 2.82 7.35 2.875 ;
      RECT 7.14 0.61 7.755 0.77 ;
      RECT 7.14 0.77 7.3 1 ;
      RECT 7.48 1.14 7.77 1.46 ;
      RECT 7.495 0.555 7.755 0.61 ;
      RECT 7.495 0.77 7.755 0.825 ;
      RECT 7.495 1.035 7.755 1.14 ;
      RECT 8.16 1.035 8.42 1.305 ;
      RECT 8.16 2.115 8.42 2.385 ;
      RECT 8.21 1.305 8.37 1.65 ;
      RECT 8.21 1.81 8.37 2.115 ;
      RECT 8.825 0.615 9.085 0.885 ;
      RECT 8.875 0.885 9.035 1.52 ;
      RECT 8.875 1.52 9.235 1.68 ;
      RECT 9.075 1.68 9.235 1.84 ;
      RECT 9.075 1.84 10.505 2 ;
      RECT 9.075 2 9.49 2.33 ;
      RECT 9.23 1.035 9.49 1.18 ;
      RECT 9.23 1.18 10.1 1.305 ;
      RECT 9.23 2.33 9.49 2.385 ;
      RECT 9.28 1.305 10.1 1.34 ;
      RECT 9.875 1.34 10.165 1.66 ;
      RECT 10.345 1.09 11.215 1.25 ;
      RECT 10.345 1.25 10.505 1.84 ;
      RECT 10.345 2 10.505 2.25 ;
      RECT 10.345 2.25 12.29 2.41 ;
      RECT 10.7 1.595 10.96 1.65 ;
      RECT 10.7 1.65 13.255 1.81 ;
      RECT 10.7 1.81 10.96 1.865 ;
      RECT 10.955 1.035 11.215 1.09 ;
      RECT 10.955 1.25 11.215 1.305 ;
      RECT 10.955 2.195 11.215 2.25 ;
      RECT 10.955 2.41 11.215 2.465 ;
      RECT 12.03 2.195 12.29 2.25 ;
      RECT 12.03 2.41 12.29 2.465 ;
      RECT 12.625 2.02 12.915 2.34 ;
      RECT 12.64 2.34 12.9 2.745 ;
      RECT 13.045 0.555 13.305 0.825 ;
      RECT 13.045 2.955 13.305 3.225 ;
      RECT 13.095 0.825 13.255 1.65 ;
      RECT 13.095 1.81 13.255 2.955 ;
      RECT 13.435 1.18 13.725 1.5 ;
      RECT 13.45 1.035 13.71 1.18 ;
      RECT 13.705 0.555 13.965 0.67 ;
      RECT 13.705 0.67 14.19 0.825 ;
      RECT 13.705 2.955 14.19 3.01 ;
      RECT 13.705 3.01 15.055 3.17 ;
      RECT 13.705 3.17 13.965 3.225 ;
      RECT 13.755 0.825 14.19 0.83 ;
      RECT 14.03 0.83 14.19 2.955 ;
      RECT 14.51 1.18 14.8 1.5 ;
      RECT 14.525 0.835 14.785 1.18 ;
      RECT 14.525 2.375 14.785 2.645 ;
      RECT 14.575 1.5 14.735 2.375 ;
      RECT 14.765 2.93 15.055 3.01 ;
      RECT 14.765 3.17 15.055 3.25 ;
      RECT 14.98 1.295 15.395 1.565 ;
      RECT 15.17 2.17 15.46 2.43 ;
      RECT 15.17 2.43 16.105 2.49 ;
      RECT 15.235 1 16.105 1.105 ;
      RECT 15.235 1.105 16.055 1.16 ;
      RECT 15.235 1.16 15.395 1.295 ;
      RECT 15.235 1.565 15.395 2.17 ;
      RECT 15.235 2.49 16.105 2.59 ;
      RECT 15.845 0.835 16.105 1 ;
      RECT 15.845 2.375 16.105 2.43 ;
      RECT 15.845 2.59 16.105 2.645 ;
      RECT 16.91 1.035 17.17 1.09 ;
      RECT 16.91 1.09 17.735 1.25 ;
      RECT 16.91 1.25 17.17 1.305 ;
      RECT 17.1 0.53 17.39 0.555 ;
      RECT 17.1 0.555 17.58 0.825 ;
      RECT 17.1 0.825 17.39 0.85 ;
      RECT 17.1 2.93 17.39 2.955 ;
      RECT 17.1 2.955 17.58 3.225 ;
      RECT 17.1 3.225 17.39 3.25 ;
      RECT 17.575 1.25 17.735 1.42 ;
      RECT 17.575 1.42 17.94 1.46 ;
      RECT 17.575 1.46 19.515 1.58 ;
      RECT 17.73 2.475 17.99 2.745 ;
      RECT 17.78 1.58 19.515 1.62 ;
      RECT 17.78 1.62 17.94 2.475 ;
      RECT 19.305 0.555 19.565 0.825 ;
      RECT 19.305 2.955 19.565 3.225 ;
      RECT 19.355 0.825 19.515 1.46 ;
      RECT 19.355 1.62 19.515 2.955 ;
    LAYER Via1 ;
      RECT 7.125 2.085 7.315 2.275 ;
      RECT 7.53 1.205 7.72 1.395 ;
      RECT 9.925 1.405 10.115 1.595 ;
      RECT 12.675 2.085 12.865 2.275 ;
      RECT 13.485 1.245 13.675 1.435 ;
      RECT 14.56 1.245 14.75 1.435 ;
      RECT 14.815 2.995 15.005 3.185 ;
      RECT 15.22 2.235 15.41 2.425 ;
      RECT 17.15 0.595 17.34 0.785 ;
      RECT 17.15 2.995 17.34 3.185 ;
    LAYER Metal2 ;
      RECT 7.075 1.93 7.365 2.14 ;
      RECT 7.075 2.14 7.52 2.43 ;
      RECT 7.32 2.43 7.52 2.64 ;
      RECT 7.32 2.64 14.21 2.84 ;
      RECT 7.48 1.05 7.77 1.2 ;
      RECT 7.48 1.2 8.39 1.4 ;
      RECT 7.48 1.4 7.77 1.55 ;
      RECT 8.19 1.4 8.39 2.04 ;
      RECT 8.19 2.04 8.8 2.23 ;
      RECT 8.19 2.23 10.12 2.24 ;
      RECT 8.6 2.24 10.12 2.43 ;
      RECT 9.875 1.25 10.165 1.4 ;
      RECT 9.875 1.4 12.87 1.6 ;
      RECT 9.875 1.6 10.165 1.75 ;
      RECT 9.92 1.75 10.12 2.23 ;
      RECT 12.625 1.93 12.915 2.08 ;
      RECT 12.625 2.08 13.68 2.28 ;
      RECT 12.625 2.28 12.915 2.43 ;
      RECT 12.67 1.6 12.87 1.93 ;
      RECT 13.435 1.09 13.725 1.24 ;
      RECT 13.435 1.24 14.8 1.44 ;
      RECT 13.435 1.44 13.725 1.59 ;
      RECT 13.48 1.59 13.68 2.08 ;
      RECT 14.01 2.41 15.46 2.58 ;
      RECT 14.01 2.58 15.415 2.61 ;
      RECT 14.01 2.61 14.21 2.64 ;
      RECT 14.51 1.09 14.8 1.24 ;
      RECT 14.51 1.44 14.8 1.59 ;
      RECT 14.765 2.84 15.055 2.99 ;
      RECT 14.765 2.99 17.39 3.19 ;
      RECT 14.765 3.19 15.055 3.34 ;
      RECT 15.17 2.08 15.46 2.41 ;
      RECT 17.1 0.44 17.39 0.94 ;
      RECT 17.1 2.84 17.39 2.99 ;
      RECT 17.1 3.19 17.39 3.34 ;
      RECT 17.145 0.94 17.345 2.84 ;
  END
END budl_sdfrbn_2

END LIBRARY
