VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lqmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmux_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9288 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 2.725 2.96 2.82 ;
        RECT 2.27 2.82 2.62 2.94 ;
        RECT 2.27 2.94 2.53 2.995 ;
        RECT 2.46 2.66 2.96 2.725 ;
        RECT 2.775 2.115 2.985 2.25 ;
        RECT 2.775 2.25 3.84 2.41 ;
        RECT 2.775 2.41 2.985 2.545 ;
        RECT 2.775 2.545 2.96 2.66 ;
        RECT 2.865 0.935 3.125 0.99 ;
        RECT 2.865 0.99 4.145 1.15 ;
        RECT 2.865 1.15 3.125 1.205 ;
        RECT 3.375 2.195 3.84 2.25 ;
        RECT 3.375 2.41 3.635 2.465 ;
        RECT 3.68 1.15 4.145 1.205 ;
        RECT 3.68 1.205 3.84 2.195 ;
        RECT 3.885 0.935 4.145 0.99 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.705 1.09 1.975 ;
        RECT 0.855 2.265 1.065 2.695 ;
        RECT 0.88 1.975 1.04 2.265 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.465 0.61 1.735 ;
        RECT 0.375 1.385 0.585 1.465 ;
        RECT 0.375 1.735 0.585 1.815 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.31 1.665 1.57 1.935 ;
        RECT 1.335 1.585 1.545 1.665 ;
        RECT 1.335 1.935 1.545 2.015 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.415 2.505 0.55 ;
        RECT 2.295 0.55 2.62 0.845 ;
        RECT 2.41 1.125 2.67 1.395 ;
        RECT 2.46 0.845 2.62 1.125 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.595 3.02 0.755 3.56 ;
        RECT 2.815 3.02 2.975 3.56 ;
        RECT 3.935 3.02 4.095 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 1.105 0.22 1.265 0.76 ;
        RECT 3.425 0.22 3.585 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.235 0.935 0.495 0.99 ;
      RECT 0.235 0.99 2.135 1.15 ;
      RECT 0.235 1.15 0.495 1.205 ;
      RECT 1.86 2.195 2.12 2.465 ;
      RECT 1.875 0.935 2.135 0.99 ;
      RECT 1.875 1.15 2.135 1.205 ;
      RECT 1.91 1.205 2.07 1.59 ;
      RECT 1.91 1.59 3.38 1.75 ;
      RECT 1.91 1.75 2.07 2.195 ;
      RECT 3.12 1.535 3.38 1.59 ;
      RECT 3.12 1.75 3.38 1.805 ;
  END
END budl_d3lqmux_2

END LIBRARY
