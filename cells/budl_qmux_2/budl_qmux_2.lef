VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_qmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_qmux_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 0.935 3.445 1.205 ;
        RECT 3.185 2.195 3.465 2.355 ;
        RECT 3.185 2.355 3.445 2.465 ;
        RECT 3.235 1.205 3.395 1.925 ;
        RECT 3.235 1.925 3.465 2.195 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.625 0.585 1.705 ;
        RECT 0.375 1.705 0.64 1.975 ;
        RECT 0.375 1.975 0.585 2.055 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.945 1.065 1.32 ;
        RECT 0.855 1.32 1.1 1.365 ;
        RECT 0.855 1.365 1.15 1.375 ;
        RECT 0.88 1.375 1.15 1.48 ;
        RECT 0.89 1.48 1.15 1.635 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.91 1.465 2.505 1.735 ;
        RECT 2.295 1.385 2.505 1.465 ;
        RECT 2.295 1.735 2.505 1.815 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.585 1.545 1.665 ;
        RECT 1.335 1.665 1.66 1.935 ;
        RECT 1.335 1.935 1.545 2.015 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.685 3.02 0.845 3.56 ;
        RECT 2.725 3.02 2.885 3.56 ;
        RECT 3.745 3.02 3.905 3.56 ;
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
        RECT 2.47 0.22 2.63 0.76 ;
        RECT 3.745 0.22 3.905 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 2.515 0.385 2.57 ;
      RECT 0.125 2.57 1.405 2.66 ;
      RECT 0.125 2.66 2.425 2.73 ;
      RECT 0.125 2.73 0.385 2.785 ;
      RECT 1.145 0.495 1.405 0.55 ;
      RECT 1.145 0.55 1.61 0.765 ;
      RECT 1.145 2.515 1.405 2.57 ;
      RECT 1.145 2.73 2.425 2.785 ;
      RECT 1.195 2.785 2.425 2.82 ;
      RECT 1.45 0.765 1.61 0.84 ;
      RECT 1.45 0.84 2.12 0.99 ;
      RECT 1.45 0.99 2.885 1 ;
      RECT 1.655 2.195 2.885 2.26 ;
      RECT 1.655 2.26 2 2.36 ;
      RECT 1.655 2.36 1.915 2.465 ;
      RECT 1.84 2.1 2.885 2.195 ;
      RECT 1.96 1 2.885 1.15 ;
      RECT 2.165 2.605 2.425 2.66 ;
      RECT 2.165 2.82 2.425 2.875 ;
      RECT 2.725 1.15 2.885 1.365 ;
      RECT 2.725 1.365 3.01 1.635 ;
      RECT 2.725 1.635 2.885 2.1 ;
  END
END budl_qmux_2

END LIBRARY
