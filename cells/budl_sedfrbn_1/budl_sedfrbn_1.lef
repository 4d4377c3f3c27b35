VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sedfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sedfrbn_1 0 0 ;
  SIZE 24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.795 1.035 2.055 1.305 ;
        RECT 1.845 1.305 2.005 1.69 ;
        RECT 1.845 1.69 2.73 1.705 ;
        RECT 1.845 1.705 3.015 1.85 ;
        RECT 2.57 1.85 3.015 1.92 ;
        RECT 2.755 1.92 3.015 2.055 ;
        RECT 2.805 2.055 2.965 2.25 ;
        RECT 2.805 2.25 3.505 2.41 ;
        RECT 3.245 2.195 3.505 2.25 ;
        RECT 3.245 2.41 3.505 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.26 0.555 1.42 ;
        RECT 0.09 1.42 0.25 2.17 ;
        RECT 0.09 2.17 1.115 2.33 ;
        RECT 0.395 1.09 1.115 1.25 ;
        RECT 0.395 1.25 0.555 1.26 ;
        RECT 0.855 1.035 1.115 1.09 ;
        RECT 0.855 1.25 1.115 1.305 ;
        RECT 0.855 2.075 1.115 2.17 ;
        RECT 0.855 2.33 1.115 2.425 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.955 1.895 15.215 2.245 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.235 0.555 20.495 0.825 ;
        RECT 20.235 1.365 20.495 1.715 ;
        RECT 20.235 2.955 20.495 3.225 ;
        RECT 20.285 0.825 20.445 1.365 ;
        RECT 20.285 1.715 20.445 2.955 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.75 0.53 20.04 0.85 ;
        RECT 22.61 1.8 22.9 2.12 ;
        RECT 22.625 2.12 22.885 2.465 ;
      LAYER Via1 ;
        RECT 19.8 0.595 19.99 0.785 ;
        RECT 22.66 1.865 22.85 2.055 ;
      LAYER Metal2 ;
        RECT 19.75 0.44 20.04 0.87 ;
        RECT 19.75 0.87 20.955 0.94 ;
        RECT 19.795 0.94 20.955 1.07 ;
        RECT 20.755 1.07 20.955 1.78 ;
        RECT 20.755 1.78 21.425 1.86 ;
        RECT 20.755 1.86 22.9 1.98 ;
        RECT 21.225 1.98 22.9 2.06 ;
        RECT 22.61 1.71 22.9 1.86 ;
        RECT 22.61 2.06 22.9 2.21 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.44 1.705 4.7 1.76 ;
        RECT 4.44 1.76 8.98 1.92 ;
        RECT 4.44 1.92 4.7 1.975 ;
        RECT 6.09 1.665 6.35 1.76 ;
        RECT 6.09 1.92 6.35 2.015 ;
        RECT 8.72 1.705 8.98 1.76 ;
        RECT 8.72 1.92 8.98 1.975 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.385 0.555 16.645 0.825 ;
        RECT 16.385 2.155 16.645 2.505 ;
        RECT 16.385 2.955 16.645 3.225 ;
        RECT 16.435 0.825 16.595 2.155 ;
        RECT 16.435 2.505 16.595 2.955 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.59 1.365 17.85 1.46 ;
        RECT 17.59 1.46 19.3 1.62 ;
        RECT 17.59 1.62 17.85 1.715 ;
        RECT 17.59 2.475 17.85 2.745 ;
        RECT 17.64 1.715 17.8 2.475 ;
        RECT 19.04 1.405 19.3 1.46 ;
        RECT 19.04 1.62 19.3 1.675 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 24 4 ;
        RECT 0.395 3.02 0.555 3.56 ;
        RECT 2.57 3.02 2.73 3.56 ;
        RECT 4.96 3.02 5.12 3.56 ;
        RECT 9.24 3.02 9.4 3.56 ;
        RECT 10.905 2.96 11.065 3.56 ;
        RECT 14.77 3.02 14.93 3.56 ;
        RECT 18.835 2.96 18.995 3.56 ;
        RECT 22.675 2.96 22.835 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24 0.22 ;
        RECT 0.395 0.22 0.555 0.76 ;
        RECT 2.57 0.22 2.73 0.76 ;
        RECT 4.235 0.22 4.395 0.82 ;
        RECT 8.515 0.22 8.675 0.76 ;
        RECT 10.905 0.22 11.065 0.82 ;
        RECT 14.77 0.22 14.93 0.76 ;
        RECT 18.835 0.22 18.995 0.82 ;
        RECT 22.675 0.22 22.835 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.6 1.595 0.86 1.65 ;
      RECT 0.6 1.65 1.535 1.81 ;
      RECT 0.6 1.81 0.86 1.865 ;
      RECT 1.375 1.81 1.535 2.06 ;
      RECT 1.375 2.06 2.005 2.22 ;
      RECT 1.795 2.605 2.055 2.66 ;
      RECT 1.795 2.66 3.925 2.82 ;
      RECT 1.795 2.82 2.055 2.875 ;
      RECT 1.845 2.22 2.005 2.605 ;
      RECT 3.245 0.835 3.505 1.09 ;
      RECT 3.245 1.09 5.64 1.105 ;
      RECT 3.295 1.105 5.64 1.25 ;
      RECT 3.7 0.59 3.99 0.91 ;
      RECT 3.765 1.25 3.925 2.66 ;
      RECT 4.185 2.565 4.445 2.62 ;
      RECT 4.185 2.62 6.115 2.78 ;
      RECT 4.185 2.78 4.445 2.835 ;
      RECT 4.66 0.59 4.95 0.67 ;
      RECT 4.66 0.67 7.06 0.83 ;
      RECT 4.66 0.83 4.95 0.91 ;
      RECT 5.365 2.99 5.655 3.07 ;
      RECT 5.365 3.07 7.06 3.23 ;
      RECT 5.365 3.23 5.655 3.31 ;
      RECT 5.38 1.035 5.64 1.09 ;
      RECT 5.38 1.25 5.64 1.305 ;
      RECT 5.38 2.145 5.64 2.2 ;
      RECT 5.38 2.2 6.54 2.36 ;
      RECT 5.38 2.36 5.64 2.415 ;
      RECT 5.855 2.565 6.115 2.62 ;
      RECT 5.855 2.78 6.115 2.835 ;
      RECT 6.33 1.035 6.59 1.09 ;
      RECT 6.33 1.09 7.01 1.1 ;
      RECT 6.33 1.1 7.075 1.25 ;
      RECT 6.33 1.25 6.59 1.305 ;
      RECT 6.38 2.36 6.54 2.66 ;
      RECT 6.38 2.66 11.57 2.78 ;
      RECT 6.38 2.78 10.595 2.82 ;
      RECT 6.785 1.25 7.075 1.42 ;
      RECT 6.8 0.615 7.06 0.67 ;
      RECT 6.8 0.83 7.06 0.885 ;
      RECT 6.8 3.015 7.06 3.07 ;
      RECT 6.8 3.23 7.06 3.285 ;
      RECT 7.27 1.295 7.53 1.35 ;
      RECT 7.27 1.35 9.4 1.51 ;
      RECT 7.27 1.51 7.53 1.565 ;
      RECT 7.525 0.835 7.785 0.93 ;
      RECT 7.525 0.93 7.97 1 ;
      RECT 7.525 1 10.645 1.09 ;
      RECT 7.525 1.09 8.93 1.105 ;
      RECT 7.81 1.105 8.93 1.16 ;
      RECT 7.98 0.42 8.27 0.74 ;
      RECT 7.995 2.195 8.255 2.25 ;
      RECT 7.995 2.25 11.37 2.41 ;
      RECT 7.995 2.41 8.255 2.465 ;
      RECT 8.77 0.93 10.645 1 ;
      RECT 9.175 1.72 9.465 2.04 ;
      RECT 9.24 1.51 9.4 1.72 ;
      RECT 9.645 3.04 9.935 3.12 ;
      RECT 9.645 3.12 10.645 3.28 ;
      RECT 9.645 3.28 9.935 3.36 ;
      RECT 9.66 1.465 11.57 1.51 ;
      RECT 9.66 1.51 9.92 1.735 ;
      RECT 9.71 1.35 11.57 1.465 ;
      RECT 9.71 1.735 9.92 1.76 ;
      RECT 9.71 1.76 10.425 1.92 ;
      RECT 9.915 0.875 10.175 0.93 ;
      RECT 9.915 1.09 10.175 1.145 ;
      RECT 9.915 2.195 10.175 2.25 ;
      RECT 9.915 2.41 10.175 2.465 ;
      RECT 10.135 1.51 10.425 1.76 ;
      RECT 10.135 1.92 10.425 2 ;
      RECT 10.385 0.875 10.645 0.93 ;
      RECT 10.385 1.09 10.645 1.145 ;
      RECT 10.385 3.015 10.645 3.12 ;
      RECT 10.385 3.28 10.645 3.285 ;
      RECT 10.435 2.62 11.57 2.66 ;
      RECT 10.62 1.745 10.88 1.8 ;
      RECT 10.62 1.8 12.305 1.92 ;
      RECT 10.62 1.92 11.57 1.96 ;
      RECT 10.62 1.96 10.88 2.015 ;
      RECT 11.11 2.145 11.37 2.25 ;
      RECT 11.11 2.41 11.37 2.415 ;
      RECT 11.345 2.78 11.57 2.93 ;
      RECT 11.345 2.93 11.635 3.25 ;
      RECT 11.41 0.67 12.59 0.825 ;
      RECT 11.41 0.825 12.54 0.83 ;
      RECT 11.41 0.83 11.57 1.35 ;
      RECT 11.41 1.76 12.305 1.8 ;
      RECT 11.86 1.035 12.12 1.09 ;
      RECT 11.86 1.09 12.305 1.305 ;
      RECT 12.145 1.305 12.305 1.52 ;
      RECT 12.145 1.52 15.655 1.58 ;
      RECT 12.145 1.58 13.315 1.635 ;
      RECT 12.145 1.635 13.265 1.68 ;
      RECT 12.145 1.68 12.305 1.76 ;
      RECT 12.33 0.555 12.59 0.67 ;
      RECT 12.33 2.955 12.775 3.17 ;
      RECT 12.33 3.17 12.59 3.225 ;
      RECT 12.55 1.01 12.84 1.33 ;
      RECT 12.615 2.62 13.33 2.67 ;
      RECT 12.615 2.67 13.265 2.74 ;
      RECT 12.615 2.74 13.01 2.78 ;
      RECT 12.615 2.78 12.775 2.955 ;
      RECT 12.85 2.58 13.33 2.62 ;
      RECT 13.04 2.35 13.33 2.58 ;
      RECT 13.055 0.555 13.315 0.825 ;
      RECT 13.055 1.365 13.315 1.42 ;
      RECT 13.055 1.42 14.51 1.46 ;
      RECT 13.055 1.46 15.655 1.52 ;
      RECT 13.055 2.955 13.315 3.01 ;
      RECT 13.055 3.01 13.735 3.17 ;
      RECT 13.055 3.17 13.315 3.225 ;
      RECT 13.105 0.825 13.315 1 ;
      RECT 13.105 1 13.785 1.16 ;
      RECT 13.51 0.42 13.8 0.74 ;
      RECT 13.525 0.945 13.785 1 ;
      RECT 13.525 1.16 13.785 1.215 ;
      RECT 13.525 1.785 13.785 2.055 ;
      RECT 13.575 0.74 13.735 0.945 ;
      RECT 13.575 2.055 13.735 3.01 ;
      RECT 13.995 0.835 14.255 1.04 ;
      RECT 13.995 1.04 14.995 1.105 ;
      RECT 13.995 2.375 14.46 2.59 ;
      RECT 13.995 2.59 14.255 2.645 ;
      RECT 14.045 1.105 14.995 1.2 ;
      RECT 14.235 1.91 14.525 2.23 ;
      RECT 14.235 2.23 14.46 2.375 ;
      RECT 14.25 1.405 14.51 1.42 ;
      RECT 14.25 1.58 15.655 1.62 ;
      RECT 14.25 1.62 14.51 1.675 ;
      RECT 14.705 0.96 14.995 1.04 ;
      RECT 14.705 1.2 14.995 1.28 ;
      RECT 15.445 0.835 15.705 1.105 ;
      RECT 15.445 2.375 15.705 2.645 ;
      RECT 15.495 1.105 15.655 1.46 ;
      RECT 15.495 1.62 15.655 2.375 ;
      RECT 16.865 0.42 17.155 0.555 ;
      RECT 16.865 0.555 17.375 0.74 ;
      RECT 16.93 0.74 17.375 0.77 ;
      RECT 17.115 0.77 17.375 0.825 ;
      RECT 17.115 2.955 17.375 3.225 ;
      RECT 17.165 0.825 17.325 2.955 ;
      RECT 17.845 0.555 18.105 0.825 ;
      RECT 17.845 2.955 18.105 3.01 ;
      RECT 17.845 3.01 18.525 3.17 ;
      RECT 17.845 3.17 18.105 3.225 ;
      RECT 17.895 0.825 18.105 1 ;
      RECT 17.895 1 18.59 1.16 ;
      RECT 18.08 1.825 18.34 1.88 ;
      RECT 18.08 1.88 19.74 2.04 ;
      RECT 18.08 2.04 18.34 2.095 ;
      RECT 18.13 1.16 18.59 1.2 ;
      RECT 18.3 0.96 18.59 1 ;
      RECT 18.3 1.2 18.59 1.28 ;
      RECT 18.3 2.28 18.59 2.6 ;
      RECT 18.365 2.6 18.525 3.01 ;
      RECT 19.295 0.555 19.555 0.825 ;
      RECT 19.295 2.955 19.74 3.17 ;
      RECT 19.295 3.17 19.555 3.225 ;
      RECT 19.345 0.825 19.505 1.04 ;
      RECT 19.345 1.04 19.74 1.2 ;
      RECT 19.58 1.2 19.74 1.88 ;
      RECT 19.58 2.04 19.74 2.955 ;
      RECT 20.71 2.28 21 2.6 ;
      RECT 20.775 0.61 21.22 0.825 ;
      RECT 20.775 0.825 20.935 2.28 ;
      RECT 20.775 2.6 20.935 2.955 ;
      RECT 20.775 2.955 21.22 3.17 ;
      RECT 20.96 0.555 21.22 0.61 ;
      RECT 20.96 3.17 21.22 3.225 ;
      RECT 21.195 1.595 23.345 1.62 ;
      RECT 21.195 1.62 21.895 1.68 ;
      RECT 21.195 1.68 21.455 1.865 ;
      RECT 21.245 1.52 23.345 1.595 ;
      RECT 21.415 2.93 21.895 2.955 ;
      RECT 21.415 2.955 21.945 3.225 ;
      RECT 21.415 3.225 21.705 3.25 ;
      RECT 21.43 1.035 21.69 1.09 ;
      RECT 21.43 1.09 21.895 1.305 ;
      RECT 21.685 0.555 21.945 0.61 ;
      RECT 21.685 0.61 22.365 0.77 ;
      RECT 21.685 0.77 21.945 0.825 ;
      RECT 21.735 1.305 21.895 1.46 ;
      RECT 21.735 1.46 23.345 1.52 ;
      RECT 21.735 1.88 22.415 2.04 ;
      RECT 21.735 2.04 21.895 2.93 ;
      RECT 22.155 0.985 22.415 1.255 ;
      RECT 22.155 1.825 22.415 1.88 ;
      RECT 22.155 2.04 22.415 2.095 ;
      RECT 22.205 0.77 22.365 0.985 ;
      RECT 23.135 0.555 23.395 0.825 ;
      RECT 23.135 2.955 23.395 3.225 ;
      RECT 23.185 0.825 23.345 1.46 ;
      RECT 23.185 1.62 23.345 2.955 ;
    LAYER Via1 ;
      RECT 3.75 0.655 3.94 0.845 ;
      RECT 4.71 0.655 4.9 0.845 ;
      RECT 5.415 3.055 5.605 3.245 ;
      RECT 6.835 1.165 7.025 1.355 ;
      RECT 8.03 0.485 8.22 0.675 ;
      RECT 9.225 1.785 9.415 1.975 ;
      RECT 9.695 3.105 9.885 3.295 ;
      RECT 10.185 1.745 10.375 1.935 ;
      RECT 11.395 2.995 11.585 3.185 ;
      RECT 12.6 1.075 12.79 1.265 ;
      RECT 13.09 2.415 13.28 2.605 ;
      RECT 13.56 0.485 13.75 0.675 ;
      RECT 14.285 1.975 14.475 2.165 ;
      RECT 14.755 1.025 14.945 1.215 ;
      RECT 16.915 0.485 17.105 0.675 ;
      RECT 18.35 1.025 18.54 1.215 ;
      RECT 18.35 2.345 18.54 2.535 ;
      RECT 20.76 2.345 20.95 2.535 ;
      RECT 21.465 2.995 21.655 3.185 ;
    LAYER Metal2 ;
      RECT 3.7 0.5 3.99 0.65 ;
      RECT 3.7 0.65 4.95 0.85 ;
      RECT 3.7 0.85 3.99 1 ;
      RECT 4.66 0.5 4.95 0.65 ;
      RECT 4.66 0.85 4.95 1 ;
      RECT 4.705 1 4.905 3.05 ;
      RECT 4.705 3.05 5.655 3.25 ;
      RECT 5.365 2.9 5.655 3.05 ;
      RECT 5.365 3.25 5.655 3.4 ;
      RECT 6.785 1.01 7.265 1.36 ;
      RECT 6.785 1.36 7.075 1.51 ;
      RECT 7.065 0.65 9.655 0.68 ;
      RECT 7.065 0.68 8.27 0.83 ;
      RECT 7.065 0.83 8.225 0.85 ;
      RECT 7.065 0.85 7.265 1.01 ;
      RECT 7.98 0.33 8.27 0.48 ;
      RECT 7.98 0.48 9.655 0.65 ;
      RECT 9.175 1.63 9.465 2.13 ;
      RECT 9.22 2.13 9.465 2.14 ;
      RECT 9.22 2.14 9.89 2.34 ;
      RECT 9.455 0.68 9.655 0.98 ;
      RECT 9.455 0.98 9.89 1.02 ;
      RECT 9.455 1.02 12.84 1.07 ;
      RECT 9.455 1.07 14.995 1.18 ;
      RECT 9.645 2.95 9.935 3.45 ;
      RECT 9.69 1.18 14.995 1.22 ;
      RECT 9.69 2.34 9.89 2.95 ;
      RECT 10.135 1.59 10.425 2.09 ;
      RECT 10.18 2.09 10.38 2.38 ;
      RECT 10.18 2.38 11.84 2.41 ;
      RECT 10.18 2.41 13.33 2.58 ;
      RECT 11.345 2.84 11.635 2.99 ;
      RECT 11.345 2.99 21.705 3.19 ;
      RECT 11.345 3.19 11.635 3.34 ;
      RECT 11.64 2.58 13.33 2.61 ;
      RECT 12.55 0.92 12.84 1.02 ;
      RECT 12.55 1.22 14.48 1.27 ;
      RECT 12.55 1.27 12.84 1.42 ;
      RECT 13.04 2.26 13.33 2.41 ;
      RECT 13.04 2.61 13.33 2.76 ;
      RECT 13.51 0.33 13.8 0.38 ;
      RECT 13.51 0.38 16.145 0.48 ;
      RECT 13.51 0.48 17.155 0.58 ;
      RECT 13.51 0.58 13.8 0.83 ;
      RECT 14.235 1.82 14.525 2.32 ;
      RECT 14.28 1.02 14.995 1.07 ;
      RECT 14.28 1.27 14.48 1.82 ;
      RECT 14.705 0.87 14.995 1.02 ;
      RECT 14.705 1.22 14.995 1.37 ;
      RECT 15.945 0.58 17.155 0.68 ;
      RECT 16.865 0.33 17.155 0.48 ;
      RECT 16.865 0.68 17.155 0.83 ;
      RECT 18.3 0.87 18.59 1.37 ;
      RECT 18.3 2.19 18.59 2.34 ;
      RECT 18.3 2.34 21 2.54 ;
      RECT 18.3 2.54 18.59 2.69 ;
      RECT 18.345 1.37 18.545 2.19 ;
      RECT 20.71 2.19 21 2.34 ;
      RECT 20.71 2.54 21 2.69 ;
      RECT 21.415 2.84 21.705 2.99 ;
      RECT 21.415 3.19 21.705 3.34 ;
  END
END budl_sedfrbn_1

END LIBRARY
