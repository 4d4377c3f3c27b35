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
    PORT
      LAYER Metal1 ;
        RECT 0.635 2.515 0.895 2.865 ;
        RECT 0.685 0.6 0.845 1.08 ;
        RECT 0.685 1.08 1.865 1.24 ;
        RECT 0.685 1.24 0.845 2.1 ;
        RECT 0.685 2.1 1.865 2.26 ;
        RECT 0.685 2.26 0.845 2.515 ;
        RECT 0.685 2.865 0.845 3.28 ;
        RECT 1.705 0.6 1.865 1.08 ;
        RECT 1.705 2.26 1.865 3.28 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 1.545 4.72 1.895 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.95 1.605 4.21 1.955 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.93 1.545 3.19 1.895 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.44 1.605 3.7 1.955 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.175 2.44 0.335 3.56 ;
        RECT 1.195 2.44 1.355 3.56 ;
        RECT 2.215 2.44 2.375 3.56 ;
        RECT 4.255 2.32 4.415 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.175 0.22 0.335 0.86 ;
        RECT 1.195 0.22 1.355 0.86 ;
        RECT 2.47 0.22 2.63 0.86 ;
        RECT 4.765 0.22 4.925 1.18 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.91 1.415 2.17 1.47 ;
      RECT 1.91 1.47 2.63 1.63 ;
      RECT 1.91 1.63 2.375 1.685 ;
      RECT 2.15 1.9 2.44 2.22 ;
      RECT 2.215 1.685 2.375 1.9 ;
      RECT 2.47 1.18 3.905 1.34 ;
      RECT 2.47 1.34 2.63 1.47 ;
      RECT 2.66 2.36 2.95 2.68 ;
      RECT 2.725 2.32 2.885 2.36 ;
      RECT 2.725 2.68 2.885 3.28 ;
      RECT 3.17 2.99 3.46 3.31 ;
      RECT 3.235 2.32 3.395 2.99 ;
      RECT 3.68 2.36 3.97 2.68 ;
      RECT 3.745 0.5 3.905 1.18 ;
      RECT 3.745 2.32 3.905 2.36 ;
      RECT 3.745 2.68 3.905 3.28 ;
      RECT 4.7 2.36 4.99 2.68 ;
      RECT 4.765 2.32 4.925 2.36 ;
      RECT 4.765 2.68 4.925 3.28 ;
    LAYER Via1 ;
      RECT 2.2 1.965 2.39 2.155 ;
      RECT 2.71 2.425 2.9 2.615 ;
      RECT 3.22 3.055 3.41 3.245 ;
      RECT 3.73 2.425 3.92 2.615 ;
      RECT 4.75 2.425 4.94 2.615 ;
    LAYER Metal2 ;
      RECT 2.15 1.81 2.44 2.31 ;
      RECT 2.195 2.31 2.395 3.05 ;
      RECT 2.195 3.05 3.46 3.25 ;
      RECT 2.66 2.27 2.95 2.42 ;
      RECT 2.66 2.42 4.99 2.62 ;
      RECT 2.66 2.62 2.95 2.77 ;
      RECT 3.17 2.9 3.46 3.05 ;
      RECT 3.17 3.25 3.46 3.4 ;
      RECT 3.68 2.27 3.97 2.42 ;
      RECT 3.68 2.62 3.97 2.77 ;
      RECT 4.7 2.27 4.99 2.42 ;
      RECT 4.7 2.62 4.99 2.77 ;
  END
END budl_qmux_4

END LIBRARY
