VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_dominoqmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 1.155 0.895 1.205 ;
        RECT 0.38 1.205 0.845 1.34 ;
        RECT 0.38 1.34 0.64 1.505 ;
        RECT 0.43 1.505 0.59 2.345 ;
        RECT 0.43 2.345 0.895 2.4 ;
        RECT 0.43 2.4 2.935 2.555 ;
        RECT 0.43 2.555 3.27 2.56 ;
        RECT 0.635 0.935 0.895 1.155 ;
        RECT 0.635 2.56 0.895 2.615 ;
        RECT 2.775 2.56 3.27 2.77 ;
        RECT 3.01 2.77 3.27 2.825 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.91 1.325 2.17 1.675 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.7 1.325 2.96 1.675 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.885 1.325 4.145 1.675 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.32 1.625 3.58 1.975 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.325 1.66 1.675 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.175 3.02 0.335 3.56 ;
        RECT 1.195 3.02 1.355 3.56 ;
        RECT 2.775 3.02 2.935 3.56 ;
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
        RECT 1.195 0.22 1.355 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.89 1.705 1.15 1.88 ;
      RECT 0.89 1.88 2.515 1.92 ;
      RECT 0.89 1.92 2.96 1.975 ;
      RECT 0.94 1.975 2.96 2.04 ;
      RECT 1.655 0.495 1.915 0.5 ;
      RECT 1.655 0.5 4.145 0.66 ;
      RECT 1.655 0.66 1.915 0.765 ;
      RECT 1.655 2.835 1.915 2.89 ;
      RECT 1.655 2.89 2.565 3.05 ;
      RECT 1.655 3.05 1.915 3.105 ;
      RECT 2.305 2.835 2.565 2.89 ;
      RECT 2.305 3.05 2.565 3.105 ;
      RECT 2.355 0.91 3.27 1.07 ;
      RECT 2.355 1.07 2.515 1.88 ;
      RECT 2.355 2.04 2.96 2.08 ;
      RECT 2.7 1.865 2.96 1.92 ;
      RECT 2.7 2.08 2.96 2.135 ;
      RECT 3.01 0.855 3.27 0.91 ;
      RECT 3.01 1.07 3.27 1.125 ;
      RECT 3.295 3.015 3.84 3.23 ;
      RECT 3.295 3.23 3.555 3.285 ;
      RECT 3.63 2.195 3.89 2.465 ;
      RECT 3.68 0.66 4.145 0.71 ;
      RECT 3.68 2.465 3.84 3.015 ;
      RECT 3.885 0.495 4.145 0.5 ;
      RECT 3.885 0.71 4.145 0.765 ;
  END
END budl_dominoqmux_2

END LIBRARY
