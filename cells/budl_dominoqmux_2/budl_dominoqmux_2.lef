VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_dominoqmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.62 2.32 0.91 2.64 ;
        RECT 0.635 0.455 0.895 0.805 ;
        RECT 0.685 0.805 0.845 2.32 ;
        RECT 0.685 2.64 0.845 3.28 ;
        RECT 1.925 2.32 2.215 2.555 ;
        RECT 1.925 2.555 2.425 2.64 ;
        RECT 1.99 2.64 2.425 2.77 ;
        RECT 2.165 2.77 2.425 2.825 ;
      LAYER Via1 ;
        RECT 0.67 2.385 0.86 2.575 ;
        RECT 1.975 2.385 2.165 2.575 ;
      LAYER Metal2 ;
        RECT 0.62 2.23 0.91 2.38 ;
        RECT 0.62 2.38 2.215 2.58 ;
        RECT 0.62 2.58 0.91 2.73 ;
        RECT 1.925 2.23 2.215 2.38 ;
        RECT 1.925 2.58 2.215 2.73 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.42 1.665 2.68 1.935 ;
        RECT 2.47 1.935 2.63 2.2 ;
        RECT 2.47 2.2 2.94 2.345 ;
        RECT 2.47 2.345 2.99 2.36 ;
        RECT 2.73 2.36 2.99 2.695 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.94 1.495 2.2 1.845 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.02 2.195 4.28 2.695 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.02 1.465 4.28 1.975 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.625 1.66 1.975 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.175 2.2 0.335 3.56 ;
        RECT 1.195 2.2 1.355 3.56 ;
        RECT 2.275 3.02 2.435 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.175 0.22 0.335 1.2 ;
        RECT 1.195 0.22 1.355 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.68 0.4 2 ;
      RECT 1.64 0.42 1.93 0.74 ;
      RECT 1.64 3.04 1.93 3.36 ;
      RECT 1.705 0.74 1.865 1.2 ;
      RECT 1.705 3.02 1.865 3.04 ;
      RECT 2.215 0.5 2.375 0.91 ;
      RECT 2.215 0.91 2.695 1.2 ;
      RECT 2.405 1.2 2.695 1.23 ;
      RECT 2.97 0.42 3.26 0.74 ;
      RECT 3.035 0.74 3.195 1.2 ;
      RECT 3.225 3.04 3.76 3.28 ;
      RECT 3.225 3.28 3.515 3.36 ;
      RECT 3.535 1 4.015 1.24 ;
      RECT 3.535 1.24 3.825 1.32 ;
      RECT 3.6 1.32 3.76 3.04 ;
      RECT 3.855 0.5 4.015 1 ;
    LAYER Via1 ;
      RECT 0.16 1.745 0.35 1.935 ;
      RECT 1.69 0.485 1.88 0.675 ;
      RECT 1.69 3.105 1.88 3.295 ;
      RECT 2.455 0.975 2.645 1.165 ;
      RECT 3.02 0.485 3.21 0.675 ;
      RECT 3.275 3.105 3.465 3.295 ;
      RECT 3.585 1.065 3.775 1.255 ;
    LAYER Metal2 ;
      RECT 0.11 1.59 0.4 2.09 ;
      RECT 0.155 2.09 0.355 3.05 ;
      RECT 0.155 3.05 1.93 3.1 ;
      RECT 0.155 3.1 3.515 3.25 ;
      RECT 1.64 0.33 1.93 0.38 ;
      RECT 1.64 0.38 3.26 0.58 ;
      RECT 1.64 0.58 2.17 0.68 ;
      RECT 1.64 0.68 1.93 0.83 ;
      RECT 1.64 2.95 1.93 3.05 ;
      RECT 1.64 3.25 3.515 3.3 ;
      RECT 1.64 3.3 1.93 3.45 ;
      RECT 2.405 0.82 2.695 1.06 ;
      RECT 2.405 1.06 3.825 1.26 ;
      RECT 2.405 1.26 2.695 1.32 ;
      RECT 2.97 0.33 3.26 0.38 ;
      RECT 2.97 0.58 3.26 0.83 ;
      RECT 3.225 2.95 3.515 3.1 ;
      RECT 3.225 3.3 3.515 3.45 ;
      RECT 3.535 0.91 3.825 1.06 ;
      RECT 3.535 1.26 3.825 1.41 ;
  END
END budl_dominoqmux_2

END LIBRARY
