VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_edfrbn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_edfrbn_2 0 0 ;
  SIZE 21.6 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4616 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 2.195 3.01 2.465 ;
        RECT 2.775 1.625 2.985 1.69 ;
        RECT 2.775 1.69 3.4 1.85 ;
        RECT 2.775 1.85 2.985 2.195 ;
        RECT 3.24 1.35 3.84 1.51 ;
        RECT 3.24 1.51 3.4 1.69 ;
        RECT 3.68 1.09 4.765 1.25 ;
        RECT 3.68 1.25 3.84 1.35 ;
        RECT 4.505 1.035 4.765 1.09 ;
        RECT 4.505 1.25 4.765 1.305 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.53 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.955 1.065 1.035 ;
        RECT 0.855 1.035 1.26 1.305 ;
        RECT 0.855 1.305 1.21 1.385 ;
        RECT 1 2.115 1.26 2.385 ;
        RECT 1.05 1.385 1.21 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 19.55 1.035 19.81 1.305 ;
        RECT 19.575 0.955 19.785 1.035 ;
        RECT 19.575 1.305 19.785 1.385 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.545 0.555 17.805 0.74 ;
        RECT 17.545 0.74 17.84 0.825 ;
        RECT 17.545 2.955 17.84 3.17 ;
        RECT 17.545 3.17 17.805 3.225 ;
        RECT 17.595 0.825 17.84 0.9 ;
        RECT 17.655 2.225 17.865 2.655 ;
        RECT 17.68 0.9 17.84 2.225 ;
        RECT 17.68 2.655 17.84 2.955 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.41 2.475 16.905 2.6 ;
        RECT 16.41 2.6 16.84 2.69 ;
        RECT 16.41 2.69 16.67 2.745 ;
        RECT 16.615 2.28 16.905 2.475 ;
        RECT 18.575 2.45 18.865 2.475 ;
        RECT 18.575 2.475 18.94 2.745 ;
        RECT 18.575 2.745 18.865 2.77 ;
        RECT 18.615 2.295 18.825 2.45 ;
      LAYER Via1 ;
        RECT 16.665 2.345 16.855 2.535 ;
        RECT 18.625 2.515 18.815 2.705 ;
      LAYER Metal2 ;
        RECT 16.615 2.19 16.905 2.34 ;
        RECT 16.615 2.34 17.38 2.54 ;
        RECT 16.615 2.54 16.905 2.69 ;
        RECT 17.18 2.54 17.38 2.93 ;
        RECT 17.18 2.93 18.34 3.13 ;
        RECT 18.14 2.6 18.865 2.8 ;
        RECT 18.14 2.8 18.34 2.93 ;
        RECT 18.575 2.36 18.865 2.6 ;
        RECT 18.575 2.8 18.865 2.86 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.82 1.705 6.345 1.76 ;
        RECT 5.82 1.76 6.865 1.92 ;
        RECT 5.82 1.92 6.345 1.975 ;
        RECT 6.135 1.625 6.345 1.705 ;
        RECT 6.135 1.975 6.345 2.055 ;
        RECT 6.575 1.68 6.865 1.76 ;
        RECT 6.575 1.92 6.865 2 ;
        RECT 9.56 2.09 9.85 2.41 ;
      LAYER Via1 ;
        RECT 6.625 1.745 6.815 1.935 ;
        RECT 9.61 2.155 9.8 2.345 ;
      LAYER Metal2 ;
        RECT 6.575 1.59 6.865 2.09 ;
        RECT 6.62 2.09 6.82 3.1 ;
        RECT 6.62 3.1 9.22 3.19 ;
        RECT 6.62 3.19 9.145 3.3 ;
        RECT 8.945 2.99 9.22 3.1 ;
        RECT 9.02 2.15 9.85 2.35 ;
        RECT 9.02 2.35 9.22 2.99 ;
        RECT 9.56 2 9.85 2.15 ;
        RECT 9.56 2.35 9.85 2.5 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 21.6 4 ;
        RECT 0.355 3.02 0.515 3.56 ;
        RECT 1.925 3.02 2.085 3.56 ;
        RECT 3.68 3.02 3.84 3.56 ;
        RECT 6.305 3.02 6.465 3.56 ;
        RECT 10.32 3.02 10.48 3.56 ;
        RECT 11.885 2.96 12.045 3.56 ;
        RECT 14.825 3.02 14.985 3.56 ;
        RECT 19.165 3.02 19.325 3.56 ;
        RECT 20.735 3.02 20.895 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.6 0.22 ;
        RECT 0.355 0.22 0.515 0.76 ;
        RECT 1.925 0.22 2.085 0.76 ;
        RECT 3.865 0.22 4.025 0.76 ;
        RECT 5.43 0.22 5.59 0.76 ;
        RECT 9.625 0.22 9.785 0.76 ;
        RECT 11.885 0.22 12.045 0.82 ;
        RECT 14.825 0.22 14.985 0.76 ;
        RECT 19.165 0.22 19.325 0.82 ;
        RECT 20.735 0.22 20.895 0.77 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.44 1.485 1.7 1.54 ;
      RECT 1.44 1.54 2.48 1.7 ;
      RECT 1.44 1.7 1.7 1.755 ;
      RECT 2.32 1.25 2.825 1.305 ;
      RECT 2.32 1.305 2.775 1.41 ;
      RECT 2.32 1.41 2.48 1.54 ;
      RECT 2.32 1.7 2.48 2.62 ;
      RECT 2.32 2.62 2.52 2.66 ;
      RECT 2.32 2.66 5.37 2.78 ;
      RECT 2.36 2.78 5.37 2.82 ;
      RECT 2.565 1.035 2.825 1.25 ;
      RECT 4.07 1.485 4.33 1.54 ;
      RECT 4.07 1.54 5.36 1.7 ;
      RECT 4.07 1.7 4.33 1.755 ;
      RECT 4.325 2.605 4.585 2.66 ;
      RECT 4.325 2.82 4.585 2.875 ;
      RECT 4.94 1.485 5.36 1.54 ;
      RECT 4.94 1.7 5.2 1.755 ;
      RECT 5.2 1.21 6.385 1.25 ;
      RECT 5.2 1.25 5.775 1.37 ;
      RECT 5.2 1.37 5.36 1.485 ;
      RECT 5.21 2.25 6.95 2.41 ;
      RECT 5.21 2.41 5.37 2.66 ;
      RECT 5.565 2.605 5.825 2.66 ;
      RECT 5.565 2.66 7.39 2.82 ;
      RECT 5.565 2.82 5.825 2.875 ;
      RECT 5.615 1.09 6.385 1.21 ;
      RECT 6.095 0.96 6.385 1.09 ;
      RECT 6.095 1.25 6.385 1.28 ;
      RECT 6.69 1.035 7.34 1.06 ;
      RECT 6.69 1.06 6.95 1.305 ;
      RECT 6.69 2.195 6.95 2.25 ;
      RECT 6.69 2.41 6.95 2.465 ;
      RECT 6.74 0.9 7.34 1.035 ;
      RECT 7.115 1.61 7.405 1.93 ;
      RECT 7.13 2.605 7.39 2.66 ;
      RECT 7.13 2.82 7.39 2.875 ;
      RECT 7.18 0.67 8.905 0.72 ;
      RECT 7.18 0.72 8.24 0.83 ;
      RECT 7.18 0.83 7.34 0.9 ;
      RECT 7.18 1.35 7.76 1.51 ;
      RECT 7.18 1.51 7.405 1.61 ;
      RECT 7.55 1.035 7.81 1.305 ;
      RECT 7.55 1.305 7.76 1.35 ;
      RECT 7.55 2.075 7.81 2.345 ;
      RECT 7.6 1.8 8.24 1.85 ;
      RECT 7.6 1.85 7.78 2.075 ;
      RECT 7.62 1.69 8.29 1.795 ;
      RECT 7.62 1.795 8.24 1.8 ;
      RECT 7.62 2.345 7.78 2.62 ;
      RECT 7.62 2.62 8.215 2.66 ;
      RECT 7.62 2.66 12.56 2.78 ;
      RECT 7.99 1.01 8.28 1.33 ;
      RECT 7.99 2.05 8.28 2.37 ;
      RECT 8.005 2.37 8.265 2.385 ;
      RECT 8.03 1.525 8.29 1.69 ;
      RECT 8.055 2.78 11.755 2.82 ;
      RECT 8.08 0.56 9.41 0.66 ;
      RECT 8.08 0.66 8.905 0.67 ;
      RECT 8.495 2.12 8.785 2.2 ;
      RECT 8.495 2.2 9.345 2.36 ;
      RECT 8.495 2.36 8.785 2.44 ;
      RECT 8.695 1.035 8.955 1.25 ;
      RECT 8.695 1.25 11.12 1.305 ;
      RECT 8.745 0.5 9.41 0.56 ;
      RECT 8.745 1.305 11.12 1.41 ;
      RECT 9.12 0.42 9.41 0.5 ;
      RECT 9.12 0.66 9.41 0.74 ;
      RECT 9.135 1.635 9.395 1.69 ;
      RECT 9.135 1.69 10.765 1.85 ;
      RECT 9.135 1.85 9.395 1.905 ;
      RECT 9.135 3.015 9.395 3.07 ;
      RECT 9.135 3.07 10.105 3.23 ;
      RECT 9.135 3.23 9.395 3.285 ;
      RECT 9.185 1.905 9.345 2.2 ;
      RECT 9.815 3.04 10.105 3.07 ;
      RECT 9.815 3.23 10.105 3.36 ;
      RECT 10.475 1.61 10.765 1.69 ;
      RECT 10.475 1.85 10.765 1.93 ;
      RECT 10.96 0.9 11.225 1.055 ;
      RECT 10.96 1.055 11.175 1.06 ;
      RECT 10.96 1.06 11.12 1.25 ;
      RECT 10.96 1.41 11.12 1.69 ;
      RECT 10.96 1.69 12.56 1.85 ;
      RECT 10.96 1.85 11.12 2.195 ;
      RECT 10.96 2.195 11.225 2.41 ;
      RECT 10.965 0.785 11.225 0.9 ;
      RECT 10.965 2.41 11.225 2.465 ;
      RECT 11.375 3.04 11.665 3.36 ;
      RECT 11.39 3.015 11.65 3.04 ;
      RECT 11.545 1.035 11.805 1.09 ;
      RECT 11.545 1.09 12.56 1.2 ;
      RECT 11.545 1.2 12.525 1.25 ;
      RECT 11.545 1.25 11.805 1.305 ;
      RECT 11.595 2.62 12.56 2.66 ;
      RECT 12.09 1.635 12.56 1.69 ;
      RECT 12.09 1.85 12.35 1.905 ;
      RECT 12.3 3.04 13.465 3.17 ;
      RECT 12.3 3.17 12.59 3.36 ;
      RECT 12.365 1.04 12.56 1.09 ;
      RECT 12.4 0.67 13.465 0.77 ;
      RECT 12.4 0.77 12.98 0.83 ;
      RECT 12.4 0.83 12.56 1.04 ;
      RECT 12.4 1.46 13.04 1.62 ;
      RECT 12.4 1.62 12.56 1.635 ;
      RECT 12.4 2.13 13.09 2.135 ;
      RECT 12.4 2.135 13.04 2.29 ;
      RECT 12.4 2.29 12.56 2.62 ;
      RECT 12.4 3.01 13.465 3.04 ;
      RECT 12.77 2.475 13.03 2.53 ;
      RECT 12.77 2.53 13.52 2.58 ;
      RECT 12.77 2.58 14.105 2.6 ;
      RECT 12.77 2.6 14.4 2.62 ;
      RECT 12.77 2.62 15.545 2.645 ;
      RECT 12.77 2.645 15.495 2.69 ;
      RECT 12.77 2.69 13.03 2.745 ;
      RECT 12.815 1.01 13.105 1.33 ;
      RECT 12.815 1.33 13.04 1.46 ;
      RECT 12.82 0.61 13.465 0.67 ;
      RECT 12.83 1.865 13.09 2.13 ;
      RECT 13.205 0.555 13.465 0.61 ;
      RECT 13.205 0.77 13.465 0.825 ;
      RECT 13.205 2.955 13.465 3.01 ;
      RECT 13.205 3.17 13.465 3.225 ;
      RECT 13.255 2.69 15.495 2.74 ;
      RECT 13.295 1.61 13.585 1.93 ;
      RECT 13.31 1.035 13.57 1.305 ;
      RECT 13.36 1.305 13.52 1.61 ;
      RECT 13.36 1.93 13.52 2.53 ;
      RECT 13.895 0.555 14.155 0.61 ;
      RECT 13.895 0.61 14.48 0.825 ;
      RECT 13.895 2.955 14.155 2.99 ;
      RECT 13.895 2.99 14.545 3.225 ;
      RECT 13.945 2.74 15.495 2.76 ;
      RECT 14.24 2.76 15.495 2.78 ;
      RECT 14.255 3.225 14.545 3.31 ;
      RECT 14.32 0.825 14.48 0.94 ;
      RECT 14.32 0.94 14.96 1.01 ;
      RECT 14.32 1.01 15.025 1.1 ;
      RECT 14.735 1.1 15.025 1.33 ;
      RECT 14.76 1.72 15.05 2.04 ;
      RECT 15.215 0.42 15.505 0.61 ;
      RECT 15.215 0.61 16.415 0.74 ;
      RECT 15.28 0.74 16.415 0.77 ;
      RECT 15.285 1.155 15.545 1.425 ;
      RECT 15.285 2.375 15.545 2.62 ;
      RECT 15.335 1.425 15.495 2.375 ;
      RECT 15.71 0.77 15.97 0.885 ;
      RECT 15.85 1.13 16.14 1.45 ;
      RECT 15.865 2.145 16.125 2.415 ;
      RECT 15.915 1.45 16.075 1.8 ;
      RECT 15.915 1.8 16.4 1.84 ;
      RECT 15.915 1.84 16.62 1.92 ;
      RECT 15.915 1.92 17.28 1.96 ;
      RECT 15.915 2.415 16.075 2.955 ;
      RECT 15.915 2.955 16.415 3.17 ;
      RECT 16.155 0.555 16.415 0.61 ;
      RECT 16.155 0.77 16.415 0.825 ;
      RECT 16.155 3.17 16.415 3.225 ;
      RECT 16.24 1.96 17.28 2 ;
      RECT 16.46 2 17.28 2.08 ;
      RECT 16.615 0.59 17.11 0.825 ;
      RECT 16.615 0.825 16.905 0.91 ;
      RECT 16.615 2.99 17.28 3.17 ;
      RECT 16.615 3.17 17.11 3.225 ;
      RECT 16.615 3.225 16.905 3.31 ;
      RECT 16.85 0.555 17.11 0.59 ;
      RECT 16.85 2.955 17.28 2.99 ;
      RECT 17.12 2.08 17.28 2.955 ;
      RECT 18.11 1.365 18.635 1.58 ;
      RECT 18.11 1.58 18.37 1.635 ;
      RECT 18.11 2.475 18.37 2.745 ;
      RECT 18.16 2.745 18.34 2.78 ;
      RECT 18.18 2.78 18.34 2.955 ;
      RECT 18.18 2.955 18.685 3.17 ;
      RECT 18.425 0.555 18.685 0.825 ;
      RECT 18.425 3.17 18.685 3.225 ;
      RECT 18.475 0.825 18.635 1.365 ;
      RECT 19.055 1.72 19.345 1.8 ;
      RECT 19.055 1.8 20.2 1.96 ;
      RECT 19.055 1.96 19.345 2.04 ;
      RECT 19.99 0.505 20.25 0.775 ;
      RECT 19.99 1.96 20.2 2.075 ;
      RECT 19.99 2.075 20.25 2.345 ;
      RECT 20.04 0.775 20.2 1.8 ;
    LAYER Via1 ;
      RECT 6.145 1.025 6.335 1.215 ;
      RECT 7.165 1.675 7.355 1.865 ;
      RECT 8.04 1.075 8.23 1.265 ;
      RECT 8.04 2.115 8.23 2.305 ;
      RECT 8.545 2.185 8.735 2.375 ;
      RECT 9.17 0.485 9.36 0.675 ;
      RECT 9.865 3.105 10.055 3.295 ;
      RECT 10.525 1.675 10.715 1.865 ;
      RECT 11.425 3.105 11.615 3.295 ;
      RECT 12.35 3.105 12.54 3.295 ;
      RECT 12.865 1.075 13.055 1.265 ;
      RECT 13.345 1.675 13.535 1.865 ;
      RECT 14.305 3.055 14.495 3.245 ;
      RECT 14.785 1.075 14.975 1.265 ;
      RECT 14.81 1.785 15 1.975 ;
      RECT 15.265 0.485 15.455 0.675 ;
      RECT 15.9 1.195 16.09 1.385 ;
      RECT 16.665 0.655 16.855 0.845 ;
      RECT 16.665 3.055 16.855 3.245 ;
      RECT 19.105 1.785 19.295 1.975 ;
    LAYER Metal2 ;
      RECT 6.095 0.87 6.385 1.02 ;
      RECT 6.095 1.02 8.28 1.22 ;
      RECT 6.095 1.22 6.385 1.37 ;
      RECT 7.115 1.52 7.405 1.67 ;
      RECT 7.115 1.67 7.58 1.9 ;
      RECT 7.115 1.9 7.78 2.02 ;
      RECT 7.38 2.02 7.78 2.1 ;
      RECT 7.58 1.22 8.28 1.27 ;
      RECT 7.58 2.1 7.78 2.56 ;
      RECT 7.58 2.56 7.8 2.69 ;
      RECT 7.58 2.69 8.74 2.76 ;
      RECT 7.6 2.76 8.74 2.89 ;
      RECT 7.99 0.92 8.28 1.02 ;
      RECT 7.99 1.27 8.28 1.42 ;
      RECT 7.99 1.96 8.28 2.46 ;
      RECT 8.035 1.42 8.235 1.96 ;
      RECT 8.495 2.03 8.785 2.53 ;
      RECT 8.495 2.53 8.74 2.69 ;
      RECT 9.12 0.33 9.41 0.48 ;
      RECT 9.12 0.48 15.505 0.58 ;
      RECT 9.12 0.58 10.72 0.68 ;
      RECT 9.12 0.68 9.41 0.83 ;
      RECT 9.815 2.95 10.105 2.99 ;
      RECT 9.815 2.99 11.14 3.19 ;
      RECT 9.815 3.19 10.28 3.25 ;
      RECT 9.815 3.25 10.105 3.45 ;
      RECT 10.475 1.52 10.765 1.67 ;
      RECT 10.475 1.67 13.585 1.87 ;
      RECT 10.475 1.87 10.765 2.02 ;
      RECT 10.52 0.38 15.505 0.48 ;
      RECT 10.94 2.64 11.485 2.71 ;
      RECT 10.94 2.71 11.195 2.84 ;
      RECT 10.94 2.84 11.14 2.99 ;
      RECT 10.995 2.51 11.62 2.54 ;
      RECT 10.995 2.54 11.485 2.64 ;
      RECT 11.285 2.34 14.02 2.38 ;
      RECT 11.285 2.38 11.775 2.43 ;
      RECT 11.285 2.43 11.62 2.51 ;
      RECT 11.375 2.95 11.665 3.1 ;
      RECT 11.375 3.1 12.59 3.3 ;
      RECT 11.375 3.3 11.665 3.45 ;
      RECT 11.42 2.23 14.02 2.34 ;
      RECT 11.575 2.18 13.06 2.23 ;
      RECT 12.3 2.95 12.59 3.1 ;
      RECT 12.3 3.3 12.59 3.45 ;
      RECT 12.815 0.92 13.105 1.07 ;
      RECT 12.815 1.07 14.02 1.27 ;
      RECT 12.815 1.27 13.105 1.42 ;
      RECT 12.86 2.38 14.02 2.43 ;
      RECT 13.295 1.52 13.585 1.67 ;
      RECT 13.295 1.87 13.585 2.02 ;
      RECT 13.82 1.27 14.02 2.23 ;
      RECT 14.255 2.9 14.545 3.05 ;
      RECT 14.255 3.05 16.905 3.25 ;
      RECT 14.255 3.25 14.545 3.4 ;
      RECT 14.735 0.92 15.025 1.07 ;
      RECT 14.735 1.07 15.515 1.19 ;
      RECT 14.735 1.19 16.42 1.27 ;
      RECT 14.735 1.27 15.025 1.42 ;
      RECT 14.76 1.63 15.05 1.78 ;
      RECT 14.76 1.78 19.345 1.98 ;
      RECT 14.76 1.98 15.05 2.13 ;
      RECT 14.805 0.58 15.505 0.68 ;
      RECT 15.215 0.33 15.505 0.38 ;
      RECT 15.215 0.68 15.505 0.83 ;
      RECT 15.315 1.27 16.42 1.39 ;
      RECT 15.85 1.04 16.42 1.19 ;
      RECT 15.85 1.39 16.14 1.54 ;
      RECT 16.22 0.65 16.905 1 ;
      RECT 16.22 1 16.42 1.04 ;
      RECT 16.615 0.5 16.905 0.65 ;
      RECT 16.615 2.9 16.905 3.05 ;
      RECT 16.615 3.25 16.905 3.4 ;
      RECT 19.055 1.63 19.345 1.78 ;
      RECT 19.055 1.98 19.345 2.13 ;
  END
END budl_edfrbn_2

END LIBRARY
