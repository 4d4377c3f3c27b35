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
        RECT 0.635 0.935 0.895 0.99 ;
        RECT 0.635 0.99 1.915 1.15 ;
        RECT 0.635 1.15 0.895 1.205 ;
        RECT 0.635 2.195 0.895 2.25 ;
        RECT 0.635 2.25 1.915 2.41 ;
        RECT 0.635 2.41 0.895 2.465 ;
        RECT 0.685 1.205 0.845 2.195 ;
        RECT 1.655 0.935 1.915 0.99 ;
        RECT 1.655 1.15 1.915 1.205 ;
        RECT 1.655 2.155 1.915 2.25 ;
        RECT 1.655 2.41 1.915 2.505 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 1.595 4.72 1.945 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.95 1.595 4.21 1.945 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.93 1.595 3.19 1.945 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.44 1.595 3.7 1.945 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.175 3.02 0.335 3.56 ;
        RECT 1.195 3.02 1.355 3.56 ;
        RECT 2.215 3.02 2.375 3.56 ;
        RECT 4.255 3.02 4.415 3.56 ;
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
        RECT 1.195 0.22 1.355 0.76 ;
        RECT 2.47 0.22 2.63 0.76 ;
        RECT 4.765 0.22 4.925 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.91 1.485 2.17 1.54 ;
      RECT 1.91 1.54 2.63 1.7 ;
      RECT 1.91 1.7 2.17 1.755 ;
      RECT 2.47 1.08 3.955 1.24 ;
      RECT 2.47 1.24 2.63 1.54 ;
      RECT 2.47 1.7 2.63 2.2 ;
      RECT 2.47 2.2 3.445 2.36 ;
      RECT 2.675 2.605 2.935 2.66 ;
      RECT 2.675 2.66 4.975 2.82 ;
      RECT 2.675 2.82 2.935 2.875 ;
      RECT 3.185 2.145 3.445 2.2 ;
      RECT 3.185 2.36 3.445 2.415 ;
      RECT 3.695 1.025 3.955 1.08 ;
      RECT 3.695 1.24 3.955 1.295 ;
      RECT 3.695 2.605 3.955 2.66 ;
      RECT 3.695 2.82 3.955 2.875 ;
      RECT 4.715 2.605 4.975 2.66 ;
      RECT 4.715 2.82 4.975 2.875 ;
  END
END budl_qmux_4

END LIBRARY
