VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfsbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfsbn_1 0 0 ;
  SIZE 16.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.425 2.195 3.925 2.315 ;
        RECT 3.425 2.315 3.875 2.41 ;
        RECT 3.425 2.41 3.685 2.465 ;
        RECT 3.665 1.965 3.925 2.195 ;
        RECT 3.715 1.69 4.115 1.85 ;
        RECT 3.715 1.85 3.925 1.965 ;
        RECT 3.955 1.18 4.405 1.305 ;
        RECT 3.955 1.305 4.355 1.34 ;
        RECT 3.955 1.34 4.115 1.69 ;
        RECT 4.145 1.035 4.405 1.18 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.235 0.995 0.495 1.345 ;
        RECT 0.235 2.115 0.495 2.385 ;
        RECT 0.285 1.345 0.445 2.115 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.76 1.785 13.02 2.135 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.5 0.575 14.005 0.825 ;
        RECT 13.5 0.825 13.955 0.83 ;
        RECT 13.5 0.83 13.76 0.925 ;
        RECT 13.55 0.925 13.71 2.955 ;
        RECT 13.55 2.955 14.005 3.17 ;
        RECT 13.745 0.555 14.005 0.575 ;
        RECT 13.745 3.17 14.005 3.225 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.975 0.555 15.49 0.825 ;
        RECT 14.975 2.955 15.425 3.17 ;
        RECT 14.975 3.17 15.235 3.225 ;
        RECT 15.2 0.53 15.49 0.555 ;
        RECT 15.2 0.825 15.49 0.85 ;
        RECT 15.2 1.44 15.49 1.76 ;
        RECT 15.215 1.76 15.475 2.095 ;
        RECT 15.265 2.095 15.425 2.955 ;
      LAYER Via1 ;
        RECT 15.25 0.595 15.44 0.785 ;
        RECT 15.25 1.505 15.44 1.695 ;
      LAYER Metal2 ;
        RECT 15.2 0.44 15.49 0.94 ;
        RECT 15.2 1.35 15.49 1.85 ;
        RECT 15.245 0.94 15.445 1.35 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.695 2.405 15.955 2.755 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.44 1.425 2.7 1.775 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 16.8 4 ;
        RECT 0.9 3.02 1.06 3.56 ;
        RECT 2.855 3.02 3.015 3.56 ;
        RECT 4.81 3.02 4.97 3.56 ;
        RECT 7.395 3.02 7.555 3.56 ;
        RECT 9.355 2.96 9.515 3.56 ;
        RECT 12.45 3.02 12.61 3.56 ;
        RECT 15.745 2.96 15.905 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 16.8 0.22 ;
        RECT 0.9 0.22 1.06 0.76 ;
        RECT 2.235 0.22 2.395 0.76 ;
        RECT 4.81 0.22 4.97 0.76 ;
        RECT 8.015 0.22 8.175 0.76 ;
        RECT 9.355 0.22 9.515 0.82 ;
        RECT 12.45 0.22 12.61 0.76 ;
        RECT 15.745 0.22 15.905 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.67 1.705 0.93 1.76 ;
      RECT 0.67 1.76 1.42 1.92 ;
      RECT 0.67 1.92 0.93 1.975 ;
      RECT 1.26 1.92 1.42 2.06 ;
      RECT 1.26 2.06 1.675 2.22 ;
      RECT 1.45 2.42 1.74 2.74 ;
      RECT 1.465 0.555 1.725 0.825 ;
      RECT 1.465 2.955 1.725 3.225 ;
      RECT 1.515 0.825 1.725 1 ;
      RECT 1.515 1 2.83 1.09 ;
      RECT 1.515 1.09 2.65 1.16 ;
      RECT 1.515 1.16 1.675 1.42 ;
      RECT 1.515 1.42 1.915 1.58 ;
      RECT 1.515 2.22 1.675 2.42 ;
      RECT 1.515 2.74 1.675 2.955 ;
      RECT 1.755 1.58 1.915 1.69 ;
      RECT 1.755 1.69 2.155 1.85 ;
      RECT 1.995 1.85 2.155 2.955 ;
      RECT 1.995 2.955 2.445 3.17 ;
      RECT 2.185 3.17 2.445 3.225 ;
      RECT 2.425 2.42 2.715 2.5 ;
      RECT 2.425 2.5 3.195 2.66 ;
      RECT 2.425 2.66 2.715 2.74 ;
      RECT 2.49 0.93 2.83 1 ;
      RECT 2.67 0.61 4.42 0.77 ;
      RECT 2.67 0.77 2.83 0.93 ;
      RECT 3.035 1.52 3.38 1.68 ;
      RECT 3.035 1.68 3.195 2.5 ;
      RECT 3.035 2.66 4.405 2.82 ;
      RECT 3.22 1.09 3.685 1.305 ;
      RECT 3.22 1.305 3.38 1.52 ;
      RECT 3.425 1.035 3.685 1.09 ;
      RECT 4.13 0.53 4.42 0.61 ;
      RECT 4.13 0.77 4.42 0.85 ;
      RECT 4.145 2.605 4.405 2.66 ;
      RECT 4.145 2.82 4.405 2.875 ;
      RECT 4.195 2.06 5.38 2.22 ;
      RECT 4.195 2.22 4.355 2.605 ;
      RECT 4.4 1.535 5.035 1.59 ;
      RECT 4.4 1.59 5.595 1.75 ;
      RECT 4.4 1.75 5.035 1.805 ;
      RECT 4.745 1.51 5.035 1.535 ;
      RECT 4.745 1.805 5.035 1.83 ;
      RECT 4.745 2.46 5.035 2.54 ;
      RECT 4.745 2.54 6.27 2.7 ;
      RECT 4.745 2.7 5.035 2.78 ;
      RECT 5.12 2.005 5.38 2.06 ;
      RECT 5.12 2.22 5.38 2.275 ;
      RECT 5.435 0.93 6.27 1.09 ;
      RECT 5.435 1.09 5.595 1.59 ;
      RECT 5.815 1.98 6.105 2.3 ;
      RECT 5.83 1.295 6.09 1.35 ;
      RECT 5.83 1.35 6.835 1.38 ;
      RECT 5.83 1.38 6.58 1.565 ;
      RECT 5.83 1.785 6.09 1.98 ;
      RECT 6.01 0.835 6.27 0.93 ;
      RECT 6.01 1.09 6.27 1.105 ;
      RECT 6.01 2.485 6.27 2.54 ;
      RECT 6.01 2.7 6.27 2.755 ;
      RECT 6.24 1.565 6.58 1.68 ;
      RECT 6.37 1.68 6.58 1.785 ;
      RECT 6.37 1.785 6.63 2.055 ;
      RECT 6.42 1.22 6.835 1.35 ;
      RECT 6.625 2.375 6.885 2.43 ;
      RECT 6.625 2.43 8.795 2.59 ;
      RECT 6.625 2.59 6.885 2.645 ;
      RECT 6.675 1 9.275 1.035 ;
      RECT 6.675 1.035 9.325 1.09 ;
      RECT 6.675 1.09 11.07 1.16 ;
      RECT 6.675 1.16 6.835 1.22 ;
      RECT 6.985 0.495 7.62 0.765 ;
      RECT 7.15 1.76 7.44 2.08 ;
      RECT 7.165 1.705 7.425 1.76 ;
      RECT 7.33 0.47 7.62 0.495 ;
      RECT 7.33 0.765 7.62 0.79 ;
      RECT 7.765 1.34 8.055 1.66 ;
      RECT 8.33 1.535 8.59 1.59 ;
      RECT 8.33 1.59 9.58 1.69 ;
      RECT 8.33 1.69 10.29 1.75 ;
      RECT 8.33 1.75 8.59 1.805 ;
      RECT 8.57 0.47 8.86 0.79 ;
      RECT 8.57 2.02 8.86 2.1 ;
      RECT 8.57 2.1 9.82 2.26 ;
      RECT 8.57 2.26 8.86 2.34 ;
      RECT 8.57 2.34 8.845 2.385 ;
      RECT 8.57 2.385 8.795 2.43 ;
      RECT 9.065 1.16 11.07 1.25 ;
      RECT 9.065 1.25 9.325 1.305 ;
      RECT 9.065 2.485 9.325 2.54 ;
      RECT 9.065 2.54 10.34 2.7 ;
      RECT 9.065 2.7 9.325 2.755 ;
      RECT 9.29 1.51 9.58 1.59 ;
      RECT 9.29 1.75 10.29 1.83 ;
      RECT 9.355 1.83 10.29 1.85 ;
      RECT 9.56 2.045 9.82 2.1 ;
      RECT 9.56 2.26 9.82 2.315 ;
      RECT 9.805 0.42 10.095 0.5 ;
      RECT 9.805 0.5 10.655 0.555 ;
      RECT 9.805 0.555 10.705 0.66 ;
      RECT 9.805 0.66 10.095 0.74 ;
      RECT 9.805 2.99 10.095 3.31 ;
      RECT 9.87 2.7 10.34 2.755 ;
      RECT 9.87 2.755 10.03 2.99 ;
      RECT 10.08 2.485 10.34 2.54 ;
      RECT 10.13 1.85 10.29 2.1 ;
      RECT 10.13 2.1 10.655 2.17 ;
      RECT 10.13 2.17 10.84 2.26 ;
      RECT 10.445 0.66 10.705 0.825 ;
      RECT 10.445 2.955 10.84 3.11 ;
      RECT 10.445 3.11 10.705 3.225 ;
      RECT 10.495 2.26 10.84 2.33 ;
      RECT 10.495 2.95 10.84 2.955 ;
      RECT 10.68 2.33 10.84 2.95 ;
      RECT 10.81 1.035 11.07 1.09 ;
      RECT 10.81 1.25 11.07 1.305 ;
      RECT 11.065 0.555 11.58 0.74 ;
      RECT 11.065 0.74 11.325 0.825 ;
      RECT 11.065 2.955 11.515 3.17 ;
      RECT 11.065 3.17 11.325 3.225 ;
      RECT 11.115 0.5 11.58 0.555 ;
      RECT 11.29 0.42 11.58 0.5 ;
      RECT 11.29 1.51 11.58 1.83 ;
      RECT 11.29 2.25 11.58 2.57 ;
      RECT 11.305 1.83 11.565 2.015 ;
      RECT 11.355 2.57 11.515 2.955 ;
      RECT 11.77 2.99 12.06 3.31 ;
      RECT 11.785 0.835 12.045 1.105 ;
      RECT 11.785 2.375 12.045 2.645 ;
      RECT 11.835 1.105 11.995 2.375 ;
      RECT 11.835 2.645 11.995 2.99 ;
      RECT 12.22 1.295 12.48 1.35 ;
      RECT 12.22 1.35 13.225 1.51 ;
      RECT 12.22 1.51 12.48 1.565 ;
      RECT 12.27 1.565 12.43 2.43 ;
      RECT 12.27 2.43 13.275 2.59 ;
      RECT 13.015 0.835 13.275 1.105 ;
      RECT 13.015 2.375 13.275 2.43 ;
      RECT 13.015 2.59 13.275 2.645 ;
      RECT 13.065 1.105 13.225 1.35 ;
      RECT 13.985 2.42 14.275 2.62 ;
      RECT 13.985 2.62 14.39 2.74 ;
      RECT 14 1.035 14.26 1.09 ;
      RECT 14 1.09 16.415 1.25 ;
      RECT 14 1.25 14.26 1.305 ;
      RECT 14.05 2.74 14.39 2.78 ;
      RECT 14.23 2.78 14.39 2.955 ;
      RECT 14.23 2.955 14.62 3.17 ;
      RECT 14.345 0.53 14.635 0.85 ;
      RECT 14.36 3.17 14.62 3.225 ;
      RECT 14.72 2.485 14.98 2.755 ;
      RECT 14.77 1.25 14.93 2.485 ;
      RECT 16.205 0.555 16.465 0.825 ;
      RECT 16.205 2.955 16.465 3.225 ;
      RECT 16.255 0.825 16.415 1.09 ;
      RECT 16.255 1.25 16.415 2.955 ;
    LAYER Via1 ;
      RECT 1.5 2.485 1.69 2.675 ;
      RECT 2.475 2.485 2.665 2.675 ;
      RECT 4.18 0.595 4.37 0.785 ;
      RECT 4.795 1.575 4.985 1.765 ;
      RECT 4.795 2.525 4.985 2.715 ;
      RECT 5.865 2.045 6.055 2.235 ;
      RECT 7.2 1.825 7.39 2.015 ;
      RECT 7.38 0.535 7.57 0.725 ;
      RECT 7.815 1.405 8.005 1.595 ;
      RECT 8.62 0.535 8.81 0.725 ;
      RECT 8.62 2.085 8.81 2.275 ;
      RECT 9.34 1.575 9.53 1.765 ;
      RECT 9.855 0.485 10.045 0.675 ;
      RECT 9.855 3.055 10.045 3.245 ;
      RECT 11.34 0.485 11.53 0.675 ;
      RECT 11.34 1.575 11.53 1.765 ;
      RECT 11.34 2.315 11.53 2.505 ;
      RECT 11.82 3.055 12.01 3.245 ;
      RECT 14.035 2.485 14.225 2.675 ;
      RECT 14.395 0.595 14.585 0.785 ;
    LAYER Metal2 ;
      RECT 1.45 2.33 1.74 2.48 ;
      RECT 1.45 2.48 2.715 2.68 ;
      RECT 1.45 2.68 1.74 2.83 ;
      RECT 2.425 2.33 2.715 2.48 ;
      RECT 2.425 2.68 2.715 2.83 ;
      RECT 4.13 0.44 4.42 0.94 ;
      RECT 4.175 0.94 4.42 0.98 ;
      RECT 4.175 0.98 5.35 1.02 ;
      RECT 4.175 1.02 5.615 1.18 ;
      RECT 4.745 1.42 5.035 1.92 ;
      RECT 4.745 2.37 5.035 2.87 ;
      RECT 4.79 1.92 4.99 2.37 ;
      RECT 5.15 1.18 5.615 1.22 ;
      RECT 5.415 1.22 5.615 1.24 ;
      RECT 5.415 1.24 7.83 1.25 ;
      RECT 5.415 1.25 8.055 1.44 ;
      RECT 5.815 1.89 6.105 2.04 ;
      RECT 5.815 2.04 6.855 2.08 ;
      RECT 5.815 2.08 7.44 2.17 ;
      RECT 5.815 2.17 7.395 2.24 ;
      RECT 5.815 2.24 6.105 2.39 ;
      RECT 6.655 2.24 7.395 2.28 ;
      RECT 7.15 1.67 7.44 2.08 ;
      RECT 7.195 2.28 7.395 2.41 ;
      RECT 7.195 2.41 7.575 2.56 ;
      RECT 7.195 2.56 8.38 2.61 ;
      RECT 7.33 0.38 7.62 0.53 ;
      RECT 7.33 0.53 8.86 0.73 ;
      RECT 7.33 0.73 7.62 0.88 ;
      RECT 7.375 2.61 8.38 2.64 ;
      RECT 7.375 2.64 11.04 2.68 ;
      RECT 7.375 2.68 9.535 2.76 ;
      RECT 7.63 1.44 8.055 1.53 ;
      RECT 7.765 1.53 8.055 1.75 ;
      RECT 8.18 2.76 9.535 2.84 ;
      RECT 8.57 0.38 8.86 0.53 ;
      RECT 8.57 0.73 8.86 0.88 ;
      RECT 8.57 1.93 8.86 2.43 ;
      RECT 8.615 0.88 8.815 1.93 ;
      RECT 9.29 1.42 9.58 1.92 ;
      RECT 9.335 0.48 10.095 0.68 ;
      RECT 9.335 0.68 9.535 1.42 ;
      RECT 9.335 2.48 11.04 2.64 ;
      RECT 9.805 0.33 10.095 0.48 ;
      RECT 9.805 0.68 10.095 0.83 ;
      RECT 9.805 2.9 10.095 3.05 ;
      RECT 9.805 3.05 12.06 3.25 ;
      RECT 9.805 3.25 10.095 3.4 ;
      RECT 10.84 1.74 11.58 1.92 ;
      RECT 10.84 1.92 11.535 1.94 ;
      RECT 10.84 1.94 11.04 2.48 ;
      RECT 11.29 0.33 11.58 0.65 ;
      RECT 11.29 0.65 12.015 0.83 ;
      RECT 11.29 1.42 11.58 1.74 ;
      RECT 11.29 2.16 11.58 2.31 ;
      RECT 11.29 2.31 12.015 2.48 ;
      RECT 11.29 2.48 14.275 2.51 ;
      RECT 11.29 2.51 11.58 2.66 ;
      RECT 11.335 0.83 12.015 0.85 ;
      RECT 11.77 2.9 12.06 3.05 ;
      RECT 11.77 3.25 12.06 3.4 ;
      RECT 11.815 0.85 12.015 2.31 ;
      RECT 11.815 2.51 14.275 2.68 ;
      RECT 13.985 2.33 14.275 2.48 ;
      RECT 13.985 2.68 14.275 2.83 ;
      RECT 14.03 0.59 14.635 0.94 ;
      RECT 14.03 0.94 14.23 2.33 ;
      RECT 14.345 0.44 14.635 0.59 ;
  END
END budl_sdfsbn_1

END LIBRARY
