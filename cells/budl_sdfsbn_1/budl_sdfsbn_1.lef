VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfsbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfsbn_1 0 0 ;
  SIZE 17.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.605 2.195 4.14 2.41 ;
        RECT 3.605 2.41 3.945 2.465 ;
        RECT 3.735 2.115 4.14 2.195 ;
        RECT 3.735 2.465 3.945 2.545 ;
        RECT 3.85 1.18 4.14 1.26 ;
        RECT 3.85 1.26 4.645 1.305 ;
        RECT 3.85 1.305 4.595 1.42 ;
        RECT 3.85 1.42 4.14 1.5 ;
        RECT 3.85 2.09 4.14 2.115 ;
        RECT 4.385 1.035 4.645 1.26 ;
      LAYER Via1 ;
        RECT 3.9 1.245 4.09 1.435 ;
        RECT 3.9 2.155 4.09 2.345 ;
      LAYER Metal2 ;
        RECT 3.85 1.09 4.14 1.59 ;
        RECT 3.85 2 4.14 2.5 ;
        RECT 3.895 1.59 4.095 2 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.255 1.035 0.585 1.305 ;
        RECT 0.255 2.115 0.515 2.385 ;
        RECT 0.305 1.305 0.585 1.385 ;
        RECT 0.305 1.385 0.465 2.115 ;
        RECT 0.375 0.955 0.585 1.035 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.335 1.785 13.545 1.865 ;
        RECT 13.335 1.865 13.605 2.135 ;
        RECT 13.335 2.135 13.545 2.215 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.295 1.085 14.52 1.515 ;
        RECT 14.36 0.67 14.825 0.825 ;
        RECT 14.36 0.825 14.775 0.83 ;
        RECT 14.36 0.83 14.52 1.085 ;
        RECT 14.36 1.515 14.52 2.955 ;
        RECT 14.36 2.955 14.825 3.17 ;
        RECT 14.565 0.555 14.825 0.67 ;
        RECT 14.565 3.17 14.825 3.225 ;
    END
  END D
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.855 0.555 16.115 0.825 ;
        RECT 15.855 2.955 16.325 3.17 ;
        RECT 15.855 3.17 16.115 3.225 ;
        RECT 15.905 0.825 16.115 0.84 ;
        RECT 15.905 0.84 16.325 0.905 ;
        RECT 15.905 0.905 16.425 1 ;
        RECT 16.1 1 16.425 1.335 ;
        RECT 16.1 1.335 16.39 1.5 ;
        RECT 16.1 2.09 16.39 2.41 ;
        RECT 16.165 2.41 16.325 2.955 ;
      LAYER Via1 ;
        RECT 16.15 1.245 16.34 1.435 ;
        RECT 16.15 2.155 16.34 2.345 ;
      LAYER Metal2 ;
        RECT 16.1 1.09 16.39 1.59 ;
        RECT 16.1 2 16.39 2.5 ;
        RECT 16.145 1.59 16.345 2 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 15.21 1.635 15.47 1.905 ;
        RECT 15.255 1.555 15.465 1.635 ;
        RECT 15.255 1.905 15.465 1.985 ;
    END
  END SCE
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.273 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.29 1.405 1.55 1.675 ;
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
        RECT 0 3.56 17.76 4 ;
        RECT 0.95 3.02 1.11 3.56 ;
        RECT 3.015 3.02 3.175 3.56 ;
        RECT 5.08 3.02 5.24 3.56 ;
        RECT 7.855 3.02 8.015 3.56 ;
        RECT 9.915 2.96 10.075 3.56 ;
        RECT 13.2 3.02 13.36 3.56 ;
        RECT 16.685 2.96 16.845 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.76 0.22 ;
        RECT 0.95 0.22 1.11 0.76 ;
        RECT 2.375 0.22 2.535 0.76 ;
        RECT 5.08 0.22 5.24 0.76 ;
        RECT 8.495 0.22 8.655 0.76 ;
        RECT 9.915 0.22 10.075 0.82 ;
        RECT 13.2 0.22 13.36 0.76 ;
        RECT 16.685 0.22 16.845 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.705 1.705 0.965 1.76 ;
      RECT 0.705 1.76 1.11 1.975 ;
      RECT 0.95 1.975 1.11 1.99 ;
      RECT 0.95 1.99 1.5 2.09 ;
      RECT 0.95 2.09 1.82 2.15 ;
      RECT 1.34 2.15 1.82 2.33 ;
      RECT 1.53 2.33 1.82 2.41 ;
      RECT 1.545 0.555 1.805 0.825 ;
      RECT 1.545 2.955 1.805 3.225 ;
      RECT 1.595 0.825 1.805 0.89 ;
      RECT 1.595 0.89 2.015 1.05 ;
      RECT 1.595 2.41 1.755 2.955 ;
      RECT 1.805 1.05 2.015 1.205 ;
      RECT 1.805 1.205 2.065 1.475 ;
      RECT 2.05 1.68 2.34 1.69 ;
      RECT 2.05 1.69 2.96 1.85 ;
      RECT 2.05 1.85 2.48 1.92 ;
      RECT 2.05 1.92 2.34 2 ;
      RECT 2.065 2.195 2.325 2.465 ;
      RECT 2.115 2.465 2.275 2.66 ;
      RECT 2.115 2.66 3.44 2.71 ;
      RECT 2.115 2.71 3.56 2.82 ;
      RECT 2.32 2.82 2.585 3.04 ;
      RECT 2.325 3.04 2.585 3.225 ;
      RECT 2.8 0.61 4.66 0.77 ;
      RECT 2.8 0.77 2.96 1.69 ;
      RECT 3.28 2.82 3.56 2.87 ;
      RECT 3.35 1.635 3.61 1.69 ;
      RECT 3.35 1.69 6.2 1.81 ;
      RECT 3.35 1.81 4.9 1.85 ;
      RECT 3.35 1.85 3.61 1.905 ;
      RECT 3.4 2.87 3.56 2.88 ;
      RECT 3.4 2.88 4.66 3.04 ;
      RECT 3.605 0.555 3.865 0.61 ;
      RECT 3.605 0.77 3.865 0.825 ;
      RECT 4.24 3.04 4.66 3.11 ;
      RECT 4.37 0.53 4.66 0.61 ;
      RECT 4.37 0.77 4.66 0.85 ;
      RECT 4.37 2.87 4.66 2.88 ;
      RECT 4.37 3.11 4.66 3.19 ;
      RECT 4.385 2.375 4.85 2.41 ;
      RECT 4.385 2.41 4.645 2.645 ;
      RECT 4.435 2.25 5.68 2.26 ;
      RECT 4.435 2.26 4.85 2.375 ;
      RECT 4.64 1.595 4.9 1.65 ;
      RECT 4.64 1.65 6.2 1.69 ;
      RECT 4.64 1.85 4.9 1.865 ;
      RECT 4.69 2.1 5.68 2.25 ;
      RECT 5.015 0.96 5.305 1.035 ;
      RECT 5.015 1.035 5.68 1.28 ;
      RECT 5.015 2.5 5.305 2.66 ;
      RECT 5.015 2.66 6.8 2.82 ;
      RECT 5.42 1.28 5.68 1.305 ;
      RECT 5.42 2.045 5.68 2.1 ;
      RECT 5.42 2.26 5.68 2.315 ;
      RECT 5.69 0.53 5.98 0.61 ;
      RECT 5.69 0.61 6.64 0.77 ;
      RECT 5.69 0.77 5.98 0.85 ;
      RECT 5.69 1.51 5.98 1.65 ;
      RECT 5.69 1.81 6.2 1.83 ;
      RECT 5.99 1.035 6.25 1.09 ;
      RECT 5.99 1.09 6.59 1.305 ;
      RECT 6.04 1.83 6.2 2.195 ;
      RECT 6.04 2.195 6.64 2.41 ;
      RECT 6.38 0.555 6.64 0.61 ;
      RECT 6.38 0.77 6.64 0.825 ;
      RECT 6.38 2.41 6.64 2.465 ;
      RECT 6.43 1.305 6.59 1.785 ;
      RECT 6.43 1.785 7.03 1.84 ;
      RECT 6.43 1.84 7.885 2 ;
      RECT 6.64 2.82 6.8 2.95 ;
      RECT 6.64 2.95 7.675 3.11 ;
      RECT 6.77 2 7.03 2.055 ;
      RECT 7.025 2.445 7.285 2.5 ;
      RECT 7.025 2.5 10.38 2.66 ;
      RECT 7.025 2.66 7.285 2.715 ;
      RECT 7.22 1.295 7.48 1.35 ;
      RECT 7.22 1.35 7.76 1.42 ;
      RECT 7.22 1.42 8.24 1.565 ;
      RECT 7.415 0.835 7.675 0.89 ;
      RECT 7.415 0.89 8.27 1 ;
      RECT 7.415 1 9.73 1.05 ;
      RECT 7.415 1.05 7.675 1.105 ;
      RECT 7.415 2.895 7.675 2.95 ;
      RECT 7.415 3.11 7.675 3.165 ;
      RECT 7.595 1.76 7.885 1.84 ;
      RECT 7.595 2 7.885 2.08 ;
      RECT 7.6 1.565 8.24 1.58 ;
      RECT 8.08 1.58 8.24 1.88 ;
      RECT 8.08 1.88 8.655 1.92 ;
      RECT 8.08 1.92 10.705 2.04 ;
      RECT 8.11 1.05 9.73 1.16 ;
      RECT 8.495 2.04 10.705 2.08 ;
      RECT 8.83 1.365 9.09 1.42 ;
      RECT 8.83 1.42 11.12 1.58 ;
      RECT 8.83 1.58 9.09 1.635 ;
      RECT 8.88 0.89 9.345 0.945 ;
      RECT 8.88 0.945 9.73 1 ;
      RECT 9.085 0.835 9.345 0.89 ;
      RECT 9.085 2.445 9.345 2.5 ;
      RECT 9.085 2.66 9.345 2.715 ;
      RECT 9.47 1.16 9.73 1.215 ;
      RECT 10.12 2.445 10.38 2.5 ;
      RECT 10.12 2.66 10.38 2.715 ;
      RECT 10.415 1.91 10.705 1.92 ;
      RECT 10.415 2.08 10.705 2.23 ;
      RECT 10.96 0.74 11.345 0.825 ;
      RECT 10.96 0.825 11.295 0.9 ;
      RECT 10.96 0.9 11.12 1.42 ;
      RECT 10.96 1.58 11.12 2.955 ;
      RECT 10.96 2.955 11.345 3.17 ;
      RECT 11.085 0.555 11.345 0.74 ;
      RECT 11.085 3.17 11.345 3.225 ;
      RECT 11.375 1.34 11.68 1.66 ;
      RECT 11.39 2.115 11.65 2.385 ;
      RECT 11.44 1.66 11.68 2 ;
      RECT 11.44 2 11.65 2.115 ;
      RECT 11.47 1.035 11.73 1.18 ;
      RECT 11.47 1.18 12.715 1.34 ;
      RECT 11.725 0.555 11.985 0.66 ;
      RECT 11.725 0.66 12.26 0.825 ;
      RECT 11.725 2.955 12.195 3.07 ;
      RECT 11.725 3.07 12.78 3.225 ;
      RECT 11.775 0.825 12.26 0.83 ;
      RECT 11.92 0.83 12.26 0.9 ;
      RECT 11.97 0.9 12.26 0.98 ;
      RECT 11.97 1.57 12.26 1.89 ;
      RECT 12.035 1.89 12.195 2.955 ;
      RECT 12.035 3.225 12.78 3.23 ;
      RECT 12.49 2.99 12.78 3.07 ;
      RECT 12.49 3.23 12.78 3.31 ;
      RECT 12.505 0.835 12.765 1.105 ;
      RECT 12.505 1.105 12.715 1.18 ;
      RECT 12.505 2.375 12.765 2.645 ;
      RECT 12.555 1.34 12.715 2.375 ;
      RECT 12.955 1.295 13.215 1.565 ;
      RECT 13.005 1 14.055 1.105 ;
      RECT 13.005 1.105 14.005 1.16 ;
      RECT 13.005 1.16 13.215 1.295 ;
      RECT 13.78 2.42 14.07 2.74 ;
      RECT 13.795 0.835 14.055 1 ;
      RECT 13.795 2.375 14.055 2.42 ;
      RECT 13.845 1.16 14.005 2.375 ;
      RECT 14.82 1.035 15.08 1.09 ;
      RECT 14.82 1.09 15.42 1.18 ;
      RECT 14.82 1.18 15.92 1.305 ;
      RECT 15.195 2.99 15.485 3.31 ;
      RECT 15.21 0.555 15.47 0.59 ;
      RECT 15.21 0.59 15.505 0.825 ;
      RECT 15.21 2.955 15.47 2.99 ;
      RECT 15.215 0.825 15.505 0.91 ;
      RECT 15.26 1.305 15.92 1.34 ;
      RECT 15.6 2.485 15.92 2.7 ;
      RECT 15.6 2.7 15.86 2.755 ;
      RECT 15.76 1.34 15.92 1.69 ;
      RECT 15.76 1.69 17.355 1.85 ;
      RECT 15.76 1.85 15.92 2.485 ;
      RECT 17.145 0.555 17.405 0.825 ;
      RECT 17.145 2.955 17.405 3.225 ;
      RECT 17.195 0.825 17.355 1.69 ;
      RECT 17.195 1.85 17.355 2.955 ;
    LAYER Via1 ;
      RECT 1.58 2.155 1.77 2.345 ;
      RECT 2.1 1.745 2.29 1.935 ;
      RECT 4.42 0.595 4.61 0.785 ;
      RECT 4.42 2.935 4.61 3.125 ;
      RECT 5.065 1.025 5.255 1.215 ;
      RECT 5.065 2.565 5.255 2.755 ;
      RECT 5.74 0.595 5.93 0.785 ;
      RECT 5.74 1.575 5.93 1.765 ;
      RECT 7.645 1.825 7.835 2.015 ;
      RECT 10.465 1.975 10.655 2.165 ;
      RECT 11.425 1.405 11.615 1.595 ;
      RECT 12.02 0.725 12.21 0.915 ;
      RECT 12.02 1.635 12.21 1.825 ;
      RECT 12.54 3.055 12.73 3.245 ;
      RECT 13.83 2.485 14.02 2.675 ;
      RECT 15.245 3.055 15.435 3.245 ;
      RECT 15.265 0.655 15.455 0.845 ;
    LAYER Metal2 ;
      RECT 1.53 2 2.34 2.09 ;
      RECT 1.53 2.09 2.02 2.28 ;
      RECT 1.53 2.28 1.82 2.5 ;
      RECT 1.82 1.74 2.34 2 ;
      RECT 2.05 1.59 2.34 1.74 ;
      RECT 4.37 0.44 4.66 0.65 ;
      RECT 4.37 0.65 4.9 0.87 ;
      RECT 4.37 0.87 5.305 0.94 ;
      RECT 4.37 2.78 5.305 2.91 ;
      RECT 4.37 2.91 4.9 3.06 ;
      RECT 4.37 3.06 4.66 3.28 ;
      RECT 4.7 0.94 5.305 1.22 ;
      RECT 4.7 2.56 5.305 2.78 ;
      RECT 5.015 1.22 5.305 1.37 ;
      RECT 5.015 2.41 5.305 2.56 ;
      RECT 5.69 0.44 5.98 0.94 ;
      RECT 5.69 1.42 5.98 1.92 ;
      RECT 5.735 0.94 5.935 1.42 ;
      RECT 7.595 1.67 8.26 1.7 ;
      RECT 7.595 1.7 8.035 1.77 ;
      RECT 7.595 1.77 7.885 2.17 ;
      RECT 7.64 1.57 11.665 1.6 ;
      RECT 7.64 1.6 8.26 1.67 ;
      RECT 7.835 1.5 11.665 1.57 ;
      RECT 8.06 1.4 11.665 1.5 ;
      RECT 10.415 1.82 10.705 1.97 ;
      RECT 10.415 1.97 11.12 2.17 ;
      RECT 10.415 2.17 10.705 2.32 ;
      RECT 10.92 2.17 11.12 2.48 ;
      RECT 10.92 2.48 14.07 2.68 ;
      RECT 11.375 1.25 11.665 1.4 ;
      RECT 11.375 1.6 11.665 1.75 ;
      RECT 11.97 0.57 12.26 1.07 ;
      RECT 11.97 1.48 12.26 1.98 ;
      RECT 12.015 1.07 12.215 1.48 ;
      RECT 12.49 2.9 12.78 3.05 ;
      RECT 12.49 3.05 15.485 3.25 ;
      RECT 12.49 3.25 12.78 3.4 ;
      RECT 13.78 2.33 14.07 2.48 ;
      RECT 13.78 2.68 14.07 2.83 ;
      RECT 14.78 1.16 15.46 1.27 ;
      RECT 14.78 1.27 15.05 1.36 ;
      RECT 14.78 1.36 14.98 3.05 ;
      RECT 14.85 1.07 15.46 1.16 ;
      RECT 15.195 2.9 15.485 3.05 ;
      RECT 15.195 3.25 15.485 3.4 ;
      RECT 15.215 0.5 15.505 1 ;
      RECT 15.215 1 15.46 1.07 ;
  END
END budl_sdfsbn_1

END LIBRARY
