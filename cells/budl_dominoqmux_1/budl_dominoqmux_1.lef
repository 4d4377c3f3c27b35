VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_dominoqmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.935 0.385 1.575 ;
        RECT 0.125 2.195 0.385 2.25 ;
        RECT 0.125 2.25 1.69 2.41 ;
        RECT 0.125 2.41 0.385 2.465 ;
        RECT 0.175 1.575 0.335 2.195 ;
        RECT 1.53 2.41 1.69 2.66 ;
        RECT 1.53 2.66 3.72 2.82 ;
        RECT 3.225 2.61 3.72 2.66 ;
        RECT 3.46 2.555 3.72 2.61 ;
        RECT 3.46 2.82 3.72 2.825 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.36 1.325 2.62 1.675 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.15 1.325 3.41 1.675 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.335 1.325 4.595 1.675 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.755 3.015 3.015 3.375 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.85 1.225 2.11 1.635 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 1.165 3.02 1.325 3.56 ;
        RECT 3.225 3.02 3.385 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.165 0.22 1.325 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.75 1.705 1.01 1.76 ;
      RECT 0.75 1.76 1.69 1.88 ;
      RECT 0.75 1.88 2.315 1.92 ;
      RECT 0.75 1.92 1.01 1.975 ;
      RECT 1.53 1.92 2.315 2.04 ;
      RECT 2.105 0.495 2.365 0.5 ;
      RECT 2.105 0.5 4.595 0.66 ;
      RECT 2.105 0.66 2.365 0.765 ;
      RECT 2.105 2.04 2.315 2.1 ;
      RECT 2.105 2.1 3.98 2.2 ;
      RECT 2.105 2.2 4.29 2.26 ;
      RECT 2.105 2.26 2.57 2.41 ;
      RECT 2.105 2.41 2.365 2.465 ;
      RECT 2.805 0.91 3.72 1.07 ;
      RECT 2.805 1.07 2.965 2.1 ;
      RECT 3.46 0.855 3.72 0.91 ;
      RECT 3.46 1.07 3.72 1.125 ;
      RECT 3.745 3.015 4.29 3.23 ;
      RECT 3.745 3.23 4.005 3.285 ;
      RECT 3.82 2.26 4.29 2.36 ;
      RECT 4.13 0.66 4.595 0.71 ;
      RECT 4.13 2.36 4.29 3.015 ;
      RECT 4.335 0.495 4.595 0.5 ;
      RECT 4.335 0.71 4.595 0.765 ;
  END
END budl_dominoqmux_1

END LIBRARY
