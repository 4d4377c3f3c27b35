VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lif_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lif_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Ci1o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.935 0.385 1.185 ;
        RECT 0.125 1.185 0.585 1.205 ;
        RECT 0.125 2.195 0.385 2.465 ;
        RECT 0.175 1.205 0.585 1.615 ;
        RECT 0.175 1.615 0.335 2.195 ;
    END
  END Ci1o
  PIN Ci2o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.655 0.855 4.915 0.99 ;
        RECT 4.655 0.99 5.19 1.125 ;
        RECT 4.655 2.555 5.19 2.73 ;
        RECT 4.655 2.73 4.915 2.825 ;
        RECT 4.695 2.525 5.19 2.555 ;
        RECT 4.695 2.825 4.905 2.955 ;
        RECT 4.72 1.125 5.19 1.15 ;
        RECT 5.03 1.15 5.19 2.525 ;
    END
  END Ci2o
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 1.665 2.53 1.935 ;
        RECT 2.295 1.585 2.505 1.665 ;
        RECT 2.295 1.935 2.505 2.015 ;
    END
  END Ci1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.385 3.465 1.465 ;
        RECT 3.255 1.465 3.64 1.735 ;
        RECT 3.255 1.735 3.465 1.815 ;
    END
  END Ci2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.745 1.63 2.1 ;
        RECT 1.335 2.1 2.075 2.175 ;
        RECT 1.37 1.705 1.63 1.745 ;
        RECT 1.42 2.175 2.075 2.2 ;
        RECT 1.42 2.2 3.92 2.22 ;
        RECT 1.42 2.22 2.96 2.26 ;
        RECT 1.915 2.26 2.825 2.36 ;
        RECT 2.665 2.1 3.92 2.2 ;
        RECT 2.8 2.06 3.92 2.1 ;
        RECT 3.76 1.88 4.15 1.975 ;
        RECT 3.76 1.975 4.1 2.04 ;
        RECT 3.76 2.04 3.92 2.06 ;
        RECT 3.89 1.705 4.15 1.88 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.925 3.02 1.085 3.56 ;
        RECT 2.92 3.02 3.08 3.56 ;
        RECT 4.195 3.02 4.355 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.925 0.22 1.085 0.76 ;
        RECT 4.195 0.22 4.355 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.83 1.365 1.09 1.635 ;
      RECT 0.88 1.36 1.085 1.365 ;
      RECT 0.88 1.635 1.04 2.61 ;
      RECT 0.88 2.61 1.085 2.66 ;
      RECT 0.88 2.66 1.52 2.77 ;
      RECT 0.925 0.99 2.875 1.15 ;
      RECT 0.925 1.15 1.085 1.36 ;
      RECT 0.925 2.77 1.52 2.78 ;
      RECT 0.925 2.78 2.075 2.82 ;
      RECT 1.36 2.82 2.075 2.855 ;
      RECT 1.36 2.855 2.125 2.94 ;
      RECT 1.865 0.495 2.125 0.55 ;
      RECT 1.865 0.55 3.895 0.71 ;
      RECT 1.865 0.71 2.125 0.765 ;
      RECT 1.865 2.94 2.125 3.125 ;
      RECT 2.615 0.935 2.875 0.99 ;
      RECT 2.615 1.15 2.875 1.205 ;
      RECT 3.125 0.935 3.385 0.99 ;
      RECT 3.125 0.99 3.92 1.08 ;
      RECT 3.125 1.08 4.1 1.15 ;
      RECT 3.125 1.15 3.385 1.205 ;
      RECT 3.635 0.495 3.895 0.55 ;
      RECT 3.635 0.71 3.895 0.765 ;
      RECT 3.635 2.515 4.4 2.6 ;
      RECT 3.635 2.6 3.895 2.785 ;
      RECT 3.685 2.44 4.4 2.515 ;
      RECT 3.76 1.15 4.1 1.24 ;
      RECT 3.94 1.24 4.1 1.36 ;
      RECT 3.94 1.36 4.61 1.365 ;
      RECT 3.94 1.365 4.66 1.52 ;
      RECT 4.24 2.2 4.61 2.36 ;
      RECT 4.24 2.36 4.4 2.44 ;
      RECT 4.4 1.52 4.66 1.975 ;
      RECT 4.45 1.975 4.61 2.2 ;
  END
END budl_d3lif_1

END LIBRARY
