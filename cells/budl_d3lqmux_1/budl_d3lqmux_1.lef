VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lqmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmux_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.105 2.555 2.365 2.61 ;
        RECT 2.105 2.61 2.825 2.77 ;
        RECT 2.105 2.77 2.365 2.825 ;
        RECT 2.615 1.965 3.08 2.04 ;
        RECT 2.615 2.04 2.875 2.315 ;
        RECT 2.665 1.88 3.335 1.92 ;
        RECT 2.665 1.92 3.08 1.965 ;
        RECT 2.665 2.315 2.825 2.61 ;
        RECT 2.665 2.77 2.825 3.28 ;
        RECT 2.92 1.76 3.335 1.88 ;
        RECT 3.175 0.5 3.335 1.76 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.625 1.46 1.975 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 1.425 2.025 1.775 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.665 0.95 2.015 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.425 0.385 1.775 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.56 3.02 1.72 3.56 ;
        RECT 3.175 2.2 3.335 3.56 ;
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
        RECT 2.665 0.22 2.825 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.71 0.74 ;
      RECT 0.175 0.74 0.335 1.2 ;
      RECT 0.42 0.42 0.71 0.5 ;
      RECT 0.485 2.2 2.365 2.275 ;
      RECT 0.485 2.275 1.975 2.36 ;
      RECT 0.485 2.36 0.645 3.28 ;
      RECT 1.495 0.42 1.785 0.5 ;
      RECT 1.495 0.5 1.975 0.74 ;
      RECT 1.495 2.36 1.785 2.81 ;
      RECT 1.815 0.74 1.975 1.2 ;
      RECT 1.815 2.1 2.365 2.2 ;
      RECT 2.09 3.04 2.38 3.36 ;
      RECT 2.105 2.005 2.365 2.1 ;
      RECT 2.155 3.02 2.315 3.04 ;
      RECT 3.525 0.42 3.815 0.74 ;
      RECT 3.54 1.265 3.8 1.535 ;
      RECT 3.59 0.74 3.75 1.265 ;
    LAYER Via1 ;
      RECT 0.47 0.485 0.66 0.675 ;
      RECT 1.545 0.485 1.735 0.675 ;
      RECT 1.545 2.555 1.735 2.745 ;
      RECT 2.14 3.105 2.33 3.295 ;
      RECT 3.575 0.485 3.765 0.675 ;
    LAYER Metal2 ;
      RECT 0.42 0.33 0.71 0.48 ;
      RECT 0.42 0.48 3.815 0.68 ;
      RECT 0.42 0.68 0.71 0.83 ;
      RECT 1.495 0.33 1.785 0.48 ;
      RECT 1.495 0.68 1.785 0.83 ;
      RECT 1.495 2.4 1.785 2.9 ;
      RECT 1.54 2.9 1.785 3.1 ;
      RECT 1.54 3.1 2.38 3.3 ;
      RECT 2.09 2.95 2.38 3.1 ;
      RECT 2.09 3.3 2.38 3.45 ;
      RECT 3.525 0.33 3.815 0.48 ;
      RECT 3.525 0.68 3.815 0.83 ;
  END
END budl_d3lqmux_1

END LIBRARY
