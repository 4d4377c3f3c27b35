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

MACRO budl_d3lqmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmux_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.105 2.555 2.365 2.61 ;
        RECT 2.105 2.61 2.825 2.77 ;
        RECT 2.105 2.77 2.365 2.825 ;
        RECT 2.615 1.965 3.08 2.04 ;
        RECT 2.615 2.04 2.875 2.315 ;
        RECT 2.665 1.88 3.335 1.92 ;
        RECT 2.665 1.92 3.08 1.965 ;
        RECT 2.665 2.315 2.825 2.61 ;
        RECT 2.665 2.77 2.825 3.28 ;
        RECT 2.92 1.76 3.335 1.88 ;
        RECT 3.175 0.5 3.335 1.76 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.625 1.46 1.975 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 1.425 2.025 1.775 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.665 0.95 2.015 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.425 0.385 1.775 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.56 3.02 1.72 3.56 ;
        RECT 3.175 2.2 3.335 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 1.2 ;
        RECT 2.665 0.22 2.825 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.71 0.74 ;
      RECT 0.175 0.74 0.335 1.2 ;
      RECT 0.42 0.42 0.71 0.5 ;
      RECT 0.485 2.2 2.365 2.275 ;
      RECT 0.485 2.275 1.975 2.36 ;
      RECT 0.485 2.36 0.645 3.28 ;
      RECT 1.495 0.42 1.785 0.5 ;
      RECT 1.495 0.5 1.975 0.74 ;
      RECT 1.495 2.36 1.785 2.81 ;
      RECT 1.815 0.74 1.975 1.2 ;
      RECT 1.815 2.1 2.365 2.2 ;
      RECT 2.09 3.04 2.38 3.36 ;
      RECT 2.105 2.005 2.365 2.1 ;
      RECT 2.155 3.02 2.315 3.04 ;
      RECT 3.525 0.42 3.815 0.74 ;
      RECT 3.54 1.265 3.8 1.535 ;
      RECT 3.59 0.74 3.75 1.265 ;
    LAYER Via1 ;
      RECT 0.47 0.485 0.66 0.675 ;
      RECT 1.545 0.485 1.735 0.675 ;
      RECT 1.545 2.555 1.735 2.745 ;
      RECT 2.14 3.105 2.33 3.295 ;
      RECT 3.575 0.485 3.765 0.675 ;
    LAYER Metal2 ;
      RECT 0.42 0.33 0.71 0.48 ;
      RECT 0.42 0.48 3.815 0.68 ;
      RECT 0.42 0.68 0.71 0.83 ;
      RECT 1.495 0.33 1.785 0.48 ;
      RECT 1.495 0.68 1.785 0.83 ;
      RECT 1.495 2.4 1.785 2.9 ;
      RECT 1.54 2.9 1.785 3.1 ;
      RECT 1.54 3.1 2.38 3.3 ;
      RECT 2.09 2.95 2.38 3.1 ;
      RECT 2.09 3.3 2.38 3.45 ;
      RECT 3.525 0.33 3.815 0.48 ;
      RECT 3.525 0.68 3.815 0.83 ;
  END
END budl_d3lqmux_1

MACRO budl_d3lqmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmux_2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 0.5 1.665 1.08 ;
        RECT 1.505 1.08 1.92 1.24 ;
        RECT 1.505 2.2 1.92 2.36 ;
        RECT 1.505 2.36 1.665 3.28 ;
        RECT 1.71 1.625 1.97 1.76 ;
        RECT 1.71 1.76 2.51 1.92 ;
        RECT 1.71 1.92 1.97 1.975 ;
        RECT 1.76 1.24 1.92 1.625 ;
        RECT 1.76 1.975 1.92 2.2 ;
        RECT 2.25 1.705 2.51 1.76 ;
        RECT 2.25 1.92 2.51 1.975 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.665 0.95 2.015 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.425 0.385 1.775 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.79 1.665 3.05 2.015 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.355 1.425 3.615 1.775 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.995 2.2 1.155 3.56 ;
        RECT 2.015 3.02 2.175 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 1.2 ;
        RECT 2.3 0.22 2.46 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.335 0.66 ;
      RECT 0.175 0.66 0.71 0.98 ;
      RECT 0.175 0.98 0.335 1.2 ;
      RECT 0.42 3.04 0.71 3.36 ;
      RECT 0.485 2.2 0.645 3.04 ;
      RECT 1.185 1.44 1.475 1.76 ;
      RECT 2.235 2.32 2.525 2.57 ;
      RECT 2.235 2.57 2.745 2.64 ;
      RECT 2.3 2.64 2.745 2.73 ;
      RECT 2.585 2.73 2.745 3.28 ;
      RECT 2.775 0.91 3.065 0.99 ;
      RECT 2.775 0.99 3.565 1.15 ;
      RECT 2.775 1.15 3.065 1.23 ;
      RECT 3.03 3.04 3.32 3.36 ;
      RECT 3.095 2.2 3.255 3.04 ;
      RECT 3.405 0.5 3.565 0.99 ;
      RECT 3.405 1.15 3.565 1.2 ;
    LAYER Via1 ;
      RECT 0.47 0.725 0.66 0.915 ;
      RECT 0.47 3.105 0.66 3.295 ;
      RECT 1.235 1.505 1.425 1.695 ;
      RECT 2.285 2.385 2.475 2.575 ;
      RECT 2.825 0.975 3.015 1.165 ;
      RECT 3.08 3.105 3.27 3.295 ;
    LAYER Metal2 ;
      RECT 0.42 0.57 0.71 0.89 ;
      RECT 0.42 0.89 0.92 1.06 ;
      RECT 0.42 1.06 3.065 1.07 ;
      RECT 0.42 2.95 0.71 3.1 ;
      RECT 0.42 3.1 3.32 3.3 ;
      RECT 0.42 3.3 0.71 3.45 ;
      RECT 0.465 1.07 3.065 1.09 ;
      RECT 0.72 1.09 3.065 1.17 ;
      RECT 0.72 1.17 1.475 1.26 ;
      RECT 1.185 1.26 1.475 1.85 ;
      RECT 1.23 0.97 3.065 1.06 ;
      RECT 1.23 1.85 1.43 2.38 ;
      RECT 1.23 2.38 2.525 2.58 ;
      RECT 2.235 2.23 2.525 2.38 ;
      RECT 2.235 2.58 2.525 2.73 ;
      RECT 2.775 0.82 3.065 0.97 ;
      RECT 2.775 1.17 3.065 1.32 ;
      RECT 3.03 2.95 3.32 3.1 ;
      RECT 3.03 3.3 3.32 3.45 ;
  END
END budl_d3lqmux_2

MACRO budl_d3lqmuxin_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmuxin_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.105 2.555 2.365 2.61 ;
        RECT 2.105 2.61 2.825 2.77 ;
        RECT 2.105 2.77 2.365 2.825 ;
        RECT 2.615 1.965 3.08 2.04 ;
        RECT 2.615 2.04 2.875 2.315 ;
        RECT 2.665 1.88 3.335 1.92 ;
        RECT 2.665 1.92 3.08 1.965 ;
        RECT 2.665 2.315 2.825 2.61 ;
        RECT 2.665 2.77 2.825 3.28 ;
        RECT 2.92 1.76 3.335 1.88 ;
        RECT 3.175 0.5 3.335 1.76 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.765 1.425 2.025 1.775 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.625 1.46 1.975 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.425 0.385 1.775 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.665 0.95 2.015 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 1.56 3.02 1.72 3.56 ;
        RECT 3.175 2.2 3.335 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 1.2 ;
        RECT 2.665 0.22 2.825 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.71 0.74 ;
      RECT 0.175 0.74 0.335 1.2 ;
      RECT 0.42 0.42 0.71 0.5 ;
      RECT 0.485 2.2 2.365 2.275 ;
      RECT 0.485 2.275 1.975 2.36 ;
      RECT 0.485 2.36 0.645 3.28 ;
      RECT 1.495 0.42 1.785 0.5 ;
      RECT 1.495 0.5 1.975 0.74 ;
      RECT 1.495 2.36 1.785 2.81 ;
      RECT 1.815 0.74 1.975 1.2 ;
      RECT 1.815 2.1 2.365 2.2 ;
      RECT 2.09 3.04 2.38 3.36 ;
      RECT 2.105 2.005 2.365 2.1 ;
      RECT 2.155 3.02 2.315 3.04 ;
      RECT 3.525 0.42 3.815 0.74 ;
      RECT 3.54 1.265 3.8 1.535 ;
      RECT 3.59 0.74 3.75 1.265 ;
    LAYER Via1 ;
      RECT 0.47 0.485 0.66 0.675 ;
      RECT 1.545 0.485 1.735 0.675 ;
      RECT 1.545 2.555 1.735 2.745 ;
      RECT 2.14 3.105 2.33 3.295 ;
      RECT 3.575 0.485 3.765 0.675 ;
    LAYER Metal2 ;
      RECT 0.42 0.33 0.71 0.48 ;
      RECT 0.42 0.48 3.815 0.68 ;
      RECT 0.42 0.68 0.71 0.83 ;
      RECT 1.495 0.33 1.785 0.48 ;
      RECT 1.495 0.68 1.785 0.83 ;
      RECT 1.495 2.4 1.785 2.9 ;
      RECT 1.54 2.9 1.785 3.1 ;
      RECT 1.54 3.1 2.38 3.3 ;
      RECT 2.09 2.95 2.38 3.1 ;
      RECT 2.09 3.3 2.38 3.45 ;
      RECT 3.525 0.33 3.815 0.48 ;
      RECT 3.525 0.68 3.815 0.83 ;
  END
END budl_d3lqmuxin_1

MACRO budl_d3lqmuxin_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmuxin_2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 0.5 1.665 1.08 ;
        RECT 1.505 1.08 1.92 1.24 ;
        RECT 1.505 2.2 1.92 2.36 ;
        RECT 1.505 2.36 1.665 3.28 ;
        RECT 1.71 1.625 1.97 1.76 ;
        RECT 1.71 1.76 2.51 1.92 ;
        RECT 1.71 1.92 1.97 1.975 ;
        RECT 1.76 1.24 1.92 1.625 ;
        RECT 1.76 1.975 1.92 2.2 ;
        RECT 2.25 1.705 2.51 1.76 ;
        RECT 2.25 1.92 2.51 1.975 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.425 0.385 1.775 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.69 1.665 0.95 2.015 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.355 1.425 3.615 1.775 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.79 1.665 3.05 2.015 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.995 2.2 1.155 3.56 ;
        RECT 2.015 3.02 2.175 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 1.2 ;
        RECT 2.3 0.22 2.46 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 0.5 0.335 0.66 ;
      RECT 0.175 0.66 0.71 0.98 ;
      RECT 0.175 0.98 0.335 1.2 ;
      RECT 0.42 3.04 0.71 3.36 ;
      RECT 0.485 2.2 0.645 3.04 ;
      RECT 1.185 1.44 1.475 1.76 ;
      RECT 2.235 2.32 2.525 2.57 ;
      RECT 2.235 2.57 2.745 2.64 ;
      RECT 2.3 2.64 2.745 2.73 ;
      RECT 2.585 2.73 2.745 3.28 ;
      RECT 2.775 0.91 3.065 0.99 ;
      RECT 2.775 0.99 3.565 1.15 ;
      RECT 2.775 1.15 3.065 1.23 ;
      RECT 3.03 3.04 3.32 3.36 ;
      RECT 3.095 2.2 3.255 3.04 ;
      RECT 3.405 0.5 3.565 0.99 ;
      RECT 3.405 1.15 3.565 1.2 ;
    LAYER Via1 ;
      RECT 0.47 0.725 0.66 0.915 ;
      RECT 0.47 3.105 0.66 3.295 ;
      RECT 1.235 1.505 1.425 1.695 ;
      RECT 2.285 2.385 2.475 2.575 ;
      RECT 2.825 0.975 3.015 1.165 ;
      RECT 3.08 3.105 3.27 3.295 ;
    LAYER Metal2 ;
      RECT 0.42 0.57 0.71 0.89 ;
      RECT 0.42 0.89 0.92 1.06 ;
      RECT 0.42 1.06 3.065 1.07 ;
      RECT 0.42 2.95 0.71 3.1 ;
      RECT 0.42 3.1 3.32 3.3 ;
      RECT 0.42 3.3 0.71 3.45 ;
      RECT 0.465 1.07 3.065 1.09 ;
      RECT 0.72 1.09 3.065 1.17 ;
      RECT 0.72 1.17 1.475 1.26 ;
      RECT 1.185 1.26 1.475 1.85 ;
      RECT 1.23 0.97 3.065 1.06 ;
      RECT 1.23 1.85 1.43 2.38 ;
      RECT 1.23 2.38 2.525 2.58 ;
      RECT 2.235 2.23 2.525 2.38 ;
      RECT 2.235 2.58 2.525 2.73 ;
      RECT 2.775 0.82 3.065 0.97 ;
      RECT 2.775 1.17 3.065 1.32 ;
      RECT 3.03 2.95 3.32 3.1 ;
      RECT 3.03 3.3 3.32 3.45 ;
  END
END budl_d3lqmuxin_2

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
        RECT 0.62 2.32 0.91 2.64 ;
        RECT 0.635 0.455 0.895 0.805 ;
        RECT 0.685 0.805 0.845 2.32 ;
        RECT 0.685 2.64 0.845 3.28 ;
        RECT 1.925 2.32 2.215 2.555 ;
        RECT 1.925 2.555 2.425 2.64 ;
        RECT 1.99 2.64 2.425 2.77 ;
        RECT 2.165 2.77 2.425 2.825 ;
      LAYER Via1 ;
        RECT 0.67 2.385 0.86 2.575 ;
        RECT 1.975 2.385 2.165 2.575 ;
      LAYER Metal2 ;
        RECT 0.62 2.23 0.91 2.38 ;
        RECT 0.62 2.38 2.215 2.58 ;
        RECT 0.62 2.58 0.91 2.73 ;
        RECT 1.925 2.23 2.215 2.38 ;
        RECT 1.925 2.58 2.215 2.73 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.42 1.665 2.68 1.935 ;
        RECT 2.47 1.935 2.63 2.2 ;
        RECT 2.47 2.2 2.94 2.345 ;
        RECT 2.47 2.345 2.99 2.36 ;
        RECT 2.73 2.36 2.99 2.695 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.94 1.495 2.2 1.845 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.02 2.195 4.28 2.695 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.02 1.465 4.28 1.975 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.625 1.66 1.975 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.175 2.2 0.335 3.56 ;
        RECT 1.195 2.2 1.355 3.56 ;
        RECT 2.275 3.02 2.435 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.175 0.22 0.335 1.2 ;
        RECT 1.195 0.22 1.355 1.2 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 1.68 0.4 2 ;
      RECT 1.64 0.42 1.93 0.74 ;
      RECT 1.64 3.04 1.93 3.36 ;
      RECT 1.705 0.74 1.865 1.2 ;
      RECT 1.705 3.02 1.865 3.04 ;
      RECT 2.215 0.5 2.375 0.91 ;
      RECT 2.215 0.91 2.695 1.2 ;
      RECT 2.405 1.2 2.695 1.23 ;
      RECT 2.97 0.42 3.26 0.74 ;
      RECT 3.035 0.74 3.195 1.2 ;
      RECT 3.225 3.04 3.76 3.28 ;
      RECT 3.225 3.28 3.515 3.36 ;
      RECT 3.535 1 4.015 1.24 ;
      RECT 3.535 1.24 3.825 1.32 ;
      RECT 3.6 1.32 3.76 3.04 ;
      RECT 3.855 0.5 4.015 1 ;
    LAYER Via1 ;
      RECT 0.16 1.745 0.35 1.935 ;
      RECT 1.69 0.485 1.88 0.675 ;
      RECT 1.69 3.105 1.88 3.295 ;
      RECT 2.455 0.975 2.645 1.165 ;
      RECT 3.02 0.485 3.21 0.675 ;
      RECT 3.275 3.105 3.465 3.295 ;
      RECT 3.585 1.065 3.775 1.255 ;
    LAYER Metal2 ;
      RECT 0.11 1.59 0.4 2.09 ;
      RECT 0.155 2.09 0.355 3.05 ;
      RECT 0.155 3.05 1.93 3.1 ;
      RECT 0.155 3.1 3.515 3.25 ;
      RECT 1.64 0.33 1.93 0.38 ;
      RECT 1.64 0.38 3.26 0.58 ;
      RECT 1.64 0.58 2.17 0.68 ;
      RECT 1.64 0.68 1.93 0.83 ;
      RECT 1.64 2.95 1.93 3.05 ;
      RECT 1.64 3.25 3.515 3.3 ;
      RECT 1.64 3.3 1.93 3.45 ;
      RECT 2.405 0.82 2.695 1.06 ;
      RECT 2.405 1.06 3.825 1.26 ;
      RECT 2.405 1.26 2.695 1.32 ;
      RECT 2.97 0.33 3.26 0.38 ;
      RECT 2.97 0.58 3.26 0.83 ;
      RECT 3.225 2.95 3.515 3.1 ;
      RECT 3.225 3.3 3.515 3.45 ;
      RECT 3.535 0.91 3.825 1.06 ;
      RECT 3.535 1.26 3.825 1.41 ;
  END
END budl_dominoqmux_2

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

MACRO budl_qmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_qmux_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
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
        RECT 0 3.56 4.32 4 ;
        RECT 0.685 2.2 0.845 3.56 ;
        RECT 2.725 2.2 2.885 3.56 ;
        RECT 3.745 2.2 3.905 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.175 0.22 0.335 1.2 ;
        RECT 2.47 0.22 2.63 1.2 ;
        RECT 3.745 0.22 3.905 1.2 ;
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
END budl_qmux_2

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
        RECT 0.635 2.515 0.895 2.865 ;
        RECT 0.685 0.6 0.845 1.08 ;
        RECT 0.685 1.08 1.865 1.24 ;
        RECT 0.685 1.24 0.845 2.1 ;
        RECT 0.685 2.1 1.865 2.26 ;
        RECT 0.685 2.26 0.845 2.515 ;
        RECT 0.685 2.865 0.845 3.28 ;
        RECT 1.705 0.6 1.865 1.08 ;
        RECT 1.705 2.26 1.865 3.28 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 1.545 4.72 1.895 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.95 1.605 4.21 1.955 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.93 1.545 3.19 1.895 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.44 1.605 3.7 1.955 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.175 2.44 0.335 3.56 ;
        RECT 1.195 2.44 1.355 3.56 ;
        RECT 2.215 2.44 2.375 3.56 ;
        RECT 4.255 2.32 4.415 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.175 0.22 0.335 0.86 ;
        RECT 1.195 0.22 1.355 0.86 ;
        RECT 2.47 0.22 2.63 0.86 ;
        RECT 4.765 0.22 4.925 1.18 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.91 1.415 2.17 1.47 ;
      RECT 1.91 1.47 2.63 1.63 ;
      RECT 1.91 1.63 2.375 1.685 ;
      RECT 2.15 1.9 2.44 2.22 ;
      RECT 2.215 1.685 2.375 1.9 ;
      RECT 2.47 1.18 3.905 1.34 ;
      RECT 2.47 1.34 2.63 1.47 ;
      RECT 2.66 2.36 2.95 2.68 ;
      RECT 2.725 2.32 2.885 2.36 ;
      RECT 2.725 2.68 2.885 3.28 ;
      RECT 3.17 2.99 3.46 3.31 ;
      RECT 3.235 2.32 3.395 2.99 ;
      RECT 3.68 2.36 3.97 2.68 ;
      RECT 3.745 0.5 3.905 1.18 ;
      RECT 3.745 2.32 3.905 2.36 ;
      RECT 3.745 2.68 3.905 3.28 ;
      RECT 4.7 2.36 4.99 2.68 ;
      RECT 4.765 2.32 4.925 2.36 ;
      RECT 4.765 2.68 4.925 3.28 ;
    LAYER Via1 ;
      RECT 2.2 1.965 2.39 2.155 ;
      RECT 2.71 2.425 2.9 2.615 ;
      RECT 3.22 3.055 3.41 3.245 ;
      RECT 3.73 2.425 3.92 2.615 ;
      RECT 4.75 2.425 4.94 2.615 ;
    LAYER Metal2 ;
      RECT 2.15 1.81 2.44 2.31 ;
      RECT 2.195 2.31 2.395 3.05 ;
      RECT 2.195 3.05 3.46 3.25 ;
      RECT 2.66 2.27 2.95 2.42 ;
      RECT 2.66 2.42 4.99 2.62 ;
      RECT 2.66 2.62 2.95 2.77 ;
      RECT 3.17 2.9 3.46 3.05 ;
      RECT 3.17 3.25 3.46 3.4 ;
      RECT 3.68 2.27 3.97 2.42 ;
      RECT 3.68 2.62 3.97 2.77 ;
      RECT 4.7 2.27 4.99 2.42 ;
      RECT 4.7 2.62 4.99 2.77 ;
  END
END budl_qmux_4

END LIBRARY
