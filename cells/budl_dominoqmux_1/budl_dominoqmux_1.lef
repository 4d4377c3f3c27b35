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
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 2.605 0.715 2.66 ;
        RECT 0.455 2.66 2.78 2.82 ;
        RECT 0.455 2.82 0.715 2.875 ;
        RECT 1.335 2.475 1.545 2.66 ;
        RECT 1.335 2.82 1.545 2.905 ;
        RECT 2.52 2.605 2.78 2.66 ;
        RECT 2.52 2.82 2.78 2.875 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.73 1.365 1.99 1.385 ;
        RECT 1.73 1.385 2.025 1.635 ;
        RECT 1.815 1.635 2.025 1.815 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.23 2.515 3.49 2.61 ;
        RECT 3.23 2.61 3.915 2.645 ;
        RECT 3.23 2.645 3.945 2.77 ;
        RECT 3.23 2.77 3.49 2.785 ;
        RECT 3.735 2.77 3.945 3.075 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.705 1.365 3.965 1.635 ;
        RECT 3.735 0.945 3.945 1.365 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.705 1.865 3.965 2.135 ;
        RECT 3.735 2.135 3.945 2.355 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.455 1.065 1.535 ;
        RECT 0.855 1.535 1.48 1.805 ;
        RECT 0.855 1.805 1.065 1.885 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 1.015 3.02 1.175 3.56 ;
        RECT 3.165 3.02 3.325 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 1.015 0.22 1.175 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 1.705 0.61 1.76 ;
      RECT 0.35 1.76 0.665 1.975 ;
      RECT 0.455 0.935 0.715 0.99 ;
      RECT 0.455 0.99 2.48 1.15 ;
      RECT 0.455 1.15 0.715 1.205 ;
      RECT 0.505 1.975 0.665 2.1 ;
      RECT 0.505 2.1 1.94 2.195 ;
      RECT 0.505 2.195 2.285 2.25 ;
      RECT 0.505 2.25 3.325 2.26 ;
      RECT 1.475 0.495 1.735 0.55 ;
      RECT 1.475 0.55 3.965 0.71 ;
      RECT 1.475 0.71 1.735 0.765 ;
      RECT 1.78 2.26 3.04 2.36 ;
      RECT 2.025 2.36 3.04 2.41 ;
      RECT 2.025 2.41 2.285 2.465 ;
      RECT 2.27 1.705 2.53 1.975 ;
      RECT 2.32 1.15 2.48 1.705 ;
      RECT 2.83 0.935 3.09 0.99 ;
      RECT 2.83 0.99 3.35 1.205 ;
      RECT 2.88 2.1 3.325 2.25 ;
      RECT 3.165 1.88 3.35 2.04 ;
      RECT 3.165 2.04 3.325 2.1 ;
      RECT 3.19 1.205 3.35 1.88 ;
      RECT 3.705 0.495 3.965 0.55 ;
      RECT 3.705 0.71 3.965 0.765 ;
  END
END budl_dominoqmux_1

END LIBRARY
