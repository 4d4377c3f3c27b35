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
    PORT
      LAYER Metal1 ;
        RECT 1.485 1.035 1.745 1.475 ;
        RECT 1.535 1.475 1.695 2.17 ;
        RECT 1.535 2.17 1.95 2.25 ;
        RECT 1.535 2.25 2.985 2.33 ;
        RECT 1.79 2.33 2.985 2.41 ;
        RECT 2.725 2.195 2.985 2.25 ;
        RECT 2.725 2.41 2.985 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 1.035 1.005 1.305 ;
        RECT 0.745 1.895 1.005 2.385 ;
        RECT 0.795 1.305 0.955 1.895 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.92 1.495 13.18 1.845 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.67 1.325 13.93 1.675 ;
        RECT 13.72 0.67 14.175 0.825 ;
        RECT 13.72 0.825 14.125 0.83 ;
        RECT 13.72 0.83 13.88 1.325 ;
        RECT 13.72 1.675 13.88 2.955 ;
        RECT 13.72 2.955 14.175 3.17 ;
        RECT 13.915 0.555 14.175 0.67 ;
        RECT 13.915 3.17 14.175 3.225 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 2.045 4.72 2.12 ;
        RECT 4.46 2.12 4.99 2.315 ;
        RECT 4.51 2.315 4.99 2.36 ;
        RECT 4.7 2.36 4.99 2.44 ;
        RECT 4.7 3.04 4.99 3.07 ;
        RECT 4.7 3.07 5.96 3.23 ;
        RECT 4.7 3.23 4.99 3.36 ;
        RECT 5.495 3.01 5.96 3.07 ;
        RECT 5.7 2.915 5.96 3.01 ;
        RECT 5.7 3.23 5.96 3.265 ;
        RECT 5.75 2.66 6.905 2.74 ;
        RECT 5.75 2.74 6.65 2.82 ;
        RECT 5.75 2.82 5.96 2.915 ;
        RECT 6.49 2.58 6.905 2.66 ;
        RECT 6.745 2.25 7.94 2.41 ;
        RECT 6.745 2.41 6.905 2.58 ;
        RECT 7.68 2.195 7.94 2.25 ;
        RECT 7.68 2.41 7.94 2.465 ;
      LAYER Via1 ;
        RECT 4.75 2.185 4.94 2.375 ;
        RECT 4.75 3.105 4.94 3.295 ;
      LAYER Metal2 ;
        RECT 4.7 2.03 4.99 2.53 ;
        RECT 4.7 2.95 4.99 3.45 ;
        RECT 4.745 2.53 4.945 2.95 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.155 0.555 15.415 0.825 ;
        RECT 15.155 2.955 15.61 3.17 ;
        RECT 15.155 3.17 15.415 3.225 ;
        RECT 15.205 0.825 15.415 0.96 ;
        RECT 15.205 0.96 15.675 1.2 ;
        RECT 15.385 1.2 15.675 1.28 ;
        RECT 15.385 2.54 15.675 2.86 ;
        RECT 15.385 2.86 15.66 2.875 ;
        RECT 15.385 2.875 15.61 2.955 ;
        RECT 15.4 2.525 15.66 2.54 ;
      LAYER Via1 ;
        RECT 15.435 1.025 15.625 1.215 ;
        RECT 15.435 2.605 15.625 2.795 ;
      LAYER Metal2 ;
        RECT 15.385 0.87 15.675 1.37 ;
        RECT 15.385 2.45 15.675 2.95 ;
        RECT 15.43 1.37 15.63 2.45 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.895 1.965 16.155 2.315 ;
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
      RECT 0.235 1.705 0.495 1.975 ;
      RECT 0.285 1.975 0.445 2.58 ;
      RECT 0.285 2.58 1.695 2.605 ;
      RECT 0.285 2.605 1.745 2.66 ;
      RECT 0.285 2.66 3.18 2.7 ;
      RECT 0.285 2.7 3.245 2.74 ;
      RECT 1.485 2.74 3.245 2.82 ;
      RECT 1.485 2.82 1.745 2.875 ;
      RECT 2.47 1.405 2.73 1.46 ;
      RECT 2.47 1.46 5.175 1.62 ;
      RECT 2.47 1.62 2.73 1.675 ;
      RECT 2.725 0.835 2.985 0.96 ;
      RECT 2.725 0.96 3.245 1.105 ;
      RECT 2.775 1.105 3.245 1.2 ;
      RECT 2.955 1.2 3.245 1.28 ;
      RECT 2.955 2.82 3.245 3.02 ;
      RECT 3.205 1.8 3.495 1.88 ;
      RECT 3.205 1.88 3.98 2.04 ;
      RECT 3.205 2.04 3.495 2.12 ;
      RECT 3.465 0.555 3.725 0.61 ;
      RECT 3.465 0.61 4.55 0.77 ;
      RECT 3.465 0.77 3.725 0.825 ;
      RECT 3.465 2.955 3.725 3.225 ;
      RECT 3.515 2.66 5.34 2.82 ;
      RECT 3.515 2.82 3.725 2.955 ;
      RECT 3.72 1.825 3.98 1.88 ;
      RECT 3.72 2.04 3.98 2.095 ;
      RECT 4.26 0.53 4.55 0.61 ;
      RECT 4.26 0.77 4.55 0.85 ;
      RECT 4.885 1.27 5.175 1.46 ;
      RECT 4.95 1.62 5.175 1.69 ;
      RECT 4.95 1.69 6.095 1.85 ;
      RECT 5.08 2.605 5.34 2.66 ;
      RECT 5.08 2.82 5.34 2.875 ;
      RECT 5.245 0.53 5.535 0.555 ;
      RECT 5.245 0.555 5.705 0.825 ;
      RECT 5.245 0.825 5.535 0.85 ;
      RECT 5.43 2.12 5.72 2.44 ;
      RECT 5.445 1.035 5.705 1.09 ;
      RECT 5.445 1.09 5.91 1.18 ;
      RECT 5.445 1.18 6.465 1.22 ;
      RECT 5.445 1.22 6.65 1.305 ;
      RECT 5.445 2.045 5.705 2.12 ;
      RECT 5.75 1.305 6.65 1.34 ;
      RECT 5.935 1.85 6.095 2.195 ;
      RECT 5.935 2.195 6.33 2.41 ;
      RECT 6.055 0.66 6.345 0.98 ;
      RECT 6.07 2.41 6.33 2.465 ;
      RECT 6.305 1.34 6.65 1.38 ;
      RECT 6.44 1.745 6.7 2.015 ;
      RECT 6.49 1.38 6.65 1.42 ;
      RECT 6.49 1.42 7.955 1.58 ;
      RECT 6.49 1.58 6.7 1.745 ;
      RECT 6.695 0.685 6.955 0.89 ;
      RECT 6.695 0.89 7.09 0.955 ;
      RECT 6.745 0.955 7.09 1 ;
      RECT 6.745 1 8.935 1.04 ;
      RECT 6.745 1.04 9.38 1.05 ;
      RECT 6.93 1.05 9.38 1.09 ;
      RECT 6.93 1.09 9.93 1.16 ;
      RECT 7.06 2.895 7.32 2.95 ;
      RECT 7.06 2.95 7.89 3.11 ;
      RECT 7.06 3.11 7.32 3.165 ;
      RECT 7.665 1.34 7.955 1.42 ;
      RECT 7.665 1.58 7.955 1.66 ;
      RECT 7.73 2.66 9.93 2.69 ;
      RECT 7.73 2.69 8.935 2.745 ;
      RECT 7.73 2.745 8.885 2.82 ;
      RECT 7.73 2.82 7.89 2.95 ;
      RECT 8.675 0.945 8.935 1 ;
      RECT 8.675 1.16 9.93 1.2 ;
      RECT 8.675 1.2 8.935 1.215 ;
      RECT 8.675 2.475 8.935 2.53 ;
      RECT 8.675 2.53 9.93 2.66 ;
      RECT 9.17 1.825 9.43 1.88 ;
      RECT 9.17 1.88 10.965 2.04 ;
      RECT 9.17 2.04 9.43 2.095 ;
      RECT 9.22 1.2 9.93 1.25 ;
      RECT 9.67 1.035 9.93 1.09 ;
      RECT 9.67 1.25 9.93 1.305 ;
      RECT 9.67 2.475 9.93 2.53 ;
      RECT 9.67 2.69 9.93 2.745 ;
      RECT 10.185 1.38 10.475 1.7 ;
      RECT 10.185 2.45 10.475 2.77 ;
      RECT 10.435 0.74 10.83 0.825 ;
      RECT 10.435 0.825 10.78 1.09 ;
      RECT 10.435 1.09 10.965 1.2 ;
      RECT 10.57 0.555 10.83 0.74 ;
      RECT 10.57 2.955 10.965 3.17 ;
      RECT 10.57 3.17 10.83 3.225 ;
      RECT 10.62 1.2 10.965 1.25 ;
      RECT 10.62 1.84 10.965 1.88 ;
      RECT 10.62 2.04 10.965 2.33 ;
      RECT 10.805 1.25 10.965 1.84 ;
      RECT 10.805 2.33 10.965 2.955 ;
      RECT 11.195 0.555 11.715 0.825 ;
      RECT 11.195 2.955 11.65 3.17 ;
      RECT 11.195 3.17 11.455 3.225 ;
      RECT 11.425 0.53 11.715 0.555 ;
      RECT 11.425 0.825 11.715 0.85 ;
      RECT 11.425 1.51 11.715 1.83 ;
      RECT 11.44 1.035 11.7 1.09 ;
      RECT 11.44 1.09 12.185 1.105 ;
      RECT 11.44 1.105 12.135 1.25 ;
      RECT 11.44 1.25 11.7 1.305 ;
      RECT 11.49 1.83 11.65 2.955 ;
      RECT 11.91 2.45 12.2 2.77 ;
      RECT 11.925 0.835 12.185 1.09 ;
      RECT 11.925 2.375 12.185 2.45 ;
      RECT 11.975 1.25 12.135 2.375 ;
      RECT 12.365 1.295 12.76 1.38 ;
      RECT 12.365 1.38 12.625 1.565 ;
      RECT 12.415 1.22 13.385 1.25 ;
      RECT 12.415 1.25 12.76 1.295 ;
      RECT 12.415 1.565 12.575 2.43 ;
      RECT 12.415 2.43 13.435 2.59 ;
      RECT 12.6 1.09 13.435 1.105 ;
      RECT 12.6 1.105 13.385 1.22 ;
      RECT 13.175 0.835 13.435 1.09 ;
      RECT 13.175 2.375 13.435 2.43 ;
      RECT 13.175 2.59 13.435 2.645 ;
      RECT 14.155 1.51 14.445 1.83 ;
      RECT 14.17 1.035 14.43 1.09 ;
      RECT 14.17 1.09 14.93 1.25 ;
      RECT 14.17 1.25 14.43 1.305 ;
      RECT 14.22 1.83 14.38 2.62 ;
      RECT 14.22 2.62 14.56 2.78 ;
      RECT 14.4 2.78 14.56 2.955 ;
      RECT 14.4 2.955 14.795 3.17 ;
      RECT 14.52 0.53 14.81 0.85 ;
      RECT 14.535 3.17 14.795 3.225 ;
      RECT 14.77 1.25 14.93 1.42 ;
      RECT 14.77 1.42 15.11 1.46 ;
      RECT 14.77 1.46 15.61 1.58 ;
      RECT 14.9 2.475 15.16 2.745 ;
      RECT 14.95 1.58 15.61 1.59 ;
      RECT 14.95 1.59 16.615 1.62 ;
      RECT 14.95 2.17 15.61 2.33 ;
      RECT 14.95 2.33 15.16 2.475 ;
      RECT 15.45 1.62 16.615 1.75 ;
      RECT 15.45 1.75 15.61 2.17 ;
      RECT 16.405 0.555 16.665 0.825 ;
      RECT 16.405 2.955 16.665 3.225 ;
      RECT 16.455 0.825 16.615 1.59 ;
      RECT 16.455 1.75 16.615 2.955 ;
    LAYER Via1 ;
      RECT 3.005 1.025 3.195 1.215 ;
      RECT 3.005 2.765 3.195 2.955 ;
      RECT 3.255 1.865 3.445 2.055 ;
      RECT 4.31 0.595 4.5 0.785 ;
      RECT 4.935 1.335 5.125 1.525 ;
      RECT 5.295 0.595 5.485 0.785 ;
      RECT 5.48 2.185 5.67 2.375 ;
      RECT 6.105 0.725 6.295 0.915 ;
      RECT 7.715 1.405 7.905 1.595 ;
      RECT 10.235 1.445 10.425 1.635 ;
      RECT 10.235 2.515 10.425 2.705 ;
      RECT 11.475 0.595 11.665 0.785 ;
      RECT 11.475 1.575 11.665 1.765 ;
      RECT 11.96 2.515 12.15 2.705 ;
      RECT 14.205 1.575 14.395 1.765 ;
      RECT 14.57 0.595 14.76 0.785 ;
    LAYER Metal2 ;
      RECT 2.955 0.87 3.245 1.37 ;
      RECT 2.955 2.61 3.245 3.11 ;
      RECT 3 1.37 3.2 1.71 ;
      RECT 3 1.71 3.495 2.21 ;
      RECT 3 2.21 3.2 2.61 ;
      RECT 4.26 0.44 4.55 0.59 ;
      RECT 4.26 0.59 5.535 0.79 ;
      RECT 4.26 0.79 4.55 0.94 ;
      RECT 4.885 1.18 5.175 1.33 ;
      RECT 4.885 1.33 6.115 1.53 ;
      RECT 4.885 1.53 5.175 1.68 ;
      RECT 5.245 0.44 5.535 0.59 ;
      RECT 5.245 0.79 5.535 0.94 ;
      RECT 5.43 2.03 5.72 2.18 ;
      RECT 5.43 2.18 6.485 2.38 ;
      RECT 5.43 2.38 5.72 2.53 ;
      RECT 5.915 1.07 6.3 1.27 ;
      RECT 5.915 1.27 6.115 1.33 ;
      RECT 6.055 0.57 6.345 1.07 ;
      RECT 6.285 2.38 8.095 2.58 ;
      RECT 7.665 1.25 7.955 1.75 ;
      RECT 7.71 1.02 10.165 1.07 ;
      RECT 7.71 1.07 8.28 1.22 ;
      RECT 7.71 1.22 7.955 1.25 ;
      RECT 7.895 2.18 9.9 2.38 ;
      RECT 8.08 0.87 11.17 0.92 ;
      RECT 8.08 0.92 10.165 1.02 ;
      RECT 9.7 1.9 10.43 2.1 ;
      RECT 9.7 2.1 9.9 2.18 ;
      RECT 9.965 0.72 11.17 0.87 ;
      RECT 10.185 1.29 10.475 1.79 ;
      RECT 10.185 1.79 10.43 1.9 ;
      RECT 10.185 2.36 10.475 2.51 ;
      RECT 10.185 2.51 12.2 2.71 ;
      RECT 10.185 2.71 10.475 2.86 ;
      RECT 10.97 0.92 11.17 2.51 ;
      RECT 11.425 0.44 11.715 0.59 ;
      RECT 11.425 0.59 14.81 0.79 ;
      RECT 11.425 0.79 11.715 0.94 ;
      RECT 11.425 1.42 11.715 1.57 ;
      RECT 11.425 1.57 12.595 1.77 ;
      RECT 11.425 1.77 11.715 1.92 ;
      RECT 11.91 2.36 12.2 2.51 ;
      RECT 11.91 2.71 12.2 2.86 ;
      RECT 12.395 0.79 12.595 1.57 ;
      RECT 14.155 1.42 14.445 1.92 ;
      RECT 14.2 0.79 14.81 0.94 ;
      RECT 14.2 0.94 14.4 1.42 ;
      RECT 14.52 0.44 14.81 0.59 ;
  END
END budl_sdfrbn_1

END LIBRARY
