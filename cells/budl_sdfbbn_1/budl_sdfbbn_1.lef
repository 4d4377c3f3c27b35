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
    PORT
      LAYER Metal1 ;
        RECT 1.365 1.035 1.625 1.305 ;
        RECT 1.415 1.305 1.575 2.17 ;
        RECT 1.415 2.17 2.01 2.25 ;
        RECT 1.415 2.25 2.785 2.33 ;
        RECT 1.85 2.33 2.785 2.41 ;
        RECT 2.525 2.155 2.785 2.25 ;
        RECT 2.525 2.41 2.785 2.505 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 1.18 0.47 1.5 ;
        RECT 0.18 2.17 0.47 2.49 ;
        RECT 0.195 0.995 0.455 1.18 ;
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
        RECT 14.125 1.825 14.385 2.175 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.965 1.27 15.255 1.59 ;
        RECT 14.98 1.59 15.24 1.905 ;
        RECT 15.03 1.905 15.19 2.955 ;
        RECT 15.03 2.955 15.455 3.17 ;
        RECT 15.18 0.53 15.47 0.85 ;
        RECT 15.195 3.17 15.455 3.225 ;
      LAYER Via1 ;
        RECT 15.015 1.335 15.205 1.525 ;
        RECT 15.23 0.595 15.42 0.785 ;
      LAYER Metal2 ;
        RECT 14.965 1.18 15.425 1.53 ;
        RECT 14.965 1.53 15.255 1.68 ;
        RECT 15.18 0.44 15.47 0.94 ;
        RECT 15.225 0.94 15.425 1.18 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.165 1.965 6.425 1.98 ;
        RECT 6.165 1.98 6.605 2.3 ;
        RECT 6.165 2.3 6.425 2.315 ;
        RECT 8.62 1.8 8.91 2.12 ;
      LAYER Via1 ;
        RECT 6.365 2.045 6.555 2.235 ;
        RECT 8.67 1.865 8.86 2.055 ;
      LAYER Metal2 ;
        RECT 6.315 1.89 6.605 2.04 ;
        RECT 6.315 2.04 8.91 2.06 ;
        RECT 6.315 2.06 8.37 2.1 ;
        RECT 6.315 2.1 7.045 2.24 ;
        RECT 6.315 2.24 6.605 2.39 ;
        RECT 6.845 1.9 8.91 2.04 ;
        RECT 8.17 1.86 8.91 1.9 ;
        RECT 8.62 1.71 8.91 1.86 ;
        RECT 8.62 2.06 8.91 2.21 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.355 0.555 16.615 0.66 ;
        RECT 16.355 0.66 16.85 0.825 ;
        RECT 16.355 2.955 16.85 3.225 ;
        RECT 16.405 0.825 16.85 0.9 ;
        RECT 16.56 0.9 16.85 0.98 ;
        RECT 16.56 2.93 16.85 2.955 ;
        RECT 16.56 3.225 16.85 3.25 ;
        RECT 16.575 2.915 16.835 2.93 ;
        RECT 16.575 3.25 16.835 3.265 ;
      LAYER Via1 ;
        RECT 16.61 0.725 16.8 0.915 ;
        RECT 16.61 2.995 16.8 3.185 ;
      LAYER Metal2 ;
        RECT 16.56 0.57 16.85 1.07 ;
        RECT 16.56 2.84 16.85 3.34 ;
        RECT 16.605 1.07 16.805 2.84 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.45 2.485 15.82 2.53 ;
        RECT 15.45 2.53 15.71 2.755 ;
        RECT 15.5 2.37 15.87 2.425 ;
        RECT 15.5 2.425 15.82 2.485 ;
        RECT 15.61 2.075 15.87 2.1 ;
        RECT 15.61 2.1 17.275 2.26 ;
        RECT 15.61 2.26 15.985 2.33 ;
        RECT 15.61 2.33 15.87 2.37 ;
        RECT 17.015 2.045 17.275 2.1 ;
        RECT 17.015 2.26 17.275 2.315 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.43 2.005 3.69 2.355 ;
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
      RECT 0.45 1.705 0.71 1.76 ;
      RECT 0.45 1.76 1.22 1.92 ;
      RECT 0.45 1.92 0.71 1.975 ;
      RECT 0.93 1.61 1.22 1.76 ;
      RECT 0.93 1.92 1.22 1.93 ;
      RECT 0.995 1.93 1.155 2.58 ;
      RECT 0.995 2.58 1.625 2.74 ;
      RECT 1.365 2.525 1.625 2.58 ;
      RECT 1.365 2.74 1.625 2.795 ;
      RECT 1.785 1.61 2.075 1.93 ;
      RECT 1.85 1.18 4.2 1.25 ;
      RECT 1.85 1.25 2.785 1.305 ;
      RECT 1.85 1.305 2.735 1.34 ;
      RECT 1.85 1.34 2.01 1.61 ;
      RECT 2.015 0.555 2.275 0.61 ;
      RECT 2.015 0.61 3.435 0.77 ;
      RECT 2.015 0.77 2.275 0.825 ;
      RECT 2.27 1.535 2.53 1.59 ;
      RECT 2.27 1.59 7.44 1.68 ;
      RECT 2.27 1.68 6.54 1.75 ;
      RECT 2.27 1.75 2.53 1.805 ;
      RECT 2.525 1.035 2.785 1.09 ;
      RECT 2.525 1.09 4.2 1.18 ;
      RECT 3.16 2.76 3.45 3.08 ;
      RECT 3.175 0.555 3.435 0.61 ;
      RECT 3.175 0.77 3.435 0.825 ;
      RECT 3.175 3.08 3.435 3.225 ;
      RECT 3.91 1.01 4.2 1.09 ;
      RECT 3.91 1.25 4.2 1.33 ;
      RECT 4.075 1.98 4.365 2.1 ;
      RECT 4.075 2.1 5.51 2.26 ;
      RECT 4.075 2.26 4.365 2.3 ;
      RECT 4.14 2.3 4.3 2.71 ;
      RECT 4.14 2.71 4.555 2.87 ;
      RECT 4.345 0.555 4.605 0.825 ;
      RECT 4.345 2.87 4.555 2.955 ;
      RECT 4.345 2.955 4.605 3.225 ;
      RECT 4.395 0.825 4.555 1.01 ;
      RECT 4.395 1.01 4.835 1.25 ;
      RECT 4.545 1.25 4.835 1.33 ;
      RECT 4.995 0.555 6.02 0.66 ;
      RECT 4.995 0.66 5.255 0.825 ;
      RECT 4.995 2.955 5.255 3.225 ;
      RECT 5.045 0.5 6.02 0.555 ;
      RECT 5.045 2.62 6.12 2.71 ;
      RECT 5.045 2.71 6.375 2.78 ;
      RECT 5.045 2.78 5.255 2.955 ;
      RECT 5.25 2.045 5.51 2.1 ;
      RECT 5.25 2.26 5.51 2.315 ;
      RECT 5.73 0.42 6.02 0.5 ;
      RECT 5.73 0.66 6.02 0.74 ;
      RECT 5.96 2.78 6.375 2.87 ;
      RECT 6.215 2.87 6.375 2.955 ;
      RECT 6.215 2.955 6.75 3.17 ;
      RECT 6.315 1.01 6.605 1.33 ;
      RECT 6.38 1.52 7.025 1.59 ;
      RECT 6.49 3.17 6.75 3.225 ;
      RECT 6.8 0.42 7.09 0.74 ;
      RECT 6.815 0.74 7.075 0.825 ;
      RECT 6.815 2.485 7.075 2.62 ;
      RECT 6.815 2.62 7.28 2.755 ;
      RECT 6.865 1.04 7.655 1.105 ;
      RECT 6.865 1.105 7.44 1.16 ;
      RECT 6.865 1.16 7.28 1.2 ;
      RECT 6.865 1.2 7.025 1.52 ;
      RECT 6.865 1.68 7.44 1.75 ;
      RECT 6.865 2.755 7.28 2.78 ;
      RECT 7.12 1 7.655 1.04 ;
      RECT 7.12 2.78 7.28 2.88 ;
      RECT 7.12 2.88 7.44 3.01 ;
      RECT 7.12 3.01 7.93 3.04 ;
      RECT 7.28 0.89 7.655 1 ;
      RECT 7.28 1.75 7.44 2.195 ;
      RECT 7.28 2.195 7.655 2.41 ;
      RECT 7.28 3.04 7.995 3.17 ;
      RECT 7.395 0.835 7.655 0.89 ;
      RECT 7.395 2.41 7.655 2.465 ;
      RECT 7.705 3.17 7.995 3.36 ;
      RECT 7.77 2.62 8.185 2.78 ;
      RECT 7.77 2.78 7.93 3.01 ;
      RECT 7.975 0.785 8.235 0.93 ;
      RECT 7.975 0.93 8.35 1.04 ;
      RECT 7.975 1.04 11.365 1.055 ;
      RECT 8.025 1.055 11.365 1.09 ;
      RECT 8.025 1.84 8.4 2.055 ;
      RECT 8.025 2.055 8.185 2.62 ;
      RECT 8.14 1.785 8.4 1.84 ;
      RECT 8.19 1.09 11.365 1.2 ;
      RECT 8.305 3.015 8.845 3.23 ;
      RECT 8.305 3.23 8.565 3.285 ;
      RECT 8.685 2.78 10.715 2.82 ;
      RECT 8.685 2.82 9.1 2.94 ;
      RECT 8.685 2.94 8.845 3.015 ;
      RECT 8.94 2.66 10.715 2.78 ;
      RECT 9.215 0.555 9.475 0.61 ;
      RECT 9.215 0.61 10.715 0.77 ;
      RECT 9.215 0.77 9.475 0.825 ;
      RECT 9.365 1.68 9.655 2 ;
      RECT 9.855 0.96 10.145 1.04 ;
      RECT 9.855 1.2 10.145 1.28 ;
      RECT 10.02 2.25 10.31 2.605 ;
      RECT 10.02 2.605 10.715 2.66 ;
      RECT 10.44 1.38 10.73 1.7 ;
      RECT 10.455 0.555 10.715 0.61 ;
      RECT 10.455 0.77 10.715 0.825 ;
      RECT 10.455 2.82 10.715 2.875 ;
      RECT 10.505 1.7 10.665 2.25 ;
      RECT 10.505 2.25 11.795 2.315 ;
      RECT 10.505 2.315 12.235 2.41 ;
      RECT 10.89 1.785 11.15 1.84 ;
      RECT 10.89 1.84 12.25 2 ;
      RECT 10.89 2 11.15 2.055 ;
      RECT 10.94 1.2 11.365 1.25 ;
      RECT 11.105 1.035 11.365 1.04 ;
      RECT 11.105 1.25 11.365 1.305 ;
      RECT 11.57 1.1 12.515 1.34 ;
      RECT 11.57 1.34 11.86 1.42 ;
      RECT 11.635 2.41 12.235 2.49 ;
      RECT 11.96 1.8 12.25 1.84 ;
      RECT 11.96 2 12.25 2.12 ;
      RECT 11.96 2.8 12.25 2.955 ;
      RECT 11.96 2.955 12.4 3.12 ;
      RECT 11.975 1.035 12.235 1.09 ;
      RECT 11.975 1.09 12.515 1.1 ;
      RECT 11.975 2.49 12.235 2.585 ;
      RECT 12.025 3.12 12.4 3.17 ;
      RECT 12.125 0.53 12.415 0.85 ;
      RECT 12.14 3.17 12.4 3.225 ;
      RECT 12.355 1.34 12.515 1.46 ;
      RECT 12.355 1.46 12.68 1.52 ;
      RECT 12.355 1.52 12.935 1.59 ;
      RECT 12.355 1.59 14.755 1.62 ;
      RECT 12.47 2.485 12.935 2.7 ;
      RECT 12.47 2.7 12.73 2.755 ;
      RECT 12.52 1.62 14.005 1.68 ;
      RECT 12.71 0.53 13 0.85 ;
      RECT 12.71 2.99 13 3.31 ;
      RECT 12.725 2.955 12.985 2.99 ;
      RECT 12.775 1.68 13.89 1.75 ;
      RECT 12.775 1.75 12.935 2.485 ;
      RECT 12.94 1.035 13.65 1.305 ;
      RECT 13.36 1.01 13.65 1.035 ;
      RECT 13.36 1.305 13.65 1.33 ;
      RECT 13.36 2.35 13.65 2.67 ;
      RECT 13.375 0.835 13.635 1.01 ;
      RECT 13.375 2.67 13.635 2.715 ;
      RECT 13.63 1.535 14.755 1.59 ;
      RECT 13.63 1.75 13.89 1.805 ;
      RECT 13.68 1.52 14.755 1.535 ;
      RECT 13.845 1.46 14.755 1.52 ;
      RECT 14.01 1.04 14.805 1.105 ;
      RECT 14.01 1.105 14.755 1.16 ;
      RECT 14.01 1.16 14.335 1.2 ;
      RECT 14.01 1.2 14.17 1.46 ;
      RECT 14.175 1 14.805 1.04 ;
      RECT 14.545 0.835 14.805 1 ;
      RECT 14.545 2.375 14.805 2.645 ;
      RECT 14.595 1.62 14.755 2.375 ;
      RECT 15.45 1.125 15.71 1.18 ;
      RECT 15.45 1.18 17.735 1.34 ;
      RECT 15.45 1.34 15.71 1.395 ;
      RECT 15.76 0.59 16.05 0.91 ;
      RECT 15.76 2.93 16.05 3.25 ;
      RECT 15.775 0.555 16.035 0.59 ;
      RECT 16.1 2.485 16.36 2.54 ;
      RECT 16.1 2.54 17.735 2.7 ;
      RECT 16.1 2.7 16.36 2.755 ;
      RECT 17.525 0.555 17.785 0.825 ;
      RECT 17.525 2.955 17.785 3.225 ;
      RECT 17.575 0.825 17.735 1.18 ;
      RECT 17.575 1.34 17.735 2.54 ;
      RECT 17.575 2.7 17.735 2.955 ;
    LAYER Via1 ;
      RECT 0.98 1.675 1.17 1.865 ;
      RECT 1.835 1.675 2.025 1.865 ;
      RECT 3.21 2.825 3.4 3.015 ;
      RECT 3.96 1.075 4.15 1.265 ;
      RECT 4.125 2.045 4.315 2.235 ;
      RECT 4.595 1.075 4.785 1.265 ;
      RECT 5.78 0.485 5.97 0.675 ;
      RECT 6.365 1.075 6.555 1.265 ;
      RECT 6.85 0.485 7.04 0.675 ;
      RECT 7.755 3.105 7.945 3.295 ;
      RECT 9.415 1.745 9.605 1.935 ;
      RECT 9.905 1.025 10.095 1.215 ;
      RECT 10.07 2.315 10.26 2.505 ;
      RECT 10.49 1.445 10.68 1.635 ;
      RECT 11.62 1.165 11.81 1.355 ;
      RECT 12.01 1.865 12.2 2.055 ;
      RECT 12.01 2.865 12.2 3.055 ;
      RECT 12.175 0.595 12.365 0.785 ;
      RECT 12.76 0.595 12.95 0.785 ;
      RECT 12.76 3.055 12.95 3.245 ;
      RECT 13.41 1.075 13.6 1.265 ;
      RECT 13.41 2.415 13.6 2.605 ;
      RECT 15.81 0.655 16 0.845 ;
      RECT 15.81 2.995 16 3.185 ;
    LAYER Metal2 ;
      RECT 0.93 1.52 1.22 1.67 ;
      RECT 0.93 1.67 2.075 1.87 ;
      RECT 0.93 1.87 1.22 2.02 ;
      RECT 1.785 1.52 2.075 1.67 ;
      RECT 1.785 1.87 2.075 2.02 ;
      RECT 3.16 2.67 3.45 2.76 ;
      RECT 3.16 2.76 7.045 2.8 ;
      RECT 3.16 2.8 4.79 2.96 ;
      RECT 3.16 2.96 3.825 3.02 ;
      RECT 3.16 3.02 3.45 3.17 ;
      RECT 3.91 0.92 4.2 1.42 ;
      RECT 3.955 1.42 4.155 1.89 ;
      RECT 3.955 1.89 4.365 2.24 ;
      RECT 4.075 2.24 4.365 2.39 ;
      RECT 4.545 0.92 4.835 1.42 ;
      RECT 4.59 1.42 4.79 2.6 ;
      RECT 4.59 2.6 9.61 2.68 ;
      RECT 4.59 2.68 7.045 2.76 ;
      RECT 5.73 0.33 6.02 0.48 ;
      RECT 5.73 0.48 7.09 0.68 ;
      RECT 5.73 0.68 6.02 0.83 ;
      RECT 6.315 0.92 6.605 1.16 ;
      RECT 6.315 1.16 7.625 1.18 ;
      RECT 6.315 1.18 7.46 1.27 ;
      RECT 6.315 1.27 7.045 1.36 ;
      RECT 6.315 1.36 6.605 1.42 ;
      RECT 6.8 0.33 7.09 0.48 ;
      RECT 6.8 0.68 7.09 0.83 ;
      RECT 6.845 1.07 7.625 1.16 ;
      RECT 6.845 2.48 9.61 2.6 ;
      RECT 7.26 0.98 7.625 1.07 ;
      RECT 7.425 0.72 9.61 0.85 ;
      RECT 7.425 0.85 9.285 0.92 ;
      RECT 7.425 0.92 7.625 0.98 ;
      RECT 7.705 2.95 7.995 3.05 ;
      RECT 7.705 3.05 11.59 3.19 ;
      RECT 7.705 3.19 9.12 3.25 ;
      RECT 7.705 3.25 8.37 3.3 ;
      RECT 7.705 3.3 7.995 3.45 ;
      RECT 8.92 2.99 11.59 3.05 ;
      RECT 9.085 0.65 9.61 0.72 ;
      RECT 9.365 1.59 9.655 2.09 ;
      RECT 9.41 0.38 10.685 0.58 ;
      RECT 9.41 0.58 9.61 0.65 ;
      RECT 9.41 2.09 9.61 2.48 ;
      RECT 9.855 0.87 10.145 1.37 ;
      RECT 9.9 1.37 10.1 2.16 ;
      RECT 9.9 2.16 10.31 2.51 ;
      RECT 10.02 2.51 10.31 2.66 ;
      RECT 10.44 1.29 10.73 1.79 ;
      RECT 10.485 0.58 10.685 1.29 ;
      RECT 11.39 1.33 11.86 1.51 ;
      RECT 11.39 1.51 11.815 1.53 ;
      RECT 11.39 1.53 11.59 2.99 ;
      RECT 11.57 1.01 11.86 1.33 ;
      RECT 11.96 1.71 12.37 2.06 ;
      RECT 11.96 2.06 12.25 2.21 ;
      RECT 11.96 2.71 12.25 3.21 ;
      RECT 12.005 2.21 12.205 2.71 ;
      RECT 12.125 0.44 12.415 0.94 ;
      RECT 12.17 0.94 12.37 1.71 ;
      RECT 12.71 0.44 13 0.94 ;
      RECT 12.71 2.9 13 2.99 ;
      RECT 12.71 2.99 16.05 3.19 ;
      RECT 12.71 3.19 13 3.4 ;
      RECT 12.755 0.94 12.955 2.9 ;
      RECT 13.36 0.92 13.65 1.42 ;
      RECT 13.36 2.26 13.65 2.76 ;
      RECT 13.405 1.42 13.605 2.26 ;
      RECT 15.76 0.5 16.05 0.65 ;
      RECT 15.76 0.65 16.33 1 ;
      RECT 15.76 2.84 16.33 2.96 ;
      RECT 15.76 2.96 16.05 2.99 ;
      RECT 15.76 3.19 16.05 3.34 ;
      RECT 15.805 2.76 16.33 2.84 ;
      RECT 16.13 1 16.33 2.76 ;
  END
END budl_sdfbbn_1

END LIBRARY
