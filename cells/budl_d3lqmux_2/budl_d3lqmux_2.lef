VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lqmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmux_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 2.685 2.53 2.955 ;
        RECT 2.32 2.4 3.525 2.41 ;
        RECT 2.32 2.41 2.865 2.56 ;
        RECT 2.32 2.56 2.53 2.685 ;
        RECT 2.705 2.25 3.525 2.4 ;
        RECT 3.255 2.115 3.475 2.195 ;
        RECT 3.255 2.195 3.525 2.25 ;
        RECT 3.255 2.41 3.525 2.465 ;
        RECT 3.255 2.465 3.465 2.545 ;
        RECT 3.265 0.935 3.525 1.205 ;
        RECT 3.315 1.205 3.475 2.115 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.705 1.065 1.975 ;
        RECT 0.855 1.625 1.065 1.705 ;
        RECT 0.855 1.975 1.065 2.055 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.465 0.385 1.735 ;
        RECT 0.175 1.735 0.335 2.265 ;
        RECT 0.175 2.265 0.585 2.56 ;
        RECT 0.375 2.56 0.585 2.695 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.925 2.025 2.06 ;
        RECT 1.815 2.06 2.53 2.135 ;
        RECT 1.815 2.135 2.48 2.22 ;
        RECT 1.815 2.22 2.025 2.355 ;
        RECT 2.27 1.865 2.53 2.06 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 1.365 2.01 1.42 ;
        RECT 1.75 1.42 2.985 1.58 ;
        RECT 1.75 1.58 2.01 1.635 ;
        RECT 2.775 1.285 2.985 1.42 ;
        RECT 2.775 1.58 2.985 1.715 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.485 3.02 0.645 3.56 ;
        RECT 2.705 3.02 2.865 3.56 ;
        RECT 3.825 3.02 3.985 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.995 0.22 1.155 0.76 ;
        RECT 2.805 0.22 2.965 0.76 ;
        RECT 3.825 0.22 3.985 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.935 0.385 0.99 ;
      RECT 0.125 0.99 2.56 1.15 ;
      RECT 0.125 1.15 0.385 1.205 ;
      RECT 1.36 1.15 1.52 2.61 ;
      RECT 1.36 2.61 2.01 2.77 ;
      RECT 1.75 2.555 2.01 2.61 ;
      RECT 1.75 2.77 2.01 2.825 ;
      RECT 1.765 0.855 2.025 0.99 ;
      RECT 2.3 0.935 2.56 0.99 ;
      RECT 2.3 1.15 2.56 1.205 ;
  END
END budl_d3lqmux_2

END LIBRARY
