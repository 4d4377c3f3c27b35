VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfrbn_1 0 0 ;
  SIZE 17.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.035 1.745 1.305 ;
        RECT 1.535 1.305 1.695 1.665 ;
        RECT 1.535 1.665 2.025 1.72 ;
        RECT 1.535 1.72 2.2 1.96 ;
        RECT 1.815 1.96 2.2 2.04 ;
        RECT 1.815 2.04 2.025 2.095 ;
        RECT 2.71 2.54 3 2.86 ;
      LAYER Via1 ;
        RECT 1.96 1.785 2.15 1.975 ;
        RECT 2.76 2.605 2.95 2.795 ;
      LAYER Metal2 ;
        RECT 1.91 1.63 2.2 1.9 ;
        RECT 1.91 1.9 2.335 2.13 ;
        RECT 2.135 2.13 2.335 2.15 ;
        RECT 2.135 2.15 2.52 2.35 ;
        RECT 2.32 2.35 2.52 2.45 ;
        RECT 2.32 2.45 3 2.8 ;
        RECT 2.71 2.8 3 2.95 ;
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
        RECT 11.895 2.935 12.105 2.99 ;
        RECT 11.895 2.99 12.2 3.31 ;
        RECT 11.895 3.31 12.105 3.365 ;
        RECT 12.815 1.84 13.105 1.865 ;
        RECT 12.815 1.865 13.18 2.135 ;
        RECT 12.815 2.135 13.105 2.16 ;
      LAYER Via1 ;
        RECT 11.96 3.055 12.15 3.245 ;
        RECT 12.865 1.905 13.055 2.095 ;
      LAYER Metal2 ;
        RECT 11.91 2.9 12.58 3.25 ;
        RECT 11.91 3.25 12.2 3.4 ;
        RECT 12.38 2.15 13.105 2.25 ;
        RECT 12.38 2.25 13.06 2.35 ;
        RECT 12.38 2.35 12.58 2.9 ;
        RECT 12.815 1.75 13.105 2.15 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.72 0.61 14.175 0.825 ;
        RECT 13.72 0.825 13.88 2.875 ;
        RECT 13.72 2.875 14.025 2.955 ;
        RECT 13.72 2.955 14.175 3.17 ;
        RECT 13.815 3.17 14.175 3.225 ;
        RECT 13.815 3.225 14.025 3.305 ;
        RECT 13.915 0.555 14.175 0.61 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 2.045 4.72 2.2 ;
        RECT 4.46 2.2 4.925 2.25 ;
        RECT 4.46 2.25 5.865 2.315 ;
        RECT 4.51 2.315 5.865 2.36 ;
        RECT 4.765 2.36 5.865 2.41 ;
        RECT 5.655 2.225 5.865 2.25 ;
        RECT 5.655 2.41 5.865 2.655 ;
        RECT 5.68 2.655 5.865 2.66 ;
        RECT 5.68 2.66 6.8 2.74 ;
        RECT 5.68 2.74 6.65 2.82 ;
        RECT 6.49 2.58 6.8 2.66 ;
        RECT 6.64 2.36 7.94 2.41 ;
        RECT 6.64 2.41 7.09 2.52 ;
        RECT 6.64 2.52 6.8 2.58 ;
        RECT 6.93 2.25 7.94 2.36 ;
        RECT 7.68 2.195 7.94 2.25 ;
        RECT 7.68 2.41 7.94 2.465 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.14 1.61 15.43 1.93 ;
        RECT 15.14 2.93 15.43 3.25 ;
        RECT 15.155 0.555 15.465 0.825 ;
        RECT 15.205 0.825 15.465 0.905 ;
        RECT 15.205 0.905 15.365 1.61 ;
        RECT 15.255 0.475 15.465 0.555 ;
      LAYER Via1 ;
        RECT 15.19 1.675 15.38 1.865 ;
        RECT 15.19 2.995 15.38 3.185 ;
      LAYER Metal2 ;
        RECT 15.14 1.52 15.43 2.02 ;
        RECT 15.14 2.84 15.43 3.34 ;
        RECT 15.185 2.02 15.385 2.84 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.71 1.035 15.97 1.305 ;
        RECT 15.735 1.305 15.945 1.515 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.28 4 ;
        RECT 0.285 3.02 0.445 3.56 ;
        RECT 2.155 3.02 2.315 3.56 ;
        RECT 4.14 3.02 4.3 3.56 ;
        RECT 8.1 3.02 8.26 3.56 ;
        RECT 9.465 2.96 9.625 3.56 ;
        RECT 12.6 3.02 12.76 3.56 ;
        RECT 15.945 2.96 16.105 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.285 0.22 0.445 0.76 ;
        RECT 2.155 0.22 2.315 0.76 ;
        RECT 4.765 0.22 4.925 0.82 ;
        RECT 7.475 0.22 7.635 0.76 ;
        RECT 9.465 0.22 9.625 0.82 ;
        RECT 12.6 0.22 12.76 0.76 ;
        RECT 15.945 0.22 16.105 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 1.705 0.61 1.975 ;
      RECT 0.4 1.975 0.56 2.58 ;
      RECT 0.4 2.58 2.48 2.59 ;
      RECT 0.4 2.59 1.745 2.645 ;
      RECT 0.4 2.645 1.695 2.74 ;
      RECT 1.485 2.375 1.745 2.43 ;
      RECT 1.485 2.43 2.48 2.58 ;
      RECT 2.32 2.2 3.98 2.36 ;
      RECT 2.32 2.36 2.48 2.43 ;
      RECT 2.47 1.635 2.73 1.69 ;
      RECT 2.47 1.69 6.28 1.85 ;
      RECT 2.47 1.85 2.73 1.905 ;
      RECT 2.725 0.835 2.985 1.04 ;
      RECT 2.725 1.04 3.49 1.105 ;
      RECT 2.8 1.105 3.49 1.2 ;
      RECT 3.23 1.035 3.49 1.04 ;
      RECT 3.23 1.2 3.49 1.305 ;
      RECT 3.465 0.555 3.725 0.61 ;
      RECT 3.465 0.61 3.93 0.825 ;
      RECT 3.465 2.955 3.93 3.17 ;
      RECT 3.465 3.17 3.725 3.225 ;
      RECT 3.72 2.145 3.98 2.2 ;
      RECT 3.72 2.36 3.98 2.415 ;
      RECT 3.77 0.825 3.93 1 ;
      RECT 3.77 1 5.29 1.16 ;
      RECT 3.77 2.66 5.34 2.82 ;
      RECT 3.77 2.82 3.93 2.955 ;
      RECT 5.08 2.605 5.34 2.66 ;
      RECT 5.08 2.82 5.34 2.875 ;
      RECT 5.13 0.61 5.705 0.825 ;
      RECT 5.13 0.825 5.29 1 ;
      RECT 5.445 0.555 5.705 0.61 ;
      RECT 5.615 1.18 5.905 1.5 ;
      RECT 5.63 1.035 5.89 1.18 ;
      RECT 6.07 0.835 6.33 1.105 ;
      RECT 6.07 2.195 6.33 2.465 ;
      RECT 6.12 1.105 6.28 1.69 ;
      RECT 6.12 1.85 6.28 2.195 ;
      RECT 6.575 1.34 7.09 1.42 ;
      RECT 6.575 1.42 6.905 1.66 ;
      RECT 6.59 1.66 6.905 2 ;
      RECT 6.59 2 6.85 2.055 ;
      RECT 6.695 0.615 7.155 0.885 ;
      RECT 6.745 1.26 8.885 1.34 ;
      RECT 6.865 0.59 7.155 0.615 ;
      RECT 6.865 0.885 7.155 0.91 ;
      RECT 6.93 1.18 8.24 1.22 ;
      RECT 6.93 1.22 8.885 1.26 ;
      RECT 7.045 2.7 8.935 2.82 ;
      RECT 7.045 2.82 7.45 2.87 ;
      RECT 7.045 2.87 7.335 3.02 ;
      RECT 7.24 1.535 7.5 1.59 ;
      RECT 7.24 1.59 8.24 1.75 ;
      RECT 7.24 1.75 7.5 1.805 ;
      RECT 7.29 2.66 8.935 2.7 ;
      RECT 7.85 0.59 8.14 0.67 ;
      RECT 7.85 0.67 8.935 0.83 ;
      RECT 7.85 0.83 8.14 0.91 ;
      RECT 8.08 1.34 8.885 1.38 ;
      RECT 8.08 1.75 8.24 1.84 ;
      RECT 8.08 1.84 8.51 2.08 ;
      RECT 8.22 2.08 8.51 2.16 ;
      RECT 8.675 0.615 8.935 0.67 ;
      RECT 8.675 0.83 8.935 0.885 ;
      RECT 8.675 2.605 8.935 2.66 ;
      RECT 8.675 2.82 8.935 2.875 ;
      RECT 8.725 1.38 8.885 1.52 ;
      RECT 8.725 1.52 11.15 1.68 ;
      RECT 8.725 2.1 9.93 2.26 ;
      RECT 8.725 2.26 8.885 2.605 ;
      RECT 9.155 1.01 9.445 1.09 ;
      RECT 9.155 1.09 10.145 1.25 ;
      RECT 9.155 1.25 9.445 1.33 ;
      RECT 9.67 2.045 9.93 2.1 ;
      RECT 9.67 2.26 9.93 2.315 ;
      RECT 9.92 3.04 10.21 3.12 ;
      RECT 9.92 3.12 10.83 3.225 ;
      RECT 9.92 3.225 10.64 3.28 ;
      RECT 9.92 3.28 10.21 3.36 ;
      RECT 9.985 0.61 10.83 0.77 ;
      RECT 9.985 0.77 10.145 1.09 ;
      RECT 10.185 1.91 10.645 2.135 ;
      RECT 10.185 2.135 10.595 2.15 ;
      RECT 10.185 2.15 10.475 2.23 ;
      RECT 10.2 2.475 11.215 2.59 ;
      RECT 10.2 2.59 10.595 2.69 ;
      RECT 10.2 2.69 10.46 2.745 ;
      RECT 10.385 1.865 10.645 1.91 ;
      RECT 10.435 2.43 11.215 2.475 ;
      RECT 10.48 3.01 10.83 3.12 ;
      RECT 10.57 0.555 10.83 0.61 ;
      RECT 10.57 0.77 10.83 0.825 ;
      RECT 10.57 2.955 10.83 3.01 ;
      RECT 10.925 2.28 11.215 2.43 ;
      RECT 10.925 2.59 11.215 2.6 ;
      RECT 10.94 1.125 12.135 1.25 ;
      RECT 10.94 1.25 11.2 1.395 ;
      RECT 10.94 1.395 11.15 1.52 ;
      RECT 10.99 1.09 12.185 1.105 ;
      RECT 10.99 1.105 12.135 1.125 ;
      RECT 10.99 1.68 11.15 2.28 ;
      RECT 11.18 0.53 11.47 0.85 ;
      RECT 11.195 2.955 11.6 3.17 ;
      RECT 11.195 3.17 11.455 3.225 ;
      RECT 11.375 1.51 11.665 1.83 ;
      RECT 11.44 1.83 11.6 2.955 ;
      RECT 11.855 2.28 12.145 2.375 ;
      RECT 11.855 2.375 12.185 2.6 ;
      RECT 11.925 0.835 12.185 1.09 ;
      RECT 11.925 2.6 12.185 2.645 ;
      RECT 12.18 1.465 13.385 1.62 ;
      RECT 12.18 1.62 12.56 1.735 ;
      RECT 12.4 1.46 13.385 1.465 ;
      RECT 12.4 1.735 12.56 2.17 ;
      RECT 12.4 2.17 12.575 2.33 ;
      RECT 12.415 2.33 12.575 2.43 ;
      RECT 12.415 2.43 13.435 2.59 ;
      RECT 13.175 0.835 13.435 1.105 ;
      RECT 13.175 2.375 13.435 2.43 ;
      RECT 13.175 2.59 13.435 2.645 ;
      RECT 13.225 1.105 13.385 1.46 ;
      RECT 14.17 1.035 14.43 1.18 ;
      RECT 14.17 1.18 14.93 1.305 ;
      RECT 14.22 1.305 14.93 1.34 ;
      RECT 14.255 1.57 14.545 1.89 ;
      RECT 14.32 1.89 14.48 2.66 ;
      RECT 14.32 2.66 14.56 2.82 ;
      RECT 14.4 2.82 14.56 2.955 ;
      RECT 14.4 2.955 14.795 3.17 ;
      RECT 14.52 0.53 14.81 0.85 ;
      RECT 14.535 3.17 14.795 3.225 ;
      RECT 14.77 1.34 14.93 2.16 ;
      RECT 14.77 2.16 15.11 2.32 ;
      RECT 14.9 2.32 15.11 2.475 ;
      RECT 14.9 2.475 15.16 2.53 ;
      RECT 14.9 2.53 16.615 2.69 ;
      RECT 14.9 2.69 15.16 2.745 ;
      RECT 16.405 0.555 16.665 0.825 ;
      RECT 16.405 2.955 16.665 3.225 ;
      RECT 16.455 0.825 16.615 2.53 ;
      RECT 16.455 2.69 16.615 2.955 ;
    LAYER Via1 ;
      RECT 5.665 1.245 5.855 1.435 ;
      RECT 6.625 1.405 6.815 1.595 ;
      RECT 6.915 0.655 7.105 0.845 ;
      RECT 7.095 2.765 7.285 2.955 ;
      RECT 7.9 0.655 8.09 0.845 ;
      RECT 8.27 1.905 8.46 2.095 ;
      RECT 9.205 1.075 9.395 1.265 ;
      RECT 9.97 3.105 10.16 3.295 ;
      RECT 10.235 1.975 10.425 2.165 ;
      RECT 10.975 2.345 11.165 2.535 ;
      RECT 11.23 0.595 11.42 0.785 ;
      RECT 11.425 1.575 11.615 1.765 ;
      RECT 11.905 2.345 12.095 2.535 ;
      RECT 14.305 1.635 14.495 1.825 ;
      RECT 14.57 0.595 14.76 0.785 ;
    LAYER Metal2 ;
      RECT 5.615 1.09 5.905 1.33 ;
      RECT 5.615 1.33 6.3 1.4 ;
      RECT 5.615 1.4 6.865 1.59 ;
      RECT 6.1 1.59 6.865 1.6 ;
      RECT 6.575 1.25 6.865 1.4 ;
      RECT 6.575 1.6 6.865 1.75 ;
      RECT 6.865 0.5 7.155 0.65 ;
      RECT 6.865 0.65 8.14 0.85 ;
      RECT 6.865 0.85 7.29 1 ;
      RECT 7.045 2.61 7.335 3.11 ;
      RECT 7.09 1 7.29 2.61 ;
      RECT 7.71 1.33 9.445 1.42 ;
      RECT 7.71 1.42 9.4 1.44 ;
      RECT 7.71 1.44 8.26 1.53 ;
      RECT 7.71 1.53 7.91 2.51 ;
      RECT 7.71 2.51 8.28 2.71 ;
      RECT 7.85 0.5 8.14 0.65 ;
      RECT 7.85 0.85 8.14 1 ;
      RECT 8.06 1.24 9.445 1.33 ;
      RECT 8.08 2.71 8.28 3.1 ;
      RECT 8.08 3.1 10.21 3.3 ;
      RECT 8.22 1.75 8.51 1.9 ;
      RECT 8.22 1.9 10.475 2.1 ;
      RECT 8.22 2.1 8.51 2.25 ;
      RECT 9.155 0.92 9.445 1.24 ;
      RECT 9.92 2.95 10.21 3.1 ;
      RECT 9.92 3.3 10.21 3.45 ;
      RECT 10.185 1.82 10.475 1.9 ;
      RECT 10.185 2.1 10.475 2.32 ;
      RECT 10.925 2.19 11.215 2.34 ;
      RECT 10.925 2.34 12.145 2.54 ;
      RECT 10.925 2.54 11.215 2.69 ;
      RECT 11.18 0.44 11.47 0.59 ;
      RECT 11.18 0.59 14.81 0.79 ;
      RECT 11.18 0.79 11.47 0.94 ;
      RECT 11.375 1.42 11.91 1.64 ;
      RECT 11.375 1.64 11.665 1.92 ;
      RECT 11.71 0.79 11.91 1.42 ;
      RECT 11.855 2.19 12.145 2.34 ;
      RECT 11.855 2.54 12.145 2.69 ;
      RECT 14.255 1.48 14.545 1.98 ;
      RECT 14.3 0.79 14.81 0.94 ;
      RECT 14.3 0.94 14.5 1.48 ;
      RECT 14.52 0.44 14.81 0.59 ;
  END
END budl_sdfrbn_1

END LIBRARY
