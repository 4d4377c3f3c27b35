VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfsbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfsbn_1 0 0 ;
  SIZE 19.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6708 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.475 3.015 3.735 3.07 ;
        RECT 3.475 3.07 4.885 3.23 ;
        RECT 3.475 3.23 3.735 3.285 ;
        RECT 4.595 1.46 4.885 1.78 ;
        RECT 4.595 2.99 4.885 3.07 ;
        RECT 4.595 3.23 4.885 3.31 ;
        RECT 4.695 0.905 4.995 1 ;
        RECT 4.695 1 4.905 1.335 ;
        RECT 4.695 1.335 4.885 1.46 ;
        RECT 4.72 0.84 5.045 0.865 ;
        RECT 4.72 0.865 4.995 0.905 ;
        RECT 4.785 0.595 5.045 0.84 ;
      LAYER Via1 ;
        RECT 4.645 1.525 4.835 1.715 ;
        RECT 4.645 3.055 4.835 3.245 ;
      LAYER Metal2 ;
        RECT 4.595 1.37 4.885 1.87 ;
        RECT 4.595 2.9 4.885 3.4 ;
        RECT 4.64 1.87 4.84 2.9 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.035 0.595 1.305 ;
        RECT 0.335 2.115 0.595 2.385 ;
        RECT 0.375 1.305 0.585 1.505 ;
        RECT 0.385 1.505 0.545 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.75 1.635 15.01 1.905 ;
        RECT 14.775 1.555 14.985 1.635 ;
        RECT 14.775 1.905 14.985 1.985 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.215 0.955 16.425 1.385 ;
        RECT 16.24 0.65 16.675 0.825 ;
        RECT 16.24 0.825 16.425 0.955 ;
        RECT 16.24 1.385 16.4 2.955 ;
        RECT 16.24 2.955 16.675 3.17 ;
        RECT 16.415 0.555 16.675 0.65 ;
        RECT 16.415 3.17 16.675 3.225 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.62 0.66 17.91 0.98 ;
        RECT 17.635 0.555 17.895 0.66 ;
        RECT 17.635 2.955 18.08 3.17 ;
        RECT 17.635 3.17 17.895 3.225 ;
        RECT 17.655 0.475 17.865 0.555 ;
        RECT 17.855 2.35 18.145 2.67 ;
        RECT 17.92 2.67 18.08 2.955 ;
      LAYER Via1 ;
        RECT 17.67 0.725 17.86 0.915 ;
        RECT 17.905 2.415 18.095 2.605 ;
      LAYER Metal2 ;
        RECT 17.62 0.57 17.91 1.07 ;
        RECT 17.665 1.07 17.865 2.26 ;
        RECT 17.665 2.26 18.145 2.61 ;
        RECT 17.855 2.61 18.145 2.76 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.135 1.555 18.345 1.635 ;
        RECT 18.135 1.635 18.595 1.905 ;
        RECT 18.135 1.905 18.345 1.985 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.635 3.01 1.69 ;
        RECT 2.75 1.69 3.945 1.85 ;
        RECT 2.75 1.85 3.01 1.905 ;
        RECT 3.735 1.555 3.945 1.69 ;
        RECT 3.735 1.85 3.945 1.985 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 19.68 4 ;
        RECT 0.99 3.02 1.15 3.56 ;
        RECT 2.915 3.02 3.075 3.56 ;
        RECT 5.19 3.02 5.35 3.56 ;
        RECT 8.68 3.02 8.84 3.56 ;
        RECT 11.405 2.96 11.565 3.56 ;
        RECT 14.445 3.02 14.605 3.56 ;
        RECT 15.755 3.02 15.915 3.56 ;
        RECT 18.385 2.96 18.545 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.68 0.22 ;
        RECT 0.99 0.22 1.15 0.76 ;
        RECT 2.305 0.22 2.465 0.76 ;
        RECT 4.225 0.22 4.385 0.86 ;
        RECT 5.545 0.22 5.705 0.86 ;
        RECT 8.075 0.22 8.235 0.82 ;
        RECT 10.185 0.22 10.345 0.76 ;
        RECT 11.405 0.22 11.565 0.82 ;
        RECT 14.445 0.22 14.605 0.76 ;
        RECT 15.755 0.22 15.915 0.77 ;
        RECT 18.385 0.22 18.545 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.765 1.485 1.325 1.62 ;
      RECT 0.765 1.62 1.025 1.755 ;
      RECT 0.815 1.46 1.325 1.485 ;
      RECT 0.815 1.755 0.975 2.62 ;
      RECT 0.815 2.62 1.52 2.78 ;
      RECT 1.1 1.04 1.39 1.36 ;
      RECT 1.1 1.36 1.325 1.46 ;
      RECT 1.36 2.78 1.52 2.95 ;
      RECT 1.36 2.95 1.755 2.955 ;
      RECT 1.36 2.955 1.805 3.11 ;
      RECT 1.545 0.555 1.805 0.825 ;
      RECT 1.545 3.11 1.805 3.225 ;
      RECT 1.595 0.825 1.755 1.58 ;
      RECT 1.595 1.58 1.99 1.74 ;
      RECT 1.83 1.74 1.99 1.8 ;
      RECT 1.83 1.8 2 1.96 ;
      RECT 1.84 1.96 2 2.6 ;
      RECT 1.84 2.6 2.23 2.76 ;
      RECT 2.005 1.04 2.295 1.09 ;
      RECT 2.005 1.09 3.735 1.25 ;
      RECT 2.005 1.25 2.465 1.28 ;
      RECT 2.005 1.28 2.295 1.36 ;
      RECT 2.07 2.76 2.23 2.93 ;
      RECT 2.07 2.93 2.545 3.17 ;
      RECT 2.255 3.17 2.545 3.25 ;
      RECT 2.675 2.09 2.965 2.17 ;
      RECT 2.675 2.17 3.075 2.25 ;
      RECT 2.675 2.25 3.44 2.41 ;
      RECT 3.28 2.41 3.44 2.66 ;
      RECT 3.28 2.66 5.17 2.7 ;
      RECT 3.28 2.7 4.64 2.76 ;
      RECT 3.28 2.76 4.435 2.82 ;
      RECT 3.475 1.035 3.735 1.09 ;
      RECT 3.475 1.25 3.735 1.305 ;
      RECT 4.175 2.605 5.17 2.66 ;
      RECT 4.175 2.82 4.435 2.875 ;
      RECT 4.24 2.6 5.17 2.605 ;
      RECT 4.48 2.54 5.17 2.6 ;
      RECT 5.01 1.92 5.58 1.975 ;
      RECT 5.01 1.975 5.35 2.08 ;
      RECT 5.01 2.08 5.17 2.54 ;
      RECT 5.14 1.155 6.32 1.25 ;
      RECT 5.14 1.25 5.4 1.425 ;
      RECT 5.19 1.09 6.965 1.1 ;
      RECT 5.19 1.1 6.32 1.155 ;
      RECT 5.19 1.8 5.58 1.92 ;
      RECT 5.2 1.76 5.58 1.8 ;
      RECT 5.32 1.705 5.58 1.76 ;
      RECT 5.835 1.72 6.125 2.04 ;
      RECT 5.835 2.99 6.125 3.07 ;
      RECT 5.835 3.07 6.965 3.23 ;
      RECT 5.835 3.23 6.125 3.31 ;
      RECT 5.9 1.25 6.06 1.72 ;
      RECT 6.16 0.94 6.965 1.09 ;
      RECT 6.35 1.785 6.865 2.055 ;
      RECT 6.575 1.76 6.865 1.785 ;
      RECT 6.575 2.055 6.865 2.08 ;
      RECT 6.59 1.295 6.85 1.35 ;
      RECT 6.59 1.35 7.27 1.42 ;
      RECT 6.59 1.42 10.6 1.51 ;
      RECT 6.59 1.51 6.85 1.565 ;
      RECT 6.705 0.835 6.965 0.94 ;
      RECT 6.705 1.1 6.965 1.105 ;
      RECT 6.705 3.015 6.965 3.07 ;
      RECT 6.705 3.23 6.965 3.285 ;
      RECT 7.06 1.785 7.525 1.96 ;
      RECT 7.06 1.96 7.32 2.055 ;
      RECT 7.11 1.51 8.235 1.58 ;
      RECT 7.315 0.835 7.575 0.92 ;
      RECT 7.315 0.92 7.825 1 ;
      RECT 7.315 1 8.72 1.105 ;
      RECT 7.315 2.525 7.825 2.795 ;
      RECT 7.365 1.105 8.72 1.16 ;
      RECT 7.365 1.58 7.525 1.785 ;
      RECT 7.535 1.16 7.825 1.24 ;
      RECT 7.535 2.5 7.825 2.525 ;
      RECT 7.535 2.795 7.825 2.82 ;
      RECT 7.775 1.76 8.065 1.84 ;
      RECT 7.775 1.84 10.225 2 ;
      RECT 7.775 2 8.065 2.08 ;
      RECT 8.025 2.525 8.285 2.58 ;
      RECT 8.025 2.58 10.905 2.74 ;
      RECT 8.025 2.74 8.285 2.795 ;
      RECT 8.075 1.35 8.72 1.42 ;
      RECT 8.535 0.555 8.795 0.825 ;
      RECT 8.535 0.825 8.72 1 ;
      RECT 8.56 1.51 10.6 1.58 ;
      RECT 8.975 0.42 9.265 0.74 ;
      RECT 8.99 0.945 9.25 1.215 ;
      RECT 9.04 0.74 9.2 0.945 ;
      RECT 9.145 2.99 9.435 3.07 ;
      RECT 9.145 3.07 10.3 3.23 ;
      RECT 9.145 3.23 9.435 3.31 ;
      RECT 9.335 2.525 9.595 2.58 ;
      RECT 9.335 2.74 9.595 2.795 ;
      RECT 9.495 0.92 9.785 1 ;
      RECT 9.495 1 10.905 1.105 ;
      RECT 9.495 1.105 10.64 1.16 ;
      RECT 9.495 1.16 9.785 1.24 ;
      RECT 9.935 1.76 10.225 1.84 ;
      RECT 9.935 2 10.225 2.08 ;
      RECT 10.04 3.015 10.3 3.07 ;
      RECT 10.04 3.23 10.3 3.285 ;
      RECT 10.44 1.58 10.6 1.8 ;
      RECT 10.44 1.8 10.64 1.88 ;
      RECT 10.44 1.88 12.33 1.92 ;
      RECT 10.44 1.92 11.6 1.96 ;
      RECT 10.48 0.89 10.905 1 ;
      RECT 10.48 1.96 11.565 2 ;
      RECT 10.48 2 11.33 2.04 ;
      RECT 10.645 0.835 10.905 0.89 ;
      RECT 10.645 2.525 10.905 2.58 ;
      RECT 10.645 2.74 10.905 2.795 ;
      RECT 11.105 2.46 11.395 2.78 ;
      RECT 11.12 1.065 11.38 1.12 ;
      RECT 11.12 1.12 12.075 1.28 ;
      RECT 11.12 1.28 11.38 1.335 ;
      RECT 11.17 1.84 12.33 1.88 ;
      RECT 11.405 1.8 12.33 1.84 ;
      RECT 11.44 1.76 12.075 1.8 ;
      RECT 11.915 0.61 12.73 0.77 ;
      RECT 11.915 0.77 12.075 1.12 ;
      RECT 11.915 1.92 12.33 1.96 ;
      RECT 12.12 2.485 14.045 2.59 ;
      RECT 12.12 2.59 12.505 2.7 ;
      RECT 12.12 2.7 12.38 2.755 ;
      RECT 12.17 1.96 12.33 2.43 ;
      RECT 12.17 2.43 14.045 2.485 ;
      RECT 12.335 1.01 12.625 1.33 ;
      RECT 12.4 0.77 12.73 0.825 ;
      RECT 12.4 0.825 12.56 1.01 ;
      RECT 12.455 2.93 12.745 3.25 ;
      RECT 12.47 0.555 12.73 0.61 ;
      RECT 12.63 1.72 12.92 1.745 ;
      RECT 12.63 1.745 13.08 2.015 ;
      RECT 12.63 2.015 12.92 2.04 ;
      RECT 12.82 1.025 13.08 1.08 ;
      RECT 12.82 1.08 13.995 1.155 ;
      RECT 12.82 1.155 14.045 1.24 ;
      RECT 12.82 1.24 13.08 1.295 ;
      RECT 13.075 0.555 13.335 0.65 ;
      RECT 13.075 0.65 14.06 0.81 ;
      RECT 13.075 0.81 13.335 0.825 ;
      RECT 13.075 2.955 13.335 3.01 ;
      RECT 13.075 3.01 14.06 3.17 ;
      RECT 13.075 3.17 13.335 3.225 ;
      RECT 13.77 0.57 14.06 0.65 ;
      RECT 13.77 0.81 14.06 0.89 ;
      RECT 13.77 2.87 14.06 3.01 ;
      RECT 13.77 3.17 14.06 3.19 ;
      RECT 13.785 1.24 14.045 1.425 ;
      RECT 13.785 2.375 14.045 2.43 ;
      RECT 13.785 2.59 14.045 2.645 ;
      RECT 13.835 1.425 13.995 2.375 ;
      RECT 14.22 1.635 14.48 1.905 ;
      RECT 14.27 1.58 14.48 1.635 ;
      RECT 14.32 1.26 15.44 1.37 ;
      RECT 14.32 1.37 14.605 1.42 ;
      RECT 14.32 1.42 14.48 1.58 ;
      RECT 14.445 1.21 15.31 1.26 ;
      RECT 15.1 0.505 15.36 0.775 ;
      RECT 15.1 2.195 15.44 2.41 ;
      RECT 15.1 2.41 15.36 2.465 ;
      RECT 15.15 0.775 15.31 1.21 ;
      RECT 15.15 1.37 15.44 1.42 ;
      RECT 15.28 1.42 15.44 2.195 ;
      RECT 16.655 2.35 16.945 2.6 ;
      RECT 16.655 2.6 17.055 2.67 ;
      RECT 16.67 1.025 16.93 1.08 ;
      RECT 16.67 1.08 17.415 1.21 ;
      RECT 16.67 1.21 19.055 1.24 ;
      RECT 16.67 1.24 16.93 1.295 ;
      RECT 16.72 2.67 17.055 2.76 ;
      RECT 16.895 2.76 17.055 2.955 ;
      RECT 16.895 2.955 17.285 3.17 ;
      RECT 17.01 0.53 17.3 0.85 ;
      RECT 17.025 3.17 17.285 3.225 ;
      RECT 17.255 1.24 19.055 1.37 ;
      RECT 17.38 2.485 17.64 2.755 ;
      RECT 17.43 1.37 17.59 2.485 ;
      RECT 18.845 0.555 19.105 0.825 ;
      RECT 18.845 2.955 19.105 3.225 ;
      RECT 18.895 0.825 19.055 1.21 ;
      RECT 18.895 1.37 19.055 2.955 ;
    LAYER Via1 ;
      RECT 1.15 1.105 1.34 1.295 ;
      RECT 2.055 1.105 2.245 1.295 ;
      RECT 2.305 2.995 2.495 3.185 ;
      RECT 2.725 2.155 2.915 2.345 ;
      RECT 5.885 1.785 6.075 1.975 ;
      RECT 5.885 3.055 6.075 3.245 ;
      RECT 6.625 1.825 6.815 2.015 ;
      RECT 7.585 0.985 7.775 1.175 ;
      RECT 7.585 2.565 7.775 2.755 ;
      RECT 7.825 1.825 8.015 2.015 ;
      RECT 9.025 0.485 9.215 0.675 ;
      RECT 9.195 3.055 9.385 3.245 ;
      RECT 9.545 0.985 9.735 1.175 ;
      RECT 9.985 1.825 10.175 2.015 ;
      RECT 11.155 2.525 11.345 2.715 ;
      RECT 12.385 1.075 12.575 1.265 ;
      RECT 12.505 2.995 12.695 3.185 ;
      RECT 12.68 1.785 12.87 1.975 ;
      RECT 13.82 0.635 14.01 0.825 ;
      RECT 13.82 2.935 14.01 3.125 ;
      RECT 16.705 2.415 16.895 2.605 ;
      RECT 17.06 0.595 17.25 0.785 ;
    LAYER Metal2 ;
      RECT 1.1 0.95 1.39 1.1 ;
      RECT 1.1 1.1 2.295 1.2 ;
      RECT 1.1 1.2 2.5 1.3 ;
      RECT 1.1 1.3 1.39 1.45 ;
      RECT 2.005 0.95 2.295 1.1 ;
      RECT 2.005 1.3 2.5 1.45 ;
      RECT 2.255 2.84 2.545 2.93 ;
      RECT 2.255 2.93 3.27 2.96 ;
      RECT 2.255 2.96 2.98 3.13 ;
      RECT 2.255 3.13 2.545 3.34 ;
      RECT 2.3 1.45 2.5 1.67 ;
      RECT 2.3 1.67 2.98 1.87 ;
      RECT 2.675 1.87 2.98 2.35 ;
      RECT 2.675 2.35 2.965 2.5 ;
      RECT 2.78 2.76 3.45 2.9 ;
      RECT 2.78 2.9 3.27 2.93 ;
      RECT 3.07 2.7 3.45 2.76 ;
      RECT 3.25 1.78 3.46 1.98 ;
      RECT 3.25 1.98 3.45 2.7 ;
      RECT 3.26 0.98 3.705 1.18 ;
      RECT 3.26 1.18 3.46 1.78 ;
      RECT 3.505 0.53 5.37 0.58 ;
      RECT 3.505 0.58 4.42 0.73 ;
      RECT 3.505 0.73 3.705 0.98 ;
      RECT 4.22 0.38 5.37 0.53 ;
      RECT 5.17 0.58 5.37 0.88 ;
      RECT 5.17 0.88 5.38 1.08 ;
      RECT 5.18 1.08 5.38 1.19 ;
      RECT 5.18 1.19 6.82 1.39 ;
      RECT 5.835 1.63 6.125 2.13 ;
      RECT 5.835 2.9 6.125 3.4 ;
      RECT 5.88 2.13 6.08 2.9 ;
      RECT 6.575 1.67 6.865 1.82 ;
      RECT 6.575 1.82 8.065 2.02 ;
      RECT 6.575 2.02 6.865 2.17 ;
      RECT 6.62 0.92 6.935 1.12 ;
      RECT 6.62 1.12 6.82 1.19 ;
      RECT 6.735 0.53 9.265 0.58 ;
      RECT 6.735 0.58 7.3 0.73 ;
      RECT 6.735 0.73 6.935 0.92 ;
      RECT 7.1 0.38 9.265 0.53 ;
      RECT 7.535 0.83 7.825 1.2 ;
      RECT 7.535 1.2 8.02 1.24 ;
      RECT 7.535 1.24 8.51 1.33 ;
      RECT 7.535 2.41 7.825 2.56 ;
      RECT 7.535 2.56 11.395 2.61 ;
      RECT 7.535 2.61 8.255 2.76 ;
      RECT 7.535 2.76 7.825 2.91 ;
      RECT 7.58 1.33 8.51 1.4 ;
      RECT 7.775 1.67 8.065 1.82 ;
      RECT 7.775 2.02 8.065 2.17 ;
      RECT 7.82 1.4 8.51 1.44 ;
      RECT 8.055 2.41 9.22 2.52 ;
      RECT 8.055 2.52 11.395 2.56 ;
      RECT 8.31 1.44 9.22 1.6 ;
      RECT 8.31 1.6 9.21 1.64 ;
      RECT 8.31 1.64 8.51 2.41 ;
      RECT 8.975 0.33 9.265 0.38 ;
      RECT 8.975 0.58 9.265 0.83 ;
      RECT 9.01 1.4 9.39 1.44 ;
      RECT 9.02 1.24 9.785 1.33 ;
      RECT 9.02 1.33 9.39 1.4 ;
      RECT 9.02 2.61 11.395 2.72 ;
      RECT 9.02 2.72 9.435 3.25 ;
      RECT 9.145 3.25 9.435 3.4 ;
      RECT 9.19 1.06 9.785 1.24 ;
      RECT 9.365 1.02 9.785 1.06 ;
      RECT 9.495 0.83 9.785 1.02 ;
      RECT 9.935 1.67 10.225 1.82 ;
      RECT 9.935 1.82 12.92 1.98 ;
      RECT 9.935 1.98 11.11 2.02 ;
      RECT 9.935 2.02 10.225 2.17 ;
      RECT 10.91 1.78 12.92 1.82 ;
      RECT 11.105 2.37 11.395 2.52 ;
      RECT 11.105 2.72 11.395 2.87 ;
      RECT 12.335 0.92 12.625 1.1 ;
      RECT 12.335 1.1 13.05 1.2 ;
      RECT 12.335 1.2 13.305 1.3 ;
      RECT 12.335 1.3 12.625 1.42 ;
      RECT 12.455 2.84 13.05 3.19 ;
      RECT 12.455 3.19 12.745 3.34 ;
      RECT 12.63 1.63 12.92 1.78 ;
      RECT 12.63 1.98 12.92 2.13 ;
      RECT 12.85 1.3 13.305 1.33 ;
      RECT 12.85 1.33 13.54 1.4 ;
      RECT 12.85 2.35 13.54 2.55 ;
      RECT 12.85 2.55 13.05 2.84 ;
      RECT 13.105 1.4 13.54 1.53 ;
      RECT 13.34 1.53 13.54 2.35 ;
      RECT 13.77 0.48 14.06 0.98 ;
      RECT 13.77 2.78 14.06 3.28 ;
      RECT 13.815 0.98 14.015 2.41 ;
      RECT 13.815 2.41 16.945 2.61 ;
      RECT 13.815 2.61 14.06 2.78 ;
      RECT 16.655 2.26 16.945 2.41 ;
      RECT 16.655 2.61 16.945 2.76 ;
      RECT 16.7 0.59 17.3 0.94 ;
      RECT 16.7 0.94 16.9 2.26 ;
      RECT 17.01 0.44 17.3 0.59 ;
  END
END budl_sdfsbn_1

END LIBRARY
