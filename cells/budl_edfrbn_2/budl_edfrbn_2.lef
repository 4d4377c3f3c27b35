VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_edfrbn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_edfrbn_2 0 0 ;
  SIZE 20.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4112 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.665 2.195 3.09 2.41 ;
        RECT 2.665 2.41 2.925 2.465 ;
        RECT 2.93 1.35 3.72 1.42 ;
        RECT 2.93 1.42 3.465 1.645 ;
        RECT 2.93 1.645 3.09 2.195 ;
        RECT 3.255 1.215 4.615 1.25 ;
        RECT 3.255 1.25 3.885 1.34 ;
        RECT 3.255 1.34 3.72 1.35 ;
        RECT 3.56 1.18 4.615 1.215 ;
        RECT 3.725 1.09 4.615 1.18 ;
        RECT 4.355 1.035 4.615 1.09 ;
        RECT 4.355 1.25 4.615 1.305 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4484 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.045 1.23 1.305 ;
        RECT 0.855 1.305 1.18 1.475 ;
        RECT 0.97 1.035 1.23 1.045 ;
        RECT 0.97 2.115 1.23 2.385 ;
        RECT 1.02 1.475 1.18 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.41 1.705 15.945 1.975 ;
        RECT 15.735 1.625 15.945 1.705 ;
        RECT 15.735 1.975 15.945 2.055 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.875 0.555 18.135 0.66 ;
        RECT 17.875 0.66 18.385 0.825 ;
        RECT 17.875 2.955 18.135 3.225 ;
        RECT 17.925 0.825 18.385 0.9 ;
        RECT 17.925 2.17 18.32 2.33 ;
        RECT 17.925 2.33 18.085 2.955 ;
        RECT 18.095 0.9 18.385 0.98 ;
        RECT 18.095 1.57 18.385 1.89 ;
        RECT 18.135 1.89 18.345 2.055 ;
        RECT 18.135 2.055 18.32 2.17 ;
      LAYER Via1 ;
        RECT 18.145 0.725 18.335 0.915 ;
        RECT 18.145 1.635 18.335 1.825 ;
      LAYER Metal2 ;
        RECT 18.095 0.57 18.385 1.07 ;
        RECT 18.095 1.48 18.385 1.98 ;
        RECT 18.14 1.07 18.34 1.48 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.97 1.935 19.305 2.205 ;
        RECT 19.095 1.855 19.305 1.935 ;
        RECT 19.095 2.205 19.305 2.285 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.695 2.705 4.905 2.725 ;
        RECT 4.695 2.725 5.04 2.995 ;
        RECT 4.695 2.995 4.905 3.135 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 20.16 4 ;
        RECT 0.345 3.02 0.505 3.56 ;
        RECT 1.865 3.02 2.025 3.56 ;
        RECT 3.56 3.02 3.72 3.56 ;
        RECT 6.095 3.02 6.255 3.56 ;
        RECT 9.99 3.02 10.15 3.56 ;
        RECT 11.515 2.96 11.675 3.56 ;
        RECT 15.04 3.02 15.2 3.56 ;
        RECT 18.765 2.96 18.925 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
        RECT 0.345 0.22 0.505 0.76 ;
        RECT 1.865 0.22 2.025 0.76 ;
        RECT 3.725 0.22 3.885 0.76 ;
        RECT 5.25 0.22 5.41 0.76 ;
        RECT 9.315 0.22 9.475 0.76 ;
        RECT 11.515 0.22 11.675 0.82 ;
        RECT 15.04 0.22 15.2 0.76 ;
        RECT 18.765 0.22 18.925 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.39 1.465 1.65 1.52 ;
      RECT 1.39 1.52 2.45 1.62 ;
      RECT 1.39 1.62 2.025 1.68 ;
      RECT 1.39 1.68 1.65 1.735 ;
      RECT 1.865 1.46 2.45 1.52 ;
      RECT 2.29 1.09 2.755 1.305 ;
      RECT 2.29 1.305 2.45 1.46 ;
      RECT 2.29 1.62 2.45 2.17 ;
      RECT 2.29 2.17 2.48 2.33 ;
      RECT 2.32 2.33 2.48 2.66 ;
      RECT 2.32 2.66 4.445 2.82 ;
      RECT 2.495 1.035 2.755 1.09 ;
      RECT 3.93 1.535 5.41 1.62 ;
      RECT 3.93 1.62 5.36 1.68 ;
      RECT 3.93 1.68 4.395 1.75 ;
      RECT 3.93 1.75 4.19 1.805 ;
      RECT 4.185 2.605 4.445 2.66 ;
      RECT 4.185 2.82 4.445 2.875 ;
      RECT 4.235 1.52 5.41 1.535 ;
      RECT 4.24 2.36 6.73 2.41 ;
      RECT 4.24 2.41 4.88 2.52 ;
      RECT 4.24 2.52 4.445 2.605 ;
      RECT 4.72 2.25 6.73 2.36 ;
      RECT 4.78 1.465 5.83 1.51 ;
      RECT 4.78 1.51 5.41 1.52 ;
      RECT 4.78 1.68 5.04 1.735 ;
      RECT 5.2 1.46 5.83 1.465 ;
      RECT 5.25 1.35 5.83 1.46 ;
      RECT 5.365 2.605 5.625 2.66 ;
      RECT 5.365 2.66 7.155 2.82 ;
      RECT 5.365 2.82 5.625 2.875 ;
      RECT 5.605 1.72 5.895 2.04 ;
      RECT 5.67 1.18 6.105 1.33 ;
      RECT 5.67 1.33 6.04 1.34 ;
      RECT 5.67 1.34 5.83 1.35 ;
      RECT 5.815 1.01 6.105 1.18 ;
      RECT 6.47 1.035 7.32 1.05 ;
      RECT 6.47 1.05 6.73 1.305 ;
      RECT 6.47 2.195 6.73 2.25 ;
      RECT 6.47 2.41 6.73 2.465 ;
      RECT 6.52 0.89 7.32 1.035 ;
      RECT 6.88 1.51 7.17 1.83 ;
      RECT 6.895 2.605 7.155 2.66 ;
      RECT 6.895 2.82 7.155 2.875 ;
      RECT 7.11 2.045 7.53 2.26 ;
      RECT 7.11 2.26 7.37 2.315 ;
      RECT 7.16 0.67 7.76 0.83 ;
      RECT 7.16 0.83 7.32 0.89 ;
      RECT 7.37 1.65 8.89 1.805 ;
      RECT 7.37 1.805 8.84 1.81 ;
      RECT 7.37 1.81 7.53 2.045 ;
      RECT 7.535 1.14 8 1.305 ;
      RECT 7.535 1.305 7.95 1.38 ;
      RECT 7.535 1.38 7.825 1.46 ;
      RECT 7.6 0.5 9.115 0.66 ;
      RECT 7.6 0.66 7.76 0.67 ;
      RECT 7.725 2.02 8.015 2.34 ;
      RECT 7.74 1.035 8 1.14 ;
      RECT 7.74 2.34 8 2.745 ;
      RECT 8.4 1.57 8.89 1.65 ;
      RECT 8.4 1.81 8.69 1.89 ;
      RECT 8.415 0.985 8.675 1.04 ;
      RECT 8.415 1.04 9.94 1.09 ;
      RECT 8.415 1.09 9.73 1.16 ;
      RECT 8.415 1.16 9.475 1.2 ;
      RECT 8.415 1.2 8.675 1.255 ;
      RECT 8.63 1.535 8.89 1.57 ;
      RECT 8.825 0.42 9.115 0.5 ;
      RECT 8.825 0.66 9.115 0.74 ;
      RECT 8.84 2.115 9.475 2.15 ;
      RECT 8.84 2.15 9.1 2.385 ;
      RECT 8.89 1.99 10.16 2.08 ;
      RECT 8.89 2.08 9.475 2.115 ;
      RECT 9.315 1 9.94 1.04 ;
      RECT 9.315 1.2 9.475 1.88 ;
      RECT 9.315 1.88 9.73 1.92 ;
      RECT 9.315 1.92 10.16 1.99 ;
      RECT 9.57 0.93 9.94 1 ;
      RECT 9.78 0.5 10.875 0.66 ;
      RECT 9.78 0.66 9.94 0.93 ;
      RECT 9.925 1.27 10.215 1.59 ;
      RECT 9.94 1.59 10.2 1.735 ;
      RECT 10 2.08 10.16 2.16 ;
      RECT 10 2.16 10.36 2.25 ;
      RECT 10 2.25 10.875 2.32 ;
      RECT 10.2 2.32 10.875 2.41 ;
      RECT 10.615 0.495 10.875 0.5 ;
      RECT 10.615 0.66 10.875 0.765 ;
      RECT 10.615 2.195 10.875 2.25 ;
      RECT 10.615 2.41 10.875 2.465 ;
      RECT 10.665 1.52 11.98 1.68 ;
      RECT 10.665 1.68 10.825 2.195 ;
      RECT 11.18 1.865 11.44 1.92 ;
      RECT 11.18 1.92 12.08 2.06 ;
      RECT 11.18 2.06 12.145 2.08 ;
      RECT 11.18 2.08 11.44 2.135 ;
      RECT 11.72 1.465 11.98 1.52 ;
      RECT 11.72 1.68 11.98 1.735 ;
      RECT 11.855 2.45 12.145 2.475 ;
      RECT 11.855 2.475 12.415 2.745 ;
      RECT 11.855 2.745 12.145 2.77 ;
      RECT 11.92 2.08 12.145 2.1 ;
      RECT 11.92 2.1 13 2.22 ;
      RECT 11.985 2.22 13 2.26 ;
      RECT 12.155 1.035 12.415 1.09 ;
      RECT 12.155 1.09 12.56 1.305 ;
      RECT 12.335 1.57 12.625 1.89 ;
      RECT 12.4 1.305 12.56 1.57 ;
      RECT 12.79 0.555 13.05 0.825 ;
      RECT 12.79 2.955 13.05 3.225 ;
      RECT 12.84 0.825 13 2.1 ;
      RECT 12.84 2.26 13 2.955 ;
      RECT 13.295 1.01 13.585 1.33 ;
      RECT 13.31 2.005 13.57 2.06 ;
      RECT 13.31 2.06 13.96 2.22 ;
      RECT 13.31 2.22 13.57 2.275 ;
      RECT 13.36 0.67 13.725 0.825 ;
      RECT 13.36 0.825 13.675 0.83 ;
      RECT 13.36 0.83 13.585 1.01 ;
      RECT 13.465 0.555 13.725 0.67 ;
      RECT 13.465 2.955 13.725 3.01 ;
      RECT 13.465 3.01 13.96 3.12 ;
      RECT 13.465 3.12 14.845 3.225 ;
      RECT 13.775 1.61 14.065 1.69 ;
      RECT 13.775 1.69 14.53 1.85 ;
      RECT 13.775 1.85 14.065 1.93 ;
      RECT 13.775 1.93 13.96 2.06 ;
      RECT 13.79 1.035 14.24 1.16 ;
      RECT 13.79 1.16 14.05 1.305 ;
      RECT 13.79 2.475 14.05 2.53 ;
      RECT 13.79 2.53 14.575 2.69 ;
      RECT 13.79 2.69 14.05 2.745 ;
      RECT 13.8 3.225 14.845 3.28 ;
      RECT 13.84 1 14.24 1.035 ;
      RECT 14.08 0.55 14.575 0.765 ;
      RECT 14.08 0.765 14.24 1 ;
      RECT 14.27 1.635 14.53 1.69 ;
      RECT 14.27 1.85 14.53 1.905 ;
      RECT 14.315 0.495 14.575 0.55 ;
      RECT 14.315 2.475 14.575 2.53 ;
      RECT 14.315 2.69 14.575 2.745 ;
      RECT 14.555 3.04 14.845 3.12 ;
      RECT 14.555 3.28 14.845 3.36 ;
      RECT 14.75 1.295 15.01 1.565 ;
      RECT 14.8 1.04 15.925 1.09 ;
      RECT 14.8 1.09 15.44 1.2 ;
      RECT 14.8 1.2 15.01 1.295 ;
      RECT 14.8 1.565 14.96 2.17 ;
      RECT 14.8 2.17 15.44 2.33 ;
      RECT 15.28 0.93 15.925 1.04 ;
      RECT 15.28 2.33 15.44 2.43 ;
      RECT 15.28 2.43 15.925 2.59 ;
      RECT 15.665 0.835 15.925 0.93 ;
      RECT 15.665 1.09 15.925 1.105 ;
      RECT 15.665 2.375 15.925 2.43 ;
      RECT 15.665 2.59 15.925 2.645 ;
      RECT 16.215 0.42 16.505 0.555 ;
      RECT 16.215 0.555 16.775 0.74 ;
      RECT 16.28 0.74 16.775 0.77 ;
      RECT 16.515 0.77 16.775 0.825 ;
      RECT 16.515 2.955 16.775 3.225 ;
      RECT 16.565 0.825 16.725 2.955 ;
      RECT 16.965 2.28 17.255 2.6 ;
      RECT 17.03 0.89 17.405 1.05 ;
      RECT 17.03 1.05 17.19 2.28 ;
      RECT 17.03 2.6 17.19 2.88 ;
      RECT 17.03 2.88 17.405 2.955 ;
      RECT 17.03 2.955 17.455 3.04 ;
      RECT 17.195 0.555 17.455 0.825 ;
      RECT 17.195 0.825 17.405 0.89 ;
      RECT 17.195 3.04 17.455 3.225 ;
      RECT 17.41 1.365 19.435 1.38 ;
      RECT 17.41 1.38 17.83 1.58 ;
      RECT 17.41 1.58 17.67 1.635 ;
      RECT 17.67 1.22 19.435 1.365 ;
      RECT 18.435 2.475 18.695 2.53 ;
      RECT 18.435 2.53 19.76 2.69 ;
      RECT 18.435 2.69 18.695 2.745 ;
      RECT 19.225 0.555 19.485 0.825 ;
      RECT 19.225 2.955 19.76 3.17 ;
      RECT 19.225 3.17 19.485 3.225 ;
      RECT 19.275 0.825 19.435 1.22 ;
      RECT 19.275 1.38 19.435 1.46 ;
      RECT 19.275 1.46 19.76 1.62 ;
      RECT 19.6 1.62 19.76 2.53 ;
      RECT 19.6 2.69 19.76 2.955 ;
    LAYER Via1 ;
      RECT 5.655 1.785 5.845 1.975 ;
      RECT 5.865 1.075 6.055 1.265 ;
      RECT 6.93 1.575 7.12 1.765 ;
      RECT 7.585 1.205 7.775 1.395 ;
      RECT 7.775 2.085 7.965 2.275 ;
      RECT 8.45 1.635 8.64 1.825 ;
      RECT 8.875 0.485 9.065 0.675 ;
      RECT 9.975 1.335 10.165 1.525 ;
      RECT 11.905 2.515 12.095 2.705 ;
      RECT 12.385 1.635 12.575 1.825 ;
      RECT 13.345 1.075 13.535 1.265 ;
      RECT 13.825 1.675 14.015 1.865 ;
      RECT 14.605 3.105 14.795 3.295 ;
      RECT 16.265 0.485 16.455 0.675 ;
      RECT 17.015 2.345 17.205 2.535 ;
    LAYER Metal2 ;
      RECT 5.395 0.48 7.78 0.53 ;
      RECT 5.395 0.53 8.18 0.65 ;
      RECT 5.395 0.65 8.26 0.68 ;
      RECT 5.395 0.68 5.595 1.63 ;
      RECT 5.395 1.63 5.895 1.83 ;
      RECT 5.605 1.83 5.895 2.13 ;
      RECT 5.815 0.92 6.105 1.07 ;
      RECT 5.815 1.07 7.825 1.18 ;
      RECT 5.815 1.18 6.7 1.27 ;
      RECT 5.815 1.27 6.105 1.42 ;
      RECT 6.5 0.98 7.76 1.05 ;
      RECT 6.5 1.05 7.825 1.07 ;
      RECT 6.88 1.42 7.17 1.92 ;
      RECT 6.925 1.92 7.125 2.23 ;
      RECT 6.925 2.23 7.3 2.38 ;
      RECT 6.925 2.38 7.34 2.43 ;
      RECT 7.1 2.43 7.34 2.56 ;
      RECT 7.1 2.56 7.55 2.58 ;
      RECT 7.14 2.58 7.55 2.64 ;
      RECT 7.14 2.64 7.76 2.76 ;
      RECT 7.35 2.76 7.76 2.84 ;
      RECT 7.535 1.18 7.825 1.55 ;
      RECT 7.56 2.84 7.76 3.16 ;
      RECT 7.56 3.16 11.13 3.25 ;
      RECT 7.56 3.25 10.17 3.36 ;
      RECT 7.58 0.68 8.26 0.73 ;
      RECT 7.58 1.55 7.78 1.93 ;
      RECT 7.58 1.93 8.015 2.28 ;
      RECT 7.725 2.28 8.015 2.43 ;
      RECT 7.98 0.73 8.26 0.85 ;
      RECT 8.06 0.85 8.26 1.07 ;
      RECT 8.06 1.07 9.07 1.16 ;
      RECT 8.06 1.16 9.22 1.2 ;
      RECT 8.06 1.2 9.7 1.24 ;
      RECT 8.06 1.24 10.215 1.27 ;
      RECT 8.4 1.48 8.69 1.63 ;
      RECT 8.4 1.63 9.285 1.67 ;
      RECT 8.4 1.67 9.7 1.82 ;
      RECT 8.4 1.82 9.75 1.83 ;
      RECT 8.4 1.83 8.69 1.98 ;
      RECT 8.825 0.33 9.115 0.48 ;
      RECT 8.825 0.48 16.505 0.58 ;
      RECT 8.825 0.58 12.6 0.68 ;
      RECT 8.825 0.68 9.115 0.83 ;
      RECT 8.87 1.27 10.215 1.36 ;
      RECT 9.02 1.36 10.215 1.4 ;
      RECT 9.085 1.83 9.75 1.87 ;
      RECT 9.5 1.4 10.215 1.44 ;
      RECT 9.5 1.87 9.75 2.02 ;
      RECT 9.55 2.02 9.75 2.64 ;
      RECT 9.55 2.64 10.66 2.84 ;
      RECT 9.925 1.18 10.215 1.24 ;
      RECT 9.925 1.44 10.215 1.68 ;
      RECT 9.97 3.05 11.13 3.16 ;
      RECT 10.46 2.23 11.13 2.43 ;
      RECT 10.46 2.43 10.66 2.64 ;
      RECT 10.93 1.63 14.065 1.83 ;
      RECT 10.93 1.83 11.13 2.23 ;
      RECT 10.93 2.69 12.145 2.71 ;
      RECT 10.93 2.71 11.62 2.84 ;
      RECT 10.93 2.84 11.41 2.89 ;
      RECT 10.93 2.89 11.13 3.05 ;
      RECT 11.21 2.64 12.145 2.69 ;
      RECT 11.42 2.51 12.145 2.64 ;
      RECT 11.855 2.36 12.145 2.51 ;
      RECT 11.855 2.71 12.145 2.86 ;
      RECT 12.335 1.48 12.625 1.63 ;
      RECT 12.335 1.83 12.625 1.98 ;
      RECT 12.4 0.38 16.505 0.48 ;
      RECT 13.295 0.92 13.585 1.07 ;
      RECT 13.295 1.07 15.01 1.27 ;
      RECT 13.295 1.27 13.585 1.42 ;
      RECT 13.775 1.52 14.065 1.63 ;
      RECT 13.775 1.83 14.065 2.02 ;
      RECT 14.555 2.95 14.845 3.1 ;
      RECT 14.555 3.1 15.43 3.3 ;
      RECT 14.555 3.3 14.845 3.45 ;
      RECT 14.81 1.27 15.01 1.33 ;
      RECT 14.81 1.33 15.43 1.53 ;
      RECT 15.23 1.53 15.43 2.15 ;
      RECT 15.23 2.15 15.46 2.34 ;
      RECT 15.23 2.34 17.255 2.54 ;
      RECT 15.23 2.54 15.43 3.1 ;
      RECT 16.215 0.33 16.505 0.38 ;
      RECT 16.215 0.58 16.505 0.83 ;
      RECT 16.965 2.19 17.255 2.34 ;
      RECT 16.965 2.54 17.255 2.69 ;
  END
END budl_edfrbn_2

END LIBRARY
