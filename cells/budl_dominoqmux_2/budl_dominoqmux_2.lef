VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO budl_dominoqmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_2 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 0.935 0.895 1.205 ;
        RECT 0.635 2.195 0.895 2.25 ;
        RECT 0.635 2.25 3.46 2.41 ;
        RECT 0.635 2.41 0.895 2.465 ;
        RECT 0.685 1.205 0.845 2.195 ;
        RECT 3.255 2.41 3.46 2.435 ;
        RECT 3.255 2.435 3.465 2.555 ;
        RECT 3.255 2.555 3.75 2.825 ;
        RECT 3.255 2.825 3.465 2.865 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.39 1.665 2.985 1.935 ;
        RECT 2.775 1.585 2.985 1.665 ;
        RECT 2.775 1.935 2.985 2.015 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 2.045 4.45 2.315 ;
        RECT 4.215 2.315 4.425 2.695 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.19 1.535 4.45 1.805 ;
        RECT 4.215 0.945 4.425 1.535 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.71 1.365 3.97 1.635 ;
        RECT 3.735 1.635 3.945 2.015 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.385 2.025 1.465 ;
        RECT 1.815 1.465 2.14 1.735 ;
        RECT 1.815 1.735 2.025 1.815 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
        RECT 0.175 3.02 0.335 3.56 ;
        RECT 1.435 3.02 1.595 3.56 ;
        RECT 3.825 3.02 3.985 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.175 0.22 0.335 0.76 ;
        RECT 1.435 0.22 1.595 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 1.705 0.385 1.975 ;
      RECT 0.175 1.975 0.335 2.66 ;
      RECT 0.175 2.66 2.945 2.82 ;
      RECT 1.14 1.365 1.595 1.58 ;
      RECT 1.14 1.58 1.4 1.635 ;
      RECT 1.435 0.99 3.51 1.15 ;
      RECT 1.435 1.15 1.595 1.365 ;
      RECT 2.135 0.495 2.395 0.55 ;
      RECT 2.135 0.55 4.625 0.71 ;
      RECT 2.135 0.71 2.395 0.765 ;
      RECT 2.685 2.605 2.945 2.66 ;
      RECT 2.685 2.82 2.945 2.875 ;
      RECT 3.25 0.935 3.51 0.99 ;
      RECT 3.25 1.15 3.51 1.205 ;
      RECT 4.365 0.495 4.625 0.55 ;
      RECT 4.365 0.71 4.625 0.765 ;
  END
END budl_dominoqmux_2

END LIBRARY
