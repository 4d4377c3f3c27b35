VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfbbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfbbn_1 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.365 1.035 1.625 1.305 ;
        RECT 1.415 1.305 1.575 1.76 ;
        RECT 1.415 1.76 2.01 1.92 ;
        RECT 1.85 1.92 2.01 2.25 ;
        RECT 1.85 2.25 2.785 2.41 ;
        RECT 2.295 2.115 2.505 2.195 ;
        RECT 2.295 2.195 2.785 2.25 ;
        RECT 2.295 2.41 2.785 2.465 ;
        RECT 2.295 2.465 2.505 2.545 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.18 0.585 1.385 ;
        RECT 0.18 1.385 0.47 1.5 ;
        RECT 0.18 2.17 0.47 2.49 ;
        RECT 0.195 1.035 0.585 1.18 ;
        RECT 0.375 0.955 0.585 1.035 ;
      LAYER Via1 ;
        RECT 0.23 1.245 0.42 1.435 ;
        RECT 0.23 2.235 0.42 2.425 ;
      LAYER Metal2 ;
        RECT 0.18 1.09 0.47 1.59 ;
        RECT 0.18 2.08 0.47 2.58 ;
        RECT 0.225 1.59 0.425 2.08 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.27 1.865 14.53 2.135 ;
        RECT 14.295 1.785 14.505 1.865 ;
        RECT 14.295 2.135 14.505 2.215 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.965 1.27 15.255 1.285 ;
        RECT 14.965 1.285 15.465 1.59 ;
        RECT 14.98 1.59 15.465 1.715 ;
        RECT 14.98 1.715 15.24 1.735 ;
        RECT 15.18 0.53 15.47 0.85 ;
      LAYER Via1 ;
        RECT 15.015 1.335 15.205 1.525 ;
        RECT 15.23 0.595 15.42 0.785 ;
      LAYER Metal2 ;
        RECT 14.79 0.59 15.47 0.94 ;
        RECT 14.79 0.94 14.99 1.18 ;
        RECT 14.79 1.18 15.255 1.53 ;
        RECT 14.965 1.53 15.255 1.68 ;
        RECT 15.18 0.44 15.47 0.59 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.11 2.045 6.37 2.315 ;
        RECT 6.135 1.965 6.345 2.045 ;
        RECT 6.135 2.315 6.345 2.395 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.215 0.475 16.425 0.555 ;
        RECT 16.215 0.555 16.615 0.59 ;
        RECT 16.215 0.59 16.85 0.905 ;
        RECT 16.355 2.955 16.85 3.225 ;
        RECT 16.56 0.905 16.85 0.91 ;
        RECT 16.56 2.93 16.85 2.955 ;
        RECT 16.56 3.225 16.85 3.25 ;
      LAYER Via1 ;
        RECT 16.61 0.655 16.8 0.845 ;
        RECT 16.61 2.995 16.8 3.185 ;
      LAYER Metal2 ;
        RECT 16.56 0.5 16.85 0.65 ;
        RECT 16.56 0.65 16.9 1 ;
        RECT 16.56 2.84 16.9 3.19 ;
        RECT 16.56 3.19 16.85 3.34 ;
        RECT 16.7 1 16.9 2.84 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.61 2.485 15.92 2.7 ;
        RECT 15.61 2.7 15.87 2.755 ;
        RECT 15.76 2.1 17.385 2.26 ;
        RECT 15.76 2.26 15.92 2.485 ;
        RECT 17.015 2.045 17.385 2.1 ;
        RECT 17.015 2.26 17.385 2.315 ;
        RECT 17.175 1.925 17.385 2.045 ;
        RECT 17.175 2.315 17.385 2.355 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.965 3.465 2.045 ;
        RECT 3.255 2.045 3.69 2.315 ;
        RECT 3.255 2.315 3.465 2.395 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 0.83 3.02 0.99 3.56 ;
        RECT 2.065 3.02 2.225 3.56 ;
        RECT 3.81 2.96 3.97 3.56 ;
        RECT 5.63 2.96 5.79 3.56 ;
        RECT 9.265 3.02 9.425 3.56 ;
        RECT 11.155 2.96 11.315 3.56 ;
        RECT 14.01 3.02 14.17 3.56 ;
        RECT 17.065 2.96 17.225 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 0.83 0.22 0.99 0.76 ;
        RECT 3.81 0.22 3.97 0.76 ;
        RECT 6.215 0.22 6.375 0.82 ;
        RECT 8.685 0.22 8.845 0.76 ;
        RECT 11.155 0.22 11.315 0.82 ;
        RECT 14.01 0.22 14.17 0.76 ;
        RECT 17.065 0.22 17.225 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.45 1.705 1.22 1.76 ;
      RECT 0.45 1.76 1.155 1.92 ;
      RECT 0.45 1.92 0.71 1.975 ;
      RECT 0.83 1.69 1.22 1.705 ;
      RECT 0.93 1.44 1.22 1.69 ;
      RECT 0.995 1.92 1.155 2.37 ;
      RECT 0.995 2.37 1.575 2.375 ;
      RECT 0.995 2.375 1.625 2.53 ;
      RECT 1.365 2.53 1.625 2.645 ;
      RECT 2 1.01 2.29 1.09 ;
      RECT 2 1.09 5.51 1.25 ;
      RECT 2 1.25 2.29 1.33 ;
      RECT 2.015 0.555 2.275 0.61 ;
      RECT 2.015 0.61 3.435 0.77 ;
      RECT 2.015 0.77 2.275 0.825 ;
      RECT 2.27 1.535 2.53 1.59 ;
      RECT 2.27 1.59 7.44 1.68 ;
      RECT 2.27 1.68 5.79 1.75 ;
      RECT 2.27 1.75 2.53 1.805 ;
      RECT 2.525 1.035 2.785 1.09 ;
      RECT 2.525 1.25 2.785 1.305 ;
      RECT 3.175 0.555 3.435 0.61 ;
      RECT 3.175 0.77 3.435 0.825 ;
      RECT 3.175 2.955 3.44 3.04 ;
      RECT 3.175 3.04 3.435 3.225 ;
      RECT 3.225 2.88 3.44 2.955 ;
      RECT 3.28 2.71 4.135 2.78 ;
      RECT 3.28 2.78 3.64 2.87 ;
      RECT 3.28 2.87 3.44 2.88 ;
      RECT 3.48 2.62 4.135 2.71 ;
      RECT 3.91 1.98 4.2 2.3 ;
      RECT 3.975 2.3 4.135 2.62 ;
      RECT 4.175 0.42 4.465 0.5 ;
      RECT 4.175 0.5 4.555 0.555 ;
      RECT 4.175 0.555 4.605 0.74 ;
      RECT 4.345 0.74 4.605 0.825 ;
      RECT 4.345 2.955 4.77 3.17 ;
      RECT 4.345 3.17 4.605 3.225 ;
      RECT 4.61 2.37 5.51 2.385 ;
      RECT 4.61 2.385 5.46 2.41 ;
      RECT 4.61 2.41 4.88 2.53 ;
      RECT 4.61 2.53 4.77 2.955 ;
      RECT 4.72 2.25 5.51 2.37 ;
      RECT 4.995 0.555 5.255 0.61 ;
      RECT 4.995 0.61 6.02 0.74 ;
      RECT 4.995 0.74 5.84 0.77 ;
      RECT 4.995 0.77 5.255 0.825 ;
      RECT 4.995 2.955 5.255 3.225 ;
      RECT 5.045 2.62 6.12 2.71 ;
      RECT 5.045 2.71 6.32 2.78 ;
      RECT 5.045 2.78 5.255 2.955 ;
      RECT 5.25 1.035 5.51 1.09 ;
      RECT 5.25 1.25 5.51 1.305 ;
      RECT 5.25 2.115 5.51 2.25 ;
      RECT 5.63 1.52 7.28 1.59 ;
      RECT 5.68 0.5 6.02 0.61 ;
      RECT 5.73 0.42 6.02 0.5 ;
      RECT 5.96 2.78 6.32 2.87 ;
      RECT 6.16 2.87 6.32 2.88 ;
      RECT 6.16 2.88 6.375 2.955 ;
      RECT 6.16 2.955 6.75 3.04 ;
      RECT 6.215 3.04 6.75 3.17 ;
      RECT 6.315 1.01 6.605 1.33 ;
      RECT 6.49 3.17 6.75 3.225 ;
      RECT 6.65 1.935 6.91 1.98 ;
      RECT 6.65 1.98 7.09 2.205 ;
      RECT 6.8 0.42 7.09 0.74 ;
      RECT 6.8 2.205 7.09 2.3 ;
      RECT 6.815 0.74 7.075 0.825 ;
      RECT 6.815 2.485 7.075 2.62 ;
      RECT 6.815 2.62 7.28 2.66 ;
      RECT 6.815 2.66 10.245 2.755 ;
      RECT 6.865 2.755 10.245 2.78 ;
      RECT 7.12 1 7.655 1.055 ;
      RECT 7.12 1.055 7.605 1.09 ;
      RECT 7.12 1.09 7.44 1.16 ;
      RECT 7.12 1.16 7.28 1.52 ;
      RECT 7.12 1.68 7.44 1.75 ;
      RECT 7.12 2.78 8.35 2.82 ;
      RECT 7.28 0.93 7.655 1 ;
      RECT 7.28 1.75 7.44 2.195 ;
      RECT 7.28 2.195 7.655 2.41 ;
      RECT 7.395 0.785 7.655 0.93 ;
      RECT 7.395 2.41 7.655 2.465 ;
      RECT 7.975 0.835 8.235 0.93 ;
      RECT 7.975 0.93 8.24 1 ;
      RECT 7.975 1 10.88 1.035 ;
      RECT 7.975 1.035 11.15 1.105 ;
      RECT 8.08 1.105 11.15 1.16 ;
      RECT 8.19 2.62 10.245 2.66 ;
      RECT 8.305 1.785 8.565 1.84 ;
      RECT 8.305 1.84 8.68 2.055 ;
      RECT 8.305 3.015 8.91 3.285 ;
      RECT 8.52 2.055 8.68 2.62 ;
      RECT 8.62 2.99 8.91 3.015 ;
      RECT 8.62 3.285 8.91 3.31 ;
      RECT 8.875 1.68 9.165 2 ;
      RECT 9.215 0.495 9.475 0.55 ;
      RECT 9.215 0.55 10.715 0.71 ;
      RECT 9.215 0.71 9.475 0.765 ;
      RECT 9.455 1.57 9.745 1.89 ;
      RECT 9.69 2.99 9.98 3.07 ;
      RECT 9.69 3.07 10.715 3.23 ;
      RECT 9.69 3.23 9.98 3.31 ;
      RECT 9.87 0.945 10.13 1 ;
      RECT 9.87 1.16 10.13 1.215 ;
      RECT 10.085 2.17 10.64 2.33 ;
      RECT 10.085 2.33 10.245 2.62 ;
      RECT 10.455 0.495 10.715 0.55 ;
      RECT 10.455 0.71 10.715 0.765 ;
      RECT 10.455 2.525 11.15 2.755 ;
      RECT 10.455 2.755 10.715 2.795 ;
      RECT 10.455 3.015 10.715 3.07 ;
      RECT 10.455 3.23 10.715 3.285 ;
      RECT 10.48 1.8 10.665 1.96 ;
      RECT 10.48 1.96 10.64 2.17 ;
      RECT 10.505 1.59 12.07 1.75 ;
      RECT 10.505 1.75 10.665 1.8 ;
      RECT 10.72 1.16 11.15 1.25 ;
      RECT 10.89 1.25 11.15 1.305 ;
      RECT 10.89 2.485 11.15 2.525 ;
      RECT 10.91 1.935 11.17 1.98 ;
      RECT 10.91 1.98 11.38 2.06 ;
      RECT 10.91 2.06 12.515 2.205 ;
      RECT 11.09 2.205 12.515 2.22 ;
      RECT 11.09 2.22 11.38 2.3 ;
      RECT 11.57 0.92 11.86 1.24 ;
      RECT 11.635 0.67 12.4 0.825 ;
      RECT 11.635 0.825 12.08 0.83 ;
      RECT 11.635 0.83 11.86 0.92 ;
      RECT 11.795 2.46 12.085 2.78 ;
      RECT 11.81 1.535 12.07 1.59 ;
      RECT 11.81 1.75 12.07 1.805 ;
      RECT 11.92 0.61 12.4 0.67 ;
      RECT 12.14 0.555 12.4 0.61 ;
      RECT 12.14 2.955 12.515 3.17 ;
      RECT 12.14 3.17 12.4 3.225 ;
      RECT 12.29 1.01 12.58 1.33 ;
      RECT 12.355 2.22 12.515 2.955 ;
      RECT 12.725 0.555 12.985 0.67 ;
      RECT 12.725 0.67 13.15 0.825 ;
      RECT 12.725 2.955 13.105 3.225 ;
      RECT 12.775 0.825 13.15 0.83 ;
      RECT 12.815 2.93 13.105 2.955 ;
      RECT 12.815 3.225 13.105 3.25 ;
      RECT 12.925 1.1 13.215 1.42 ;
      RECT 12.99 0.83 13.15 1.1 ;
      RECT 13.36 0.42 13.65 0.74 ;
      RECT 13.36 2.42 13.65 2.74 ;
      RECT 13.375 0.74 13.635 0.765 ;
      RECT 13.79 1.935 14.05 2.205 ;
      RECT 13.795 1.295 14.335 1.38 ;
      RECT 13.795 1.38 14.055 1.565 ;
      RECT 13.84 2.205 14 2.5 ;
      RECT 13.84 2.5 14.5 2.66 ;
      RECT 13.845 1.22 14.335 1.295 ;
      RECT 14.175 1 14.805 1.105 ;
      RECT 14.175 1.105 14.48 1.16 ;
      RECT 14.175 1.16 14.335 1.22 ;
      RECT 14.32 0.89 14.805 1 ;
      RECT 14.34 2.66 14.5 2.78 ;
      RECT 14.34 2.78 14.755 2.825 ;
      RECT 14.34 2.825 14.805 2.94 ;
      RECT 14.545 0.835 14.805 0.89 ;
      RECT 14.545 2.94 14.805 3.095 ;
      RECT 14.98 2.485 15.24 2.58 ;
      RECT 14.98 2.58 15.405 2.755 ;
      RECT 15.195 2.955 15.455 3.225 ;
      RECT 15.245 2.755 15.405 2.955 ;
      RECT 15.76 3.04 16.05 3.36 ;
      RECT 15.775 0.555 16.035 0.825 ;
      RECT 15.775 2.955 16.035 3.04 ;
      RECT 15.825 0.825 15.985 1.09 ;
      RECT 15.825 1.09 16.785 1.25 ;
      RECT 16.1 2.485 16.36 2.54 ;
      RECT 16.1 2.54 17.735 2.7 ;
      RECT 16.1 2.7 16.36 2.755 ;
      RECT 16.175 1.57 16.785 1.81 ;
      RECT 16.175 1.81 16.465 1.89 ;
      RECT 16.625 1.25 16.785 1.57 ;
      RECT 17.525 0.555 17.785 0.825 ;
      RECT 17.525 2.955 17.785 3.225 ;
      RECT 17.575 0.825 17.735 2.54 ;
      RECT 17.575 2.7 17.735 2.955 ;
    LAYER Via1 ;
      RECT 0.98 1.505 1.17 1.695 ;
      RECT 2.05 1.075 2.24 1.265 ;
      RECT 3.96 2.045 4.15 2.235 ;
      RECT 4.225 0.485 4.415 0.675 ;
      RECT 5.78 0.485 5.97 0.675 ;
      RECT 6.365 1.075 6.555 1.265 ;
      RECT 6.85 0.485 7.04 0.675 ;
      RECT 6.85 2.045 7.04 2.235 ;
      RECT 8.67 3.055 8.86 3.245 ;
      RECT 8.925 1.745 9.115 1.935 ;
      RECT 9.505 1.635 9.695 1.825 ;
      RECT 9.74 3.055 9.93 3.245 ;
      RECT 11.14 2.045 11.33 2.235 ;
      RECT 11.62 0.985 11.81 1.175 ;
      RECT 11.845 2.525 12.035 2.715 ;
      RECT 12.34 1.075 12.53 1.265 ;
      RECT 12.865 2.995 13.055 3.185 ;
      RECT 12.975 1.165 13.165 1.355 ;
      RECT 13.41 0.485 13.6 0.675 ;
      RECT 13.41 2.485 13.6 2.675 ;
      RECT 15.81 3.105 16 3.295 ;
      RECT 16.225 1.635 16.415 1.825 ;
    LAYER Metal2 ;
      RECT 0.93 1.35 2.29 1.42 ;
      RECT 0.93 1.42 2.02 1.44 ;
      RECT 0.93 1.44 1.54 1.7 ;
      RECT 0.93 1.7 1.22 1.85 ;
      RECT 1.34 1.24 2.29 1.35 ;
      RECT 1.82 1.07 2.29 1.24 ;
      RECT 2 0.92 2.29 1.07 ;
      RECT 3.74 0.48 4.465 0.68 ;
      RECT 3.74 0.68 3.94 1.74 ;
      RECT 3.74 1.74 3.99 1.89 ;
      RECT 3.74 1.89 4.2 1.94 ;
      RECT 3.79 1.94 4.2 2.24 ;
      RECT 3.91 2.24 4.2 2.39 ;
      RECT 3.955 2.39 4.155 2.64 ;
      RECT 3.955 2.64 9.935 2.68 ;
      RECT 3.955 2.68 7.625 2.72 ;
      RECT 3.955 2.72 7.46 2.8 ;
      RECT 3.955 2.8 6.72 2.84 ;
      RECT 4.175 0.33 4.465 0.48 ;
      RECT 4.175 0.68 4.465 0.83 ;
      RECT 5.73 0.33 6.02 0.48 ;
      RECT 5.73 0.48 7.09 0.68 ;
      RECT 5.73 0.68 6.02 0.83 ;
      RECT 6.315 0.92 6.605 1.07 ;
      RECT 6.315 1.07 7.625 1.18 ;
      RECT 6.315 1.18 7.46 1.27 ;
      RECT 6.315 1.27 6.605 1.42 ;
      RECT 6.52 2.6 9.935 2.64 ;
      RECT 6.8 0.33 7.09 0.48 ;
      RECT 6.8 0.68 7.09 0.83 ;
      RECT 6.8 1.89 7.09 2.04 ;
      RECT 6.8 2.04 9.165 2.09 ;
      RECT 6.8 2.09 9.12 2.24 ;
      RECT 6.8 2.24 7.09 2.39 ;
      RECT 7.26 0.98 7.625 1.07 ;
      RECT 7.26 2.52 9.935 2.6 ;
      RECT 7.425 0.48 14.19 0.58 ;
      RECT 7.425 0.58 7.78 0.68 ;
      RECT 7.425 0.68 7.625 0.98 ;
      RECT 7.425 2.48 9.935 2.52 ;
      RECT 7.58 0.38 12.7 0.48 ;
      RECT 8.62 2.9 8.91 3.05 ;
      RECT 8.62 3.05 9.98 3.25 ;
      RECT 8.62 3.25 8.91 3.4 ;
      RECT 8.875 1.59 9.165 2.04 ;
      RECT 9.455 1.48 9.745 1.63 ;
      RECT 9.455 1.63 9.935 1.98 ;
      RECT 9.69 2.9 9.98 3.05 ;
      RECT 9.69 3.25 9.98 3.4 ;
      RECT 9.735 1.98 9.935 2.48 ;
      RECT 11.09 1.89 11.38 1.9 ;
      RECT 11.09 1.9 11.815 2.1 ;
      RECT 11.09 2.1 11.62 2.24 ;
      RECT 11.09 2.24 11.38 2.39 ;
      RECT 11.57 0.83 11.86 1.33 ;
      RECT 11.615 1.33 11.815 1.9 ;
      RECT 11.795 2.37 12.085 2.52 ;
      RECT 11.795 2.52 12.58 2.55 ;
      RECT 11.795 2.55 12.535 2.72 ;
      RECT 11.795 2.72 12.085 2.87 ;
      RECT 12.29 0.92 12.7 1.11 ;
      RECT 12.29 1.11 12.58 1.42 ;
      RECT 12.335 2.35 12.58 2.52 ;
      RECT 12.38 0.91 12.7 0.92 ;
      RECT 12.38 1.42 12.58 2.35 ;
      RECT 12.5 0.58 13.65 0.68 ;
      RECT 12.5 0.68 12.7 0.91 ;
      RECT 12.815 2.84 13.105 3.2 ;
      RECT 12.815 3.2 16.05 3.34 ;
      RECT 12.86 1.33 13.215 1.51 ;
      RECT 12.86 1.51 13.17 1.53 ;
      RECT 12.86 1.53 13.06 2.84 ;
      RECT 12.86 3.34 16.05 3.4 ;
      RECT 12.925 1.01 13.215 1.33 ;
      RECT 13.36 0.33 13.65 0.38 ;
      RECT 13.36 0.38 14.19 0.48 ;
      RECT 13.36 0.68 13.65 0.83 ;
      RECT 13.36 2.33 14.02 2.68 ;
      RECT 13.36 2.68 13.65 2.83 ;
      RECT 13.82 1.4 14.19 1.53 ;
      RECT 13.82 1.53 14.025 1.6 ;
      RECT 13.82 1.6 14.02 2.33 ;
      RECT 13.825 1.33 14.19 1.4 ;
      RECT 13.99 0.58 14.19 1.33 ;
      RECT 15.76 2.95 16.05 3.2 ;
      RECT 15.76 3.4 16.05 3.45 ;
      RECT 15.805 2.15 16.42 2.28 ;
      RECT 15.805 2.28 16.33 2.35 ;
      RECT 15.805 2.35 16.005 2.95 ;
      RECT 16.13 2.08 16.42 2.15 ;
      RECT 16.175 1.48 16.465 1.98 ;
      RECT 16.175 1.98 16.42 2.08 ;
  END
END budl_sdfbbn_1

END LIBRARY
