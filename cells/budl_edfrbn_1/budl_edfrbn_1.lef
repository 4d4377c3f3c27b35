VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_edfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_edfrbn_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.035 1.745 1.305 ;
        RECT 1.535 1.305 1.695 1.965 ;
        RECT 1.535 1.965 2.025 2.25 ;
        RECT 1.535 2.25 2.985 2.33 ;
        RECT 1.79 2.33 2.985 2.36 ;
        RECT 1.815 2.36 2.985 2.395 ;
        RECT 1.84 2.395 2.985 2.41 ;
        RECT 2.725 2.195 2.985 2.25 ;
        RECT 2.725 2.41 2.985 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.035 1.005 1.305 ;
        RECT 0.745 2.115 1.065 2.355 ;
        RECT 0.745 2.355 1.005 2.385 ;
        RECT 0.795 1.305 0.955 1.925 ;
        RECT 0.795 1.925 1.065 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.375 1.665 12.585 1.745 ;
        RECT 12.375 1.745 12.67 2.015 ;
        RECT 12.375 2.015 12.585 2.095 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.645 0.555 14.905 0.67 ;
        RECT 14.645 0.67 14.96 0.74 ;
        RECT 14.645 0.74 15.1 0.825 ;
        RECT 14.645 2.955 14.985 3.225 ;
        RECT 14.695 0.825 15.1 0.83 ;
        RECT 14.775 2.875 14.985 2.955 ;
        RECT 14.775 3.225 14.985 3.305 ;
        RECT 14.8 0.83 15.1 0.9 ;
        RECT 14.8 2.1 15.1 2.26 ;
        RECT 14.8 2.26 14.96 2.875 ;
        RECT 14.94 0.9 15.1 2.1 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.66 2.475 14.115 2.49 ;
        RECT 13.66 2.49 14.05 2.59 ;
        RECT 13.66 2.59 14 2.69 ;
        RECT 13.66 2.69 13.92 2.745 ;
        RECT 13.825 2.17 14.115 2.475 ;
        RECT 14.19 1.27 14.65 1.305 ;
        RECT 14.19 1.305 14.6 1.42 ;
        RECT 14.19 1.42 14.505 1.555 ;
        RECT 14.19 1.555 14.48 1.59 ;
        RECT 14.255 1.26 14.65 1.27 ;
        RECT 14.295 1.125 14.65 1.26 ;
        RECT 14.39 1.035 14.65 1.125 ;
      LAYER Via1 ;
        RECT 13.875 2.235 14.065 2.425 ;
        RECT 14.24 1.335 14.43 1.525 ;
      LAYER Metal2 ;
        RECT 13.825 2.08 14.435 2.43 ;
        RECT 13.825 2.43 14.115 2.58 ;
        RECT 14.19 1.18 14.48 1.68 ;
        RECT 14.235 1.68 14.435 2.08 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.72 1.635 3.98 1.69 ;
        RECT 3.72 1.69 4.465 1.85 ;
        RECT 3.72 1.85 3.98 1.905 ;
        RECT 4.175 1.61 4.465 1.69 ;
        RECT 4.175 1.85 4.465 1.93 ;
        RECT 4.215 1.555 4.425 1.61 ;
        RECT 4.215 1.93 4.425 1.985 ;
        RECT 5.545 1.8 5.835 1.88 ;
        RECT 5.545 1.88 5.955 1.92 ;
        RECT 5.545 1.92 7.33 2.08 ;
        RECT 5.545 2.08 5.835 2.12 ;
        RECT 7.07 1.865 7.33 1.92 ;
        RECT 7.07 2.08 7.33 2.135 ;
      LAYER Via1 ;
        RECT 4.225 1.675 4.415 1.865 ;
        RECT 5.595 1.865 5.785 2.055 ;
      LAYER Metal2 ;
        RECT 4.175 1.52 4.465 1.86 ;
        RECT 4.175 1.86 5.835 2.02 ;
        RECT 4.22 2.02 5.835 2.06 ;
        RECT 5.545 1.71 5.835 1.86 ;
        RECT 5.545 2.06 5.835 2.21 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 0.285 3.02 0.445 3.56 ;
        RECT 2.155 3.02 2.315 3.56 ;
        RECT 4.14 3.02 4.3 3.56 ;
        RECT 7.59 3.02 7.75 3.56 ;
        RECT 8.955 2.96 9.115 3.56 ;
        RECT 12.09 3.02 12.25 3.56 ;
        RECT 15.435 2.96 15.595 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 0.285 0.22 0.445 0.76 ;
        RECT 2.155 0.22 2.315 0.76 ;
        RECT 3.515 0.22 3.675 0.82 ;
        RECT 6.965 0.22 7.125 0.76 ;
        RECT 8.955 0.22 9.115 0.82 ;
        RECT 12.09 0.22 12.25 0.76 ;
        RECT 15.435 0.22 15.595 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 1.705 0.61 1.975 ;
      RECT 0.4 1.975 0.56 2.66 ;
      RECT 0.4 2.66 2.935 2.7 ;
      RECT 0.4 2.7 3 2.82 ;
      RECT 1.485 2.605 1.745 2.66 ;
      RECT 1.485 2.82 1.745 2.875 ;
      RECT 2.455 1.68 2.745 2 ;
      RECT 2.52 1.09 4.72 1.25 ;
      RECT 2.52 1.25 2.68 1.68 ;
      RECT 2.71 2.82 3 3.02 ;
      RECT 2.725 0.835 2.985 1.09 ;
      RECT 2.97 1.745 3.495 2.015 ;
      RECT 3.205 1.72 3.495 1.745 ;
      RECT 3.205 2.015 3.495 2.04 ;
      RECT 3.27 2.04 3.495 2.15 ;
      RECT 3.28 2.15 3.495 2.17 ;
      RECT 3.28 2.17 5.035 2.33 ;
      RECT 3.45 3.04 3.74 3.36 ;
      RECT 3.465 3.015 3.725 3.04 ;
      RECT 3.89 0.59 4.18 0.67 ;
      RECT 3.89 0.67 5.82 0.71 ;
      RECT 3.89 0.71 4.85 0.83 ;
      RECT 3.89 0.83 4.18 0.91 ;
      RECT 4.46 1.035 4.72 1.09 ;
      RECT 4.46 1.25 4.72 1.305 ;
      RECT 4.69 0.55 5.82 0.67 ;
      RECT 4.81 3.04 5.1 3.36 ;
      RECT 4.825 3.015 5.085 3.04 ;
      RECT 4.875 2.33 5.035 2.36 ;
      RECT 4.875 2.36 5.82 2.52 ;
      RECT 5.175 1.01 5.465 1.33 ;
      RECT 5.56 0.495 5.82 0.55 ;
      RECT 5.56 0.71 5.82 0.765 ;
      RECT 5.56 2.305 5.82 2.36 ;
      RECT 5.56 2.52 5.82 2.575 ;
      RECT 5.93 1.295 6.19 1.38 ;
      RECT 5.93 1.38 6.385 1.565 ;
      RECT 5.98 1.565 6.385 1.58 ;
      RECT 6.095 1.58 6.385 1.7 ;
      RECT 6.185 0.835 6.445 0.89 ;
      RECT 6.185 0.89 6.8 1 ;
      RECT 6.185 1 7.565 1.05 ;
      RECT 6.185 1.05 6.445 1.105 ;
      RECT 6.55 2.305 6.81 2.36 ;
      RECT 6.55 2.36 8.425 2.41 ;
      RECT 6.55 2.41 7.75 2.52 ;
      RECT 6.55 2.52 6.81 2.575 ;
      RECT 6.59 1.465 7.005 1.66 ;
      RECT 6.59 1.66 6.85 1.735 ;
      RECT 6.64 1.05 7.565 1.09 ;
      RECT 6.64 1.09 7.38 1.16 ;
      RECT 6.64 1.42 7.005 1.465 ;
      RECT 6.715 1.34 7.005 1.42 ;
      RECT 7.22 0.93 7.76 1 ;
      RECT 7.405 0.84 8.425 0.9 ;
      RECT 7.405 0.9 7.76 0.93 ;
      RECT 7.59 2.25 8.425 2.36 ;
      RECT 7.6 0.74 8.425 0.84 ;
      RECT 8.15 0.9 8.425 1.01 ;
      RECT 8.15 1.01 8.44 1.33 ;
      RECT 8.165 0.685 8.425 0.74 ;
      RECT 8.165 2.195 8.425 2.25 ;
      RECT 8.165 2.41 8.425 2.465 ;
      RECT 8.215 1.8 9.42 1.85 ;
      RECT 8.215 1.85 8.785 1.93 ;
      RECT 8.215 1.93 8.62 1.96 ;
      RECT 8.215 1.96 8.375 2.195 ;
      RECT 8.46 1.76 9.42 1.8 ;
      RECT 8.495 1.61 8.785 1.69 ;
      RECT 8.495 1.69 9.42 1.76 ;
      RECT 8.66 1.125 8.92 1.18 ;
      RECT 8.66 1.18 9.37 1.34 ;
      RECT 8.66 1.34 8.92 1.395 ;
      RECT 8.66 2.145 8.92 2.415 ;
      RECT 8.71 2.415 8.87 2.62 ;
      RECT 8.71 2.62 9.635 2.78 ;
      RECT 9.16 1.635 9.42 1.69 ;
      RECT 9.16 1.85 9.42 1.905 ;
      RECT 9.21 1 9.68 1.09 ;
      RECT 9.21 1.09 9.635 1.16 ;
      RECT 9.21 1.16 9.37 1.18 ;
      RECT 9.475 0.93 9.68 1 ;
      RECT 9.475 2.78 9.635 2.88 ;
      RECT 9.475 2.88 9.68 3.01 ;
      RECT 9.475 3.01 10.32 3.04 ;
      RECT 9.52 0.67 10.32 0.825 ;
      RECT 9.52 0.825 10.27 0.83 ;
      RECT 9.52 0.83 9.68 0.93 ;
      RECT 9.52 3.04 10.32 3.17 ;
      RECT 9.675 1.72 9.965 2.04 ;
      RECT 9.95 1.205 10.21 1.26 ;
      RECT 9.95 1.26 10.64 1.42 ;
      RECT 9.95 1.42 10.21 1.475 ;
      RECT 10.06 0.555 10.32 0.67 ;
      RECT 10.06 2.955 10.32 3.01 ;
      RECT 10.06 3.17 10.32 3.225 ;
      RECT 10.415 1.91 10.705 2.23 ;
      RECT 10.43 2.475 10.69 2.745 ;
      RECT 10.48 1.42 10.64 1.91 ;
      RECT 10.48 2.23 10.64 2.475 ;
      RECT 10.685 0.555 10.945 0.61 ;
      RECT 10.685 0.61 11.14 0.825 ;
      RECT 10.685 2.955 10.945 3.01 ;
      RECT 10.685 3.01 11.12 3.07 ;
      RECT 10.685 3.07 11.69 3.225 ;
      RECT 10.93 2.475 11.19 2.58 ;
      RECT 10.93 2.58 11.675 2.745 ;
      RECT 10.96 3.225 11.69 3.23 ;
      RECT 10.98 0.825 11.14 1 ;
      RECT 10.98 1 12.08 1.09 ;
      RECT 10.98 1.09 12.25 1.16 ;
      RECT 11.155 1.34 11.445 1.66 ;
      RECT 11.22 2.745 11.675 2.78 ;
      RECT 11.4 0.47 11.69 0.79 ;
      RECT 11.4 3.04 11.69 3.07 ;
      RECT 11.4 3.23 11.69 3.36 ;
      RECT 11.415 2.565 11.675 2.58 ;
      RECT 11.415 2.78 11.675 2.835 ;
      RECT 11.655 1.51 11.945 1.83 ;
      RECT 11.72 1.83 11.945 1.84 ;
      RECT 11.72 1.84 12.065 2 ;
      RECT 11.905 2 12.065 2.17 ;
      RECT 11.905 2.17 12.08 2.33 ;
      RECT 11.92 1.16 12.25 1.22 ;
      RECT 11.92 1.22 12.435 1.25 ;
      RECT 11.92 2.33 12.08 2.43 ;
      RECT 11.92 2.43 12.925 2.59 ;
      RECT 12.09 1.25 12.435 1.26 ;
      RECT 12.09 1.26 13.37 1.38 ;
      RECT 12.275 1.38 13.37 1.42 ;
      RECT 12.65 0.76 12.94 1.08 ;
      RECT 12.665 2.375 12.925 2.43 ;
      RECT 12.665 2.59 12.925 2.645 ;
      RECT 13.145 2.35 13.435 2.67 ;
      RECT 13.21 1.04 14.05 1.05 ;
      RECT 13.21 1.05 14 1.2 ;
      RECT 13.21 1.2 13.37 1.26 ;
      RECT 13.21 2.67 13.37 2.955 ;
      RECT 13.21 2.955 13.665 3.17 ;
      RECT 13.295 0.53 13.585 0.555 ;
      RECT 13.295 0.555 13.665 0.825 ;
      RECT 13.295 0.825 13.585 0.85 ;
      RECT 13.405 3.17 13.665 3.225 ;
      RECT 13.71 1 14.05 1.04 ;
      RECT 13.84 0.89 14.05 1 ;
      RECT 13.84 1.2 14 1.8 ;
      RECT 13.84 1.8 14.415 1.88 ;
      RECT 13.84 1.88 14.48 1.96 ;
      RECT 13.89 0.61 14.285 0.825 ;
      RECT 13.89 0.825 14.05 0.89 ;
      RECT 14.01 3.04 14.415 3.17 ;
      RECT 14.01 3.17 14.3 3.36 ;
      RECT 14.025 0.555 14.285 0.61 ;
      RECT 14.025 2.955 14.415 3.04 ;
      RECT 14.255 1.96 14.48 2.04 ;
      RECT 14.255 2.71 14.48 2.87 ;
      RECT 14.255 2.87 14.415 2.955 ;
      RECT 14.32 2.04 14.48 2.71 ;
      RECT 15.14 2.475 15.4 2.53 ;
      RECT 15.14 2.53 16.105 2.69 ;
      RECT 15.14 2.69 15.4 2.745 ;
      RECT 15.895 0.555 16.155 0.825 ;
      RECT 15.895 2.955 16.155 3.225 ;
      RECT 15.945 0.825 16.105 2.53 ;
      RECT 15.945 2.69 16.105 2.955 ;
    LAYER Via1 ;
      RECT 2.505 1.745 2.695 1.935 ;
      RECT 2.76 2.765 2.95 2.955 ;
      RECT 3.255 1.785 3.445 1.975 ;
      RECT 3.5 3.105 3.69 3.295 ;
      RECT 3.94 0.655 4.13 0.845 ;
      RECT 4.86 3.105 5.05 3.295 ;
      RECT 5.225 1.075 5.415 1.265 ;
      RECT 6.145 1.445 6.335 1.635 ;
      RECT 6.765 1.405 6.955 1.595 ;
      RECT 8.2 1.075 8.39 1.265 ;
      RECT 8.545 1.675 8.735 1.865 ;
      RECT 9.725 1.785 9.915 1.975 ;
      RECT 10.465 1.975 10.655 2.165 ;
      RECT 11.205 1.405 11.395 1.595 ;
      RECT 11.45 0.535 11.64 0.725 ;
      RECT 11.45 3.105 11.64 3.295 ;
      RECT 11.705 1.575 11.895 1.765 ;
      RECT 12.7 0.825 12.89 1.015 ;
      RECT 13.195 2.415 13.385 2.605 ;
      RECT 13.345 0.595 13.535 0.785 ;
      RECT 14.06 3.105 14.25 3.295 ;
    LAYER Metal2 ;
      RECT 2.455 1.59 2.745 2.09 ;
      RECT 2.5 2.09 2.7 2.51 ;
      RECT 2.5 2.51 5.42 2.56 ;
      RECT 2.5 2.56 5.605 2.64 ;
      RECT 2.5 2.64 5.79 2.69 ;
      RECT 2.5 2.69 5.86 2.71 ;
      RECT 2.5 2.71 3 2.96 ;
      RECT 2.71 2.96 3 3.11 ;
      RECT 3.205 1.63 3.495 1.67 ;
      RECT 3.205 1.67 3.94 1.87 ;
      RECT 3.205 1.87 3.495 2.13 ;
      RECT 3.45 2.95 3.74 3.1 ;
      RECT 3.45 3.1 5.1 3.3 ;
      RECT 3.45 3.3 3.74 3.45 ;
      RECT 3.74 0.65 4.18 1 ;
      RECT 3.74 1 3.94 1.67 ;
      RECT 3.89 0.5 4.18 0.65 ;
      RECT 4.81 2.95 5.1 3.1 ;
      RECT 4.81 3.3 5.1 3.45 ;
      RECT 4.855 0.38 10.915 0.53 ;
      RECT 4.855 0.53 11.69 0.58 ;
      RECT 4.855 0.58 5.055 0.92 ;
      RECT 4.855 0.92 5.465 1.27 ;
      RECT 5.175 1.27 5.465 1.42 ;
      RECT 5.22 2.71 5.86 2.76 ;
      RECT 5.405 2.76 5.975 2.84 ;
      RECT 5.59 2.84 5.975 2.86 ;
      RECT 5.59 2.86 6.82 2.89 ;
      RECT 5.66 2.89 6.82 2.93 ;
      RECT 5.66 2.93 7.4 2.96 ;
      RECT 5.775 2.96 7.4 2.99 ;
      RECT 5.775 2.99 7.585 3.05 ;
      RECT 5.775 3.05 7.78 3.06 ;
      RECT 6.095 1.29 6.385 1.79 ;
      RECT 6.14 1.79 6.34 2.04 ;
      RECT 6.14 2.04 6.415 2.08 ;
      RECT 6.14 2.08 7.955 2.14 ;
      RECT 6.14 2.14 8.26 2.23 ;
      RECT 6.14 2.23 9.135 2.24 ;
      RECT 6.215 2.24 9.135 2.28 ;
      RECT 6.62 0.58 6.82 1.02 ;
      RECT 6.62 1.02 6.96 1.22 ;
      RECT 6.62 3.06 7.78 3.1 ;
      RECT 6.62 3.1 9.22 3.13 ;
      RECT 6.715 1.22 6.96 1.25 ;
      RECT 6.715 1.25 7.005 1.75 ;
      RECT 7.2 3.13 9.22 3.19 ;
      RECT 7.385 3.19 9.22 3.2 ;
      RECT 7.385 3.2 10.915 3.25 ;
      RECT 7.58 3.25 10.915 3.3 ;
      RECT 7.755 2.28 9.135 2.34 ;
      RECT 8.06 2.34 10.475 2.43 ;
      RECT 8.15 0.92 8.44 1.07 ;
      RECT 8.15 1.07 8.64 1.24 ;
      RECT 8.15 1.24 8.74 1.42 ;
      RECT 8.44 1.42 8.74 1.44 ;
      RECT 8.495 1.44 8.74 1.52 ;
      RECT 8.495 1.52 8.785 2.02 ;
      RECT 8.935 2.43 10.475 2.54 ;
      RECT 9.02 1.4 9.39 1.78 ;
      RECT 9.02 1.78 9.965 1.98 ;
      RECT 9.02 3.3 10.915 3.4 ;
      RECT 9.19 1.07 9.7 1.22 ;
      RECT 9.19 1.22 9.655 1.27 ;
      RECT 9.19 1.27 9.39 1.4 ;
      RECT 9.455 1.02 9.7 1.07 ;
      RECT 9.5 0.58 9.7 1.02 ;
      RECT 9.675 1.63 9.965 1.78 ;
      RECT 9.675 1.98 9.965 2.13 ;
      RECT 10.275 1.97 11.9 2.17 ;
      RECT 10.275 2.17 10.705 2.32 ;
      RECT 10.275 2.32 10.475 2.34 ;
      RECT 10.415 1.82 10.705 1.97 ;
      RECT 10.715 0.58 11.69 0.73 ;
      RECT 10.715 0.73 11.14 0.85 ;
      RECT 10.715 0.85 10.915 1.4 ;
      RECT 10.715 1.4 11.445 1.6 ;
      RECT 10.715 2.56 13.435 2.61 ;
      RECT 10.715 2.61 12.1 2.71 ;
      RECT 10.715 2.71 11.16 2.76 ;
      RECT 10.715 2.76 10.915 3.2 ;
      RECT 10.96 2.51 13.435 2.56 ;
      RECT 11.155 1.25 11.445 1.4 ;
      RECT 11.155 1.6 11.445 1.75 ;
      RECT 11.4 0.38 11.69 0.53 ;
      RECT 11.4 0.73 11.69 0.88 ;
      RECT 11.4 2.95 11.69 3.1 ;
      RECT 11.4 3.1 14.3 3.3 ;
      RECT 11.4 3.3 11.69 3.45 ;
      RECT 11.655 1.42 12.1 1.53 ;
      RECT 11.655 1.53 12.085 1.77 ;
      RECT 11.655 1.77 11.945 1.92 ;
      RECT 11.655 1.92 11.9 1.97 ;
      RECT 11.885 1.33 12.27 1.4 ;
      RECT 11.885 1.4 12.1 1.42 ;
      RECT 11.9 1.2 12.27 1.33 ;
      RECT 11.9 2.41 13.435 2.51 ;
      RECT 12.07 0.82 12.94 1.02 ;
      RECT 12.07 1.02 12.27 1.2 ;
      RECT 12.65 0.67 12.94 0.82 ;
      RECT 12.65 1.02 12.94 1.17 ;
      RECT 13.145 2.26 13.435 2.41 ;
      RECT 13.145 2.61 13.435 2.76 ;
      RECT 13.19 0.59 13.585 0.94 ;
      RECT 13.19 0.94 13.39 2.26 ;
      RECT 13.295 0.44 13.585 0.59 ;
      RECT 14.01 2.95 14.3 3.1 ;
      RECT 14.01 3.3 14.3 3.45 ;
  END
END budl_edfrbn_1

END LIBRARY
