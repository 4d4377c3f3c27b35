VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfbbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfbbn_1 0 0 ;
  SIZE 17.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.34 0.66 1.63 0.98 ;
        RECT 2.255 2.46 2.545 2.485 ;
        RECT 2.255 2.485 2.705 2.755 ;
        RECT 2.255 2.755 2.545 2.78 ;
        RECT 2.295 2.405 2.505 2.46 ;
        RECT 2.295 2.78 2.505 2.835 ;
      LAYER Via1 ;
        RECT 1.39 0.725 1.58 0.915 ;
        RECT 2.305 2.525 2.495 2.715 ;
      LAYER Metal2 ;
        RECT 1.34 0.57 1.63 0.87 ;
        RECT 1.34 0.87 1.875 1.07 ;
        RECT 1.675 1.07 1.875 1.19 ;
        RECT 1.675 1.19 2.02 1.33 ;
        RECT 1.675 1.33 2.165 1.39 ;
        RECT 1.82 1.39 2.165 1.53 ;
        RECT 1.965 1.53 2.165 2.15 ;
        RECT 1.965 2.15 2.5 2.35 ;
        RECT 2.255 2.35 2.5 2.37 ;
        RECT 2.255 2.37 2.545 2.87 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 1.18 0.585 1.385 ;
        RECT 0.25 1.385 0.54 1.5 ;
        RECT 0.25 2.17 0.54 2.49 ;
        RECT 0.265 1.035 0.585 1.18 ;
        RECT 0.375 0.955 0.585 1.035 ;
      LAYER Via1 ;
        RECT 0.3 1.245 0.49 1.435 ;
        RECT 0.3 2.235 0.49 2.425 ;
      LAYER Metal2 ;
        RECT 0.25 1.09 0.54 1.59 ;
        RECT 0.25 2.08 0.54 2.58 ;
        RECT 0.295 1.59 0.495 2.08 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.855 2.235 13.065 2.54 ;
        RECT 12.855 2.54 14.195 2.665 ;
        RECT 12.88 2.665 14.195 2.7 ;
        RECT 13.985 1.635 14.245 1.905 ;
        RECT 14.035 1.905 14.195 2.54 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.55 0.53 14.84 1.33 ;
        RECT 14.565 2.955 14.825 3.225 ;
        RECT 14.615 1.33 14.775 1.995 ;
        RECT 14.615 1.995 14.985 2.425 ;
        RECT 14.615 2.425 14.775 2.955 ;
      LAYER Via1 ;
        RECT 14.6 0.595 14.79 0.785 ;
        RECT 14.6 1.075 14.79 1.265 ;
      LAYER Metal2 ;
        RECT 14.55 0.44 14.84 1.42 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.615 1.98 5.905 2.3 ;
        RECT 5.655 1.925 5.865 1.98 ;
        RECT 5.655 2.3 5.865 2.355 ;
        RECT 8.01 1.76 8.3 2.08 ;
      LAYER Via1 ;
        RECT 5.665 2.045 5.855 2.235 ;
        RECT 8.06 1.825 8.25 2.015 ;
      LAYER Metal2 ;
        RECT 5.615 1.89 5.905 2.04 ;
        RECT 5.615 2.04 8.3 2.17 ;
        RECT 5.615 2.17 8.255 2.24 ;
        RECT 5.615 2.24 5.905 2.39 ;
        RECT 8.01 1.67 8.3 2.04 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.655 0.555 15.915 0.825 ;
        RECT 15.655 2.955 15.945 2.99 ;
        RECT 15.655 2.99 15.985 3.225 ;
        RECT 15.695 3.225 15.985 3.31 ;
        RECT 15.705 0.825 15.865 1.09 ;
        RECT 15.705 1.09 16.155 1.25 ;
        RECT 15.735 2.935 15.945 2.955 ;
        RECT 15.735 3.31 15.945 3.365 ;
        RECT 15.93 1.25 16.155 1.27 ;
        RECT 15.93 1.27 16.22 1.59 ;
      LAYER Via1 ;
        RECT 15.745 3.055 15.935 3.245 ;
        RECT 15.98 1.335 16.17 1.525 ;
      LAYER Metal2 ;
        RECT 15.695 2.9 15.985 3.4 ;
        RECT 15.74 1.44 16.22 1.68 ;
        RECT 15.74 1.68 15.94 2.9 ;
        RECT 15.93 1.18 16.22 1.44 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.19 2.075 16.45 2.345 ;
        RECT 16.215 1.925 16.425 2.075 ;
        RECT 16.215 2.345 16.425 2.355 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 2.375 3.97 2.645 ;
        RECT 3.735 2.295 3.945 2.375 ;
        RECT 3.735 2.645 3.945 2.725 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.28 4 ;
        RECT 0.86 3.02 1.02 3.56 ;
        RECT 1.985 3.02 2.145 3.56 ;
        RECT 3.62 2.96 3.78 3.56 ;
        RECT 5.29 2.96 5.45 3.56 ;
        RECT 8.62 3.02 8.78 3.56 ;
        RECT 10.325 2.96 10.485 3.56 ;
        RECT 12.91 3.02 13.07 3.56 ;
        RECT 14.035 3.02 14.195 3.56 ;
        RECT 16.285 2.96 16.445 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0.86 0.22 1.02 0.76 ;
        RECT 3.62 0.22 3.78 0.76 ;
        RECT 5.835 0.22 5.995 0.82 ;
        RECT 8.075 0.22 8.235 0.76 ;
        RECT 10.325 0.22 10.485 0.82 ;
        RECT 12.91 0.22 13.07 0.76 ;
        RECT 14.035 0.22 14.195 0.77 ;
        RECT 16.285 0.22 16.445 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.52 1.705 1.02 1.8 ;
      RECT 0.52 1.8 1.04 1.975 ;
      RECT 0.86 1.42 1.52 1.51 ;
      RECT 0.86 1.51 1.04 1.58 ;
      RECT 0.86 1.58 1.02 1.705 ;
      RECT 0.88 1.35 2.4 1.37 ;
      RECT 0.88 1.37 1.565 1.42 ;
      RECT 0.88 1.975 1.04 2.37 ;
      RECT 0.88 2.37 1.565 2.375 ;
      RECT 0.88 2.375 1.615 2.53 ;
      RECT 1.355 2.53 1.615 2.645 ;
      RECT 1.36 1.26 2.705 1.305 ;
      RECT 1.36 1.305 2.4 1.35 ;
      RECT 1.405 1.21 3.3 1.25 ;
      RECT 1.405 1.25 2.705 1.26 ;
      RECT 1.935 0.505 2.195 0.56 ;
      RECT 1.935 0.56 3.285 0.72 ;
      RECT 1.935 0.72 2.195 0.775 ;
      RECT 2.24 1.09 3.3 1.21 ;
      RECT 2.445 1.035 2.705 1.04 ;
      RECT 2.445 1.04 3.3 1.09 ;
      RECT 2.735 1.485 2.995 1.54 ;
      RECT 2.735 1.54 3.92 1.62 ;
      RECT 2.735 1.62 3.44 1.7 ;
      RECT 2.735 1.7 2.995 1.755 ;
      RECT 3.01 0.96 3.3 1.04 ;
      RECT 3.01 1.25 3.3 1.28 ;
      RECT 3.01 2.93 3.3 3.25 ;
      RECT 3.025 0.505 3.285 0.56 ;
      RECT 3.025 0.72 3.285 0.775 ;
      RECT 3.075 2.13 3.49 2.29 ;
      RECT 3.075 2.29 3.235 2.93 ;
      RECT 3.28 1.46 3.92 1.54 ;
      RECT 3.33 1.92 4.325 1.96 ;
      RECT 3.33 1.96 4.07 2.08 ;
      RECT 3.33 2.08 3.49 2.13 ;
      RECT 3.695 1.01 3.985 1.33 ;
      RECT 3.695 1.33 3.92 1.46 ;
      RECT 3.91 1.8 4.325 1.92 ;
      RECT 4.115 0.555 4.375 0.825 ;
      RECT 4.115 2.955 4.4 3.17 ;
      RECT 4.115 3.17 4.375 3.225 ;
      RECT 4.165 0.825 4.325 1.8 ;
      RECT 4.24 2.25 5.225 2.37 ;
      RECT 4.24 2.37 5.16 2.41 ;
      RECT 4.24 2.41 4.4 2.955 ;
      RECT 4.695 0.555 4.955 0.61 ;
      RECT 4.695 0.61 5.45 0.77 ;
      RECT 4.695 0.77 4.955 0.825 ;
      RECT 4.695 2.955 4.955 3.225 ;
      RECT 4.745 2.62 5.74 2.66 ;
      RECT 4.745 2.66 5.84 2.78 ;
      RECT 4.745 2.78 4.955 2.955 ;
      RECT 4.935 2.05 5.225 2.25 ;
      RECT 5.135 1.34 5.425 1.42 ;
      RECT 5.135 1.42 5.74 1.46 ;
      RECT 5.135 1.46 5.84 1.58 ;
      RECT 5.135 1.58 6.37 1.62 ;
      RECT 5.135 1.62 5.425 1.66 ;
      RECT 5.29 0.77 5.45 1 ;
      RECT 5.29 1 6.565 1.06 ;
      RECT 5.29 1.06 6.32 1.16 ;
      RECT 5.58 2.78 5.84 2.82 ;
      RECT 5.68 1.62 6.37 1.74 ;
      RECT 5.68 2.82 5.84 3.01 ;
      RECT 5.68 3.01 6.33 3.17 ;
      RECT 6.07 2.955 6.33 3.01 ;
      RECT 6.07 3.17 6.33 3.225 ;
      RECT 6.11 1.525 6.37 1.58 ;
      RECT 6.11 1.74 6.37 1.92 ;
      RECT 6.11 1.92 6.82 2.08 ;
      RECT 6.11 2.08 6.37 2.135 ;
      RECT 6.16 0.9 6.565 1 ;
      RECT 6.355 0.555 6.615 0.825 ;
      RECT 6.355 0.825 6.565 0.9 ;
      RECT 6.355 2.485 6.615 2.62 ;
      RECT 6.355 2.62 6.8 2.66 ;
      RECT 6.355 2.66 11.995 2.74 ;
      RECT 6.355 2.74 10.64 2.755 ;
      RECT 6.405 2.755 10.64 2.76 ;
      RECT 6.405 2.76 10.195 2.78 ;
      RECT 6.595 1.38 6.885 1.7 ;
      RECT 6.64 2.78 10.16 2.82 ;
      RECT 6.66 2.08 6.82 2.13 ;
      RECT 6.66 2.13 7.11 2.195 ;
      RECT 6.66 2.195 7.16 2.29 ;
      RECT 6.885 0.66 7.175 0.98 ;
      RECT 6.9 2.29 7.16 2.465 ;
      RECT 7.24 1.35 7.705 1.69 ;
      RECT 7.24 1.69 7.76 1.85 ;
      RECT 7.445 0.785 7.705 0.9 ;
      RECT 7.445 0.9 7.945 0.94 ;
      RECT 7.445 0.94 8.49 1 ;
      RECT 7.445 1 10.64 1.035 ;
      RECT 7.445 1.035 10.69 1.055 ;
      RECT 7.445 1.295 7.705 1.35 ;
      RECT 7.495 1.055 10.69 1.06 ;
      RECT 7.6 1.85 7.76 2.66 ;
      RECT 7.735 3.015 7.995 3.04 ;
      RECT 7.735 3.04 8.305 3.285 ;
      RECT 7.785 1.06 10.69 1.1 ;
      RECT 8.015 3.285 8.305 3.36 ;
      RECT 8.33 1.1 10.69 1.16 ;
      RECT 8.555 1.8 9.12 1.975 ;
      RECT 8.555 1.975 9.07 2.04 ;
      RECT 8.555 2.04 8.845 2.12 ;
      RECT 8.57 0.505 8.83 0.56 ;
      RECT 8.57 0.56 9.955 0.72 ;
      RECT 8.57 0.72 8.83 0.775 ;
      RECT 8.86 1.705 9.12 1.8 ;
      RECT 9.15 0.945 9.41 1 ;
      RECT 9.15 1.16 10.69 1.215 ;
      RECT 9.455 1.61 9.745 1.93 ;
      RECT 9.52 1.215 10.69 1.305 ;
      RECT 9.52 1.305 10.64 1.38 ;
      RECT 9.52 1.38 10.16 1.42 ;
      RECT 9.52 1.42 9.68 1.61 ;
      RECT 9.68 3.04 9.97 3.36 ;
      RECT 9.695 0.505 9.955 0.56 ;
      RECT 9.695 0.72 9.955 0.775 ;
      RECT 9.695 3.015 9.955 3.04 ;
      RECT 9.985 1.635 11.12 1.74 ;
      RECT 9.985 1.74 10.705 1.905 ;
      RECT 10 2.62 11.995 2.66 ;
      RECT 10.035 2.6 11.995 2.62 ;
      RECT 10.415 1.61 11.12 1.635 ;
      RECT 10.415 1.905 10.705 1.93 ;
      RECT 10.48 1.58 11.12 1.61 ;
      RECT 10.48 2.58 11.995 2.6 ;
      RECT 10.705 2.93 10.995 3.01 ;
      RECT 10.705 3.01 11.455 3.17 ;
      RECT 10.705 3.17 10.995 3.25 ;
      RECT 10.96 0.67 11.455 0.825 ;
      RECT 10.96 0.825 11.405 0.83 ;
      RECT 10.96 0.83 11.12 1.58 ;
      RECT 11.195 0.555 11.455 0.67 ;
      RECT 11.195 2.075 11.755 2.1 ;
      RECT 11.195 2.1 12.525 2.26 ;
      RECT 11.195 2.26 11.755 2.3 ;
      RECT 11.195 2.3 11.455 2.345 ;
      RECT 11.195 2.955 11.455 3.01 ;
      RECT 11.195 3.17 11.455 3.225 ;
      RECT 11.39 1.525 11.65 1.58 ;
      RECT 11.39 1.58 12.08 1.69 ;
      RECT 11.39 1.69 13.65 1.74 ;
      RECT 11.39 1.74 11.65 1.795 ;
      RECT 11.465 1.98 11.755 2.075 ;
      RECT 11.53 2.54 11.995 2.58 ;
      RECT 11.735 0.555 12.625 0.71 ;
      RECT 11.735 0.71 11.995 0.825 ;
      RECT 11.735 2.485 11.995 2.54 ;
      RECT 11.735 2.74 11.995 2.755 ;
      RECT 11.735 2.955 11.995 3.01 ;
      RECT 11.735 3.01 12.59 3.17 ;
      RECT 11.735 3.17 11.995 3.225 ;
      RECT 11.785 0.55 12.625 0.555 ;
      RECT 11.855 1.01 12.145 1.035 ;
      RECT 11.855 1.035 12.575 1.305 ;
      RECT 11.855 1.305 12.145 1.33 ;
      RECT 11.92 1.74 13.65 1.85 ;
      RECT 12.3 2.87 12.59 3.01 ;
      RECT 12.3 3.17 12.59 3.19 ;
      RECT 12.315 2.26 12.525 2.375 ;
      RECT 12.315 2.375 12.575 2.645 ;
      RECT 12.335 0.42 12.625 0.55 ;
      RECT 12.335 0.71 12.625 0.74 ;
      RECT 12.57 1.635 12.83 1.69 ;
      RECT 12.57 1.85 12.83 1.905 ;
      RECT 13.44 0.505 13.7 0.775 ;
      RECT 13.44 2.075 13.7 2.345 ;
      RECT 13.49 0.775 13.65 1.69 ;
      RECT 13.49 1.85 13.65 2.075 ;
      RECT 15.095 0.53 15.385 0.85 ;
      RECT 15.095 2.99 15.385 3.31 ;
      RECT 15.11 1.365 15.37 1.42 ;
      RECT 15.11 1.42 15.61 1.635 ;
      RECT 15.11 2.955 15.37 2.99 ;
      RECT 15.4 2.485 15.66 2.54 ;
      RECT 15.4 2.54 16.955 2.7 ;
      RECT 15.4 2.7 15.66 2.755 ;
      RECT 15.45 1.635 15.61 2.485 ;
      RECT 16.745 0.555 17.005 0.825 ;
      RECT 16.745 2.955 17.005 3.225 ;
      RECT 16.795 0.825 16.955 2.54 ;
      RECT 16.795 2.7 16.955 2.955 ;
    LAYER Via1 ;
      RECT 3.06 1.025 3.25 1.215 ;
      RECT 3.06 2.995 3.25 3.185 ;
      RECT 3.745 1.075 3.935 1.265 ;
      RECT 4.985 2.115 5.175 2.305 ;
      RECT 5.185 1.405 5.375 1.595 ;
      RECT 6.645 1.445 6.835 1.635 ;
      RECT 6.935 0.725 7.125 0.915 ;
      RECT 8.065 3.105 8.255 3.295 ;
      RECT 8.605 1.865 8.795 2.055 ;
      RECT 9.505 1.675 9.695 1.865 ;
      RECT 9.73 3.105 9.92 3.295 ;
      RECT 10.465 1.675 10.655 1.865 ;
      RECT 10.755 2.995 10.945 3.185 ;
      RECT 11.515 2.045 11.705 2.235 ;
      RECT 11.905 1.075 12.095 1.265 ;
      RECT 12.35 2.935 12.54 3.125 ;
      RECT 12.385 0.485 12.575 0.675 ;
      RECT 15.145 0.595 15.335 0.785 ;
      RECT 15.145 3.055 15.335 3.245 ;
    LAYER Metal2 ;
      RECT 3.01 0.87 3.3 1.37 ;
      RECT 3.01 2.84 3.3 2.99 ;
      RECT 3.01 2.99 5.76 3.06 ;
      RECT 3.01 3.06 4.925 3.19 ;
      RECT 3.01 3.19 3.3 3.34 ;
      RECT 3.055 1.37 3.3 1.56 ;
      RECT 3.055 1.56 3.51 1.76 ;
      RECT 3.31 1.76 3.51 1.82 ;
      RECT 3.31 1.82 4.345 1.9 ;
      RECT 3.31 1.9 4.42 2.02 ;
      RECT 3.695 0.92 3.985 1.07 ;
      RECT 3.695 1.07 4.345 1.19 ;
      RECT 3.695 1.19 4.42 1.2 ;
      RECT 3.695 1.2 5.38 1.25 ;
      RECT 3.695 1.25 5.425 1.33 ;
      RECT 3.695 1.33 6.34 1.39 ;
      RECT 3.695 1.39 3.985 1.42 ;
      RECT 4.145 2.02 4.42 2.04 ;
      RECT 4.145 2.04 5.225 2.1 ;
      RECT 4.22 1.39 6.34 1.4 ;
      RECT 4.22 2.1 5.225 2.24 ;
      RECT 4.725 2.86 5.76 2.99 ;
      RECT 4.935 1.96 5.225 2.04 ;
      RECT 4.935 2.24 5.225 2.46 ;
      RECT 5.135 1.4 6.3 1.53 ;
      RECT 5.135 1.53 5.425 1.75 ;
      RECT 5.56 2.6 8.74 2.72 ;
      RECT 5.56 2.72 6.84 2.8 ;
      RECT 5.56 2.8 5.76 2.86 ;
      RECT 6.1 1.2 6.34 1.33 ;
      RECT 6.14 0.88 7.175 1.07 ;
      RECT 6.14 1.07 7.13 1.08 ;
      RECT 6.14 1.08 6.34 1.2 ;
      RECT 6.595 1.29 6.885 1.44 ;
      RECT 6.595 1.44 7.78 1.64 ;
      RECT 6.595 1.64 6.885 1.79 ;
      RECT 6.64 2.52 8.74 2.6 ;
      RECT 6.885 0.57 7.175 0.88 ;
      RECT 7.58 1.24 12.145 1.27 ;
      RECT 7.58 1.27 8.255 1.44 ;
      RECT 8.015 2.95 8.305 3.2 ;
      RECT 8.015 3.2 10.18 3.3 ;
      RECT 8.015 3.3 9.97 3.4 ;
      RECT 8.015 3.4 8.305 3.45 ;
      RECT 8.055 1.07 12.145 1.24 ;
      RECT 8.54 1.9 8.845 2.21 ;
      RECT 8.54 2.21 8.74 2.52 ;
      RECT 8.555 1.71 8.845 1.9 ;
      RECT 9.455 1.52 9.745 1.67 ;
      RECT 9.455 1.67 10.18 1.87 ;
      RECT 9.455 1.87 9.745 2.02 ;
      RECT 9.68 2.95 10.18 3.2 ;
      RECT 9.68 3.4 9.97 3.45 ;
      RECT 9.98 1.87 10.18 2.95 ;
      RECT 10.415 1.52 10.705 2.02 ;
      RECT 10.46 2.02 10.66 2.84 ;
      RECT 10.46 2.84 10.995 3.19 ;
      RECT 10.705 3.19 10.995 3.34 ;
      RECT 10.94 1.27 11.14 1.67 ;
      RECT 10.94 1.67 11.62 1.86 ;
      RECT 10.94 1.86 11.71 1.87 ;
      RECT 11.42 1.87 11.71 1.89 ;
      RECT 11.42 1.89 11.755 2.06 ;
      RECT 11.465 2.06 11.755 2.39 ;
      RECT 11.855 0.92 12.145 1.07 ;
      RECT 11.855 1.27 12.145 1.42 ;
      RECT 12.3 2.78 12.59 2.93 ;
      RECT 12.3 2.93 14.505 3.05 ;
      RECT 12.3 3.05 15.385 3.13 ;
      RECT 12.3 3.13 12.59 3.28 ;
      RECT 12.335 0.33 12.625 0.83 ;
      RECT 12.345 2.6 12.58 2.78 ;
      RECT 12.38 0.83 12.58 2.6 ;
      RECT 14.305 3.13 15.385 3.25 ;
      RECT 15.095 0.44 15.385 0.94 ;
      RECT 15.095 2.9 15.385 3.05 ;
      RECT 15.095 3.25 15.385 3.4 ;
      RECT 15.14 0.94 15.34 1.2 ;
      RECT 15.14 1.2 15.46 1.4 ;
      RECT 15.14 2.64 15.46 2.84 ;
      RECT 15.14 2.84 15.385 2.9 ;
      RECT 15.26 1.4 15.46 2.64 ;
  END
END budl_sdfbbn_1

END LIBRARY
