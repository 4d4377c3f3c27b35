VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_dominoqmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.935 0.385 1.205 ;
        RECT 0.125 2.195 0.385 2.25 ;
        RECT 0.125 2.25 0.59 2.465 ;
        RECT 0.175 1.205 0.335 2.195 ;
        RECT 0.43 2.465 0.59 2.61 ;
        RECT 0.43 2.61 1.085 2.66 ;
        RECT 0.43 2.66 3.01 2.77 ;
        RECT 0.925 2.77 2.48 2.82 ;
        RECT 1.335 2.525 1.545 2.66 ;
        RECT 1.335 2.82 1.545 2.955 ;
        RECT 2.32 2.61 3.01 2.66 ;
        RECT 2.75 2.555 3.01 2.61 ;
        RECT 2.75 2.77 3.01 2.825 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.365 2.05 1.635 ;
        RECT 1.815 1.285 2.025 1.365 ;
        RECT 1.815 1.635 2.025 1.715 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 2.145 3.49 2.415 ;
        RECT 3.255 2.415 3.465 2.955 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 1.365 3.49 1.635 ;
        RECT 3.255 1.285 3.465 1.365 ;
        RECT 3.255 1.635 3.465 1.715 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.705 3.01 1.975 ;
        RECT 2.775 1.975 2.985 2.355 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.045 1.065 1.32 ;
        RECT 0.855 1.32 1.52 1.365 ;
        RECT 0.855 1.365 1.57 1.475 ;
        RECT 0.88 1.475 1.57 1.48 ;
        RECT 1.31 1.48 1.57 1.635 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.925 3.02 1.085 3.56 ;
        RECT 2.835 3.02 2.995 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.925 0.22 1.085 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.63 1.705 0.89 1.76 ;
      RECT 0.63 1.76 1.04 1.88 ;
      RECT 0.63 1.88 1.085 1.92 ;
      RECT 0.63 1.92 2.48 1.975 ;
      RECT 0.88 1.975 2.48 2.04 ;
      RECT 0.925 2.04 2.48 2.08 ;
      RECT 1.625 0.495 1.885 0.55 ;
      RECT 1.625 0.55 3.635 0.71 ;
      RECT 1.625 0.71 1.885 0.765 ;
      RECT 1.935 2.08 2.48 2.26 ;
      RECT 1.935 2.26 2.4 2.41 ;
      RECT 1.935 2.41 2.195 2.465 ;
      RECT 2.32 1.36 2.71 1.52 ;
      RECT 2.32 1.52 2.48 1.92 ;
      RECT 2.5 0.935 2.76 1.205 ;
      RECT 2.5 1.205 2.71 1.36 ;
      RECT 3.375 0.495 3.635 0.55 ;
      RECT 3.375 0.71 3.635 0.765 ;
  END
END budl_dominoqmux_1

END LIBRARY
