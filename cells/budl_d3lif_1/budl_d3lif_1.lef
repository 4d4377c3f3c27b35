VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lif_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lif_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Ci1o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 0.83 0.4 1.15 ;
        RECT 0.11 1.84 0.4 2.16 ;
        RECT 0.125 1.825 0.385 1.84 ;
        RECT 0.125 2.16 0.385 2.175 ;
        RECT 0.175 0.6 0.335 0.83 ;
        RECT 0.175 2.175 0.335 3.28 ;
      LAYER Via1 ;
        RECT 0.16 0.895 0.35 1.085 ;
        RECT 0.16 1.905 0.35 2.095 ;
      LAYER Metal2 ;
        RECT 0.11 0.74 0.4 1.24 ;
        RECT 0.11 1.75 0.4 2.25 ;
        RECT 0.155 1.24 0.355 1.75 ;
    END
  END Ci1o
  PIN Ci2o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.745 0.6 3.905 0.91 ;
        RECT 3.745 0.91 4.23 0.985 ;
        RECT 3.745 0.985 4.28 1.07 ;
        RECT 3.745 2.44 4.23 2.6 ;
        RECT 3.745 2.6 3.905 3.28 ;
        RECT 4.02 1.07 4.28 1.335 ;
        RECT 4.07 1.335 4.23 2.44 ;
    END
  END Ci2o
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.495 1.66 1.845 ;
    END
  END Ci1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.42 1.495 2.68 1.845 ;
    END
  END Ci2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.89 1.705 1.15 1.975 ;
        RECT 0.94 1.975 1.15 2.06 ;
        RECT 0.94 2.06 3.19 2.175 ;
        RECT 0.94 2.175 3.14 2.22 ;
        RECT 2.93 1.705 3.19 2.06 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.685 2.44 0.845 3.56 ;
        RECT 1.96 2.44 2.12 3.56 ;
        RECT 3.235 2.44 3.395 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.685 0.22 0.845 0.86 ;
        RECT 3.235 0.22 3.395 0.86 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.38 1.365 0.91 1.49 ;
      RECT 0.38 1.49 0.845 1.52 ;
      RECT 0.38 1.52 0.64 1.635 ;
      RECT 0.43 1.36 0.91 1.365 ;
      RECT 0.62 1.17 0.91 1.36 ;
      RECT 1.13 2.41 1.42 2.73 ;
      RECT 1.195 0.6 1.355 1.08 ;
      RECT 1.195 1.08 2.885 1.24 ;
      RECT 1.195 2.73 1.355 3.28 ;
      RECT 1.64 0.57 1.93 0.89 ;
      RECT 2.15 0.42 2.44 0.74 ;
      RECT 2.215 0.74 2.375 0.86 ;
      RECT 2.66 2.66 2.95 2.98 ;
      RECT 2.725 0.6 2.885 1.08 ;
      RECT 2.725 2.44 2.885 2.66 ;
      RECT 2.725 2.98 2.885 3.28 ;
      RECT 3.425 1.34 3.715 1.66 ;
    LAYER Via1 ;
      RECT 0.67 1.235 0.86 1.425 ;
      RECT 1.18 2.475 1.37 2.665 ;
      RECT 1.69 0.635 1.88 0.825 ;
      RECT 2.2 0.485 2.39 0.675 ;
      RECT 2.71 2.725 2.9 2.915 ;
      RECT 3.475 1.405 3.665 1.595 ;
    LAYER Metal2 ;
      RECT 0.62 1.08 1.885 1.09 ;
      RECT 0.62 1.09 1.375 1.19 ;
      RECT 0.62 1.19 1.12 1.58 ;
      RECT 0.92 0.99 1.885 1.08 ;
      RECT 0.92 1.58 1.12 2.32 ;
      RECT 0.92 2.32 1.42 2.67 ;
      RECT 1.13 2.67 1.42 2.82 ;
      RECT 1.175 0.89 1.93 0.98 ;
      RECT 1.175 0.98 1.885 0.99 ;
      RECT 1.64 0.48 1.93 0.89 ;
      RECT 2.15 0.33 2.44 0.48 ;
      RECT 2.15 0.48 2.65 0.83 ;
      RECT 2.45 0.83 2.65 0.99 ;
      RECT 2.45 0.99 3.16 1.06 ;
      RECT 2.45 1.06 3.415 1.19 ;
      RECT 2.66 2.57 2.95 2.72 ;
      RECT 2.66 2.72 3.67 2.92 ;
      RECT 2.66 2.92 2.95 3.07 ;
      RECT 2.96 1.19 3.415 1.25 ;
      RECT 2.96 1.25 3.715 1.26 ;
      RECT 3.215 1.26 3.715 1.54 ;
      RECT 3.425 1.54 3.715 1.75 ;
      RECT 3.47 1.75 3.67 2.72 ;
  END
END budl_d3lif_1

END LIBRARY
