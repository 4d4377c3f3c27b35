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
    PORT
      LAYER Metal1 ;
        RECT 3.185 0.935 3.445 1.575 ;
        RECT 3.185 2.195 3.445 2.465 ;
        RECT 3.235 1.575 3.395 2.195 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 1.425 0.64 1.775 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.89 1.665 1.15 2.015 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.91 1.625 2.17 1.975 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.325 1.66 1.675 ;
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
      RECT 0.125 2.195 0.385 2.25 ;
      RECT 0.125 2.25 2.425 2.41 ;
      RECT 0.125 2.41 0.385 2.465 ;
      RECT 1.145 0.855 1.405 0.91 ;
      RECT 1.145 0.91 1.865 0.99 ;
      RECT 1.145 0.99 2.63 1.07 ;
      RECT 1.145 1.07 1.405 1.125 ;
      RECT 1.145 2.195 1.405 2.25 ;
      RECT 1.145 2.41 1.405 2.465 ;
      RECT 1.655 2.605 1.915 2.66 ;
      RECT 1.655 2.66 2.885 2.82 ;
      RECT 1.655 2.82 1.915 2.875 ;
      RECT 1.705 1.07 2.63 1.15 ;
      RECT 2.165 2.195 2.425 2.25 ;
      RECT 2.165 2.41 2.425 2.465 ;
      RECT 2.47 1.15 2.63 1.365 ;
      RECT 2.47 1.365 2.935 1.58 ;
      RECT 2.675 1.58 2.935 1.635 ;
      RECT 2.725 1.635 2.885 2.66 ;
  END
END budl_qmux_2

END LIBRARY
