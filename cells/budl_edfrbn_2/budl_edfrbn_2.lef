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
    PORT
      LAYER Metal1 ;
        RECT 2.665 2.195 3.09 2.41 ;
        RECT 2.665 2.41 2.925 2.465 ;
        RECT 2.88 1.705 3.14 2.055 ;
        RECT 2.88 2.055 3.09 2.195 ;
        RECT 2.93 1.35 3.72 1.51 ;
        RECT 2.93 1.51 3.09 1.705 ;
        RECT 3.56 1.18 4.615 1.305 ;
        RECT 3.56 1.305 4.565 1.34 ;
        RECT 3.56 1.34 3.72 1.35 ;
        RECT 4.355 1.035 4.615 1.18 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.97 1.035 1.23 1.305 ;
        RECT 0.97 2.075 1.23 2.425 ;
        RECT 1.02 1.305 1.18 2.075 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.41 1.365 15.67 1.715 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.875 0.555 18.135 0.575 ;
        RECT 17.875 0.575 18.415 0.825 ;
        RECT 17.875 2.955 18.135 3.225 ;
        RECT 17.925 0.825 18.415 0.83 ;
        RECT 17.925 2.1 18.365 2.26 ;
        RECT 17.925 2.26 18.085 2.955 ;
        RECT 18.155 0.83 18.415 0.925 ;
        RECT 18.205 0.925 18.365 2.1 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.755 1.57 17.045 1.89 ;
        RECT 16.77 1.89 17.03 2.095 ;
        RECT 16.77 2.475 17.03 2.745 ;
        RECT 16.82 2.095 16.98 2.475 ;
        RECT 17.605 1.57 17.895 1.89 ;
        RECT 17.62 1.035 17.88 1.305 ;
        RECT 17.67 1.305 17.83 1.57 ;
      LAYER Via1 ;
        RECT 16.805 1.635 16.995 1.825 ;
        RECT 17.655 1.635 17.845 1.825 ;
      LAYER Metal2 ;
        RECT 16.755 1.48 17.045 1.63 ;
        RECT 16.755 1.63 17.895 1.83 ;
        RECT 16.755 1.83 17.045 1.98 ;
        RECT 17.605 1.48 17.895 1.63 ;
        RECT 17.605 1.83 17.895 1.98 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.62 1.635 6.32 1.905 ;
        RECT 6.03 1.61 6.32 1.635 ;
        RECT 6.03 1.905 6.32 1.93 ;
        RECT 6.045 1.595 6.305 1.61 ;
        RECT 6.045 1.93 6.305 1.945 ;
        RECT 9.715 1.72 10.005 1.745 ;
        RECT 9.715 1.745 10.2 2.015 ;
        RECT 9.715 2.015 10.005 2.04 ;
      LAYER Via1 ;
        RECT 6.08 1.675 6.27 1.865 ;
        RECT 9.765 1.785 9.955 1.975 ;
      LAYER Metal2 ;
        RECT 6.03 1.52 6.32 2.02 ;
        RECT 6.075 2.02 6.32 2.04 ;
        RECT 6.075 2.04 8.39 2.1 ;
        RECT 6.075 2.1 8.18 2.24 ;
        RECT 7.98 1.9 10.005 1.98 ;
        RECT 7.98 1.98 8.39 2.04 ;
        RECT 8.19 1.78 10.005 1.9 ;
        RECT 9.715 1.63 10.005 1.78 ;
        RECT 9.715 1.98 10.005 2.13 ;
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
      RECT 1.39 1.465 2.705 1.62 ;
      RECT 1.39 1.62 1.81 1.68 ;
      RECT 1.39 1.68 1.65 1.735 ;
      RECT 1.65 1.46 2.705 1.465 ;
      RECT 2.29 1.62 2.45 2.66 ;
      RECT 2.29 2.66 4.445 2.82 ;
      RECT 2.495 1.035 2.755 1.305 ;
      RECT 2.495 1.305 2.705 1.46 ;
      RECT 3.93 1.535 4.19 1.59 ;
      RECT 3.93 1.59 5.41 1.68 ;
      RECT 3.93 1.68 5.04 1.735 ;
      RECT 3.93 1.735 4.99 1.75 ;
      RECT 3.93 1.75 4.19 1.805 ;
      RECT 4.185 2.605 4.445 2.66 ;
      RECT 4.185 2.82 4.445 2.875 ;
      RECT 4.235 2.1 4.63 2.34 ;
      RECT 4.235 2.34 4.395 2.605 ;
      RECT 4.34 2.02 4.63 2.1 ;
      RECT 4.78 1.465 5.04 1.52 ;
      RECT 4.78 1.52 5.41 1.59 ;
      RECT 4.83 1.75 4.99 3.07 ;
      RECT 4.83 3.07 5.895 3.23 ;
      RECT 5.185 2.02 5.475 2.16 ;
      RECT 5.185 2.16 6.73 2.32 ;
      RECT 5.185 2.32 5.475 2.34 ;
      RECT 5.25 1.26 7.105 1.34 ;
      RECT 5.25 1.34 6.68 1.38 ;
      RECT 5.25 1.38 5.83 1.42 ;
      RECT 5.25 1.42 5.41 1.52 ;
      RECT 5.365 2.525 5.625 2.58 ;
      RECT 5.365 2.58 7.155 2.74 ;
      RECT 5.365 2.74 5.625 2.795 ;
      RECT 5.605 2.99 5.895 3.07 ;
      RECT 5.605 3.23 5.895 3.31 ;
      RECT 5.67 1.22 7.105 1.26 ;
      RECT 6.455 2.99 6.745 3.18 ;
      RECT 6.455 3.18 8.16 3.31 ;
      RECT 6.47 2.105 6.73 2.16 ;
      RECT 6.47 2.32 6.73 2.375 ;
      RECT 6.52 1.18 7.105 1.22 ;
      RECT 6.52 3.31 8.16 3.34 ;
      RECT 6.895 2.525 7.155 2.58 ;
      RECT 6.895 2.74 7.155 2.795 ;
      RECT 6.945 0.67 8 0.825 ;
      RECT 6.945 0.825 7.95 0.83 ;
      RECT 6.945 0.83 7.105 1.18 ;
      RECT 7.11 2.045 7.37 2.1 ;
      RECT 7.11 2.1 7.74 2.26 ;
      RECT 7.11 2.26 7.37 2.315 ;
      RECT 7.32 1.035 8.015 1.305 ;
      RECT 7.53 1.535 7.79 1.805 ;
      RECT 7.58 1.805 7.74 2.1 ;
      RECT 7.58 2.26 7.74 2.62 ;
      RECT 7.58 2.62 8.435 2.78 ;
      RECT 7.725 1.01 8.015 1.035 ;
      RECT 7.725 1.305 8.015 1.33 ;
      RECT 7.74 0.555 8 0.67 ;
      RECT 7.74 3.015 8 3.07 ;
      RECT 7.74 3.07 8.16 3.18 ;
      RECT 8.145 2.54 8.435 2.62 ;
      RECT 8.145 2.78 8.435 2.86 ;
      RECT 8.415 1.035 8.675 1.305 ;
      RECT 8.465 1.305 8.625 2.17 ;
      RECT 8.465 2.17 9.1 2.25 ;
      RECT 8.465 2.25 10.875 2.33 ;
      RECT 8.84 1.405 9.1 1.675 ;
      RECT 8.84 2.115 9.1 2.17 ;
      RECT 8.84 2.33 10.875 2.385 ;
      RECT 8.89 1.22 10.425 1.33 ;
      RECT 8.89 1.33 10.36 1.38 ;
      RECT 8.89 1.38 9.1 1.405 ;
      RECT 8.89 2.385 10.875 2.41 ;
      RECT 10.135 1.01 10.425 1.22 ;
      RECT 10.615 1.035 10.875 1.305 ;
      RECT 10.615 2.195 10.875 2.25 ;
      RECT 10.615 2.41 10.875 2.465 ;
      RECT 10.665 1.305 10.825 1.52 ;
      RECT 10.665 1.52 11.98 1.68 ;
      RECT 10.665 1.68 10.825 2.195 ;
      RECT 11.18 1.035 11.44 1.09 ;
      RECT 11.18 1.09 13 1.25 ;
      RECT 11.18 1.25 11.44 1.305 ;
      RECT 11.18 1.865 11.44 2.135 ;
      RECT 11.23 2.135 11.39 2.62 ;
      RECT 11.23 2.62 12.145 2.78 ;
      RECT 11.72 1.465 11.98 1.52 ;
      RECT 11.72 1.68 11.98 1.735 ;
      RECT 11.985 2.78 12.145 3.01 ;
      RECT 11.985 3.01 13.05 3.17 ;
      RECT 12.355 1.68 12.645 2 ;
      RECT 12.37 1.535 12.63 1.68 ;
      RECT 12.79 0.555 13.05 0.825 ;
      RECT 12.79 2.955 13.05 3.01 ;
      RECT 12.79 3.17 13.05 3.225 ;
      RECT 12.84 0.825 13 1.09 ;
      RECT 12.985 2.45 13.275 2.77 ;
      RECT 13.26 0.67 13.725 0.825 ;
      RECT 13.26 0.825 13.675 0.83 ;
      RECT 13.26 0.83 13.42 1.52 ;
      RECT 13.26 1.52 13.675 1.68 ;
      RECT 13.465 0.555 13.725 0.67 ;
      RECT 13.465 2.955 13.725 3.01 ;
      RECT 13.465 3.01 14.845 3.17 ;
      RECT 13.465 3.17 13.725 3.225 ;
      RECT 13.515 1.68 13.675 2.955 ;
      RECT 13.735 1.01 14.025 1.33 ;
      RECT 14.015 2.45 14.305 2.475 ;
      RECT 14.015 2.475 14.575 2.745 ;
      RECT 14.015 2.745 14.305 2.77 ;
      RECT 14.3 0.92 14.59 1.24 ;
      RECT 14.315 0.835 14.575 0.92 ;
      RECT 14.555 2.93 14.845 3.01 ;
      RECT 14.555 3.17 14.845 3.25 ;
      RECT 14.78 1.295 15.2 1.42 ;
      RECT 14.78 1.42 15.04 1.565 ;
      RECT 14.78 1.935 15.04 2.205 ;
      RECT 14.83 1.26 15.2 1.295 ;
      RECT 14.83 2.205 14.99 2.43 ;
      RECT 14.83 2.43 15.925 2.59 ;
      RECT 15.04 1 15.925 1.105 ;
      RECT 15.04 1.105 15.875 1.16 ;
      RECT 15.04 1.16 15.2 1.26 ;
      RECT 15.665 0.835 15.925 1 ;
      RECT 15.665 2.375 15.925 2.43 ;
      RECT 15.665 2.59 15.925 2.645 ;
      RECT 16.215 0.42 16.505 0.555 ;
      RECT 16.215 0.555 16.775 0.74 ;
      RECT 16.28 0.74 16.775 0.825 ;
      RECT 16.28 0.825 16.44 2.955 ;
      RECT 16.28 2.955 16.775 3.17 ;
      RECT 16.515 3.17 16.775 3.225 ;
      RECT 16.965 2.93 17.405 2.955 ;
      RECT 16.965 2.955 17.455 3.225 ;
      RECT 16.965 3.225 17.255 3.25 ;
      RECT 17.195 0.555 17.455 0.825 ;
      RECT 17.245 0.825 17.405 2.93 ;
      RECT 18.435 2.475 18.695 2.53 ;
      RECT 18.435 2.53 19.435 2.69 ;
      RECT 18.435 2.69 18.695 2.745 ;
      RECT 19.225 0.555 19.485 0.825 ;
      RECT 19.225 2.955 19.485 3.225 ;
      RECT 19.275 0.825 19.435 2.53 ;
      RECT 19.275 2.69 19.435 2.955 ;
    LAYER Via1 ;
      RECT 4.39 2.085 4.58 2.275 ;
      RECT 5.235 2.085 5.425 2.275 ;
      RECT 5.655 3.055 5.845 3.245 ;
      RECT 6.505 3.055 6.695 3.245 ;
      RECT 7.775 1.075 7.965 1.265 ;
      RECT 8.195 2.605 8.385 2.795 ;
      RECT 10.185 1.075 10.375 1.265 ;
      RECT 12.405 1.745 12.595 1.935 ;
      RECT 13.035 2.515 13.225 2.705 ;
      RECT 13.785 1.075 13.975 1.265 ;
      RECT 14.065 2.515 14.255 2.705 ;
      RECT 14.35 0.985 14.54 1.175 ;
      RECT 14.605 2.995 14.795 3.185 ;
      RECT 16.265 0.485 16.455 0.675 ;
      RECT 17.015 2.995 17.205 3.185 ;
    LAYER Metal2 ;
      RECT 4.34 1.93 4.63 2.08 ;
      RECT 4.34 2.08 5.475 2.28 ;
      RECT 4.34 2.28 4.63 2.43 ;
      RECT 5.185 1.93 5.475 2.08 ;
      RECT 5.185 2.28 5.475 2.43 ;
      RECT 5.23 0.87 6.275 1.07 ;
      RECT 5.23 1.07 5.43 1.93 ;
      RECT 5.605 2.9 5.895 3.05 ;
      RECT 5.605 3.05 6.745 3.25 ;
      RECT 5.605 3.25 5.895 3.4 ;
      RECT 6.075 0.48 16.505 0.58 ;
      RECT 6.075 0.58 8.645 0.68 ;
      RECT 6.075 0.68 6.275 0.87 ;
      RECT 6.455 2.9 6.745 3.05 ;
      RECT 6.455 3.25 6.745 3.4 ;
      RECT 7.725 0.92 8.015 1.07 ;
      RECT 7.725 1.07 14.59 1.11 ;
      RECT 7.725 1.11 12.81 1.22 ;
      RECT 7.725 1.22 12.6 1.27 ;
      RECT 7.725 1.27 8.015 1.42 ;
      RECT 8.145 2.45 8.435 2.6 ;
      RECT 8.145 2.6 10.38 2.8 ;
      RECT 8.145 2.8 8.435 2.95 ;
      RECT 8.445 0.38 15.43 0.48 ;
      RECT 10.135 0.92 10.425 1.07 ;
      RECT 10.135 1.27 10.425 1.42 ;
      RECT 10.18 2.34 11.41 2.35 ;
      RECT 10.18 2.35 11.13 2.38 ;
      RECT 10.18 2.38 10.59 2.54 ;
      RECT 10.18 2.54 10.38 2.6 ;
      RECT 10.39 2.18 11.41 2.34 ;
      RECT 10.93 2.15 11.41 2.18 ;
      RECT 11.21 1.57 12.6 1.59 ;
      RECT 11.21 1.59 12.645 1.77 ;
      RECT 11.21 1.77 11.41 2.15 ;
      RECT 12.355 1.77 12.645 1.97 ;
      RECT 12.355 1.97 12.81 2.09 ;
      RECT 12.4 1.02 14.025 1.07 ;
      RECT 12.4 2.09 12.81 2.15 ;
      RECT 12.4 2.15 13.23 2.17 ;
      RECT 12.61 0.91 13.98 0.92 ;
      RECT 12.61 0.92 14.025 1.02 ;
      RECT 12.61 2.17 13.23 2.35 ;
      RECT 12.985 2.35 13.23 2.36 ;
      RECT 12.985 2.36 13.275 2.86 ;
      RECT 13.735 1.11 14.59 1.27 ;
      RECT 13.735 1.27 14.025 1.42 ;
      RECT 14.015 2.36 14.545 2.61 ;
      RECT 14.015 2.61 14.305 2.86 ;
      RECT 14.3 0.83 14.59 1.07 ;
      RECT 14.3 1.27 14.59 1.33 ;
      RECT 14.345 1.33 14.545 2.36 ;
      RECT 14.555 2.84 14.845 2.99 ;
      RECT 14.555 2.99 17.255 3.19 ;
      RECT 14.555 3.19 14.845 3.34 ;
      RECT 15.23 0.58 16.505 0.68 ;
      RECT 16.215 0.33 16.505 0.48 ;
      RECT 16.215 0.68 16.505 0.83 ;
      RECT 16.965 2.84 17.255 2.99 ;
      RECT 16.965 3.19 17.255 3.34 ;
  END
END budl_edfrbn_2

END LIBRARY
