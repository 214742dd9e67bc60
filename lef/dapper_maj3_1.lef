# dapper_maj3_1.lef  written by dapper.layout.generate; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dapper_maj3_1
  CLASS CORE ;
  FOREIGN dapper_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.880 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 8.345 1.445 9.515 1.615 ;
        RECT 10.185 1.445 10.515 1.615 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 1.755 1.785 2.695 1.955 ;
        RECT 4.515 1.615 4.995 1.785 ;
        RECT 4.515 1.785 4.685 1.955 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 5.895 2.125 6.375 2.295 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.445 5.915 1.615 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 10.955 1.445 11.435 1.615 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.445 0.855 1.615 ;
    END
  END C_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 12.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.145 -0.085 0.315 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.070 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 12.880 2.960 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 9.575 0.255 9.745 0.425 ;
        RECT 9.575 0.425 9.975 0.595 ;
        RECT 9.575 1.955 9.975 2.125 ;
        RECT 9.575 2.125 9.745 2.465 ;
        RECT 9.805 0.595 9.975 1.955 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.252000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.275 3.305 1.615 ;
        RECT 2.905 1.615 3.075 1.955 ;
        RECT 2.905 1.955 3.305 2.125 ;
        RECT 3.135 0.255 3.305 1.275 ;
        RECT 3.135 2.125 3.305 2.465 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 12.880 0.085 ;
        RECT 0.000 2.635 12.880 2.805 ;
        RECT 0.375 0.255 0.545 1.105 ;
        RECT 0.375 1.105 2.385 1.275 ;
        RECT 0.835 0.255 1.005 0.595 ;
        RECT 1.295 0.255 1.465 1.105 ;
        RECT 1.755 0.255 1.925 0.935 ;
        RECT 2.215 0.255 2.385 0.425 ;
        RECT 2.215 0.425 2.615 0.595 ;
        RECT 2.215 0.935 2.695 1.105 ;
        RECT 2.445 0.595 2.615 0.935 ;
        RECT 3.595 0.085 3.765 0.585 ;
        RECT 3.595 0.765 5.145 0.935 ;
        RECT 3.595 2.040 3.765 2.635 ;
        RECT 3.745 1.275 4.455 1.445 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.055 1.955 4.225 2.295 ;
        RECT 4.055 2.295 5.145 2.465 ;
        RECT 4.285 1.105 6.295 1.275 ;
        RECT 4.515 0.085 4.685 0.585 ;
        RECT 4.975 0.255 5.145 0.765 ;
        RECT 4.975 2.125 5.375 2.295 ;
        RECT 5.205 1.785 7.445 1.955 ;
        RECT 5.205 1.955 5.375 2.125 ;
        RECT 5.435 0.085 5.605 0.585 ;
        RECT 5.895 0.255 6.065 0.595 ;
        RECT 6.125 1.275 6.525 1.445 ;
        RECT 6.355 0.085 6.525 0.585 ;
        RECT 6.355 1.445 6.985 1.615 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 7.275 0.085 7.445 0.585 ;
        RECT 7.275 1.105 9.595 1.275 ;
        RECT 7.275 1.275 7.445 1.785 ;
        RECT 7.735 0.255 7.905 0.765 ;
        RECT 7.735 0.765 9.515 0.935 ;
        RECT 7.735 1.445 7.905 1.615 ;
        RECT 7.735 1.615 8.135 1.785 ;
        RECT 7.965 1.785 8.135 1.955 ;
        RECT 7.965 1.955 8.825 2.125 ;
        RECT 8.195 0.085 8.365 0.585 ;
        RECT 8.655 0.255 8.825 0.595 ;
        RECT 8.655 2.125 8.825 2.465 ;
        RECT 9.115 0.085 9.285 0.585 ;
        RECT 9.115 2.040 9.285 2.635 ;
        RECT 10.185 0.935 10.665 1.105 ;
        RECT 10.265 0.425 10.665 0.595 ;
        RECT 10.265 0.595 10.435 0.935 ;
        RECT 10.495 0.255 10.665 0.425 ;
        RECT 10.495 1.105 11.585 1.275 ;
        RECT 10.955 0.255 11.125 0.935 ;
        RECT 11.415 0.255 11.585 0.765 ;
        RECT 11.415 0.765 12.505 0.935 ;
        RECT 11.415 0.935 11.585 1.105 ;
        RECT 11.875 0.255 12.045 0.595 ;
        RECT 12.335 0.255 12.505 0.765 ;
      LAYER mcon ;
        RECT 9.345 1.445 9.515 1.615 ;
        RECT 10.265 1.445 10.435 1.615 ;
        RECT 9.345 0.765 9.515 0.935 ;
        RECT 10.955 0.765 11.125 0.935 ;
        RECT 1.755 0.765 1.925 0.935 ;
        RECT 3.595 0.765 3.765 0.935 ;
        RECT 2.445 1.785 2.615 1.955 ;
        RECT 4.515 1.785 4.685 1.955 ;
        RECT 6.815 0.425 6.985 0.595 ;
        RECT 8.655 0.425 8.825 0.595 ;
        RECT 11.875 0.425 12.045 0.595 ;
        RECT 0.835 0.425 1.005 0.595 ;
        RECT 4.055 0.425 4.225 0.595 ;
        RECT 5.895 0.425 6.065 0.595 ;
        RECT 6.815 1.445 6.985 1.615 ;
        RECT 7.735 1.445 7.905 1.615 ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 10.265 -0.085 10.435 0.085 ;
        RECT 10.725 -0.085 10.895 0.085 ;
        RECT 11.185 -0.085 11.355 0.085 ;
        RECT 11.645 -0.085 11.815 0.085 ;
        RECT 12.105 -0.085 12.275 0.085 ;
        RECT 12.565 -0.085 12.735 0.085 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
        RECT 3.825 2.635 3.995 2.805 ;
        RECT 4.285 2.635 4.455 2.805 ;
        RECT 4.745 2.635 4.915 2.805 ;
        RECT 5.205 2.635 5.375 2.805 ;
        RECT 5.665 2.635 5.835 2.805 ;
        RECT 6.125 2.635 6.295 2.805 ;
        RECT 6.585 2.635 6.755 2.805 ;
        RECT 7.045 2.635 7.215 2.805 ;
        RECT 7.505 2.635 7.675 2.805 ;
        RECT 7.965 2.635 8.135 2.805 ;
        RECT 8.425 2.635 8.595 2.805 ;
        RECT 8.885 2.635 9.055 2.805 ;
        RECT 9.345 2.635 9.515 2.805 ;
        RECT 9.805 2.635 9.975 2.805 ;
        RECT 10.265 2.635 10.435 2.805 ;
        RECT 10.725 2.635 10.895 2.805 ;
        RECT 11.185 2.635 11.355 2.805 ;
        RECT 11.645 2.635 11.815 2.805 ;
        RECT 12.105 2.635 12.275 2.805 ;
        RECT 12.565 2.635 12.735 2.805 ;
      LAYER met1 ;
        RECT 0.775 0.395 1.065 0.440 ;
        RECT 0.775 0.440 6.125 0.580 ;
        RECT 0.775 0.580 1.065 0.625 ;
        RECT 1.695 0.735 1.985 0.780 ;
        RECT 1.695 0.780 3.825 0.920 ;
        RECT 1.695 0.920 1.985 0.965 ;
        RECT 2.385 1.755 2.675 1.800 ;
        RECT 2.385 1.800 4.745 1.940 ;
        RECT 2.385 1.940 2.675 1.985 ;
        RECT 3.535 0.735 3.825 0.780 ;
        RECT 3.535 0.920 3.825 0.965 ;
        RECT 3.995 0.395 4.285 0.440 ;
        RECT 3.995 0.580 4.285 0.625 ;
        RECT 4.455 1.755 4.745 1.800 ;
        RECT 4.455 1.940 4.745 1.985 ;
        RECT 5.835 0.395 6.125 0.440 ;
        RECT 5.835 0.580 6.125 0.625 ;
        RECT 6.755 0.395 7.045 0.440 ;
        RECT 6.755 0.440 12.105 0.580 ;
        RECT 6.755 0.580 7.045 0.625 ;
        RECT 6.755 1.415 7.045 1.460 ;
        RECT 6.755 1.460 7.965 1.600 ;
        RECT 6.755 1.600 7.045 1.645 ;
        RECT 7.675 1.415 7.965 1.460 ;
        RECT 7.675 1.600 7.965 1.645 ;
        RECT 8.595 0.395 8.885 0.440 ;
        RECT 8.595 0.580 8.885 0.625 ;
        RECT 9.285 0.735 9.575 0.780 ;
        RECT 9.285 0.780 11.185 0.920 ;
        RECT 9.285 0.920 9.575 0.965 ;
        RECT 9.285 1.415 9.575 1.460 ;
        RECT 9.285 1.460 10.495 1.600 ;
        RECT 9.285 1.600 9.575 1.645 ;
        RECT 10.205 1.415 10.495 1.460 ;
        RECT 10.205 1.600 10.495 1.645 ;
        RECT 10.895 0.735 11.185 0.780 ;
        RECT 10.895 0.920 11.185 0.965 ;
        RECT 11.815 0.395 12.105 0.440 ;
        RECT 11.815 0.580 12.105 0.625 ;
  END
END dapper_maj3_1

END LIBRARY
