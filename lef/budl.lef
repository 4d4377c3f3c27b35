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
        RECT 2.3 1.825 2.56 1.88 ;
        RECT 2.3 1.88 3.75 2.04 ;
        RECT 2.3 2.04 2.56 2.095 ;
        RECT 3.265 0.855 3.525 0.985 ;
        RECT 3.265 0.985 3.8 1.125 ;
        RECT 3.265 2.04 3.75 2.41 ;
        RECT 3.265 2.41 3.525 2.465 ;
        RECT 3.315 1.125 3.8 1.15 ;
        RECT 3.54 1.15 3.8 1.335 ;
        RECT 3.59 1.335 3.75 1.88 ;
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
        RECT 1.2 1.625 1.46 1.975 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 0.815 2.56 1.205 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.485 3.02 0.645 3.56 ;
        RECT 2.705 3.02 2.865 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 0.76 ;
        RECT 2.805 0.22 2.965 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.935 0.385 0.99 ;
      RECT 0.125 0.99 2.025 1.15 ;
      RECT 0.125 1.15 0.385 1.205 ;
      RECT 1.75 2.195 2.01 2.465 ;
      RECT 1.765 0.935 2.025 0.99 ;
      RECT 1.765 1.15 2.025 1.205 ;
      RECT 1.8 1.205 1.96 1.42 ;
      RECT 1.8 1.42 3.27 1.58 ;
      RECT 1.8 1.58 1.96 2.195 ;
      RECT 3.01 1.365 3.27 1.42 ;
      RECT 3.01 1.58 3.27 1.635 ;
  END
END budl_d3lqmux_1

MACRO budl_d3lqmux_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmux_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.825 2.56 1.88 ;
        RECT 2.3 1.88 3.475 2.04 ;
        RECT 2.3 2.04 2.56 2.095 ;
        RECT 3.265 0.895 3.525 1.245 ;
        RECT 3.265 2.04 3.475 2.195 ;
        RECT 3.265 2.195 3.525 2.465 ;
        RECT 3.315 1.245 3.475 1.88 ;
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
        RECT 0.125 1.325 0.385 1.675 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.625 1.46 1.975 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.75 1.365 2.025 1.635 ;
        RECT 1.765 1.325 2.025 1.365 ;
        RECT 1.765 1.635 2.025 1.675 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.485 3.02 0.645 3.56 ;
        RECT 2.705 3.02 2.865 3.56 ;
        RECT 3.825 3.02 3.985 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.995 0.22 1.155 0.76 ;
        RECT 2.805 0.22 2.965 0.76 ;
        RECT 3.825 0.22 3.985 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.855 0.385 0.91 ;
      RECT 0.125 0.91 0.645 0.99 ;
      RECT 0.125 0.99 2.51 1.125 ;
      RECT 0.485 1.125 1.72 1.15 ;
      RECT 1.56 0.91 2.24 0.99 ;
      RECT 1.75 2.605 2.01 2.66 ;
      RECT 1.75 2.66 3.985 2.82 ;
      RECT 1.75 2.82 2.01 2.875 ;
      RECT 1.765 0.855 2.025 0.91 ;
      RECT 2.08 1.125 2.51 1.15 ;
      RECT 2.35 1.15 2.51 1.42 ;
      RECT 2.35 1.42 3.015 1.58 ;
      RECT 2.755 1.365 3.015 1.42 ;
      RECT 2.755 1.58 3.015 1.635 ;
      RECT 3.775 1.705 4.035 1.975 ;
      RECT 3.825 1.975 3.985 2.66 ;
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
        RECT 2.3 1.825 2.56 1.88 ;
        RECT 2.3 1.88 3.75 2.04 ;
        RECT 2.3 2.04 2.56 2.095 ;
        RECT 3.265 0.855 3.525 0.985 ;
        RECT 3.265 0.985 3.8 1.125 ;
        RECT 3.265 2.04 3.75 2.41 ;
        RECT 3.265 2.41 3.525 2.465 ;
        RECT 3.315 1.125 3.8 1.15 ;
        RECT 3.54 1.15 3.8 1.335 ;
        RECT 3.59 1.335 3.75 1.88 ;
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
        RECT 2.3 0.815 2.56 1.205 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.625 1.46 1.975 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.485 3.02 0.645 3.56 ;
        RECT 2.705 3.02 2.865 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.995 0.22 1.155 0.76 ;
        RECT 2.805 0.22 2.965 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.935 0.385 0.99 ;
      RECT 0.125 0.99 2.025 1.15 ;
      RECT 0.125 1.15 0.385 1.205 ;
      RECT 1.75 2.195 2.01 2.465 ;
      RECT 1.765 0.935 2.025 0.99 ;
      RECT 1.765 1.15 2.025 1.205 ;
      RECT 1.8 1.205 1.96 1.42 ;
      RECT 1.8 1.42 3.27 1.58 ;
      RECT 1.8 1.58 1.96 2.195 ;
      RECT 3.01 1.365 3.27 1.42 ;
      RECT 3.01 1.58 3.27 1.635 ;
  END
END budl_d3lqmuxin_1

MACRO budl_d3lqmuxin_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_d3lqmuxin_2 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.3 1.825 2.56 1.88 ;
        RECT 2.3 1.88 3.475 2.04 ;
        RECT 2.3 2.04 2.56 2.095 ;
        RECT 3.265 0.895 3.525 1.245 ;
        RECT 3.265 2.04 3.475 2.195 ;
        RECT 3.265 2.195 3.525 2.465 ;
        RECT 3.315 1.245 3.475 1.88 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 1.325 0.385 1.675 ;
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
        RECT 1.75 1.365 2.025 1.635 ;
        RECT 1.765 1.325 2.025 1.365 ;
        RECT 1.765 1.635 2.025 1.675 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.2 1.625 1.46 1.975 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.485 3.02 0.645 3.56 ;
        RECT 2.705 3.02 2.865 3.56 ;
        RECT 3.825 3.02 3.985 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.995 0.22 1.155 0.76 ;
        RECT 2.805 0.22 2.965 0.76 ;
        RECT 3.825 0.22 3.985 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 0.855 0.385 0.91 ;
      RECT 0.125 0.91 0.645 0.99 ;
      RECT 0.125 0.99 2.51 1.125 ;
      RECT 0.485 1.125 1.72 1.15 ;
      RECT 1.56 0.91 2.24 0.99 ;
      RECT 1.75 2.605 2.01 2.66 ;
      RECT 1.75 2.66 3.985 2.82 ;
      RECT 1.75 2.82 2.01 2.875 ;
      RECT 1.765 0.855 2.025 0.91 ;
      RECT 2.08 1.125 2.51 1.15 ;
      RECT 2.35 1.15 2.51 1.42 ;
      RECT 2.35 1.42 3.015 1.58 ;
      RECT 2.755 1.365 3.015 1.42 ;
      RECT 2.755 1.58 3.015 1.635 ;
      RECT 3.775 1.705 4.035 1.975 ;
      RECT 3.825 1.975 3.985 2.66 ;
  END
END budl_d3lqmuxin_2

MACRO budl_dominoqmux_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN budl_dominoqmux_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.125 0.855 0.385 1.125 ;
        RECT 0.125 1.965 0.385 2.465 ;
        RECT 0.175 1.125 0.335 1.965 ;
        RECT 0.175 2.465 0.335 2.66 ;
        RECT 0.175 2.66 3.24 2.82 ;
        RECT 2.72 2.61 3.24 2.66 ;
        RECT 2.98 2.555 3.24 2.61 ;
        RECT 2.98 2.82 3.24 2.825 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.88 1.365 2.14 1.775 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.67 1.325 2.93 1.675 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.855 1.325 4.115 1.675 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.29 1.625 3.55 1.975 ;
    END
  END In2
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.37 1.625 1.63 1.975 ;
    END
  END CLK
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.925 3.02 1.085 3.56 ;
        RECT 3.315 3.02 3.475 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.925 0.22 1.085 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.63 1.365 1.58 1.41 ;
      RECT 0.63 1.41 1.085 1.635 ;
      RECT 0.925 1.25 1.58 1.365 ;
      RECT 0.925 1.635 1.085 2.25 ;
      RECT 0.925 2.25 2.435 2.41 ;
      RECT 1.42 0.99 3.24 1.07 ;
      RECT 1.42 1.07 2.385 1.15 ;
      RECT 1.42 1.15 1.58 1.25 ;
      RECT 1.625 0.495 1.885 0.5 ;
      RECT 1.625 0.5 4.115 0.66 ;
      RECT 1.625 0.66 1.885 0.765 ;
      RECT 2.175 2.195 2.435 2.25 ;
      RECT 2.175 2.41 2.435 2.465 ;
      RECT 2.225 0.91 3.24 0.99 ;
      RECT 2.98 0.855 3.24 0.91 ;
      RECT 2.98 1.07 3.24 1.125 ;
      RECT 3.65 0.66 4.115 0.71 ;
      RECT 3.855 0.495 4.115 0.5 ;
      RECT 3.855 0.71 4.115 0.765 ;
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
        RECT 3.185 0.935 3.445 1.575 ;
        RECT 3.185 2.195 3.445 2.465 ;
        RECT 3.235 1.575 3.395 2.195 ;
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
        RECT 1.91 1.625 2.17 1.975 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.325 1.66 1.675 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
        RECT 0.685 3.02 0.845 3.56 ;
        RECT 2.725 3.02 2.885 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.175 0.22 0.335 0.76 ;
        RECT 2.47 0.22 2.63 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 2.195 0.385 2.25 ;
      RECT 0.125 2.25 1.405 2.41 ;
      RECT 0.125 2.41 0.385 2.465 ;
      RECT 1.145 0.855 1.405 0.91 ;
      RECT 1.145 0.91 1.865 0.99 ;
      RECT 1.145 0.99 2.63 1.07 ;
      RECT 1.145 1.07 1.405 1.125 ;
      RECT 1.145 2.195 1.405 2.25 ;
      RECT 1.145 2.41 1.405 2.465 ;
      RECT 1.195 2.465 1.355 2.66 ;
      RECT 1.195 2.66 2.425 2.82 ;
      RECT 1.655 2.195 1.915 2.25 ;
      RECT 1.655 2.25 2.63 2.41 ;
      RECT 1.655 2.41 1.915 2.465 ;
      RECT 1.705 1.07 2.63 1.15 ;
      RECT 2.165 2.605 2.425 2.66 ;
      RECT 2.165 2.82 2.425 2.875 ;
      RECT 2.47 1.15 2.63 1.365 ;
      RECT 2.47 1.365 2.935 1.635 ;
      RECT 2.47 1.635 2.63 2.25 ;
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
        RECT 3.185 0.935 3.445 1.575 ;
        RECT 3.185 2.195 3.445 2.465 ;
        RECT 3.235 1.575 3.395 2.195 ;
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
        RECT 1.91 1.625 2.17 1.975 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.4 1.325 1.66 1.675 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
        RECT 0.685 3.02 0.845 3.56 ;
        RECT 2.725 3.02 2.885 3.56 ;
        RECT 3.745 3.02 3.905 3.56 ;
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
        RECT 2.47 0.22 2.63 0.76 ;
        RECT 3.745 0.22 3.905 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 2.195 0.385 2.25 ;
      RECT 0.125 2.25 2.425 2.41 ;
      RECT 0.125 2.41 0.385 2.465 ;
      RECT 1.145 0.855 1.405 0.91 ;
      RECT 1.145 0.91 1.865 0.99 ;
      RECT 1.145 0.99 2.63 1.07 ;
      RECT 1.145 1.07 1.405 1.125 ;
      RECT 1.145 2.195 1.405 2.25 ;
      RECT 1.145 2.41 1.405 2.465 ;
      RECT 1.655 2.605 1.915 2.66 ;
      RECT 1.655 2.66 2.885 2.82 ;
      RECT 1.655 2.82 1.915 2.875 ;
      RECT 1.705 1.07 2.63 1.15 ;
      RECT 2.165 2.195 2.425 2.25 ;
      RECT 2.165 2.41 2.425 2.465 ;
      RECT 2.47 1.15 2.63 1.365 ;
      RECT 2.47 1.365 2.935 1.58 ;
      RECT 2.675 1.58 2.935 1.635 ;
      RECT 2.725 1.635 2.885 2.66 ;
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
        RECT 0.635 0.935 0.895 0.99 ;
        RECT 0.635 0.99 1.915 1.15 ;
        RECT 0.635 1.15 0.895 1.205 ;
        RECT 0.635 2.195 0.895 2.25 ;
        RECT 0.635 2.25 1.915 2.41 ;
        RECT 0.635 2.41 0.895 2.465 ;
        RECT 0.685 1.205 0.845 2.195 ;
        RECT 1.655 0.935 1.915 0.99 ;
        RECT 1.655 1.15 1.915 1.205 ;
        RECT 1.655 2.155 1.915 2.25 ;
        RECT 1.655 2.41 1.915 2.505 ;
    END
  END F
  PIN Ci1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.46 1.595 4.72 1.945 ;
    END
  END Ci1
  PIN In1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.95 1.595 4.21 1.945 ;
    END
  END In1
  PIN Ci2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.93 1.595 3.19 1.945 ;
    END
  END Ci2
  PIN In2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.286 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.44 1.595 3.7 1.945 ;
    END
  END In2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.28 4 ;
        RECT 0.175 3.02 0.335 3.56 ;
        RECT 1.195 3.02 1.355 3.56 ;
        RECT 2.215 3.02 2.375 3.56 ;
        RECT 4.255 3.02 4.415 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.175 0.22 0.335 0.76 ;
        RECT 1.195 0.22 1.355 0.76 ;
        RECT 2.47 0.22 2.63 0.76 ;
        RECT 4.765 0.22 4.925 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.91 1.485 2.17 1.54 ;
      RECT 1.91 1.54 2.63 1.7 ;
      RECT 1.91 1.7 2.17 1.755 ;
      RECT 2.47 1.08 3.955 1.24 ;
      RECT 2.47 1.24 2.63 1.54 ;
      RECT 2.47 1.7 2.63 2.2 ;
      RECT 2.47 2.2 3.445 2.36 ;
      RECT 2.675 2.605 2.935 2.66 ;
      RECT 2.675 2.66 4.975 2.82 ;
      RECT 2.675 2.82 2.935 2.875 ;
      RECT 3.185 2.145 3.445 2.2 ;
      RECT 3.185 2.36 3.445 2.415 ;
      RECT 3.695 1.025 3.955 1.08 ;
      RECT 3.695 1.24 3.955 1.295 ;
      RECT 3.695 2.605 3.955 2.66 ;
      RECT 3.695 2.82 3.955 2.875 ;
      RECT 4.715 2.605 4.975 2.66 ;
      RECT 4.715 2.82 4.975 2.875 ;
  END
END budl_qmux_4

END LIBRARY
