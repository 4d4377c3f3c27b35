VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lqmuxin_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmuxin_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.825 2.56 1.88 ;
        RECT 2.3 1.88 3.475 2.04 ;
        RECT 2.3 2.04 2.56 2.095 ;
        RECT 3.265 0.895 3.525 1.245 ;
        RECT 3.265 2.04 3.475 2.195 ;
        RECT 3.265 2.195 3.525 2.465 ;
        RECT 3.315 1.245 3.475 1.88 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.325 0.385 1.675 ;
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
        RECT 1.75 1.365 2.025 1.635 ;
        RECT 1.765 1.325 2.025 1.365 ;
        RECT 1.765 1.635 2.025 1.675 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.625 1.46 1.975 ;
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
      RECT 0.125 0.855 0.385 0.91 ;
      RECT 0.125 0.91 0.645 0.99 ;
      RECT 0.125 0.99 2.51 1.125 ;
      RECT 0.485 1.125 1.72 1.15 ;
      RECT 1.56 0.91 2.24 0.99 ;
      RECT 1.75 2.605 2.01 2.66 ;
      RECT 1.75 2.66 3.985 2.82 ;
      RECT 1.75 2.82 2.01 2.875 ;
      RECT 1.765 0.855 2.025 0.91 ;
      RECT 2.08 1.125 2.51 1.15 ;
      RECT 2.35 1.15 2.51 1.42 ;
      RECT 2.35 1.42 3.015 1.58 ;
      RECT 2.755 1.365 3.015 1.42 ;
      RECT 2.755 1.58 3.015 1.635 ;
      RECT 3.775 1.705 4.035 1.975 ;
      RECT 3.825 1.975 3.985 2.66 ;
  END
END budl_d3lqmuxin_2

END LIBRARY
