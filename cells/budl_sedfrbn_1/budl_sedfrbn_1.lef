VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sedfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sedfrbn_1 0 0 ;
  SIZE 20.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.885 1.035 3.145 1.26 ;
        RECT 2.885 1.26 3.44 1.305 ;
        RECT 2.935 1.305 3.44 1.42 ;
        RECT 3.28 1.42 3.44 1.76 ;
        RECT 3.28 1.76 3.53 1.92 ;
        RECT 3.37 1.92 3.53 2.16 ;
        RECT 3.37 2.16 3.945 2.32 ;
        RECT 3.37 2.32 3.53 2.62 ;
        RECT 3.37 2.62 3.92 2.66 ;
        RECT 3.37 2.66 4.375 2.78 ;
        RECT 3.735 2.025 3.945 2.16 ;
        RECT 3.735 2.32 3.945 2.455 ;
        RECT 3.735 2.455 3.92 2.62 ;
        RECT 3.76 2.78 4.375 2.82 ;
        RECT 3.91 2.82 4.375 2.87 ;
        RECT 4.115 2.655 4.375 2.66 ;
        RECT 4.115 2.87 4.375 2.925 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.165 1.035 2.505 1.305 ;
        RECT 2.165 2.115 2.425 2.385 ;
        RECT 2.215 1.305 2.505 1.385 ;
        RECT 2.215 1.385 2.375 2.115 ;
        RECT 2.295 0.955 2.505 1.035 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.295 1.09 1.565 ;
        RECT 0.855 1.215 1.065 1.295 ;
        RECT 0.855 1.565 1.065 1.645 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.98 1.38 17.385 1.555 ;
        RECT 16.98 1.555 17.27 1.7 ;
        RECT 16.98 2.58 17.27 2.9 ;
        RECT 16.995 0.555 17.255 0.825 ;
        RECT 16.995 2.9 17.255 3.225 ;
        RECT 17.045 0.825 17.205 1.125 ;
        RECT 17.045 1.125 17.385 1.38 ;
      LAYER Via1 ;
        RECT 17.03 1.445 17.22 1.635 ;
        RECT 17.03 2.645 17.22 2.835 ;
      LAYER Metal2 ;
        RECT 16.545 1.56 17.27 1.76 ;
        RECT 16.545 1.76 16.745 2.64 ;
        RECT 16.545 2.64 17.27 2.84 ;
        RECT 16.98 1.29 17.27 1.56 ;
        RECT 16.98 1.76 17.27 1.79 ;
        RECT 16.98 2.49 17.27 2.64 ;
        RECT 16.98 2.84 17.27 2.99 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.59 2.525 18.85 2.795 ;
        RECT 18.615 2.395 18.825 2.525 ;
        RECT 18.615 2.795 18.825 2.825 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.575 1.98 4.905 2.005 ;
        RECT 4.575 2.005 4.93 2.275 ;
        RECT 4.575 2.275 4.905 2.3 ;
        RECT 4.695 1.925 4.905 1.98 ;
        RECT 4.695 2.3 4.905 2.355 ;
        RECT 8.495 1.34 8.785 1.66 ;
        RECT 8.51 1.66 8.77 1.755 ;
      LAYER Via1 ;
        RECT 4.625 2.045 4.815 2.235 ;
        RECT 8.545 1.405 8.735 1.595 ;
      LAYER Metal2 ;
        RECT 4.575 1.89 4.865 2.39 ;
        RECT 4.62 1.19 8.68 1.24 ;
        RECT 4.62 1.24 8.74 1.25 ;
        RECT 4.62 1.25 8.785 1.27 ;
        RECT 4.62 1.27 4.9 1.39 ;
        RECT 4.62 1.39 4.82 1.89 ;
        RECT 4.7 1.07 8.68 1.19 ;
        RECT 8.48 1.27 8.785 1.44 ;
        RECT 8.495 1.44 8.785 1.75 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.635 0.61 14.085 0.825 ;
        RECT 13.635 0.825 13.795 1.925 ;
        RECT 13.635 1.925 14.025 2.355 ;
        RECT 13.635 2.355 13.795 2.6 ;
        RECT 13.635 2.6 14.035 2.76 ;
        RECT 13.825 0.555 14.085 0.61 ;
        RECT 13.825 2.955 14.085 3.225 ;
        RECT 13.875 2.76 14.035 2.955 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.75 1.365 15.01 1.42 ;
        RECT 14.75 1.42 16.28 1.58 ;
        RECT 14.75 1.58 15.01 1.635 ;
        RECT 15.255 1.285 15.465 1.42 ;
        RECT 15.255 1.58 15.465 1.715 ;
        RECT 16.02 1.365 16.28 1.42 ;
        RECT 16.02 1.58 16.28 1.635 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 20.16 4 ;
        RECT 0.275 3.02 0.435 3.56 ;
        RECT 1.605 3.02 1.765 3.56 ;
        RECT 3.55 3.02 3.71 3.56 ;
        RECT 5.49 3.02 5.65 3.56 ;
        RECT 8.86 3.02 9.02 3.56 ;
        RECT 10.195 2.96 10.355 3.56 ;
        RECT 12.645 3.02 12.805 3.56 ;
        RECT 15.815 2.96 15.975 3.56 ;
        RECT 18.985 2.96 19.145 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
        RECT 0.275 0.22 0.435 0.77 ;
        RECT 1.605 0.22 1.765 0.76 ;
        RECT 3.55 0.22 3.71 0.76 ;
        RECT 4.875 0.22 5.035 0.82 ;
        RECT 8.245 0.22 8.405 0.76 ;
        RECT 10.195 0.22 10.355 0.82 ;
        RECT 12.645 0.22 12.805 0.76 ;
        RECT 15.815 0.22 15.975 0.82 ;
        RECT 18.985 0.22 19.145 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.84 0.505 1.1 0.775 ;
      RECT 0.84 2.075 1.41 2.345 ;
      RECT 0.89 0.775 1.1 0.84 ;
      RECT 0.89 0.84 1.41 1 ;
      RECT 1.25 1 1.41 1.04 ;
      RECT 1.25 1.04 1.52 1.2 ;
      RECT 1.25 1.69 1.52 1.85 ;
      RECT 1.25 1.85 1.41 2.075 ;
      RECT 1.25 2.345 1.41 2.66 ;
      RECT 1.25 2.66 2.12 2.82 ;
      RECT 1.36 1.2 1.52 1.69 ;
      RECT 1.96 2.82 2.12 3.12 ;
      RECT 1.96 3.12 3.16 3.28 ;
      RECT 2.645 1.745 3.025 1.93 ;
      RECT 2.645 1.93 2.96 2.015 ;
      RECT 2.735 1.61 3.025 1.745 ;
      RECT 2.8 2.015 2.96 2.375 ;
      RECT 2.8 2.375 3.145 2.59 ;
      RECT 2.87 3.04 3.16 3.12 ;
      RECT 2.87 3.28 3.16 3.36 ;
      RECT 2.885 2.59 3.145 2.645 ;
      RECT 3.665 1.01 4.375 1.09 ;
      RECT 3.665 1.09 5.88 1.105 ;
      RECT 3.665 1.105 3.955 1.33 ;
      RECT 3.73 0.94 4.375 1.01 ;
      RECT 3.86 1.525 4.12 1.58 ;
      RECT 3.86 1.58 6.32 1.69 ;
      RECT 3.86 1.69 6.9 1.74 ;
      RECT 3.86 1.74 4.12 1.795 ;
      RECT 4.115 0.835 4.375 0.94 ;
      RECT 4.165 1.105 5.88 1.25 ;
      RECT 4.825 2.565 5.085 2.62 ;
      RECT 4.825 2.62 6.415 2.78 ;
      RECT 4.825 2.78 5.085 2.835 ;
      RECT 5.62 1.035 6.19 1.06 ;
      RECT 5.62 1.06 5.88 1.09 ;
      RECT 5.62 1.25 5.88 1.305 ;
      RECT 5.67 1.54 6.32 1.58 ;
      RECT 5.68 0.9 6.19 1.035 ;
      RECT 5.85 1.74 6.9 1.76 ;
      RECT 5.85 1.76 7.08 1.8 ;
      RECT 5.85 1.8 7.26 1.85 ;
      RECT 6.03 0.4 6.54 0.42 ;
      RECT 6.03 0.42 6.605 0.74 ;
      RECT 6.03 0.74 6.19 0.9 ;
      RECT 6.03 1.42 6.32 1.54 ;
      RECT 6.155 2.565 6.415 2.62 ;
      RECT 6.155 2.78 6.415 2.835 ;
      RECT 6.16 1.26 6.54 1.42 ;
      RECT 6.315 2.05 6.605 2.37 ;
      RECT 6.38 1.04 7.13 1.055 ;
      RECT 6.38 1.055 7.08 1.06 ;
      RECT 6.38 1.06 6.9 1.16 ;
      RECT 6.38 1.16 6.8 1.2 ;
      RECT 6.38 1.2 6.54 1.26 ;
      RECT 6.64 1 7.13 1.04 ;
      RECT 6.74 0.9 7.13 1 ;
      RECT 6.74 1.85 7.26 1.92 ;
      RECT 6.87 0.785 7.13 0.9 ;
      RECT 6.87 2.195 7.26 2.41 ;
      RECT 6.87 2.41 7.13 2.465 ;
      RECT 6.92 1.92 7.26 1.96 ;
      RECT 7.1 1.96 7.26 2.195 ;
      RECT 7.47 1.61 7.76 1.93 ;
      RECT 7.485 0.785 7.745 0.9 ;
      RECT 7.485 0.9 8.05 0.94 ;
      RECT 7.485 0.94 9.685 1.055 ;
      RECT 7.485 1.295 7.745 1.61 ;
      RECT 7.535 1.055 9.685 1.06 ;
      RECT 7.84 2.725 9.685 2.82 ;
      RECT 7.84 2.82 8.72 2.87 ;
      RECT 7.84 2.87 8.225 2.94 ;
      RECT 7.84 2.94 8.1 2.995 ;
      RECT 7.89 1.06 9.685 1.09 ;
      RECT 7.89 1.09 10.21 1.1 ;
      RECT 8 1.98 8.29 2.3 ;
      RECT 8.015 1.785 8.275 1.98 ;
      RECT 8.065 2.71 9.685 2.725 ;
      RECT 8.56 2.66 9.685 2.71 ;
      RECT 9.17 1.485 9.43 1.54 ;
      RECT 9.17 1.54 10.64 1.7 ;
      RECT 9.17 1.7 9.43 1.755 ;
      RECT 9.425 0.885 9.685 0.94 ;
      RECT 9.425 1.1 10.21 1.155 ;
      RECT 9.425 2.605 9.685 2.66 ;
      RECT 9.425 2.82 9.685 2.875 ;
      RECT 9.475 1.155 10.21 1.2 ;
      RECT 9.475 2.6 9.68 2.605 ;
      RECT 9.52 1.2 10.21 1.25 ;
      RECT 9.52 2.1 10.21 2.26 ;
      RECT 9.52 2.26 9.68 2.6 ;
      RECT 9.95 1.035 10.21 1.09 ;
      RECT 9.95 1.25 10.21 1.305 ;
      RECT 9.95 2.005 10.21 2.1 ;
      RECT 9.95 2.26 10.21 2.275 ;
      RECT 10.48 1 10.865 1.16 ;
      RECT 10.48 1.16 10.64 1.54 ;
      RECT 10.48 1.7 10.64 2.66 ;
      RECT 10.48 2.66 10.865 2.82 ;
      RECT 10.705 0.67 11.53 0.825 ;
      RECT 10.705 0.825 11.48 0.83 ;
      RECT 10.705 0.83 10.865 1 ;
      RECT 10.705 2.82 10.865 3.01 ;
      RECT 10.705 3.01 11.53 3.17 ;
      RECT 10.895 1.8 11.185 2.12 ;
      RECT 10.91 2.12 11.17 2.275 ;
      RECT 11.27 0.555 11.53 0.67 ;
      RECT 11.27 2.955 11.53 3.01 ;
      RECT 11.27 3.17 11.53 3.225 ;
      RECT 11.45 1.035 11.71 1.26 ;
      RECT 11.45 1.26 12.08 1.305 ;
      RECT 11.45 2.075 11.71 2.13 ;
      RECT 11.45 2.13 12.08 2.29 ;
      RECT 11.45 2.29 11.71 2.345 ;
      RECT 11.5 1.305 12.08 1.42 ;
      RECT 11.885 0.555 12.145 0.74 ;
      RECT 11.885 0.74 12.33 0.825 ;
      RECT 11.885 2.955 12.145 2.99 ;
      RECT 11.885 2.99 12.395 3.225 ;
      RECT 11.92 1.42 12.08 1.46 ;
      RECT 11.92 1.46 13.315 1.62 ;
      RECT 11.92 1.62 12.08 2.13 ;
      RECT 11.935 0.825 12.33 0.9 ;
      RECT 12.105 3.225 12.395 3.31 ;
      RECT 12.17 0.9 12.33 0.94 ;
      RECT 12.17 0.94 12.56 0.96 ;
      RECT 12.17 0.96 12.625 1.1 ;
      RECT 12.335 1.1 12.625 1.28 ;
      RECT 12.335 2.28 12.625 2.6 ;
      RECT 12.36 1.865 12.62 2.28 ;
      RECT 13.105 1.155 13.365 1.425 ;
      RECT 13.105 1.425 13.315 1.46 ;
      RECT 13.105 2.375 13.365 2.645 ;
      RECT 13.155 1.62 13.315 2.375 ;
      RECT 14.065 1.27 14.48 1.51 ;
      RECT 14.065 1.51 14.47 1.59 ;
      RECT 14.13 1.59 14.47 1.74 ;
      RECT 14.31 1.74 14.47 1.8 ;
      RECT 14.31 1.8 14.48 1.96 ;
      RECT 14.32 1.04 14.82 1.16 ;
      RECT 14.32 1.16 14.645 1.2 ;
      RECT 14.32 1.2 14.48 1.27 ;
      RECT 14.32 1.96 14.48 2.955 ;
      RECT 14.32 2.955 14.695 3.17 ;
      RECT 14.435 0.555 14.695 0.61 ;
      RECT 14.435 0.61 14.82 0.825 ;
      RECT 14.435 3.17 14.695 3.225 ;
      RECT 14.485 0.825 14.82 1.04 ;
      RECT 14.75 2.145 15.01 2.16 ;
      RECT 14.75 2.16 16.725 2.32 ;
      RECT 14.75 2.32 15.01 2.415 ;
      RECT 15.045 0.555 15.56 0.825 ;
      RECT 15.045 2.955 15.44 3.17 ;
      RECT 15.045 3.17 15.305 3.225 ;
      RECT 15.23 2.005 15.49 2.16 ;
      RECT 15.27 0.53 15.56 0.555 ;
      RECT 15.27 0.825 15.56 0.85 ;
      RECT 15.27 2.5 15.56 2.82 ;
      RECT 15.27 2.82 15.495 2.87 ;
      RECT 15.27 2.87 15.44 2.955 ;
      RECT 16.275 0.555 16.535 0.825 ;
      RECT 16.275 2.955 16.725 3.17 ;
      RECT 16.275 3.17 16.535 3.225 ;
      RECT 16.325 0.825 16.535 1 ;
      RECT 16.325 1 16.725 1.16 ;
      RECT 16.565 1.16 16.725 2.16 ;
      RECT 16.565 2.32 16.725 2.955 ;
      RECT 16.995 2.005 17.255 2.06 ;
      RECT 16.995 2.06 17.815 2.22 ;
      RECT 16.995 2.22 17.255 2.275 ;
      RECT 17.59 0.53 17.88 0.85 ;
      RECT 17.59 2.45 17.88 2.77 ;
      RECT 17.605 2.955 17.865 3.225 ;
      RECT 17.655 1.8 18.17 1.96 ;
      RECT 17.655 1.96 17.815 2.06 ;
      RECT 17.655 2.77 17.815 2.955 ;
      RECT 17.96 1.035 18.22 1.09 ;
      RECT 17.96 1.09 19.655 1.25 ;
      RECT 17.96 1.25 18.22 1.305 ;
      RECT 18.01 1.305 18.17 1.8 ;
      RECT 18.095 0.53 18.385 0.555 ;
      RECT 18.095 0.555 18.475 0.825 ;
      RECT 18.095 0.825 18.385 0.85 ;
      RECT 18.095 3.04 18.475 3.225 ;
      RECT 18.095 3.225 18.385 3.36 ;
      RECT 18.16 3.01 18.475 3.04 ;
      RECT 18.215 2.955 18.475 3.01 ;
      RECT 19.445 0.555 19.705 0.825 ;
      RECT 19.445 2.955 19.705 3.225 ;
      RECT 19.495 0.825 19.655 1.09 ;
      RECT 19.495 1.25 19.655 2.955 ;
    LAYER Via1 ;
      RECT 2.785 1.675 2.975 1.865 ;
      RECT 2.92 3.105 3.11 3.295 ;
      RECT 3.715 1.075 3.905 1.265 ;
      RECT 6.365 0.485 6.555 0.675 ;
      RECT 6.365 2.115 6.555 2.305 ;
      RECT 7.52 1.675 7.71 1.865 ;
      RECT 8.05 2.045 8.24 2.235 ;
      RECT 10.945 1.865 11.135 2.055 ;
      RECT 12.155 3.055 12.345 3.245 ;
      RECT 12.385 1.025 12.575 1.215 ;
      RECT 12.385 2.345 12.575 2.535 ;
      RECT 14.115 1.335 14.305 1.525 ;
      RECT 15.32 0.595 15.51 0.785 ;
      RECT 15.32 2.565 15.51 2.755 ;
      RECT 17.64 0.595 17.83 0.785 ;
      RECT 17.64 2.515 17.83 2.705 ;
      RECT 18.145 0.595 18.335 0.785 ;
      RECT 18.145 3.105 18.335 3.295 ;
    LAYER Metal2 ;
      RECT 2.735 1.52 3.025 1.56 ;
      RECT 2.735 1.56 3.91 1.72 ;
      RECT 2.735 1.72 3.73 1.76 ;
      RECT 2.735 1.76 3.37 1.87 ;
      RECT 2.735 1.87 3.025 2.02 ;
      RECT 2.87 2.95 3.16 3.1 ;
      RECT 2.87 3.1 3.55 3.2 ;
      RECT 2.87 3.2 10.66 3.4 ;
      RECT 2.87 3.4 3.16 3.45 ;
      RECT 3.53 1.52 3.91 1.56 ;
      RECT 3.665 0.92 3.955 1.42 ;
      RECT 3.665 1.42 3.91 1.52 ;
      RECT 6.315 0.33 6.605 0.38 ;
      RECT 6.315 0.38 14.84 0.58 ;
      RECT 6.315 0.58 6.605 0.83 ;
      RECT 6.315 1.96 6.605 2.11 ;
      RECT 6.315 2.11 7.3 2.31 ;
      RECT 6.315 2.31 6.605 2.46 ;
      RECT 6.9 2.04 7.3 2.11 ;
      RECT 6.9 2.31 7.3 2.38 ;
      RECT 7.08 2.38 7.78 2.43 ;
      RECT 7.1 1.67 7.76 2.02 ;
      RECT 7.1 2.02 7.3 2.04 ;
      RECT 7.1 2.43 7.78 2.58 ;
      RECT 7.47 1.52 7.76 1.67 ;
      RECT 7.58 2.58 7.78 3.2 ;
      RECT 8 1.89 8.29 2.38 ;
      RECT 8 2.38 9.22 2.39 ;
      RECT 8.045 2.39 9.22 2.58 ;
      RECT 9.02 1.82 11.185 2.02 ;
      RECT 9.02 2.02 9.22 2.38 ;
      RECT 10.46 2.69 11.68 2.71 ;
      RECT 10.46 2.71 11.62 2.76 ;
      RECT 10.46 2.76 11.14 2.84 ;
      RECT 10.46 2.84 10.885 2.89 ;
      RECT 10.46 2.89 10.66 3.2 ;
      RECT 10.685 2.64 11.68 2.69 ;
      RECT 10.895 1.71 11.185 1.82 ;
      RECT 10.895 2.02 11.185 2.21 ;
      RECT 10.94 2.56 12.115 2.61 ;
      RECT 10.94 2.61 11.68 2.64 ;
      RECT 11.42 2.51 12.625 2.54 ;
      RECT 11.42 2.54 12.115 2.56 ;
      RECT 11.48 2.41 12.625 2.51 ;
      RECT 11.915 2.34 12.625 2.41 ;
      RECT 12.105 2.9 12.395 3.05 ;
      RECT 12.105 3.05 14.02 3.25 ;
      RECT 12.105 3.25 12.395 3.4 ;
      RECT 12.335 0.87 12.625 1.07 ;
      RECT 12.335 1.07 13.06 1.2 ;
      RECT 12.335 1.2 13.08 1.27 ;
      RECT 12.335 1.27 12.625 1.37 ;
      RECT 12.335 2.19 12.625 2.34 ;
      RECT 12.335 2.54 12.625 2.69 ;
      RECT 12.86 1.27 13.08 1.33 ;
      RECT 12.86 1.33 14.355 1.4 ;
      RECT 12.88 1.4 14.355 1.53 ;
      RECT 13.34 1.53 13.54 2.6 ;
      RECT 13.34 2.6 14.02 2.8 ;
      RECT 13.82 2.8 14.02 3.05 ;
      RECT 14.065 1.18 14.355 1.33 ;
      RECT 14.065 1.53 14.355 1.68 ;
      RECT 14.64 0.58 14.84 2.18 ;
      RECT 14.64 2.18 15.02 2.38 ;
      RECT 14.82 2.38 15.02 3.2 ;
      RECT 14.82 3.2 18.385 3.3 ;
      RECT 14.82 3.3 17.86 3.4 ;
      RECT 15.27 0.44 15.56 0.59 ;
      RECT 15.27 0.59 17.88 0.79 ;
      RECT 15.27 0.79 15.94 0.94 ;
      RECT 15.27 2.41 15.94 2.76 ;
      RECT 15.27 2.76 15.56 2.91 ;
      RECT 15.74 0.94 15.94 2.41 ;
      RECT 17.59 0.44 17.88 0.59 ;
      RECT 17.59 0.79 17.88 0.94 ;
      RECT 17.59 2.36 17.88 2.86 ;
      RECT 17.635 0.94 17.835 2.36 ;
      RECT 17.66 3.1 18.385 3.2 ;
      RECT 18.095 0.44 18.385 0.94 ;
      RECT 18.095 2.95 18.385 3.1 ;
      RECT 18.095 3.3 18.385 3.45 ;
      RECT 18.14 0.94 18.34 2.95 ;
  END
END budl_sedfrbn_1

END LIBRARY
