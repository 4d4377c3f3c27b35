VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_sdfrbn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_sdfrbn_2 0 0 ;
  SIZE 19.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0388 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.62 1.155 16.88 1.425 ;
        RECT 16.62 2.075 16.905 2.225 ;
        RECT 16.62 2.225 16.88 2.345 ;
        RECT 16.67 1.425 16.83 1.795 ;
        RECT 16.67 1.795 16.905 2.075 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0812 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 17.94 1.155 18.2 1.425 ;
        RECT 17.94 2.075 18.345 2.345 ;
        RECT 17.99 1.425 18.15 1.995 ;
        RECT 17.99 1.995 18.345 2.075 ;
        RECT 18.135 2.345 18.345 2.425 ;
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
        RECT 2.775 1.635 3.155 1.905 ;
        RECT 2.775 1.905 2.985 1.985 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.445 1.695 1.875 ;
        RECT 1.485 1.095 1.745 1.365 ;
        RECT 1.485 1.365 1.695 1.445 ;
        RECT 1.485 2.135 1.745 2.405 ;
        RECT 1.535 1.875 1.695 2.135 ;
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
        RECT 7.575 2.705 7.81 2.825 ;
        RECT 7.575 3.095 7.785 3.135 ;
        RECT 7.6 2.54 10.16 2.7 ;
        RECT 7.6 2.7 7.81 2.705 ;
        RECT 10 2.7 10.16 3.07 ;
        RECT 10 3.07 13.215 3.23 ;
        RECT 12.955 3.015 13.215 3.07 ;
        RECT 12.955 3.23 13.215 3.285 ;
    END
  END RESET_B
  PIN SCD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2856 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.315 1.095 0.585 1.365 ;
        RECT 0.315 2.135 0.575 2.405 ;
        RECT 0.365 1.365 0.585 1.445 ;
        RECT 0.365 1.445 0.525 2.135 ;
        RECT 0.375 1.015 0.585 1.095 ;
    END
  END SCD
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2184 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 0.46 3.49 0.73 ;
        RECT 3.255 0.435 3.465 0.46 ;
        RECT 3.255 0.73 3.465 0.865 ;
    END
  END SCE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 19.2 4 ;
        RECT 2.78 3.02 2.94 3.56 ;
        RECT 4.11 3.02 4.27 3.56 ;
        RECT 7.07 2.42 7.23 3.56 ;
        RECT 9.37 2.9 9.53 3.56 ;
        RECT 13.505 2.62 13.665 3.56 ;
        RECT 14.755 2.23 14.915 3.56 ;
        RECT 16.005 2.9 16.165 3.56 ;
        RECT 17.33 2.98 17.49 3.56 ;
        RECT 18.575 2.98 18.735 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.2 0.22 ;
        RECT 2.78 0.22 2.94 1.36 ;
        RECT 4.11 0.22 4.27 1.33 ;
        RECT 7.07 0.22 7.23 0.88 ;
        RECT 9.945 0.22 10.105 1.33 ;
        RECT 14.425 0.22 14.585 1.36 ;
        RECT 16.005 0.22 16.165 0.88 ;
        RECT 17.33 0.22 17.49 0.88 ;
        RECT 18.575 0.22 18.735 0.88 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.9 1.095 1.16 1.365 ;
      RECT 0.9 2.135 1.16 2.405 ;
      RECT 0.95 1.365 1.11 2.135 ;
      RECT 0.95 2.405 1.11 2.62 ;
      RECT 0.95 2.62 5.515 2.78 ;
      RECT 1.23 0.645 1.49 0.7 ;
      RECT 1.23 0.7 2.355 0.86 ;
      RECT 1.23 0.86 1.49 0.915 ;
      RECT 2.145 1.095 2.405 1.365 ;
      RECT 2.145 2.135 2.405 2.405 ;
      RECT 2.195 0.86 2.355 1.095 ;
      RECT 2.195 1.365 2.355 2.135 ;
      RECT 3.395 1.145 3.655 1.415 ;
      RECT 3.395 2.075 3.655 2.345 ;
      RECT 3.445 1.415 3.605 1.69 ;
      RECT 3.445 1.69 4.485 1.85 ;
      RECT 3.445 1.85 3.605 2.075 ;
      RECT 4.225 1.635 4.485 1.69 ;
      RECT 4.225 1.85 4.485 1.905 ;
      RECT 4.645 1.065 4.905 1.335 ;
      RECT 4.645 2.16 4.905 2.43 ;
      RECT 4.695 0.7 5.82 0.86 ;
      RECT 4.695 0.86 4.855 1.065 ;
      RECT 4.695 1.335 4.855 2.16 ;
      RECT 5.305 1.095 5.565 1.365 ;
      RECT 5.305 2.135 5.565 2.405 ;
      RECT 5.355 1.365 5.515 2.135 ;
      RECT 5.355 2.405 5.515 2.62 ;
      RECT 5.56 0.645 5.82 0.7 ;
      RECT 5.56 0.86 5.82 0.915 ;
      RECT 5.895 1.095 6.155 1.365 ;
      RECT 5.895 2.135 6.155 2.405 ;
      RECT 5.945 1.365 6.105 1.69 ;
      RECT 5.945 1.69 8.75 1.85 ;
      RECT 5.945 1.85 6.105 2.135 ;
      RECT 6.23 0.645 6.49 0.7 ;
      RECT 6.23 0.7 6.8 0.915 ;
      RECT 6.59 3.05 6.85 3.32 ;
      RECT 6.64 0.915 6.8 1.08 ;
      RECT 6.64 1.08 8.415 1.17 ;
      RECT 6.64 1.17 7.76 1.24 ;
      RECT 6.64 2.03 8.13 2.075 ;
      RECT 6.64 2.075 8.18 2.13 ;
      RECT 6.64 2.13 10.16 2.19 ;
      RECT 6.64 2.19 6.8 3.05 ;
      RECT 7.6 1.01 8.415 1.08 ;
      RECT 7.92 2.19 10.16 2.29 ;
      RECT 7.92 2.29 8.18 2.345 ;
      RECT 8.255 0.72 9.73 0.88 ;
      RECT 8.255 0.88 8.415 1.01 ;
      RECT 8.49 1.635 8.75 1.69 ;
      RECT 8.49 1.85 8.75 1.905 ;
      RECT 8.745 1.155 9.005 1.21 ;
      RECT 8.745 1.21 9.73 1.37 ;
      RECT 8.745 1.37 9.005 1.425 ;
      RECT 9.47 0.665 9.73 0.72 ;
      RECT 9.47 0.88 9.73 0.935 ;
      RECT 9.47 1.155 9.73 1.21 ;
      RECT 9.47 1.37 9.73 1.425 ;
      RECT 9.61 1.635 9.87 1.69 ;
      RECT 9.61 1.69 11.755 1.85 ;
      RECT 9.61 1.85 10.16 1.905 ;
      RECT 10 1.905 10.16 2.13 ;
      RECT 10.405 1.065 10.665 1.335 ;
      RECT 10.405 2.16 10.665 2.215 ;
      RECT 10.405 2.215 11.235 2.375 ;
      RECT 10.405 2.375 10.665 2.43 ;
      RECT 10.455 0.7 12.885 0.86 ;
      RECT 10.455 0.86 10.615 1.065 ;
      RECT 10.975 1.195 11.235 1.465 ;
      RECT 10.975 2.16 11.235 2.215 ;
      RECT 10.975 2.375 11.235 2.43 ;
      RECT 11.025 0.86 11.185 1.195 ;
      RECT 11.545 1.155 11.805 1.425 ;
      RECT 11.545 2.075 11.805 2.345 ;
      RECT 11.595 1.425 11.755 1.69 ;
      RECT 11.595 1.85 11.755 2.075 ;
      RECT 12.13 1.155 12.39 1.425 ;
      RECT 12.13 2.075 12.39 2.345 ;
      RECT 12.18 1.425 12.34 1.69 ;
      RECT 12.18 1.69 15.22 1.85 ;
      RECT 12.18 1.85 12.34 2.075 ;
      RECT 12.625 0.645 12.885 0.7 ;
      RECT 12.625 0.86 12.885 0.915 ;
      RECT 12.79 2.135 13.05 2.19 ;
      RECT 12.79 2.19 14.305 2.35 ;
      RECT 12.79 2.35 13.05 2.405 ;
      RECT 14.045 2.135 14.305 2.19 ;
      RECT 14.045 2.35 14.305 2.405 ;
      RECT 14.96 1.635 15.22 1.69 ;
      RECT 14.96 1.85 15.22 1.905 ;
      RECT 15.29 1.095 15.55 1.15 ;
      RECT 15.29 1.15 15.665 1.365 ;
      RECT 15.29 2.225 15.665 2.495 ;
      RECT 15.29 3.015 15.55 3.285 ;
      RECT 15.34 2.495 15.665 2.54 ;
      RECT 15.34 2.54 17.655 2.7 ;
      RECT 15.34 2.7 15.5 3.015 ;
      RECT 15.505 1.365 15.665 2.225 ;
      RECT 17.445 1.635 17.705 1.905 ;
      RECT 17.495 1.905 17.655 2.54 ;
  END
END budl_sdfrbn_2

END LIBRARY
