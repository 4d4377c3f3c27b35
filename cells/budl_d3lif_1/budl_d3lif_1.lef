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
    PORT
      LAYER Metal1 ;
        RECT 4.655 0.855 4.915 0.99 ;
        RECT 4.655 0.99 5.19 1.125 ;
        RECT 4.655 3.015 5.19 3.23 ;
        RECT 4.655 3.23 4.915 3.285 ;
        RECT 4.705 1.125 5.19 1.15 ;
        RECT 4.98 1.15 5.19 1.265 ;
        RECT 4.98 1.265 5.24 1.615 ;
        RECT 5.03 1.615 5.19 3.015 ;
    END
  END Ci1o
  PIN Ci2o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.935 0.385 1.575 ;
        RECT 0.125 2.195 0.385 2.465 ;
        RECT 0.175 1.575 0.335 2.195 ;
    END
  END Ci2o
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.38 1.665 3.64 2.015 ;
    END
  END Ci1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.36 1.465 2.62 1.52 ;
        RECT 2.36 1.52 3.13 1.68 ;
        RECT 2.36 1.68 2.62 1.735 ;
        RECT 2.87 1.425 3.13 1.52 ;
        RECT 2.87 1.68 3.13 1.775 ;
    END
  END Ci2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.865 1.705 2.125 1.975 ;
        RECT 1.915 1.975 2.125 2.06 ;
        RECT 1.915 2.06 2.825 2.2 ;
        RECT 1.915 2.2 4.1 2.22 ;
        RECT 2.36 1.965 2.62 2.06 ;
        RECT 2.36 2.22 4.1 2.315 ;
        RECT 2.665 2.315 4.1 2.36 ;
        RECT 3.89 1.705 4.15 1.975 ;
        RECT 3.94 1.975 4.1 2.2 ;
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
      RECT 0.63 1.365 0.89 1.42 ;
      RECT 0.63 1.42 1.58 1.58 ;
      RECT 0.63 1.58 0.89 1.635 ;
      RECT 1.42 0.99 2.875 1.15 ;
      RECT 1.42 1.15 1.58 1.42 ;
      RECT 1.42 1.58 1.58 3.07 ;
      RECT 1.42 3.07 2.125 3.23 ;
      RECT 1.865 0.495 2.125 0.55 ;
      RECT 1.865 0.55 3.895 0.71 ;
      RECT 1.865 0.71 2.125 0.765 ;
      RECT 1.865 3.015 2.125 3.07 ;
      RECT 1.865 3.23 2.125 3.285 ;
      RECT 2.615 0.935 2.875 0.99 ;
      RECT 2.615 1.15 2.875 1.205 ;
      RECT 3.125 0.935 3.385 1.08 ;
      RECT 3.125 1.08 3.59 1.205 ;
      RECT 3.175 1.205 3.59 1.24 ;
      RECT 3.43 1.24 3.59 1.25 ;
      RECT 3.43 1.25 4.1 1.36 ;
      RECT 3.43 1.36 4.61 1.365 ;
      RECT 3.43 1.365 4.66 1.41 ;
      RECT 3.635 0.495 3.895 0.55 ;
      RECT 3.635 0.71 3.895 0.765 ;
      RECT 3.635 2.555 3.895 2.61 ;
      RECT 3.635 2.61 4.61 2.73 ;
      RECT 3.635 2.73 4.355 2.77 ;
      RECT 3.635 2.77 3.895 2.825 ;
      RECT 3.94 1.41 4.66 1.52 ;
      RECT 4.195 2.57 4.61 2.61 ;
      RECT 4.4 1.52 4.66 1.975 ;
      RECT 4.45 1.975 4.61 2.57 ;
  END
END budl_d3lif_1

END LIBRARY
