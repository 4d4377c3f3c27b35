VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfbbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfbbn_1 0 0 ;
  SIZE 21.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.685 1.035 1.945 1.305 ;
        RECT 1.735 1.305 1.895 1.69 ;
        RECT 1.735 1.69 2.48 1.76 ;
        RECT 1.735 1.76 2.985 1.85 ;
        RECT 2.32 1.85 2.985 1.92 ;
        RECT 2.775 1.745 2.985 1.76 ;
        RECT 2.775 1.92 2.985 2.175 ;
        RECT 2.8 2.175 2.985 2.195 ;
        RECT 2.8 2.195 3.255 2.41 ;
        RECT 2.995 2.41 3.255 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.36 1.18 0.65 1.5 ;
        RECT 0.36 2.17 0.65 2.49 ;
        RECT 0.375 0.955 0.585 1.035 ;
        RECT 0.375 1.035 0.635 1.18 ;
      LAYER Via1 ;
        RECT 0.41 1.245 0.6 1.435 ;
        RECT 0.41 2.235 0.6 2.425 ;
      LAYER Metal2 ;
        RECT 0.36 1.09 0.65 1.59 ;
        RECT 0.36 2.08 0.65 2.58 ;
        RECT 0.405 1.59 0.605 2.08 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.67 1.705 16.93 1.975 ;
        RECT 16.695 1.625 16.905 1.705 ;
        RECT 16.695 1.975 16.905 2.055 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.655 0.475 17.865 0.555 ;
        RECT 17.655 0.555 18.085 0.825 ;
        RECT 17.655 0.825 18.035 0.905 ;
        RECT 17.825 2.955 18.085 3.225 ;
        RECT 17.875 0.905 18.035 2.955 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.95 2.115 7.21 2.17 ;
        RECT 6.95 2.17 7.815 2.25 ;
        RECT 6.95 2.25 8.24 2.33 ;
        RECT 6.95 2.33 7.21 2.385 ;
        RECT 7.575 2.035 7.785 2.17 ;
        RECT 7.575 2.33 8.24 2.41 ;
        RECT 7.575 2.41 7.785 2.465 ;
        RECT 8.08 2.41 8.24 2.66 ;
        RECT 8.08 2.66 10.63 2.7 ;
        RECT 8.08 2.7 10.16 2.82 ;
        RECT 10 2.54 10.63 2.66 ;
        RECT 10.37 2.485 10.63 2.54 ;
        RECT 10.37 2.7 10.63 2.755 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.095 0.475 19.305 0.555 ;
        RECT 19.095 0.555 19.395 0.76 ;
        RECT 19.095 0.76 19.675 0.905 ;
        RECT 19.135 2.955 19.61 3.17 ;
        RECT 19.135 3.17 19.395 3.225 ;
        RECT 19.185 0.905 19.675 1 ;
        RECT 19.385 1 19.675 1.08 ;
        RECT 19.385 2.09 19.675 2.41 ;
        RECT 19.45 2.41 19.61 2.955 ;
      LAYER Via1 ;
        RECT 19.435 0.825 19.625 1.015 ;
        RECT 19.435 2.155 19.625 2.345 ;
      LAYER Metal2 ;
        RECT 19.385 0.67 19.675 1.17 ;
        RECT 19.385 2 19.675 2.5 ;
        RECT 19.43 1.17 19.63 2 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.03 1.705 20.29 1.975 ;
        RECT 20.055 1.625 20.265 1.705 ;
        RECT 20.055 1.975 20.265 2.055 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 2.315 4.45 2.585 ;
        RECT 4.215 2.235 4.425 2.315 ;
        RECT 4.215 2.585 4.425 2.665 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 21.12 4 ;
        RECT 1.08 3.02 1.24 3.56 ;
        RECT 2.535 3.02 2.695 3.56 ;
        RECT 4.5 2.96 4.66 3.56 ;
        RECT 6.6 2.96 6.76 3.56 ;
        RECT 10.815 3.02 10.975 3.56 ;
        RECT 13.065 2.96 13.225 3.56 ;
        RECT 16.42 3.02 16.58 3.56 ;
        RECT 19.985 2.96 20.145 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
        RECT 1.08 0.22 1.24 0.76 ;
        RECT 4.5 0.22 4.66 0.76 ;
        RECT 7.255 0.22 7.415 0.82 ;
        RECT 10.165 0.22 10.325 0.76 ;
        RECT 13.065 0.22 13.225 0.82 ;
        RECT 16.42 0.22 16.58 0.76 ;
        RECT 19.985 0.22 20.145 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.63 1.705 0.89 1.76 ;
      RECT 0.63 1.76 1.52 1.92 ;
      RECT 0.63 1.92 0.89 1.975 ;
      RECT 1.36 1.92 1.52 2.06 ;
      RECT 1.36 2.06 1.895 2.22 ;
      RECT 1.685 2.22 1.895 2.33 ;
      RECT 1.685 2.33 2.495 2.49 ;
      RECT 1.685 2.49 2 2.59 ;
      RECT 1.685 2.59 1.945 2.645 ;
      RECT 2.205 1.18 2.495 1.26 ;
      RECT 2.205 1.26 3.255 1.305 ;
      RECT 2.205 1.305 2.95 1.42 ;
      RECT 2.205 1.42 2.495 1.5 ;
      RECT 2.205 2.17 2.495 2.33 ;
      RECT 2.485 0.495 2.745 0.55 ;
      RECT 2.485 0.55 4.055 0.71 ;
      RECT 2.485 0.71 2.745 0.765 ;
      RECT 2.79 1.09 4.945 1.25 ;
      RECT 2.79 1.25 3.255 1.26 ;
      RECT 2.995 1.035 3.255 1.09 ;
      RECT 3.23 1.535 3.49 1.59 ;
      RECT 3.23 1.59 8.015 1.62 ;
      RECT 3.23 1.62 5.315 1.68 ;
      RECT 3.23 1.68 4.4 1.75 ;
      RECT 3.23 1.75 3.49 1.805 ;
      RECT 3.515 2.02 3.805 2.34 ;
      RECT 3.58 2.34 3.74 2.955 ;
      RECT 3.58 2.955 4.055 3.17 ;
      RECT 3.795 0.495 4.055 0.55 ;
      RECT 3.795 0.71 4.055 0.765 ;
      RECT 3.795 3.17 4.055 3.225 ;
      RECT 4.24 1.52 8.215 1.58 ;
      RECT 4.24 1.58 8.015 1.59 ;
      RECT 4.655 1.01 4.945 1.09 ;
      RECT 4.655 1.25 4.945 1.33 ;
      RECT 4.835 1.91 5.125 2.06 ;
      RECT 4.835 2.06 6.41 2.22 ;
      RECT 4.835 2.22 5.125 2.23 ;
      RECT 4.9 2.23 5.06 2.955 ;
      RECT 4.9 2.955 5.365 3.17 ;
      RECT 5.105 0.555 5.425 0.74 ;
      RECT 5.105 0.74 5.365 0.825 ;
      RECT 5.105 3.17 5.365 3.225 ;
      RECT 5.135 0.42 5.425 0.555 ;
      RECT 5.155 1.46 8.215 1.52 ;
      RECT 5.895 0.555 6.155 0.825 ;
      RECT 5.895 2.955 6.155 3.225 ;
      RECT 5.945 0.825 6.155 0.93 ;
      RECT 5.945 0.93 6.8 1 ;
      RECT 5.945 1 7.76 1.09 ;
      RECT 5.945 2.62 7.16 2.78 ;
      RECT 5.945 2.78 6.155 2.955 ;
      RECT 6.15 2.005 6.41 2.06 ;
      RECT 6.15 2.22 6.41 2.275 ;
      RECT 6.64 1.09 7.76 1.16 ;
      RECT 7 2.78 7.16 2.88 ;
      RECT 7 2.88 7.815 2.955 ;
      RECT 7 2.955 7.865 3.04 ;
      RECT 7.6 0.84 7.815 1 ;
      RECT 7.605 3.04 7.865 3.225 ;
      RECT 7.655 0.61 8.265 0.77 ;
      RECT 7.655 0.77 7.815 0.84 ;
      RECT 7.855 1.42 8.215 1.46 ;
      RECT 8.005 0.555 8.265 0.61 ;
      RECT 8.005 0.77 8.265 0.825 ;
      RECT 8.055 1.04 9.135 1.08 ;
      RECT 8.055 1.08 8.92 1.105 ;
      RECT 8.055 1.105 8.87 1.2 ;
      RECT 8.055 1.2 8.215 1.42 ;
      RECT 8.26 1.785 8.72 2 ;
      RECT 8.26 2 8.52 2.055 ;
      RECT 8.56 1.42 9.79 1.565 ;
      RECT 8.56 1.565 9.27 1.58 ;
      RECT 8.56 1.58 8.72 1.785 ;
      RECT 8.66 0.835 9.135 1.04 ;
      RECT 8.66 2.195 9.2 2.41 ;
      RECT 8.66 2.41 8.92 2.465 ;
      RECT 8.845 0.76 9.135 0.835 ;
      RECT 8.975 1.76 9.265 2.08 ;
      RECT 8.975 2.08 9.2 2.195 ;
      RECT 9.06 1.295 9.32 1.34 ;
      RECT 9.06 1.34 9.79 1.42 ;
      RECT 9.315 0.835 9.575 0.93 ;
      RECT 9.315 0.93 9.725 1 ;
      RECT 9.315 1 13.225 1.035 ;
      RECT 9.315 1.035 13.275 1.105 ;
      RECT 9.5 1.565 9.79 1.66 ;
      RECT 9.565 1.105 13.275 1.16 ;
      RECT 9.715 3.015 9.975 3.04 ;
      RECT 9.715 3.04 10.39 3.285 ;
      RECT 9.95 1.785 10.21 1.84 ;
      RECT 9.95 1.84 10.58 2 ;
      RECT 9.95 2 10.21 2.055 ;
      RECT 10.1 3.285 10.39 3.36 ;
      RECT 10.42 2 10.58 2.1 ;
      RECT 10.42 2.1 11.12 2.26 ;
      RECT 10.75 1.38 11.04 1.7 ;
      RECT 10.765 0.495 11.025 0.5 ;
      RECT 10.765 0.5 12.475 0.66 ;
      RECT 10.765 0.66 11.025 0.765 ;
      RECT 10.765 1.7 11.025 1.735 ;
      RECT 10.96 2.26 11.12 2.33 ;
      RECT 10.96 2.33 11.57 2.49 ;
      RECT 11.41 2.49 11.57 2.58 ;
      RECT 11.41 2.58 14.13 2.7 ;
      RECT 11.41 2.7 13.48 2.74 ;
      RECT 11.44 0.93 11.82 1 ;
      RECT 11.56 0.875 11.82 0.93 ;
      RECT 11.92 0.66 12.475 0.71 ;
      RECT 12.215 0.495 12.475 0.5 ;
      RECT 12.215 0.71 12.475 0.765 ;
      RECT 12.215 2.955 12.755 3.225 ;
      RECT 12.465 2.93 12.755 2.955 ;
      RECT 12.465 3.225 12.755 3.25 ;
      RECT 12.735 1.16 13.275 1.305 ;
      RECT 12.735 1.305 13.025 1.33 ;
      RECT 12.75 1.705 14.545 1.76 ;
      RECT 12.75 1.76 14.48 1.85 ;
      RECT 12.75 1.85 13.04 1.92 ;
      RECT 12.75 1.92 13.01 1.975 ;
      RECT 12.88 1.69 14.545 1.705 ;
      RECT 13.32 2.54 14.13 2.58 ;
      RECT 13.555 0.42 13.845 0.5 ;
      RECT 13.555 0.5 14 0.74 ;
      RECT 13.775 2.29 14.065 2.37 ;
      RECT 13.775 2.37 14.08 2.485 ;
      RECT 13.775 2.485 14.13 2.54 ;
      RECT 13.84 0.74 14 0.93 ;
      RECT 13.84 0.93 14.08 1.035 ;
      RECT 13.84 1.035 14.13 1.09 ;
      RECT 13.87 1.09 14.88 1.18 ;
      RECT 13.87 1.18 14.96 1.25 ;
      RECT 13.87 1.25 14.13 1.305 ;
      RECT 13.87 2.7 14.13 2.755 ;
      RECT 14.255 0.53 14.545 0.85 ;
      RECT 14.255 1.44 14.545 1.69 ;
      RECT 14.27 2.955 14.53 3.225 ;
      RECT 14.32 1.85 14.48 2.955 ;
      RECT 14.67 2.485 14.96 2.7 ;
      RECT 14.67 2.7 14.93 2.755 ;
      RECT 14.72 1.25 14.96 1.34 ;
      RECT 14.8 1.34 14.96 1.35 ;
      RECT 14.8 1.35 17.36 1.42 ;
      RECT 14.8 1.42 16.38 1.51 ;
      RECT 14.8 1.51 14.96 2.485 ;
      RECT 14.925 0.555 15.185 0.74 ;
      RECT 14.925 0.74 15.4 0.825 ;
      RECT 14.925 2.955 15.4 3.01 ;
      RECT 14.925 3.01 15.99 3.17 ;
      RECT 14.925 3.17 15.185 3.225 ;
      RECT 14.975 0.825 15.4 0.85 ;
      RECT 14.975 0.85 15.465 0.9 ;
      RECT 15.175 0.9 15.465 1.17 ;
      RECT 15.175 1.72 15.465 2.04 ;
      RECT 15.24 2.04 15.4 2.955 ;
      RECT 15.7 0.76 15.99 1.08 ;
      RECT 15.7 1.76 15.99 2.08 ;
      RECT 15.7 2.93 15.99 3.01 ;
      RECT 15.7 3.17 15.99 3.25 ;
      RECT 15.715 2.375 15.975 2.645 ;
      RECT 15.765 2.08 15.925 2.375 ;
      RECT 15.97 1.295 17.235 1.35 ;
      RECT 15.97 1.51 16.23 1.565 ;
      RECT 16.22 1.26 17.235 1.295 ;
      RECT 17.025 0.835 17.285 1.105 ;
      RECT 17.025 1.105 17.235 1.26 ;
      RECT 17.025 2.375 17.36 2.59 ;
      RECT 17.025 2.59 17.285 2.645 ;
      RECT 17.075 1.42 17.36 1.51 ;
      RECT 17.2 1.51 17.36 2.375 ;
      RECT 18.265 0.53 18.555 0.555 ;
      RECT 18.265 0.555 18.74 0.825 ;
      RECT 18.265 0.825 18.555 0.85 ;
      RECT 18.265 2.93 18.555 2.955 ;
      RECT 18.265 2.955 18.74 3.225 ;
      RECT 18.265 3.225 18.555 3.25 ;
      RECT 18.28 1.035 18.54 1.09 ;
      RECT 18.28 1.09 18.8 1.18 ;
      RECT 18.28 1.18 19.09 1.305 ;
      RECT 18.64 1.305 19.09 1.34 ;
      RECT 18.88 2.485 19.14 2.755 ;
      RECT 18.93 1.34 19.09 1.69 ;
      RECT 18.93 1.69 19.76 1.85 ;
      RECT 18.93 1.85 19.28 1.92 ;
      RECT 18.93 1.92 19.09 2.485 ;
      RECT 19.6 1.42 19.88 1.58 ;
      RECT 19.6 1.58 19.76 1.69 ;
      RECT 19.72 1.26 20.655 1.42 ;
      RECT 20.445 0.555 20.705 0.825 ;
      RECT 20.445 2.955 20.705 3.225 ;
      RECT 20.495 0.825 20.655 1.26 ;
      RECT 20.495 1.42 20.655 2.955 ;
    LAYER Via1 ;
      RECT 2.255 1.245 2.445 1.435 ;
      RECT 2.255 2.235 2.445 2.425 ;
      RECT 3.565 2.085 3.755 2.275 ;
      RECT 4.705 1.075 4.895 1.265 ;
      RECT 4.885 1.975 5.075 2.165 ;
      RECT 5.185 0.485 5.375 0.675 ;
      RECT 8.895 0.825 9.085 1.015 ;
      RECT 9.025 1.825 9.215 2.015 ;
      RECT 9.55 1.405 9.74 1.595 ;
      RECT 10.15 3.105 10.34 3.295 ;
      RECT 10.8 1.445 10.99 1.635 ;
      RECT 12.515 2.995 12.705 3.185 ;
      RECT 12.785 1.075 12.975 1.265 ;
      RECT 13.605 0.485 13.795 0.675 ;
      RECT 13.825 2.355 14.015 2.545 ;
      RECT 14.305 0.595 14.495 0.785 ;
      RECT 14.305 1.505 14.495 1.695 ;
      RECT 15.225 0.915 15.415 1.105 ;
      RECT 15.225 1.785 15.415 1.975 ;
      RECT 15.75 0.825 15.94 1.015 ;
      RECT 15.75 1.825 15.94 2.015 ;
      RECT 15.75 2.995 15.94 3.185 ;
      RECT 18.315 0.595 18.505 0.785 ;
      RECT 18.315 2.995 18.505 3.185 ;
    LAYER Metal2 ;
      RECT 2.205 1.09 2.495 1.59 ;
      RECT 2.205 2.08 2.495 2.58 ;
      RECT 2.25 1.59 2.45 2.08 ;
      RECT 3.515 1.93 4.42 1.98 ;
      RECT 3.515 1.98 4.025 2.02 ;
      RECT 3.515 2.02 3.94 2.28 ;
      RECT 3.515 2.28 3.805 2.43 ;
      RECT 3.74 1.82 4.42 1.93 ;
      RECT 3.825 1.78 4.42 1.82 ;
      RECT 4.22 0.53 6.38 0.68 ;
      RECT 4.22 0.68 4.48 0.73 ;
      RECT 4.22 0.73 4.42 1.78 ;
      RECT 4.28 0.48 6.38 0.53 ;
      RECT 4.655 0.92 4.945 1.42 ;
      RECT 4.7 1.42 4.9 1.82 ;
      RECT 4.7 1.82 5.125 2.17 ;
      RECT 4.835 2.17 5.125 2.32 ;
      RECT 5.135 0.33 5.425 0.48 ;
      RECT 5.135 0.68 5.425 0.83 ;
      RECT 6.18 0.68 6.38 1.5 ;
      RECT 6.18 1.5 8.26 1.7 ;
      RECT 8.06 1.7 8.26 2.35 ;
      RECT 8.06 2.35 8.74 2.41 ;
      RECT 8.06 2.41 10.18 2.55 ;
      RECT 8.54 2.55 10.18 2.61 ;
      RECT 8.845 0.67 9.135 1.17 ;
      RECT 8.89 1.17 9.09 1.67 ;
      RECT 8.89 1.67 9.265 2.02 ;
      RECT 8.975 2.02 9.265 2.17 ;
      RECT 9.5 1.25 10.145 1.44 ;
      RECT 9.5 1.44 9.79 1.75 ;
      RECT 9.545 1.24 10.145 1.25 ;
      RECT 9.945 0.48 13.845 0.68 ;
      RECT 9.945 0.68 10.145 1.24 ;
      RECT 9.98 1.86 10.995 1.98 ;
      RECT 9.98 1.98 10.345 2.06 ;
      RECT 9.98 2.06 10.18 2.41 ;
      RECT 10.1 2.95 10.39 3.1 ;
      RECT 10.1 3.1 12.98 3.19 ;
      RECT 10.1 3.19 11.59 3.3 ;
      RECT 10.1 3.3 10.39 3.45 ;
      RECT 10.145 1.78 11.04 1.79 ;
      RECT 10.145 1.79 10.995 1.86 ;
      RECT 10.75 1.29 11.04 1.78 ;
      RECT 11.39 2.99 12.98 3.1 ;
      RECT 12.465 2.84 12.98 2.99 ;
      RECT 12.465 3.19 12.755 3.34 ;
      RECT 12.735 0.92 13.025 1.42 ;
      RECT 12.78 1.42 12.98 2.84 ;
      RECT 13.555 0.33 13.845 0.48 ;
      RECT 13.555 0.68 13.845 0.83 ;
      RECT 13.775 2.2 14.065 2.35 ;
      RECT 13.775 2.35 15.94 2.55 ;
      RECT 13.775 2.55 14.065 2.7 ;
      RECT 14.255 0.44 14.545 0.94 ;
      RECT 14.255 1.35 14.545 1.85 ;
      RECT 14.3 0.94 14.5 1.35 ;
      RECT 15.175 0.76 15.465 1.26 ;
      RECT 15.175 1.63 15.465 2.13 ;
      RECT 15.22 1.26 15.42 1.63 ;
      RECT 15.7 0.67 15.99 1.17 ;
      RECT 15.7 1.67 15.99 2.17 ;
      RECT 15.7 2.17 15.94 2.35 ;
      RECT 15.7 2.84 15.99 2.99 ;
      RECT 15.7 2.99 18.555 3.19 ;
      RECT 15.7 3.19 15.99 3.34 ;
      RECT 15.745 1.17 15.945 1.67 ;
      RECT 18.265 0.44 18.555 0.94 ;
      RECT 18.265 2.84 18.555 2.99 ;
      RECT 18.265 3.19 18.555 3.34 ;
      RECT 18.31 0.94 18.51 2.84 ;
  END
END budl_sdfbbn_1

END LIBRARY
