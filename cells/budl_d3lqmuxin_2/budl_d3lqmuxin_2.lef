VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lqmuxin_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmuxin_2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 0.5 1.665 1.08 ;
        RECT 1.505 1.08 1.92 1.24 ;
        RECT 1.505 2.2 1.92 2.36 ;
        RECT 1.505 2.36 1.665 3.28 ;
        RECT 1.71 1.625 1.97 1.76 ;
        RECT 1.71 1.76 2.51 1.92 ;
        RECT 1.71 1.92 1.97 1.975 ;
        RECT 1.76 1.24 1.92 1.625 ;
        RECT 1.76 1.975 1.92 2.2 ;
        RECT 2.25 1.705 2.51 1.76 ;
        RECT 2.25 1.92 2.51 1.975 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.425 0.385 1.775 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.665 0.95 2.015 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.355 1.425 3.615 1.775 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.79 1.665 3.05 2.015 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.995 2.2 1.155 3.56 ;
        RECT 2.015 3.02 2.175 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 1.2 ;
        RECT 2.3 0.22 2.46 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.335 0.66 ;
      RECT 0.175 0.66 0.71 0.98 ;
      RECT 0.175 0.98 0.335 1.2 ;
      RECT 0.42 3.04 0.71 3.36 ;
      RECT 0.485 2.2 0.645 3.04 ;
      RECT 1.185 1.44 1.475 1.76 ;
      RECT 2.235 2.32 2.525 2.57 ;
      RECT 2.235 2.57 2.745 2.64 ;
      RECT 2.3 2.64 2.745 2.73 ;
      RECT 2.585 2.73 2.745 3.28 ;
      RECT 2.775 0.91 3.065 0.99 ;
      RECT 2.775 0.99 3.565 1.15 ;
      RECT 2.775 1.15 3.065 1.23 ;
      RECT 3.03 3.04 3.32 3.36 ;
      RECT 3.095 2.2 3.255 3.04 ;
      RECT 3.405 0.5 3.565 0.99 ;
      RECT 3.405 1.15 3.565 1.2 ;
    LAYER Via1 ;
      RECT 0.47 0.725 0.66 0.915 ;
      RECT 0.47 3.105 0.66 3.295 ;
      RECT 1.235 1.505 1.425 1.695 ;
      RECT 2.285 2.385 2.475 2.575 ;
      RECT 2.825 0.975 3.015 1.165 ;
      RECT 3.08 3.105 3.27 3.295 ;
    LAYER Metal2 ;
      RECT 0.42 0.57 0.71 0.89 ;
      RECT 0.42 0.89 0.92 1.06 ;
      RECT 0.42 1.06 3.065 1.07 ;
      RECT 0.42 2.95 0.71 3.1 ;
      RECT 0.42 3.1 3.32 3.3 ;
      RECT 0.42 3.3 0.71 3.45 ;
      RECT 0.465 1.07 3.065 1.09 ;
      RECT 0.72 1.09 3.065 1.17 ;
      RECT 0.72 1.17 1.475 1.26 ;
      RECT 1.185 1.26 1.475 1.85 ;
      RECT 1.23 0.97 3.065 1.06 ;
      RECT 1.23 1.85 1.43 2.38 ;
      RECT 1.23 2.38 2.525 2.58 ;
      RECT 2.235 2.23 2.525 2.38 ;
      RECT 2.235 2.58 2.525 2.73 ;
      RECT 2.775 0.82 3.065 0.97 ;
      RECT 2.775 1.17 3.065 1.32 ;
      RECT 3.03 2.95 3.32 3.1 ;
      RECT 3.03 3.3 3.32 3.45 ;
  END
END budl_d3lqmuxin_2

END LIBRARY
