VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_d3lif_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lif_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Ci1o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.095 0.935 5.385 1.205 ;
        RECT 5.095 2.195 5.355 2.465 ;
        RECT 5.145 1.205 5.385 1.285 ;
        RECT 5.145 1.285 5.305 2.195 ;
        RECT 5.175 0.855 5.385 0.935 ;
    END
  END Ci1o
  PIN Ci2o
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.995 0.935 4.255 1.205 ;
        RECT 3.995 2.195 4.425 2.355 ;
        RECT 3.995 2.355 4.255 2.465 ;
        RECT 4.045 1.205 4.205 1.925 ;
        RECT 4.045 1.925 4.425 2.195 ;
    END
  END Ci2o
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.625 0.585 1.705 ;
        RECT 0.375 1.705 0.68 1.975 ;
        RECT 0.375 1.975 0.585 2.055 ;
    END
  END Ci1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.67 1.665 2.985 1.935 ;
        RECT 2.775 1.585 2.985 1.665 ;
        RECT 2.775 1.935 2.985 2.015 ;
    END
  END Ci2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.4836 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.585 1.545 1.665 ;
        RECT 1.335 1.665 1.75 1.935 ;
        RECT 1.335 1.935 1.545 2.015 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.215 3.02 0.375 3.56 ;
        RECT 1.835 3.02 1.995 3.56 ;
        RECT 2.975 3.02 3.135 3.56 ;
        RECT 4.595 3.02 4.755 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 1.835 0.22 1.995 0.76 ;
        RECT 4.595 0.22 4.755 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.165 0.935 0.425 0.99 ;
      RECT 0.165 0.99 0.63 1.18 ;
      RECT 0.165 1.18 0.9 1.205 ;
      RECT 0.47 1.205 0.9 1.34 ;
      RECT 0.74 1.34 0.9 1.36 ;
      RECT 0.74 1.36 1.04 1.52 ;
      RECT 0.88 1.52 1.04 2.195 ;
      RECT 0.88 2.195 1.215 2.25 ;
      RECT 0.88 2.25 2 2.41 ;
      RECT 0.955 0.685 1.215 0.84 ;
      RECT 0.955 0.84 1.43 0.91 ;
      RECT 0.955 0.91 1.7 0.955 ;
      RECT 0.955 2.41 1.215 2.465 ;
      RECT 1.005 0.955 1.7 0.99 ;
      RECT 1.005 0.99 2.635 1 ;
      RECT 1.27 1 2.635 1.07 ;
      RECT 1.54 1.07 2.635 1.15 ;
      RECT 1.84 2.41 2 2.66 ;
      RECT 1.84 2.66 4.88 2.73 ;
      RECT 1.84 2.73 4.755 2.82 ;
      RECT 2.375 0.935 2.635 0.99 ;
      RECT 2.375 1.15 2.635 1.205 ;
      RECT 2.375 2.195 2.635 2.25 ;
      RECT 2.375 2.25 3.44 2.41 ;
      RECT 2.375 2.41 2.635 2.465 ;
      RECT 2.925 0.935 3.185 1.18 ;
      RECT 2.925 1.18 3.44 1.205 ;
      RECT 2.975 1.205 3.44 1.265 ;
      RECT 2.975 1.265 3.72 1.34 ;
      RECT 3.28 1.34 3.72 1.535 ;
      RECT 3.28 1.535 3.44 2.25 ;
      RECT 4.595 2.57 4.88 2.66 ;
      RECT 4.67 1.705 4.93 1.975 ;
      RECT 4.72 1.975 4.88 2.57 ;
  END
END budl_d3lif_1

END LIBRARY
