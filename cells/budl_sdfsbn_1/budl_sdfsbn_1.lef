VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfsbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfsbn_1 0 0 ;
  SIZE 17.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.125 2.985 1.18 ;
        RECT 2.775 1.18 4.515 1.25 ;
        RECT 2.775 1.25 3.92 1.34 ;
        RECT 2.775 1.34 3.125 1.42 ;
        RECT 2.775 1.42 2.985 1.555 ;
        RECT 2.8 1.555 2.96 2.25 ;
        RECT 2.8 2.25 3.795 2.41 ;
        RECT 3.535 2.195 3.795 2.25 ;
        RECT 3.535 2.41 3.795 2.465 ;
        RECT 3.76 1.09 4.515 1.18 ;
        RECT 4.255 1.035 4.515 1.09 ;
        RECT 4.255 1.25 4.515 1.305 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.345 1.035 0.605 1.305 ;
        RECT 0.345 2.115 0.605 2.385 ;
        RECT 0.375 1.305 0.585 1.715 ;
        RECT 0.395 1.715 0.555 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.375 1.785 12.585 1.92 ;
        RECT 12.375 1.92 13.13 2.08 ;
        RECT 12.375 2.08 12.585 2.215 ;
        RECT 12.87 1.865 13.13 1.92 ;
        RECT 12.87 2.08 13.13 2.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.66 0.67 14.115 0.825 ;
        RECT 13.66 0.825 14.065 0.83 ;
        RECT 13.66 0.83 13.82 2.43 ;
        RECT 13.66 2.43 14.065 2.59 ;
        RECT 13.815 2.875 14.065 2.955 ;
        RECT 13.815 2.955 14.115 3.225 ;
        RECT 13.815 3.225 14.025 3.305 ;
        RECT 13.855 0.555 14.115 0.67 ;
        RECT 13.905 2.59 14.065 2.875 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.085 0.555 15.345 0.66 ;
        RECT 15.085 0.66 15.6 0.825 ;
        RECT 15.085 2.955 15.535 3.17 ;
        RECT 15.085 3.17 15.465 3.225 ;
        RECT 15.135 0.825 15.6 0.9 ;
        RECT 15.255 2.875 15.535 2.955 ;
        RECT 15.255 3.225 15.465 3.305 ;
        RECT 15.31 0.9 15.6 0.98 ;
        RECT 15.31 1.57 15.6 1.89 ;
        RECT 15.375 1.89 15.535 2.875 ;
      LAYER Via1 ;
        RECT 15.36 0.725 15.55 0.915 ;
        RECT 15.36 1.635 15.55 1.825 ;
      LAYER Metal2 ;
        RECT 15.31 0.57 15.6 1.07 ;
        RECT 15.31 1.48 15.6 1.98 ;
        RECT 15.355 1.07 15.555 1.48 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.27 1.705 14.53 1.975 ;
        RECT 14.295 1.625 14.505 1.705 ;
        RECT 14.295 1.975 14.505 2.055 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.32 1.405 1.58 1.675 ;
        RECT 1.335 1.325 1.545 1.405 ;
        RECT 1.335 1.675 1.545 1.755 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.28 4 ;
        RECT 1.01 3.02 1.17 3.56 ;
        RECT 2.965 3.02 3.125 3.56 ;
        RECT 4.92 3.02 5.08 3.56 ;
        RECT 7.505 3.02 7.665 3.56 ;
        RECT 9.465 2.96 9.625 3.56 ;
        RECT 12.56 3.02 12.72 3.56 ;
        RECT 15.855 2.96 16.015 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 1.01 0.22 1.17 0.76 ;
        RECT 2.345 0.22 2.505 0.76 ;
        RECT 4.92 0.22 5.08 0.76 ;
        RECT 8.125 0.22 8.285 0.76 ;
        RECT 9.465 0.22 9.625 0.82 ;
        RECT 12.56 0.22 12.72 0.76 ;
        RECT 15.855 0.22 16.015 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.78 1.705 1.04 1.84 ;
      RECT 0.78 1.84 1.17 1.975 ;
      RECT 0.88 1.975 1.17 1.99 ;
      RECT 0.88 1.99 1.52 2 ;
      RECT 1.01 2 1.52 2.15 ;
      RECT 1.36 2.15 1.52 2.25 ;
      RECT 1.36 2.25 2.09 2.41 ;
      RECT 1.575 0.555 1.835 0.825 ;
      RECT 1.575 2.955 1.835 3.225 ;
      RECT 1.625 0.825 1.835 1 ;
      RECT 1.625 1 2 1.16 ;
      RECT 1.625 2.41 2.09 2.49 ;
      RECT 1.625 2.49 1.785 2.955 ;
      RECT 1.8 2.17 2.09 2.25 ;
      RECT 1.84 1.16 2 1.52 ;
      RECT 1.84 1.52 2.025 1.59 ;
      RECT 1.84 1.59 2.265 1.68 ;
      RECT 1.865 1.68 2.265 1.75 ;
      RECT 2.105 1.75 2.265 1.76 ;
      RECT 2.105 1.76 2.505 1.92 ;
      RECT 2.28 2.99 2.57 3.31 ;
      RECT 2.295 2.955 2.555 2.99 ;
      RECT 2.345 1.92 2.505 2.955 ;
      RECT 3.28 1.535 3.54 1.59 ;
      RECT 3.28 1.59 6.33 1.75 ;
      RECT 3.28 1.75 3.54 1.805 ;
      RECT 3.535 0.555 3.795 0.61 ;
      RECT 3.535 0.61 4.29 0.77 ;
      RECT 3.535 0.77 3.795 0.825 ;
      RECT 4 0.53 4.29 0.61 ;
      RECT 4 0.77 4.29 0.85 ;
      RECT 4 1.98 4.29 2.06 ;
      RECT 4 2.06 5.41 2.15 ;
      RECT 4 2.15 4.9 2.22 ;
      RECT 4 2.22 4.515 2.3 ;
      RECT 4.065 2.3 4.515 2.49 ;
      RECT 4.24 2.49 4.515 2.59 ;
      RECT 4.255 2.59 4.515 2.645 ;
      RECT 4.51 1.535 4.77 1.59 ;
      RECT 4.51 1.75 4.77 1.805 ;
      RECT 4.74 1.99 5.41 2.06 ;
      RECT 4.855 1.01 5.145 1.09 ;
      RECT 4.855 1.09 5.89 1.25 ;
      RECT 4.855 1.25 5.145 1.33 ;
      RECT 5.035 2.42 5.325 2.5 ;
      RECT 5.035 2.5 5.44 2.74 ;
      RECT 5.15 1.935 5.41 1.99 ;
      RECT 5.15 2.15 5.41 2.205 ;
      RECT 5.28 2.74 5.44 2.95 ;
      RECT 5.28 2.95 6.32 3.11 ;
      RECT 5.615 1.98 5.905 2.3 ;
      RECT 5.63 1.035 5.89 1.09 ;
      RECT 5.63 1.25 5.89 1.305 ;
      RECT 5.63 2.485 5.89 2.755 ;
      RECT 5.68 2.3 5.84 2.485 ;
      RECT 6.12 0.835 6.38 1.105 ;
      RECT 6.12 2.195 6.38 2.465 ;
      RECT 6.16 2.78 8.24 2.82 ;
      RECT 6.16 2.82 6.945 2.94 ;
      RECT 6.16 2.94 6.32 2.95 ;
      RECT 6.17 1.105 6.33 1.59 ;
      RECT 6.17 1.75 6.33 2.195 ;
      RECT 6.575 1.01 6.865 1.33 ;
      RECT 6.59 1.33 6.85 1.565 ;
      RECT 6.735 2.195 6.995 2.25 ;
      RECT 6.735 2.25 9.435 2.33 ;
      RECT 6.735 2.33 8.24 2.41 ;
      RECT 6.735 2.41 6.995 2.465 ;
      RECT 6.785 2.66 8.24 2.78 ;
      RECT 7.055 1.68 7.345 1.76 ;
      RECT 7.055 1.76 7.81 1.92 ;
      RECT 7.055 1.92 7.345 2 ;
      RECT 7.095 0.835 7.355 1 ;
      RECT 7.095 1 8.955 1.055 ;
      RECT 7.095 1.055 8.65 1.105 ;
      RECT 7.145 1.105 8.65 1.16 ;
      RECT 7.55 1.705 7.81 1.76 ;
      RECT 7.55 1.92 7.81 1.975 ;
      RECT 8.08 1.16 8.24 2.1 ;
      RECT 8.08 2.1 8.285 2.17 ;
      RECT 8.08 2.17 9.435 2.25 ;
      RECT 8.08 2.82 8.24 2.84 ;
      RECT 8.08 2.84 8.285 2.95 ;
      RECT 8.08 2.95 8.465 3 ;
      RECT 8.125 3 8.465 3.01 ;
      RECT 8.125 3.01 9.265 3.11 ;
      RECT 8.305 3.11 9.265 3.17 ;
      RECT 8.44 1.595 8.7 1.65 ;
      RECT 8.44 1.65 10.16 1.81 ;
      RECT 8.44 1.81 8.7 1.865 ;
      RECT 8.49 0.84 8.955 1 ;
      RECT 8.695 0.785 8.955 0.84 ;
      RECT 8.695 2.115 8.955 2.17 ;
      RECT 8.695 2.33 8.955 2.385 ;
      RECT 8.975 2.99 9.265 3.01 ;
      RECT 8.975 3.17 9.265 3.31 ;
      RECT 9.175 2.115 9.435 2.17 ;
      RECT 9.175 2.33 9.435 2.385 ;
      RECT 9.72 2.17 10.4 2.26 ;
      RECT 9.72 2.26 10.14 2.33 ;
      RECT 9.72 2.33 9.88 2.62 ;
      RECT 9.72 2.62 10.14 2.78 ;
      RECT 9.98 0.61 10.815 0.77 ;
      RECT 9.98 0.77 10.14 1.65 ;
      RECT 9.98 2.1 10.4 2.17 ;
      RECT 9.98 2.78 10.14 3.01 ;
      RECT 9.98 3.01 10.815 3.17 ;
      RECT 10 1.81 10.16 1.84 ;
      RECT 10 1.84 10.4 2.1 ;
      RECT 10.355 1.01 10.645 1.33 ;
      RECT 10.42 1.33 10.645 1.34 ;
      RECT 10.48 1.34 10.645 1.42 ;
      RECT 10.48 1.42 10.765 1.52 ;
      RECT 10.48 1.52 11.12 1.58 ;
      RECT 10.555 0.555 10.815 0.61 ;
      RECT 10.555 0.77 10.815 0.825 ;
      RECT 10.555 2.955 10.815 3.01 ;
      RECT 10.555 3.17 10.815 3.225 ;
      RECT 10.605 1.58 11.12 1.68 ;
      RECT 10.91 2.045 11.17 2.1 ;
      RECT 10.91 2.1 12.105 2.26 ;
      RECT 10.91 2.26 11.17 2.315 ;
      RECT 10.92 1.035 11.18 1.09 ;
      RECT 10.92 1.09 12.155 1.105 ;
      RECT 10.92 1.105 12.105 1.25 ;
      RECT 10.92 1.25 11.18 1.305 ;
      RECT 10.96 1.68 11.12 1.69 ;
      RECT 10.96 1.69 11.65 1.85 ;
      RECT 11.175 0.555 11.69 0.825 ;
      RECT 11.175 2.955 11.435 3.01 ;
      RECT 11.175 3.01 12.145 3.17 ;
      RECT 11.175 3.17 11.435 3.225 ;
      RECT 11.375 2.09 11.665 2.1 ;
      RECT 11.375 2.26 11.665 2.41 ;
      RECT 11.39 1.635 11.65 1.69 ;
      RECT 11.39 1.85 11.65 1.905 ;
      RECT 11.4 0.53 11.69 0.555 ;
      RECT 11.4 0.825 11.69 0.85 ;
      RECT 11.855 2.87 12.145 3.01 ;
      RECT 11.855 3.17 12.145 3.19 ;
      RECT 11.895 0.835 12.155 1.09 ;
      RECT 11.895 2.26 12.105 2.375 ;
      RECT 11.895 2.375 12.155 2.645 ;
      RECT 11.945 1.25 12.105 2.1 ;
      RECT 12.33 1.295 12.59 1.565 ;
      RECT 12.38 1 13.385 1.105 ;
      RECT 12.38 1.105 13.335 1.16 ;
      RECT 12.38 1.16 12.59 1.295 ;
      RECT 12.88 0.89 13.385 1 ;
      RECT 13.11 1.16 13.335 1.34 ;
      RECT 13.11 1.34 13.4 1.66 ;
      RECT 13.11 2.35 13.4 2.67 ;
      RECT 13.125 0.835 13.385 0.89 ;
      RECT 14.11 1.035 14.37 1.09 ;
      RECT 14.11 1.09 14.48 1.18 ;
      RECT 14.11 1.18 16.525 1.305 ;
      RECT 14.275 2.42 14.565 2.74 ;
      RECT 14.32 1.305 16.525 1.34 ;
      RECT 14.34 2.74 14.5 2.955 ;
      RECT 14.34 2.955 14.73 3.17 ;
      RECT 14.455 0.53 14.745 0.85 ;
      RECT 14.47 3.17 14.73 3.225 ;
      RECT 14.83 2.485 15.09 2.755 ;
      RECT 14.88 1.34 15.04 2.485 ;
      RECT 16.315 0.555 16.575 0.825 ;
      RECT 16.315 2.955 16.575 3.225 ;
      RECT 16.365 0.825 16.525 1.18 ;
      RECT 16.365 1.34 16.525 2.955 ;
    LAYER Via1 ;
      RECT 1.85 2.235 2.04 2.425 ;
      RECT 2.33 3.055 2.52 3.245 ;
      RECT 4.05 0.595 4.24 0.785 ;
      RECT 4.05 2.045 4.24 2.235 ;
      RECT 4.905 1.075 5.095 1.265 ;
      RECT 5.085 2.485 5.275 2.675 ;
      RECT 5.665 2.045 5.855 2.235 ;
      RECT 6.625 1.075 6.815 1.265 ;
      RECT 7.105 1.745 7.295 1.935 ;
      RECT 9.025 3.055 9.215 3.245 ;
      RECT 10.405 1.075 10.595 1.265 ;
      RECT 11.425 2.155 11.615 2.345 ;
      RECT 11.45 0.595 11.64 0.785 ;
      RECT 11.905 2.935 12.095 3.125 ;
      RECT 13.16 1.405 13.35 1.595 ;
      RECT 13.16 2.415 13.35 2.605 ;
      RECT 14.325 2.485 14.515 2.675 ;
      RECT 14.505 0.595 14.695 0.785 ;
    LAYER Metal2 ;
      RECT 1.8 2.08 4.29 2.24 ;
      RECT 1.8 2.24 2.5 2.28 ;
      RECT 1.8 2.28 2.09 2.58 ;
      RECT 2.28 2.9 2.57 3.05 ;
      RECT 2.28 3.05 7.3 3.06 ;
      RECT 2.28 3.06 6.965 3.19 ;
      RECT 2.28 3.19 5.725 3.25 ;
      RECT 2.28 3.25 2.57 3.4 ;
      RECT 2.3 2.04 4.29 2.08 ;
      RECT 4 0.44 4.29 0.94 ;
      RECT 4 1.89 4.29 2.04 ;
      RECT 4 2.24 4.29 2.39 ;
      RECT 4.045 0.94 4.245 1.89 ;
      RECT 4.54 1.9 4.92 2.1 ;
      RECT 4.54 2.1 4.74 2.48 ;
      RECT 4.54 2.48 5.325 2.68 ;
      RECT 4.72 1.07 5.145 1.42 ;
      RECT 4.72 1.42 4.92 1.9 ;
      RECT 4.855 0.92 5.145 1.07 ;
      RECT 5.035 2.33 5.325 2.48 ;
      RECT 5.035 2.68 5.325 2.83 ;
      RECT 5.525 2.99 7.3 3.05 ;
      RECT 5.615 1.89 5.905 2.04 ;
      RECT 5.615 2.04 6.34 2.24 ;
      RECT 5.615 2.24 5.905 2.39 ;
      RECT 6.14 1.07 10.645 1.27 ;
      RECT 6.14 1.27 6.34 2.04 ;
      RECT 6.575 0.92 6.865 1.07 ;
      RECT 6.575 1.27 6.865 1.42 ;
      RECT 6.765 2.86 7.3 2.99 ;
      RECT 7.055 1.59 7.345 2.09 ;
      RECT 7.1 2.09 7.3 2.86 ;
      RECT 8.975 2.9 9.265 2.99 ;
      RECT 8.975 2.99 11.14 3.19 ;
      RECT 8.975 3.19 9.645 3.25 ;
      RECT 8.975 3.25 9.265 3.4 ;
      RECT 10.355 0.92 10.645 1.07 ;
      RECT 10.355 1.27 10.645 1.42 ;
      RECT 10.94 2.15 11.665 2.35 ;
      RECT 10.94 2.35 11.14 2.99 ;
      RECT 11.375 2 11.665 2.15 ;
      RECT 11.375 2.35 11.665 2.5 ;
      RECT 11.4 0.44 11.69 0.59 ;
      RECT 11.4 0.59 14.745 0.79 ;
      RECT 11.4 0.79 12.1 0.94 ;
      RECT 11.855 2.78 12.145 3.28 ;
      RECT 11.9 0.94 12.1 2.78 ;
      RECT 13.11 1.25 13.4 1.75 ;
      RECT 13.11 2.26 13.4 2.76 ;
      RECT 13.155 1.75 13.355 2.26 ;
      RECT 13.82 0.79 14.02 2.23 ;
      RECT 13.82 2.23 14.085 2.31 ;
      RECT 13.82 2.31 14.52 2.33 ;
      RECT 13.82 2.33 14.565 2.43 ;
      RECT 13.885 2.43 14.565 2.51 ;
      RECT 14.275 2.51 14.565 2.83 ;
      RECT 14.455 0.44 14.745 0.59 ;
      RECT 14.455 0.79 14.745 0.94 ;
  END
END budl_sdfsbn_1

END LIBRARY
