VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_qmux_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_qmux_4 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 0.935 3.445 0.99 ;
        RECT 3.185 0.99 4.465 1.15 ;
        RECT 3.185 1.15 3.445 1.205 ;
        RECT 3.185 2.195 3.465 2.25 ;
        RECT 3.185 2.25 4.465 2.41 ;
        RECT 3.185 2.41 3.465 2.465 ;
        RECT 3.255 2.115 3.465 2.195 ;
        RECT 3.255 2.465 3.465 2.545 ;
        RECT 4.205 0.935 4.465 0.99 ;
        RECT 4.205 1.15 4.465 1.205 ;
        RECT 4.205 2.195 4.465 2.25 ;
        RECT 4.205 2.41 4.465 2.465 ;
        RECT 4.255 1.205 4.415 2.195 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 1.635 0.61 1.905 ;
        RECT 0.375 0.945 0.585 1.375 ;
        RECT 0.4 1.375 0.56 1.635 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.635 1.09 1.905 ;
        RECT 0.855 1.555 1.065 1.635 ;
        RECT 0.855 1.905 1.065 1.985 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.91 1.635 2.505 1.905 ;
        RECT 2.295 1.555 2.505 1.635 ;
        RECT 2.295 1.905 2.505 1.985 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.945 1.545 1.21 ;
        RECT 1.335 1.21 1.61 1.375 ;
        RECT 1.4 1.635 1.66 1.905 ;
        RECT 1.45 1.375 1.61 1.635 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.685 3.02 0.845 3.56 ;
        RECT 2.725 3.02 2.885 3.56 ;
        RECT 3.745 3.02 3.905 3.56 ;
        RECT 4.765 3.02 4.925 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.175 0.22 0.335 0.76 ;
        RECT 2.47 0.22 2.63 0.76 ;
        RECT 3.745 0.22 3.905 0.76 ;
        RECT 4.765 0.22 4.925 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 2.605 0.385 2.66 ;
      RECT 0.125 2.66 2.425 2.82 ;
      RECT 0.125 2.82 0.385 2.875 ;
      RECT 1.145 0.495 1.405 0.55 ;
      RECT 1.145 0.55 1.865 0.67 ;
      RECT 1.145 0.67 2 0.71 ;
      RECT 1.145 0.71 1.405 0.765 ;
      RECT 1.145 2.605 1.405 2.66 ;
      RECT 1.145 2.82 1.405 2.875 ;
      RECT 1.655 2.145 1.915 2.2 ;
      RECT 1.655 2.2 2.96 2.36 ;
      RECT 1.655 2.36 1.915 2.415 ;
      RECT 1.705 0.71 2 0.83 ;
      RECT 1.84 0.83 2 1.08 ;
      RECT 1.84 1.08 2.12 1.21 ;
      RECT 1.84 1.21 2.885 1.24 ;
      RECT 1.96 1.24 2.885 1.37 ;
      RECT 2.165 2.605 2.425 2.66 ;
      RECT 2.165 2.82 2.425 2.875 ;
      RECT 2.725 1.37 2.885 1.42 ;
      RECT 2.725 1.42 2.96 1.485 ;
      RECT 2.725 1.485 3.19 1.58 ;
      RECT 2.8 1.58 3.19 1.755 ;
      RECT 2.8 1.755 2.96 2.2 ;
  END
END budl_qmux_4

END LIBRARY
