VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_dominoqmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.855 0.385 1.125 ;
        RECT 0.125 1.965 0.385 2.465 ;
        RECT 0.175 1.125 0.335 1.965 ;
        RECT 0.175 2.465 0.335 2.66 ;
        RECT 0.175 2.66 3.24 2.82 ;
        RECT 2.72 2.61 3.24 2.66 ;
        RECT 2.98 2.555 3.24 2.61 ;
        RECT 2.98 2.82 3.24 2.825 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.88 1.365 2.14 1.775 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.67 1.325 2.93 1.675 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.855 1.325 4.115 1.675 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.29 1.625 3.55 1.975 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.625 1.63 1.975 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.925 3.02 1.085 3.56 ;
        RECT 3.315 3.02 3.475 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.925 0.22 1.085 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.63 1.365 1.58 1.41 ;
      RECT 0.63 1.41 1.085 1.635 ;
      RECT 0.925 1.25 1.58 1.365 ;
      RECT 0.925 1.635 1.085 2.25 ;
      RECT 0.925 2.25 2.435 2.41 ;
      RECT 1.42 0.99 3.24 1.07 ;
      RECT 1.42 1.07 2.385 1.15 ;
      RECT 1.42 1.15 1.58 1.25 ;
      RECT 1.625 0.495 1.885 0.5 ;
      RECT 1.625 0.5 4.115 0.66 ;
      RECT 1.625 0.66 1.885 0.765 ;
      RECT 2.175 2.195 2.435 2.25 ;
      RECT 2.175 2.41 2.435 2.465 ;
      RECT 2.225 0.91 3.24 0.99 ;
      RECT 2.98 0.855 3.24 0.91 ;
      RECT 2.98 1.07 3.24 1.125 ;
      RECT 3.65 0.66 4.115 0.71 ;
      RECT 3.855 0.495 4.115 0.5 ;
      RECT 3.855 0.71 4.115 0.765 ;
  END
END budl_dominoqmux_1

END LIBRARY
