VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_edfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_edfrbn_1 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.395 1.035 1.655 1.475 ;
        RECT 1.445 1.475 1.605 2.17 ;
        RECT 1.445 2.17 1.86 2.25 ;
        RECT 1.445 2.25 2.845 2.33 ;
        RECT 1.7 2.33 2.845 2.41 ;
        RECT 2.585 2.195 2.845 2.25 ;
        RECT 2.585 2.41 2.845 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.715 1.035 0.975 1.305 ;
        RECT 0.715 1.595 0.975 2.385 ;
        RECT 0.765 1.305 0.925 1.595 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.48 1.255 11.74 1.605 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.76 0.96 14.05 1.28 ;
        RECT 13.76 2.54 14.05 2.86 ;
        RECT 13.775 0.555 14.035 0.96 ;
        RECT 13.775 2.525 14.035 2.54 ;
        RECT 13.775 2.86 14.035 3.225 ;
      LAYER Via1 ;
        RECT 13.81 1.025 14 1.215 ;
        RECT 13.81 2.605 14 2.795 ;
      LAYER Metal2 ;
        RECT 13.55 1.07 14.05 1.37 ;
        RECT 13.55 1.37 13.75 1.97 ;
        RECT 13.55 1.97 14.005 2.17 ;
        RECT 13.76 0.87 14.05 1.07 ;
        RECT 13.76 2.45 14.05 2.95 ;
        RECT 13.805 2.17 14.005 2.45 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.71 1.965 14.97 2.315 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.52 1.595 3.78 1.61 ;
        RECT 3.52 1.61 3.965 1.93 ;
        RECT 3.52 1.93 3.78 1.975 ;
        RECT 6.735 1.68 7.025 2 ;
      LAYER Via1 ;
        RECT 3.725 1.675 3.915 1.865 ;
        RECT 6.785 1.745 6.975 1.935 ;
      LAYER Metal2 ;
        RECT 3.675 1.52 3.965 1.67 ;
        RECT 3.675 1.67 4.09 2.02 ;
        RECT 3.89 2.02 4.09 2.99 ;
        RECT 3.89 2.99 10.49 3.13 ;
        RECT 3.89 3.13 10.265 3.19 ;
        RECT 6.735 1.59 7.025 1.74 ;
        RECT 6.735 1.74 7.32 1.97 ;
        RECT 6.735 1.97 7.49 2.08 ;
        RECT 6.735 2.08 9.09 2.09 ;
        RECT 7.12 2.09 9.09 2.17 ;
        RECT 7.29 2.17 9.09 2.28 ;
        RECT 8.89 1.86 10.49 2.02 ;
        RECT 8.89 2.02 9.5 2.06 ;
        RECT 8.89 2.06 9.09 2.08 ;
        RECT 9.3 1.82 10.49 1.86 ;
        RECT 10.065 2.93 10.49 2.99 ;
        RECT 10.29 2.02 10.49 2.93 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
        RECT 0.255 3.02 0.415 3.56 ;
        RECT 2.04 3.02 2.2 3.56 ;
        RECT 3.91 3.02 4.07 3.56 ;
        RECT 7.14 3.02 7.3 3.56 ;
        RECT 8.415 2.96 8.575 3.56 ;
        RECT 11.36 3.02 11.52 3.56 ;
        RECT 14.505 2.96 14.665 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
        RECT 0.255 0.22 0.415 0.76 ;
        RECT 2.04 0.22 2.2 0.76 ;
        RECT 3.315 0.22 3.475 0.82 ;
        RECT 6.545 0.22 6.705 0.76 ;
        RECT 8.415 0.22 8.575 0.82 ;
        RECT 11.36 0.22 11.52 0.76 ;
        RECT 14.505 0.22 14.665 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.205 1.705 0.465 1.975 ;
      RECT 0.255 1.975 0.415 2.58 ;
      RECT 0.255 2.58 1.605 2.605 ;
      RECT 0.255 2.605 1.655 2.66 ;
      RECT 0.255 2.66 3.02 2.7 ;
      RECT 0.255 2.7 3.085 2.74 ;
      RECT 1.395 2.74 3.085 2.82 ;
      RECT 1.395 2.82 1.655 2.875 ;
      RECT 1.975 0.96 2.265 1.28 ;
      RECT 2.04 1.28 2.2 1.535 ;
      RECT 2.04 1.535 2.59 1.75 ;
      RECT 2.33 1.75 2.59 1.805 ;
      RECT 2.38 1.805 2.59 1.84 ;
      RECT 2.38 1.84 3.25 2 ;
      RECT 2.585 0.835 2.845 1.105 ;
      RECT 2.635 1.105 2.845 1.18 ;
      RECT 2.635 1.18 3.02 1.34 ;
      RECT 2.795 1.34 3.085 1.66 ;
      RECT 2.795 2.82 3.085 3.02 ;
      RECT 3.09 2 3.25 2.17 ;
      RECT 3.09 2.17 5.09 2.2 ;
      RECT 3.09 2.2 5.26 2.305 ;
      RECT 3.09 2.305 5.48 2.33 ;
      RECT 3.265 2.525 3.525 2.58 ;
      RECT 3.265 2.58 4.8 2.74 ;
      RECT 3.265 2.74 3.525 2.795 ;
      RECT 3.675 0.42 3.965 0.5 ;
      RECT 3.675 0.5 5.48 0.66 ;
      RECT 3.675 0.66 3.965 0.74 ;
      RECT 4.185 1.01 4.475 1.33 ;
      RECT 4.54 2.525 4.8 2.58 ;
      RECT 4.54 2.74 4.8 2.795 ;
      RECT 4.695 1.61 4.985 1.93 ;
      RECT 4.71 1.035 4.97 1.09 ;
      RECT 4.71 1.09 5.495 1.25 ;
      RECT 4.71 1.25 4.97 1.305 ;
      RECT 4.93 2.33 5.48 2.36 ;
      RECT 5.1 2.36 5.48 2.52 ;
      RECT 5.205 1.01 5.495 1.09 ;
      RECT 5.205 1.25 5.495 1.26 ;
      RECT 5.205 1.26 5.6 1.33 ;
      RECT 5.22 0.495 5.48 0.5 ;
      RECT 5.22 0.66 5.48 0.765 ;
      RECT 5.22 2.52 5.48 2.575 ;
      RECT 5.27 1.33 5.6 1.42 ;
      RECT 5.44 1.42 6.245 1.58 ;
      RECT 5.815 0.835 6.075 1.04 ;
      RECT 5.815 1.04 6.535 1.09 ;
      RECT 5.815 1.09 6.705 1.105 ;
      RECT 5.865 1.105 6.705 1.2 ;
      RECT 5.985 1.405 6.245 1.42 ;
      RECT 5.985 1.58 6.245 1.675 ;
      RECT 6.155 2.195 6.415 2.25 ;
      RECT 6.155 2.25 7.945 2.41 ;
      RECT 6.155 2.41 6.415 2.465 ;
      RECT 6.375 1.2 6.705 1.22 ;
      RECT 6.375 1.22 7.47 1.25 ;
      RECT 6.545 1.25 7.47 1.38 ;
      RECT 7.14 1.38 7.47 1.42 ;
      RECT 7.31 0.55 7.945 0.71 ;
      RECT 7.31 0.71 7.47 1.22 ;
      RECT 7.31 1.42 7.47 2.25 ;
      RECT 7.67 1.44 7.96 1.52 ;
      RECT 7.67 1.52 9.48 1.68 ;
      RECT 7.67 1.68 7.96 1.76 ;
      RECT 7.685 0.495 7.945 0.55 ;
      RECT 7.685 0.71 7.945 0.765 ;
      RECT 7.685 2.195 7.945 2.25 ;
      RECT 7.685 2.41 7.945 2.465 ;
      RECT 7.735 2.465 7.945 2.53 ;
      RECT 7.735 2.53 8.4 2.69 ;
      RECT 8.14 1.035 8.4 1.09 ;
      RECT 8.14 1.09 9.07 1.16 ;
      RECT 8.14 1.16 8.83 1.25 ;
      RECT 8.14 1.25 8.4 1.305 ;
      RECT 8.14 1.935 8.4 1.99 ;
      RECT 8.14 1.99 9.07 2.15 ;
      RECT 8.14 2.15 8.4 2.205 ;
      RECT 8.14 2.475 8.4 2.53 ;
      RECT 8.14 2.69 8.4 2.745 ;
      RECT 8.67 1 9.07 1.09 ;
      RECT 8.91 0.67 9.7 0.825 ;
      RECT 8.91 0.825 9.65 0.83 ;
      RECT 8.91 0.83 9.07 1 ;
      RECT 8.91 2.15 9.07 2.16 ;
      RECT 8.91 2.16 9.31 2.32 ;
      RECT 9.15 2.32 9.31 2.955 ;
      RECT 9.15 2.955 9.7 3.17 ;
      RECT 9.27 1.035 9.53 1.09 ;
      RECT 9.27 1.09 9.99 1.25 ;
      RECT 9.27 1.25 9.53 1.305 ;
      RECT 9.27 1.68 9.48 1.705 ;
      RECT 9.27 1.705 9.53 1.975 ;
      RECT 9.44 0.555 9.7 0.67 ;
      RECT 9.44 3.17 9.7 3.225 ;
      RECT 9.595 2.35 9.99 2.475 ;
      RECT 9.595 2.475 10.04 2.67 ;
      RECT 9.78 2.67 10.04 2.745 ;
      RECT 9.83 1.25 9.99 2.35 ;
      RECT 10.035 0.555 10.295 0.67 ;
      RECT 10.035 0.67 10.47 0.825 ;
      RECT 10.035 2.955 10.295 3.01 ;
      RECT 10.035 3.01 10.99 3.17 ;
      RECT 10.035 3.17 10.295 3.225 ;
      RECT 10.085 0.825 10.47 0.83 ;
      RECT 10.245 0.83 10.47 0.96 ;
      RECT 10.245 0.96 10.535 1.28 ;
      RECT 10.26 1.535 11.18 1.62 ;
      RECT 10.26 1.62 10.7 1.805 ;
      RECT 10.54 1.46 11.18 1.535 ;
      RECT 10.54 1.805 10.7 2.375 ;
      RECT 10.54 2.375 10.975 2.59 ;
      RECT 10.7 2.87 10.99 3.01 ;
      RECT 10.7 3.17 10.99 3.19 ;
      RECT 10.715 0.495 10.975 0.61 ;
      RECT 10.715 0.61 11.18 0.765 ;
      RECT 10.715 2.59 10.975 2.645 ;
      RECT 10.765 0.765 11.18 0.77 ;
      RECT 10.97 1.825 11.23 1.88 ;
      RECT 10.97 1.88 12.39 2.04 ;
      RECT 10.97 2.04 11.35 2.095 ;
      RECT 11.02 0.77 11.18 1.46 ;
      RECT 11.19 2.095 11.35 2.43 ;
      RECT 11.19 2.43 12.165 2.59 ;
      RECT 11.905 0.785 12.165 1 ;
      RECT 11.905 1 12.34 1.055 ;
      RECT 11.905 2.375 12.165 2.43 ;
      RECT 11.905 2.59 12.165 2.645 ;
      RECT 11.955 1.055 12.34 1.16 ;
      RECT 12.13 1.825 12.39 1.88 ;
      RECT 12.13 2.04 12.39 2.095 ;
      RECT 12.18 1.16 12.34 1.295 ;
      RECT 12.18 1.295 12.62 1.51 ;
      RECT 12.345 0.42 12.635 0.555 ;
      RECT 12.345 0.555 12.845 0.74 ;
      RECT 12.36 1.51 12.62 1.565 ;
      RECT 12.41 0.74 12.845 0.77 ;
      RECT 12.57 1.91 13.05 2.1 ;
      RECT 12.57 2.1 13.56 2.23 ;
      RECT 12.57 2.93 12.86 3.25 ;
      RECT 12.585 0.77 12.845 0.825 ;
      RECT 12.89 1 13.22 1.16 ;
      RECT 12.89 1.16 13.05 1.91 ;
      RECT 12.89 2.23 13.56 2.26 ;
      RECT 13.06 0.61 13.44 0.825 ;
      RECT 13.06 0.825 13.22 1 ;
      RECT 13.18 0.555 13.44 0.61 ;
      RECT 13.18 2.955 13.56 3.17 ;
      RECT 13.18 3.17 13.44 3.225 ;
      RECT 13.4 2.26 13.56 2.955 ;
      RECT 13.52 1.465 13.78 1.52 ;
      RECT 13.52 1.52 15.175 1.59 ;
      RECT 13.52 1.59 15.75 1.68 ;
      RECT 13.52 1.68 13.78 1.735 ;
      RECT 14.23 2.475 14.49 2.53 ;
      RECT 14.23 2.53 15.175 2.69 ;
      RECT 14.23 2.69 14.49 2.745 ;
      RECT 14.965 0.555 15.225 0.825 ;
      RECT 14.965 2.955 15.225 3.01 ;
      RECT 14.965 3.01 15.75 3.17 ;
      RECT 14.965 3.17 15.225 3.225 ;
      RECT 15.015 0.825 15.175 1.52 ;
      RECT 15.015 1.68 15.75 1.75 ;
      RECT 15.015 2.69 15.175 2.955 ;
      RECT 15.59 1.75 15.75 3.01 ;
    LAYER Via1 ;
      RECT 2.025 1.025 2.215 1.215 ;
      RECT 2.845 1.405 3.035 1.595 ;
      RECT 2.845 2.765 3.035 2.955 ;
      RECT 3.725 0.485 3.915 0.675 ;
      RECT 4.235 1.075 4.425 1.265 ;
      RECT 4.745 1.675 4.935 1.865 ;
      RECT 5.255 1.075 5.445 1.265 ;
      RECT 7.72 1.505 7.91 1.695 ;
      RECT 9.645 2.415 9.835 2.605 ;
      RECT 10.295 1.025 10.485 1.215 ;
      RECT 10.75 2.935 10.94 3.125 ;
      RECT 12.395 0.485 12.585 0.675 ;
      RECT 12.62 1.975 12.81 2.165 ;
      RECT 12.62 2.995 12.81 3.185 ;
    LAYER Metal2 ;
      RECT 1.975 0.87 2.56 1.22 ;
      RECT 1.975 1.22 2.265 1.37 ;
      RECT 2.36 0.65 3.965 0.83 ;
      RECT 2.36 0.83 3.495 0.85 ;
      RECT 2.36 0.85 2.56 0.87 ;
      RECT 2.795 1.25 4.475 1.27 ;
      RECT 2.795 1.27 3.085 1.75 ;
      RECT 2.795 2.61 3.085 3.11 ;
      RECT 2.84 1.07 4.475 1.25 ;
      RECT 2.84 1.75 3.04 2.61 ;
      RECT 3.295 0.48 3.965 0.65 ;
      RECT 3.675 0.33 3.965 0.48 ;
      RECT 4.185 0.92 4.475 1.07 ;
      RECT 4.185 1.27 4.475 1.42 ;
      RECT 4.23 0.48 14.685 0.58 ;
      RECT 4.23 0.58 7.915 0.68 ;
      RECT 4.23 0.68 4.43 0.92 ;
      RECT 4.695 1.52 4.985 1.67 ;
      RECT 4.695 1.67 5.11 1.86 ;
      RECT 4.695 1.86 5.28 2.02 ;
      RECT 4.91 2.02 5.28 2.06 ;
      RECT 5.08 2.06 5.28 2.41 ;
      RECT 5.08 2.41 5.45 2.51 ;
      RECT 5.08 2.51 9.885 2.61 ;
      RECT 5.205 0.92 5.495 1.07 ;
      RECT 5.205 1.07 7.915 1.27 ;
      RECT 5.205 1.27 5.495 1.42 ;
      RECT 5.25 2.61 9.885 2.71 ;
      RECT 7.67 1.27 7.915 1.35 ;
      RECT 7.67 1.35 7.96 1.85 ;
      RECT 7.715 0.38 11.37 0.48 ;
      RECT 9.595 2.26 9.885 2.51 ;
      RECT 9.595 2.71 9.885 2.76 ;
      RECT 10.245 0.87 10.535 1.24 ;
      RECT 10.245 1.24 11.2 1.37 ;
      RECT 10.29 1.37 11.2 1.44 ;
      RECT 10.7 2.78 11.2 3.13 ;
      RECT 10.7 3.13 10.99 3.28 ;
      RECT 11 1.44 11.2 1.97 ;
      RECT 11 1.97 12.86 2.17 ;
      RECT 11 2.17 11.2 2.78 ;
      RECT 11.17 0.58 12.635 0.68 ;
      RECT 12.345 0.33 12.635 0.38 ;
      RECT 12.345 0.38 14.685 0.48 ;
      RECT 12.345 0.68 12.635 0.83 ;
      RECT 12.39 2.99 12.86 3.16 ;
      RECT 12.39 3.16 15.77 3.36 ;
      RECT 12.57 1.82 12.86 1.97 ;
      RECT 12.57 2.17 12.86 2.32 ;
      RECT 12.57 2.84 12.86 2.99 ;
      RECT 14.485 0.58 14.685 0.65 ;
      RECT 14.485 0.65 14.94 0.85 ;
      RECT 14.74 0.85 14.94 1.44 ;
      RECT 14.74 1.44 15.77 1.64 ;
      RECT 15.57 1.64 15.77 3.16 ;
  END
END budl_edfrbn_1

END LIBRARY
