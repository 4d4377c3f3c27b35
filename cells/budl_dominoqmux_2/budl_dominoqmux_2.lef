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
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.385 0.59 1.815 ;
        RECT 0.43 1.18 1.1 1.25 ;
        RECT 0.43 1.25 1.865 1.34 ;
        RECT 0.43 1.34 0.59 1.385 ;
        RECT 0.43 1.815 0.59 2.605 ;
        RECT 0.43 2.605 0.895 2.82 ;
        RECT 0.635 0.935 0.895 1.18 ;
        RECT 0.635 2.82 0.895 2.875 ;
        RECT 0.94 1.34 1.865 1.36 ;
        RECT 0.94 1.36 2 1.41 ;
        RECT 1.705 1.41 2 1.52 ;
        RECT 1.84 1.52 2 1.92 ;
        RECT 1.84 1.92 2.105 2.06 ;
        RECT 1.84 2.06 2.35 2.08 ;
        RECT 1.945 2.08 2.35 2.145 ;
        RECT 1.945 2.145 2.65 2.22 ;
        RECT 2.19 2.22 2.65 2.36 ;
        RECT 2.39 2.36 2.65 2.415 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.735 1.285 3.945 1.365 ;
        RECT 3.735 1.365 4.145 1.635 ;
        RECT 3.735 1.635 3.945 1.715 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.63 2.005 3.89 2.115 ;
        RECT 3.63 2.115 3.945 2.275 ;
        RECT 3.68 2.275 3.945 2.36 ;
        RECT 3.735 2.36 3.945 2.545 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 1.365 2.53 1.635 ;
        RECT 2.295 0.945 2.505 1.365 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.75 1.665 3.01 1.935 ;
        RECT 2.775 1.585 2.985 1.665 ;
        RECT 2.775 1.935 2.985 2.015 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.625 1.545 1.705 ;
        RECT 1.335 1.705 1.66 1.975 ;
        RECT 1.335 1.975 1.545 2.055 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.175 3.02 0.335 3.56 ;
        RECT 1.195 3.02 1.355 3.56 ;
        RECT 2.775 3.02 2.935 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.175 0.22 0.335 0.76 ;
        RECT 1.195 0.22 1.355 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 1.705 1.15 1.975 ;
      RECT 0.94 1.975 1.1 2.25 ;
      RECT 0.94 2.25 1.52 2.4 ;
      RECT 0.94 2.4 1.865 2.41 ;
      RECT 1.36 2.41 1.865 2.555 ;
      RECT 1.36 2.555 1.915 2.56 ;
      RECT 1.655 2.56 1.915 2.61 ;
      RECT 1.655 2.61 3.44 2.77 ;
      RECT 1.655 2.77 1.915 2.825 ;
      RECT 1.895 0.495 2.155 0.55 ;
      RECT 1.895 0.55 4.145 0.71 ;
      RECT 1.895 0.71 2.155 0.765 ;
      RECT 3.01 0.935 3.27 1.205 ;
      RECT 3.06 1.205 3.27 1.25 ;
      RECT 3.06 1.25 3.44 1.41 ;
      RECT 3.28 1.41 3.44 2.61 ;
      RECT 3.28 2.77 3.44 2.95 ;
      RECT 3.28 2.95 3.505 3.015 ;
      RECT 3.28 3.015 3.555 3.11 ;
      RECT 3.295 3.11 3.555 3.285 ;
      RECT 3.885 0.495 4.145 0.55 ;
      RECT 3.885 0.71 4.145 0.765 ;
  END
END budl_dominoqmux_2

END LIBRARY
