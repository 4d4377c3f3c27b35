VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sedfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sedfrbn_1 0 0 ;
  SIZE 22.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.645 1.035 1.905 1.305 ;
        RECT 1.695 1.305 1.905 1.325 ;
        RECT 1.695 1.325 2.025 1.46 ;
        RECT 1.695 1.46 2.535 1.59 ;
        RECT 1.695 1.59 2.96 1.62 ;
        RECT 1.815 1.62 2.025 1.755 ;
        RECT 2.375 1.62 2.96 1.75 ;
        RECT 2.8 1.75 2.96 2.195 ;
        RECT 2.8 2.195 3.265 2.41 ;
        RECT 3.005 2.41 3.265 2.465 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 1.035 1.065 1.18 ;
        RECT 0.805 1.18 1.295 1.305 ;
        RECT 0.805 2.115 1.295 2.33 ;
        RECT 0.805 2.33 1.065 2.385 ;
        RECT 0.855 2.035 1.295 2.115 ;
        RECT 0.855 2.385 1.065 2.465 ;
        RECT 0.88 1.305 1.295 1.34 ;
        RECT 1.135 1.34 1.295 2.035 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.685 1.865 14.025 2.135 ;
        RECT 13.815 1.785 14.025 1.865 ;
        RECT 13.815 2.135 14.025 2.215 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 18.555 0.555 18.815 0.605 ;
        RECT 18.555 0.605 18.825 0.825 ;
        RECT 18.555 2.955 18.815 3.225 ;
        RECT 18.605 0.825 18.825 1.035 ;
        RECT 18.605 1.035 18.765 2.955 ;
    END
  END D
  PIN DE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 20.51 2.475 20.77 2.745 ;
        RECT 20.535 2.295 20.745 2.475 ;
    END
  END DE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.11 1.935 4.595 2.205 ;
        RECT 4.305 1.91 4.595 1.935 ;
        RECT 4.305 2.205 4.595 2.23 ;
        RECT 7.73 1.72 8.265 2.04 ;
        RECT 8.055 1.705 8.265 1.72 ;
        RECT 8.055 2.04 8.265 2.135 ;
      LAYER Via1 ;
        RECT 4.355 1.975 4.545 2.165 ;
        RECT 7.78 1.785 7.97 1.975 ;
      LAYER Metal2 ;
        RECT 4.305 1.82 4.595 2.32 ;
        RECT 4.35 1.57 5.39 1.77 ;
        RECT 4.35 1.77 4.595 1.82 ;
        RECT 5.19 0.98 6.66 1.07 ;
        RECT 5.19 1.07 6.87 1.16 ;
        RECT 5.19 1.16 7.78 1.18 ;
        RECT 5.19 1.18 5.39 1.57 ;
        RECT 6.46 1.18 7.78 1.27 ;
        RECT 6.67 1.27 7.78 1.36 ;
        RECT 7.58 1.36 7.78 1.63 ;
        RECT 7.58 1.63 8.02 1.98 ;
        RECT 7.73 1.98 8.02 2.13 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.995 0.555 15.465 0.825 ;
        RECT 14.995 2.955 15.255 3.225 ;
        RECT 15.045 0.825 15.465 0.965 ;
        RECT 15.045 0.965 15.205 2.955 ;
        RECT 15.255 0.535 15.465 0.555 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.1 1.365 16.36 1.42 ;
        RECT 16.1 1.42 17.71 1.58 ;
        RECT 16.1 1.58 16.36 1.635 ;
        RECT 16.1 2.475 16.36 2.745 ;
        RECT 16.15 1.635 16.31 2.475 ;
        RECT 17.175 1.285 17.385 1.365 ;
        RECT 17.175 1.365 17.71 1.42 ;
        RECT 17.175 1.58 17.71 1.635 ;
        RECT 17.175 1.635 17.385 1.715 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 22.08 4 ;
        RECT 0.345 3.02 0.505 3.56 ;
        RECT 2.375 3.02 2.535 3.56 ;
        RECT 4.58 3.02 4.74 3.56 ;
        RECT 8.475 3.02 8.635 3.56 ;
        RECT 9.995 2.96 10.155 3.56 ;
        RECT 13.525 3.02 13.685 3.56 ;
        RECT 17.245 2.96 17.405 3.56 ;
        RECT 20.805 2.96 20.965 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 22.08 0.22 ;
        RECT 0.345 0.22 0.505 0.76 ;
        RECT 2.375 0.22 2.535 0.76 ;
        RECT 3.905 0.22 4.065 0.82 ;
        RECT 7.795 0.22 7.955 0.76 ;
        RECT 9.995 0.22 10.155 0.82 ;
        RECT 13.525 0.22 13.685 0.76 ;
        RECT 17.245 0.22 17.405 0.82 ;
        RECT 20.805 0.22 20.965 0.82 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 1.59 0.81 1.805 ;
      RECT 0.4 1.805 0.56 2.62 ;
      RECT 0.4 2.62 0.76 2.66 ;
      RECT 0.4 2.66 1.855 2.78 ;
      RECT 0.55 1.535 0.81 1.59 ;
      RECT 0.6 2.78 1.855 2.82 ;
      RECT 1.645 2.375 1.905 2.43 ;
      RECT 1.645 2.43 2.535 2.59 ;
      RECT 1.645 2.59 1.905 2.645 ;
      RECT 1.645 2.645 1.855 2.66 ;
      RECT 2.31 0.96 2.6 1.04 ;
      RECT 2.31 1.04 3.265 1.09 ;
      RECT 2.31 1.09 5.21 1.2 ;
      RECT 2.31 1.2 2.6 1.28 ;
      RECT 2.31 1.98 2.6 2.3 ;
      RECT 2.31 2.3 2.535 2.43 ;
      RECT 3.005 0.835 3.265 1.04 ;
      RECT 3.055 1.2 5.21 1.25 ;
      RECT 3.23 1.465 3.49 1.52 ;
      RECT 3.23 1.52 6.285 1.68 ;
      RECT 3.23 1.68 3.49 1.735 ;
      RECT 3.855 2.565 4.115 2.62 ;
      RECT 3.855 2.62 5.635 2.78 ;
      RECT 3.855 2.78 4.115 2.835 ;
      RECT 4.935 2.12 5.225 2.44 ;
      RECT 4.935 2.99 5.225 3.07 ;
      RECT 4.935 3.07 8.24 3.23 ;
      RECT 4.935 3.23 5.225 3.31 ;
      RECT 4.95 1.035 5.21 1.09 ;
      RECT 4.95 1.25 5.21 1.305 ;
      RECT 5.375 2.565 5.635 2.62 ;
      RECT 5.375 2.78 5.635 2.835 ;
      RECT 5.8 2.045 6.06 2.1 ;
      RECT 5.8 2.1 6.64 2.26 ;
      RECT 5.8 2.26 6.06 2.315 ;
      RECT 5.995 1.51 6.285 1.52 ;
      RECT 5.995 1.68 6.285 1.83 ;
      RECT 5.995 2.5 6.285 2.525 ;
      RECT 5.995 2.525 6.48 2.795 ;
      RECT 5.995 2.795 6.285 2.82 ;
      RECT 6.06 1.09 6.48 1.105 ;
      RECT 6.06 1.105 6.43 1.2 ;
      RECT 6.06 1.2 6.32 1.25 ;
      RECT 6.06 1.25 6.22 1.51 ;
      RECT 6.16 1.04 6.48 1.09 ;
      RECT 6.22 0.835 6.48 1.04 ;
      RECT 6.48 1.42 10.625 1.51 ;
      RECT 6.48 1.51 6.9 1.565 ;
      RECT 6.48 1.565 6.8 1.58 ;
      RECT 6.48 1.58 6.64 2.1 ;
      RECT 6.64 1.295 6.9 1.35 ;
      RECT 6.64 1.35 11.06 1.38 ;
      RECT 6.64 1.38 10.625 1.42 ;
      RECT 6.88 0.42 7.17 0.74 ;
      RECT 6.88 2.02 7.53 2.26 ;
      RECT 6.88 2.26 7.17 2.34 ;
      RECT 6.895 0.74 7.155 0.765 ;
      RECT 7.11 1.785 7.37 1.84 ;
      RECT 7.11 1.84 7.53 2.02 ;
      RECT 7.32 2.475 7.825 2.745 ;
      RECT 7.535 2.45 7.825 2.475 ;
      RECT 7.535 2.745 7.825 2.77 ;
      RECT 8.08 2.36 8.635 2.52 ;
      RECT 8.08 2.52 8.24 3.07 ;
      RECT 8.2 0.42 8.49 0.5 ;
      RECT 8.2 0.5 9.365 0.66 ;
      RECT 8.2 0.66 8.49 0.74 ;
      RECT 8.475 2.16 10.155 2.17 ;
      RECT 8.475 2.17 10.22 2.32 ;
      RECT 8.475 2.32 8.635 2.36 ;
      RECT 8.9 0.66 9.365 0.71 ;
      RECT 8.975 2.5 9.265 2.525 ;
      RECT 8.975 2.525 9.365 2.795 ;
      RECT 8.975 2.795 9.265 2.82 ;
      RECT 9.09 0.71 9.365 0.85 ;
      RECT 9.09 0.85 9.38 1.17 ;
      RECT 9.105 0.495 9.365 0.5 ;
      RECT 9.665 1.705 10.64 1.85 ;
      RECT 9.665 1.85 10.155 1.92 ;
      RECT 9.665 1.92 9.925 1.975 ;
      RECT 9.93 2.32 10.22 2.49 ;
      RECT 9.995 1.69 10.64 1.705 ;
      RECT 10.4 3.04 10.69 3.12 ;
      RECT 10.4 3.12 11.06 3.28 ;
      RECT 10.4 3.28 10.69 3.36 ;
      RECT 10.465 1.22 12.155 1.34 ;
      RECT 10.465 1.34 11.06 1.35 ;
      RECT 10.48 1.85 10.64 2.1 ;
      RECT 10.48 2.1 11.69 2.26 ;
      RECT 10.835 1.57 11.125 1.89 ;
      RECT 10.85 1.035 11.11 1.18 ;
      RECT 10.85 1.18 12.155 1.22 ;
      RECT 10.85 2.475 11.11 2.745 ;
      RECT 10.9 2.745 11.06 3.12 ;
      RECT 11.27 0.555 11.53 0.66 ;
      RECT 11.27 0.66 11.665 0.825 ;
      RECT 11.27 2.955 11.53 3.225 ;
      RECT 11.32 0.825 11.665 0.9 ;
      RECT 11.32 2.26 11.48 2.955 ;
      RECT 11.375 0.9 11.665 0.98 ;
      RECT 11.375 1.57 11.665 1.69 ;
      RECT 11.375 1.69 11.69 1.89 ;
      RECT 11.53 1.89 11.69 2.1 ;
      RECT 11.69 2.475 12.155 2.59 ;
      RECT 11.69 2.59 12.08 2.69 ;
      RECT 11.69 2.69 11.95 2.745 ;
      RECT 11.92 2.43 12.155 2.475 ;
      RECT 11.945 0.555 12.625 0.74 ;
      RECT 11.945 0.74 12.205 0.825 ;
      RECT 11.945 2.955 12.205 3.01 ;
      RECT 11.945 3.01 13.005 3.04 ;
      RECT 11.945 3.04 13.325 3.17 ;
      RECT 11.945 3.17 12.205 3.225 ;
      RECT 11.995 0.5 12.625 0.555 ;
      RECT 11.995 1.34 12.155 2.17 ;
      RECT 11.995 2.17 13.47 2.33 ;
      RECT 11.995 2.33 12.155 2.43 ;
      RECT 12.335 0.42 12.625 0.5 ;
      RECT 12.35 0.945 13.055 1.09 ;
      RECT 12.35 1.09 12.61 1.215 ;
      RECT 12.35 2.525 12.61 2.58 ;
      RECT 12.35 2.58 13.055 2.74 ;
      RECT 12.35 2.74 12.61 2.795 ;
      RECT 12.4 0.93 13.055 0.945 ;
      RECT 12.795 0.835 13.055 0.93 ;
      RECT 12.795 1.09 13.055 1.105 ;
      RECT 12.795 2.525 13.055 2.58 ;
      RECT 12.795 2.74 13.055 2.795 ;
      RECT 12.845 3.17 13.325 3.28 ;
      RECT 13.035 3.28 13.325 3.36 ;
      RECT 13.26 1.365 13.52 1.42 ;
      RECT 13.26 1.42 14.365 1.58 ;
      RECT 13.26 1.58 13.52 1.635 ;
      RECT 13.31 1.635 13.47 2.17 ;
      RECT 14.155 0.835 14.415 1.105 ;
      RECT 14.155 2.375 14.415 2.645 ;
      RECT 14.205 1.105 14.365 1.42 ;
      RECT 14.205 1.58 14.365 2.375 ;
      RECT 15.445 1.34 15.735 1.66 ;
      RECT 15.445 3.04 15.935 3.225 ;
      RECT 15.445 3.225 15.735 3.36 ;
      RECT 15.51 1.18 15.885 1.34 ;
      RECT 15.51 1.66 15.67 2.955 ;
      RECT 15.51 2.955 15.935 3.04 ;
      RECT 15.675 0.555 15.935 0.825 ;
      RECT 15.725 0.825 15.885 1.18 ;
      RECT 16.355 0.555 16.615 0.825 ;
      RECT 16.355 2.955 16.845 3.17 ;
      RECT 16.355 3.17 16.615 3.225 ;
      RECT 16.405 0.825 16.615 0.92 ;
      RECT 16.405 0.92 16.91 1.16 ;
      RECT 16.62 1.16 16.91 1.24 ;
      RECT 16.62 2.28 16.91 2.6 ;
      RECT 16.635 1.785 16.895 1.92 ;
      RECT 16.635 1.92 18.2 2.055 ;
      RECT 16.685 2.055 18.2 2.08 ;
      RECT 16.685 2.6 16.845 2.955 ;
      RECT 17.705 0.555 17.965 0.825 ;
      RECT 17.705 2.955 18.2 3.17 ;
      RECT 17.705 3.17 17.965 3.225 ;
      RECT 17.755 0.825 17.965 1 ;
      RECT 17.755 1 18.2 1.16 ;
      RECT 18.04 1.16 18.2 1.92 ;
      RECT 18.04 2.08 18.2 2.955 ;
      RECT 19.005 2.28 19.295 2.6 ;
      RECT 19.07 0.84 19.28 1 ;
      RECT 19.07 1 19.23 2.28 ;
      RECT 19.07 2.6 19.23 2.88 ;
      RECT 19.07 2.88 19.28 2.955 ;
      RECT 19.07 2.955 19.495 3.04 ;
      RECT 19.12 0.61 19.495 0.825 ;
      RECT 19.12 0.825 19.28 0.84 ;
      RECT 19.12 3.04 19.495 3.17 ;
      RECT 19.235 0.555 19.495 0.61 ;
      RECT 19.235 3.17 19.495 3.225 ;
      RECT 19.66 1.035 19.92 1.305 ;
      RECT 19.66 1.865 19.92 2.135 ;
      RECT 19.71 1.305 19.92 1.46 ;
      RECT 19.71 1.46 21.475 1.62 ;
      RECT 19.71 1.62 19.87 1.865 ;
      RECT 19.9 2.87 20.19 3.19 ;
      RECT 19.915 0.555 20.175 0.61 ;
      RECT 19.915 0.61 20.405 0.825 ;
      RECT 19.915 3.19 20.175 3.225 ;
      RECT 20.18 0.825 20.405 0.96 ;
      RECT 20.18 0.96 20.47 1.28 ;
      RECT 21.265 0.555 21.525 0.825 ;
      RECT 21.265 2.955 21.525 3.225 ;
      RECT 21.315 0.825 21.475 1.46 ;
      RECT 21.315 1.62 21.475 2.955 ;
    LAYER Via1 ;
      RECT 2.36 1.025 2.55 1.215 ;
      RECT 2.36 2.045 2.55 2.235 ;
      RECT 4.985 2.185 5.175 2.375 ;
      RECT 4.985 3.055 5.175 3.245 ;
      RECT 6.045 1.575 6.235 1.765 ;
      RECT 6.045 2.565 6.235 2.755 ;
      RECT 6.93 0.485 7.12 0.675 ;
      RECT 6.93 2.085 7.12 2.275 ;
      RECT 7.585 2.515 7.775 2.705 ;
      RECT 8.25 0.485 8.44 0.675 ;
      RECT 9.025 2.565 9.215 2.755 ;
      RECT 9.14 0.915 9.33 1.105 ;
      RECT 9.98 2.235 10.17 2.425 ;
      RECT 10.45 3.105 10.64 3.295 ;
      RECT 10.885 1.635 11.075 1.825 ;
      RECT 11.425 0.725 11.615 0.915 ;
      RECT 11.425 1.635 11.615 1.825 ;
      RECT 12.385 0.485 12.575 0.675 ;
      RECT 13.085 3.105 13.275 3.295 ;
      RECT 15.495 1.405 15.685 1.595 ;
      RECT 15.495 3.105 15.685 3.295 ;
      RECT 16.67 0.985 16.86 1.175 ;
      RECT 16.67 2.345 16.86 2.535 ;
      RECT 19.055 2.345 19.245 2.535 ;
      RECT 19.95 2.935 20.14 3.125 ;
      RECT 20.23 1.025 20.42 1.215 ;
    LAYER Metal2 ;
      RECT 2.31 0.87 2.6 1.37 ;
      RECT 2.31 1.89 2.6 2.39 ;
      RECT 2.355 1.37 2.555 1.89 ;
      RECT 4.935 2.03 5.225 2.53 ;
      RECT 4.935 2.9 5.225 3.4 ;
      RECT 4.98 2.53 5.18 2.9 ;
      RECT 5.995 1.42 6.285 1.92 ;
      RECT 5.995 2.41 6.285 2.91 ;
      RECT 6.04 1.92 6.24 2.41 ;
      RECT 6.88 0.33 7.17 0.48 ;
      RECT 6.88 0.48 8.49 0.68 ;
      RECT 6.88 0.68 7.17 0.83 ;
      RECT 6.88 1.93 7.17 2.43 ;
      RECT 6.925 2.43 7.17 2.51 ;
      RECT 6.925 2.51 7.3 2.71 ;
      RECT 7.1 2.71 7.3 3.1 ;
      RECT 7.1 3.1 8.445 3.16 ;
      RECT 7.1 3.16 10.69 3.3 ;
      RECT 7.535 2.36 7.825 2.38 ;
      RECT 7.535 2.38 8.74 2.56 ;
      RECT 7.535 2.56 9.265 2.58 ;
      RECT 7.535 2.58 8.23 2.71 ;
      RECT 7.535 2.71 7.825 2.86 ;
      RECT 8.2 0.33 8.49 0.48 ;
      RECT 8.2 0.68 8.49 0.83 ;
      RECT 8.245 3.3 9.7 3.36 ;
      RECT 8.54 1.97 9.22 2.17 ;
      RECT 8.54 2.17 8.74 2.38 ;
      RECT 8.54 2.58 9.265 2.76 ;
      RECT 8.975 2.41 9.265 2.56 ;
      RECT 8.975 2.76 9.265 2.91 ;
      RECT 9.02 1.67 11.125 1.83 ;
      RECT 9.02 1.83 9.335 1.87 ;
      RECT 9.02 1.87 9.22 1.97 ;
      RECT 9.09 0.76 9.38 1.26 ;
      RECT 9.135 1.26 9.335 1.63 ;
      RECT 9.135 1.63 11.125 1.67 ;
      RECT 9.5 3.1 10.69 3.16 ;
      RECT 9.93 2.08 10.22 2.23 ;
      RECT 9.93 2.23 10.66 2.43 ;
      RECT 9.93 2.43 10.22 2.58 ;
      RECT 10.4 2.95 10.69 3.1 ;
      RECT 10.4 3.3 10.69 3.45 ;
      RECT 10.46 2.43 10.66 2.51 ;
      RECT 10.46 2.51 11.08 2.64 ;
      RECT 10.46 2.64 11.5 2.69 ;
      RECT 10.46 2.69 16.33 2.71 ;
      RECT 10.835 1.48 11.125 1.63 ;
      RECT 10.835 1.83 11.125 1.98 ;
      RECT 10.88 2.71 12.74 2.8 ;
      RECT 10.88 2.8 12.58 2.84 ;
      RECT 11.3 2.84 12.58 2.89 ;
      RECT 11.375 0.57 11.665 1.07 ;
      RECT 11.375 1.48 11.665 1.98 ;
      RECT 11.42 1.07 11.62 1.48 ;
      RECT 12.335 0.33 12.625 0.83 ;
      RECT 12.38 0.83 12.58 1.44 ;
      RECT 12.38 1.44 12.74 1.5 ;
      RECT 12.38 1.5 15.735 1.53 ;
      RECT 12.38 1.53 13.54 1.64 ;
      RECT 12.38 2.6 16.115 2.64 ;
      RECT 12.38 2.64 16.33 2.69 ;
      RECT 12.54 1.64 13.54 1.7 ;
      RECT 12.54 2.51 16.115 2.6 ;
      RECT 13.035 2.95 13.325 3.1 ;
      RECT 13.035 3.1 15.735 3.3 ;
      RECT 13.035 3.3 13.325 3.45 ;
      RECT 13.34 1.33 15.735 1.5 ;
      RECT 15.28 1.53 15.735 1.6 ;
      RECT 15.445 1.25 15.735 1.33 ;
      RECT 15.445 1.6 15.735 1.75 ;
      RECT 15.445 2.95 15.735 3.1 ;
      RECT 15.445 3.3 15.735 3.45 ;
      RECT 15.915 2.71 16.33 2.84 ;
      RECT 16.13 2.84 16.33 2.93 ;
      RECT 16.13 2.93 20.19 3.13 ;
      RECT 16.62 0.83 16.91 1.33 ;
      RECT 16.62 2.19 16.91 2.34 ;
      RECT 16.62 2.34 19.295 2.54 ;
      RECT 16.62 2.54 16.91 2.69 ;
      RECT 16.665 1.33 16.865 2.19 ;
      RECT 19.005 2.19 19.295 2.34 ;
      RECT 19.005 2.54 19.295 2.69 ;
      RECT 19.9 2.78 20.19 2.93 ;
      RECT 19.9 3.13 20.19 3.28 ;
      RECT 19.945 1.16 20.47 1.37 ;
      RECT 19.945 1.37 20.145 2.78 ;
      RECT 20.18 0.87 20.47 1.16 ;
  END
END budl_sedfrbn_1

END LIBRARY
