VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfrbn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfrbn_1 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.583 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.215 2.055 16.44 2.205 ;
        RECT 16.215 2.205 16.49 2.475 ;
        RECT 16.215 2.475 16.425 2.485 ;
        RECT 16.23 1.055 16.49 1.325 ;
        RECT 16.28 1.325 16.44 2.055 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.505 1.155 17.865 1.425 ;
        RECT 17.505 2.075 17.765 2.345 ;
        RECT 17.555 1.425 17.865 1.545 ;
        RECT 17.555 1.545 17.715 2.075 ;
        RECT 17.655 1.115 17.865 1.155 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4056 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.555 2.985 1.635 ;
        RECT 2.775 1.635 3.21 1.905 ;
        RECT 2.775 1.905 2.985 1.985 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 1.095 1.765 1.15 ;
        RECT 1.505 1.15 1.94 1.365 ;
        RECT 1.505 2.135 1.94 2.35 ;
        RECT 1.505 2.35 1.765 2.405 ;
        RECT 1.78 1.365 1.94 1.555 ;
        RECT 1.78 1.555 2.025 1.985 ;
        RECT 1.78 1.985 1.94 2.135 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.3562 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.55 2.825 7.81 3.095 ;
        RECT 7.575 2.625 10.275 2.7 ;
        RECT 7.575 2.7 7.81 2.825 ;
        RECT 7.6 2.54 10.275 2.625 ;
        RECT 10.115 2.7 10.275 3.07 ;
        RECT 10.115 3.07 13.44 3.23 ;
        RECT 13.18 3.015 13.44 3.07 ;
        RECT 13.18 3.23 13.44 3.285 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 1.095 0.575 1.365 ;
        RECT 0.315 2.135 0.575 2.405 ;
        RECT 0.365 1.365 0.575 1.405 ;
        RECT 0.365 1.405 0.585 1.835 ;
        RECT 0.365 1.835 0.525 2.135 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.405 0.585 0.485 ;
        RECT 0.375 0.485 0.83 0.755 ;
        RECT 0.375 0.755 0.585 0.835 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 18.24 4 ;
        RECT 2.83 3.02 2.99 3.56 ;
        RECT 4.185 3.02 4.345 3.56 ;
        RECT 7.21 2.42 7.37 3.56 ;
        RECT 9.535 2.9 9.695 3.56 ;
        RECT 13.735 2.62 13.895 3.56 ;
        RECT 15.6 2.72 15.76 3.56 ;
        RECT 16.96 2.98 17.12 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 2.83 0.22 2.99 1.36 ;
        RECT 4.185 0.22 4.345 1.33 ;
        RECT 7.21 0.22 7.37 0.88 ;
        RECT 10.115 0.22 10.275 1.33 ;
        RECT 14.325 0.22 14.485 1.36 ;
        RECT 15.6 0.22 15.76 1.08 ;
        RECT 16.96 0.22 17.12 0.88 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.91 1.095 1.17 1.365 ;
      RECT 0.91 2.135 1.17 2.405 ;
      RECT 0.96 1.365 1.12 2.135 ;
      RECT 0.96 2.405 1.12 2.67 ;
      RECT 0.96 2.67 4.68 2.8 ;
      RECT 0.96 2.8 4.88 2.83 ;
      RECT 1.25 0.645 1.51 0.7 ;
      RECT 1.25 0.7 2.395 0.86 ;
      RECT 1.25 0.86 1.51 0.915 ;
      RECT 2.185 1.095 2.445 1.365 ;
      RECT 2.185 2.135 2.445 2.405 ;
      RECT 2.235 0.86 2.395 1.095 ;
      RECT 2.235 1.365 2.395 2.135 ;
      RECT 3.46 1.145 3.72 1.415 ;
      RECT 3.46 2.075 3.72 2.345 ;
      RECT 3.51 1.415 3.67 1.69 ;
      RECT 3.51 1.69 4.56 1.85 ;
      RECT 3.51 1.85 3.67 2.075 ;
      RECT 4.3 1.635 4.56 1.69 ;
      RECT 4.3 1.85 4.56 1.905 ;
      RECT 4.52 2.83 4.88 2.96 ;
      RECT 4.72 2.96 4.88 3.03 ;
      RECT 4.72 3.03 5.84 3.19 ;
      RECT 4.725 1.065 4.985 1.335 ;
      RECT 4.725 2.16 4.985 2.43 ;
      RECT 4.775 0.7 5.92 0.86 ;
      RECT 4.775 0.86 4.935 1.065 ;
      RECT 4.775 1.335 4.935 2.16 ;
      RECT 5.23 1.15 5.665 1.365 ;
      RECT 5.23 1.365 5.39 2.13 ;
      RECT 5.23 2.13 5.615 2.135 ;
      RECT 5.23 2.135 5.665 2.29 ;
      RECT 5.405 1.095 5.665 1.15 ;
      RECT 5.405 2.29 5.665 2.405 ;
      RECT 5.455 2.405 5.665 2.54 ;
      RECT 5.455 2.54 5.84 2.7 ;
      RECT 5.66 0.645 5.92 0.7 ;
      RECT 5.66 0.86 5.92 0.915 ;
      RECT 5.68 2.7 5.84 3.03 ;
      RECT 6 1.095 6.26 1.15 ;
      RECT 6 1.15 6.38 1.365 ;
      RECT 6 2.135 6.38 2.405 ;
      RECT 6.22 1.365 6.38 2.135 ;
      RECT 6.22 2.405 6.38 3.14 ;
      RECT 6.22 3.14 6.85 3.3 ;
      RECT 6.34 0.645 6.6 0.7 ;
      RECT 6.34 0.7 7.03 0.86 ;
      RECT 6.34 0.86 6.6 0.915 ;
      RECT 6.59 3.085 6.85 3.14 ;
      RECT 6.59 3.3 6.85 3.355 ;
      RECT 6.82 1.635 7.08 1.69 ;
      RECT 6.82 1.69 8.24 1.85 ;
      RECT 6.82 1.85 7.76 1.905 ;
      RECT 6.87 0.86 7.03 1.06 ;
      RECT 6.87 1.06 7.71 1.22 ;
      RECT 7.21 1.905 7.76 2.13 ;
      RECT 7.21 2.13 8.335 2.19 ;
      RECT 7.55 0.5 9.73 0.66 ;
      RECT 7.55 0.66 7.71 1.06 ;
      RECT 7.6 2.19 8.335 2.29 ;
      RECT 8.075 2.075 8.335 2.13 ;
      RECT 8.075 2.29 8.335 2.345 ;
      RECT 8.08 1.21 9.745 1.37 ;
      RECT 8.08 1.37 8.24 1.69 ;
      RECT 8.905 1.155 9.165 1.21 ;
      RECT 8.905 1.37 9.165 1.425 ;
      RECT 9.47 0.445 9.73 0.5 ;
      RECT 9.47 0.66 9.73 0.715 ;
      RECT 9.485 1.155 9.745 1.21 ;
      RECT 9.485 1.37 9.745 1.425 ;
      RECT 9.775 1.635 10.035 1.69 ;
      RECT 9.775 1.69 10.64 1.76 ;
      RECT 9.775 1.76 11.945 1.85 ;
      RECT 9.775 1.85 10.035 1.905 ;
      RECT 10.48 1.85 11.945 1.92 ;
      RECT 10.575 1.065 10.835 1.12 ;
      RECT 10.575 1.12 11.365 1.28 ;
      RECT 10.575 1.28 10.835 1.335 ;
      RECT 10.575 2.16 10.835 2.215 ;
      RECT 10.575 2.215 11.415 2.375 ;
      RECT 10.575 2.375 10.835 2.43 ;
      RECT 11.155 1.28 11.365 1.295 ;
      RECT 11.155 1.295 11.415 1.565 ;
      RECT 11.155 2.16 11.415 2.215 ;
      RECT 11.155 2.375 11.415 2.43 ;
      RECT 11.205 0.87 11.6 1.03 ;
      RECT 11.205 1.03 11.365 1.12 ;
      RECT 11.44 0.5 12.93 0.66 ;
      RECT 11.44 0.66 11.6 0.87 ;
      RECT 11.735 1.155 11.995 1.425 ;
      RECT 11.735 1.92 11.945 2.075 ;
      RECT 11.735 2.075 11.995 2.345 ;
      RECT 11.785 1.425 11.945 1.76 ;
      RECT 12.33 1.155 12.59 1.425 ;
      RECT 12.33 2.075 12.59 2.345 ;
      RECT 12.38 1.425 12.54 1.69 ;
      RECT 12.38 1.69 15.01 1.85 ;
      RECT 12.38 1.85 12.54 2.075 ;
      RECT 12.67 0.445 12.93 0.5 ;
      RECT 12.67 0.66 12.93 0.715 ;
      RECT 13.01 2.205 13.27 2.26 ;
      RECT 13.01 2.26 14.535 2.42 ;
      RECT 13.01 2.42 13.27 2.475 ;
      RECT 14.275 2.205 14.535 2.26 ;
      RECT 14.275 2.42 14.535 2.475 ;
      RECT 14.5 3.085 14.76 3.14 ;
      RECT 14.5 3.14 15.165 3.3 ;
      RECT 14.5 3.3 14.76 3.355 ;
      RECT 14.75 1.635 15.01 1.69 ;
      RECT 14.75 1.85 15.01 1.905 ;
      RECT 14.955 1.155 15.215 1.21 ;
      RECT 14.955 1.21 15.42 1.425 ;
      RECT 14.955 2.135 15.42 2.35 ;
      RECT 14.955 2.35 15.215 2.405 ;
      RECT 15.005 2.405 15.165 3.14 ;
      RECT 15.26 1.425 15.42 2.135 ;
  END
END budl_sdfrbn_1

END LIBRARY
