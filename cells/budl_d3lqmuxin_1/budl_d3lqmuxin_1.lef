VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lqmuxin_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmuxin_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.825 2.56 1.88 ;
        RECT 2.3 1.88 3.75 2.04 ;
        RECT 2.3 2.04 2.56 2.095 ;
        RECT 3.265 0.855 3.525 0.985 ;
        RECT 3.265 0.985 3.8 1.125 ;
        RECT 3.265 2.04 3.75 2.41 ;
        RECT 3.265 2.41 3.525 2.465 ;
        RECT 3.315 1.125 3.8 1.15 ;
        RECT 3.54 1.15 3.8 1.335 ;
        RECT 3.59 1.335 3.75 1.88 ;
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
        RECT 2.3 0.815 2.56 1.205 ;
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
        RECT 0 3.56 3.84 4 ;
        RECT 0.485 3.02 0.645 3.56 ;
        RECT 2.705 3.02 2.865 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 0.76 ;
        RECT 2.805 0.22 2.965 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.935 0.385 0.99 ;
      RECT 0.125 0.99 2.025 1.15 ;
      RECT 0.125 1.15 0.385 1.205 ;
      RECT 1.75 2.195 2.01 2.465 ;
      RECT 1.765 0.935 2.025 0.99 ;
      RECT 1.765 1.15 2.025 1.205 ;
      RECT 1.8 1.205 1.96 1.42 ;
      RECT 1.8 1.42 3.27 1.58 ;
      RECT 1.8 1.58 1.96 2.195 ;
      RECT 3.01 1.365 3.27 1.42 ;
      RECT 3.01 1.58 3.27 1.635 ;
  END
END budl_d3lqmuxin_1

END LIBRARY
