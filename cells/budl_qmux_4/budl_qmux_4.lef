VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_qmux_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_qmux_4 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.935 0.895 0.99 ;
        RECT 0.635 0.99 1.915 1.15 ;
        RECT 0.635 1.15 0.895 1.205 ;
        RECT 0.635 2.195 0.895 2.25 ;
        RECT 0.635 2.25 1.915 2.41 ;
        RECT 0.635 2.41 0.895 2.465 ;
        RECT 0.685 1.205 0.845 2.195 ;
        RECT 1.335 2.115 1.545 2.195 ;
        RECT 1.335 2.195 1.915 2.25 ;
        RECT 1.335 2.41 1.915 2.465 ;
        RECT 1.335 2.465 1.545 2.545 ;
        RECT 1.655 0.935 1.915 0.99 ;
        RECT 1.655 1.15 1.915 1.205 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.785 2.505 1.92 ;
        RECT 2.295 1.92 2.885 2.08 ;
        RECT 2.295 2.08 2.505 2.215 ;
        RECT 2.725 1.76 3.01 1.905 ;
        RECT 2.725 1.905 2.96 1.92 ;
        RECT 2.75 1.635 3.01 1.76 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.555 3.465 1.635 ;
        RECT 3.255 1.635 3.7 1.905 ;
        RECT 3.255 1.905 3.465 1.985 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.15 1.635 5.41 1.905 ;
        RECT 5.175 1.555 5.385 1.635 ;
        RECT 5.175 1.905 5.385 1.985 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 1.635 4.45 1.905 ;
        RECT 4.215 1.555 4.425 1.635 ;
        RECT 4.215 1.905 4.425 1.985 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.175 3.02 0.335 3.56 ;
        RECT 1.195 3.02 1.355 3.56 ;
        RECT 2.215 3.02 2.375 3.56 ;
        RECT 3.235 3.02 3.395 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.175 0.22 0.335 0.76 ;
        RECT 1.195 0.22 1.355 0.76 ;
        RECT 2.47 0.22 2.63 0.76 ;
        RECT 5.245 0.22 5.405 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.79 1.485 2.375 1.58 ;
      RECT 1.79 1.58 2.05 1.755 ;
      RECT 1.84 1.42 2.375 1.485 ;
      RECT 2.215 1.08 4.895 1.24 ;
      RECT 2.215 1.24 2.375 1.42 ;
      RECT 2.675 2.485 2.935 2.54 ;
      RECT 2.675 2.54 5.455 2.7 ;
      RECT 2.675 2.7 2.935 2.755 ;
      RECT 3.935 1.025 4.195 1.08 ;
      RECT 3.935 1.24 4.195 1.295 ;
      RECT 3.935 2.485 4.195 2.54 ;
      RECT 3.935 2.7 4.195 2.755 ;
      RECT 4.685 2.075 4.945 2.345 ;
      RECT 4.735 1.24 4.895 2.075 ;
      RECT 5.195 2.485 5.455 2.54 ;
      RECT 5.195 2.7 5.455 2.755 ;
  END
END budl_qmux_4

END LIBRARY
