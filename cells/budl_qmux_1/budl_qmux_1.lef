VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_qmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_qmux_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.185 0.745 3.445 1.095 ;
        RECT 3.235 0.5 3.395 0.745 ;
        RECT 3.235 1.095 3.395 3.28 ;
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
        RECT 1.91 1.325 2.17 1.675 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.625 1.66 1.975 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.685 2.2 0.845 3.56 ;
        RECT 2.725 2.2 2.885 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.175 0.22 0.335 1.2 ;
        RECT 2.47 0.22 2.63 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 3.04 0.4 3.36 ;
      RECT 0.175 2.2 0.335 3.04 ;
      RECT 1.13 3.04 1.42 3.36 ;
      RECT 1.195 0.5 1.355 0.67 ;
      RECT 1.195 0.67 2.185 0.83 ;
      RECT 1.195 0.83 1.355 1.2 ;
      RECT 1.195 2.2 1.355 3.04 ;
      RECT 1.64 2.36 1.93 2.68 ;
      RECT 1.705 2.2 1.865 2.36 ;
      RECT 1.705 2.68 1.865 3.28 ;
      RECT 1.895 0.59 2.185 0.67 ;
      RECT 1.895 0.83 2.185 0.91 ;
      RECT 2.15 3.04 2.44 3.36 ;
      RECT 2.215 2.2 2.375 3.04 ;
      RECT 2.405 1.44 2.695 1.465 ;
      RECT 2.405 1.465 2.935 1.735 ;
      RECT 2.405 1.735 2.695 1.76 ;
    LAYER Via1 ;
      RECT 0.16 3.105 0.35 3.295 ;
      RECT 1.18 3.105 1.37 3.295 ;
      RECT 1.69 2.425 1.88 2.615 ;
      RECT 1.945 0.655 2.135 0.845 ;
      RECT 2.2 3.105 2.39 3.295 ;
      RECT 2.455 1.505 2.645 1.695 ;
    LAYER Metal2 ;
      RECT 0.11 2.95 0.4 3.1 ;
      RECT 0.11 3.1 2.44 3.3 ;
      RECT 0.11 3.3 0.4 3.45 ;
      RECT 1.13 2.95 1.42 3.1 ;
      RECT 1.13 3.3 1.42 3.45 ;
      RECT 1.64 2.27 1.93 2.42 ;
      RECT 1.64 2.42 2.65 2.62 ;
      RECT 1.64 2.62 1.93 2.77 ;
      RECT 1.895 0.5 2.185 0.82 ;
      RECT 1.895 0.82 2.65 1 ;
      RECT 1.94 1 2.65 1.02 ;
      RECT 2.15 2.95 2.44 3.1 ;
      RECT 2.15 3.3 2.44 3.45 ;
      RECT 2.405 1.35 2.695 1.85 ;
      RECT 2.45 1.02 2.65 1.35 ;
      RECT 2.45 1.85 2.65 2.42 ;
  END
END budl_qmux_1

END LIBRARY
