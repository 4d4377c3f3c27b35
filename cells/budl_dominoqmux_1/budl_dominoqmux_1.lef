VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_dominoqmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 0.91 0.4 1.23 ;
        RECT 0.11 1.98 0.4 2.3 ;
        RECT 0.125 2.3 0.385 2.505 ;
        RECT 0.175 0.5 0.335 0.91 ;
        RECT 0.175 2.505 0.335 3.28 ;
        RECT 1.655 2.555 1.915 2.61 ;
        RECT 1.655 2.61 2.43 2.77 ;
        RECT 1.655 2.77 1.915 2.825 ;
        RECT 2.205 2.99 2.495 3.31 ;
        RECT 2.27 2.77 2.43 2.99 ;
      LAYER Via1 ;
        RECT 0.16 0.975 0.35 1.165 ;
        RECT 0.16 2.045 0.35 2.235 ;
        RECT 2.255 3.055 2.445 3.245 ;
      LAYER Metal2 ;
        RECT 0.11 0.82 0.4 1.32 ;
        RECT 0.11 1.89 0.4 2.39 ;
        RECT 0.155 1.32 0.355 1.89 ;
        RECT 0.155 2.39 0.355 3.05 ;
        RECT 0.155 3.05 2.495 3.25 ;
        RECT 2.205 2.9 2.495 3.05 ;
        RECT 2.205 3.25 2.495 3.4 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.22 1.625 2.48 1.975 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 2.195 2.99 2.695 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.73 1.625 2.99 1.975 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.295 1.425 3.555 1.775 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.145 1.705 1.405 1.92 ;
        RECT 1.145 1.92 1.865 1.965 ;
        RECT 1.145 1.965 1.915 1.975 ;
        RECT 1.195 1.975 1.915 2.08 ;
        RECT 1.655 2.08 1.915 2.315 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.685 2.2 0.845 3.56 ;
        RECT 1.765 3.02 1.925 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.685 0.22 0.845 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.38 1.465 0.91 1.735 ;
      RECT 0.62 1.44 0.91 1.465 ;
      RECT 0.62 1.735 0.91 1.76 ;
      RECT 1.13 0.42 1.42 0.74 ;
      RECT 1.13 2.32 1.42 2.64 ;
      RECT 1.195 0.74 1.355 1.2 ;
      RECT 1.195 2.64 1.355 3.28 ;
      RECT 1.64 1.24 1.93 1.56 ;
      RECT 1.705 0.5 1.865 1.24 ;
      RECT 2.205 0.42 2.495 0.5 ;
      RECT 2.205 0.5 2.685 0.74 ;
      RECT 2.525 0.74 2.685 1.2 ;
      RECT 3.025 0.66 3.505 0.98 ;
      RECT 3.345 0.5 3.505 0.66 ;
      RECT 3.345 0.98 3.505 1.2 ;
    LAYER Via1 ;
      RECT 0.67 1.505 0.86 1.695 ;
      RECT 1.18 0.485 1.37 0.675 ;
      RECT 1.18 2.385 1.37 2.575 ;
      RECT 1.69 1.305 1.88 1.495 ;
      RECT 2.255 0.485 2.445 0.675 ;
      RECT 3.075 0.725 3.265 0.915 ;
    LAYER Metal2 ;
      RECT 0.62 1.35 0.91 1.5 ;
      RECT 0.62 1.5 1.93 1.6 ;
      RECT 0.62 1.6 1.375 1.7 ;
      RECT 0.62 1.7 0.91 1.85 ;
      RECT 1.13 0.33 1.42 0.48 ;
      RECT 1.13 0.48 2.495 0.68 ;
      RECT 1.13 0.68 1.42 0.83 ;
      RECT 1.13 2.23 1.42 2.73 ;
      RECT 1.175 1.4 1.945 1.5 ;
      RECT 1.175 1.7 1.375 2.23 ;
      RECT 1.64 1.15 2.96 1.26 ;
      RECT 1.64 1.26 1.945 1.4 ;
      RECT 1.64 1.6 1.93 1.65 ;
      RECT 1.745 1.06 3.315 1.07 ;
      RECT 1.745 1.07 2.96 1.15 ;
      RECT 2.205 0.33 2.495 0.48 ;
      RECT 2.205 0.68 2.495 0.83 ;
      RECT 2.76 0.72 3.315 1.06 ;
      RECT 3.025 0.57 3.315 0.72 ;
  END
END budl_dominoqmux_1

END LIBRARY
