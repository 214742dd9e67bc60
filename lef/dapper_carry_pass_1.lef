# dapper_carry_pass_1.lef  written by dapper.layout.generate; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO dapper_carry_pass_1
  CLASS CORE ;
  FOREIGN dapper_carry_pass_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.545 0.595 ;
        RECT 0.375 0.255 0.545 0.425 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 2.155 0.935 ;
        RECT 1.985 0.425 2.385 0.595 ;
        RECT 1.985 0.595 2.155 0.765 ;
        RECT 2.215 0.255 2.385 0.425 ;
    END
  END CI_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.130200 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 1.005 0.935 ;
        RECT 0.835 0.255 1.005 0.765 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.130200 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 2.615 1.275 ;
        RECT 2.445 0.765 2.845 0.935 ;
        RECT 2.445 0.935 2.615 1.105 ;
        RECT 2.675 0.255 2.845 0.765 ;
    END
  END CO_N
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.255 1.465 0.425 ;
        RECT 1.295 0.425 1.695 0.595 ;
    END
  END G
  PIN G_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 3.135 0.255 3.305 0.425 ;
        RECT 3.135 0.425 3.535 0.595 ;
    END
  END G_N
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.445 1.775 1.615 ;
    END
  END P
  PIN P_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.126000 ;
    PORT
      LAYER li1 ;
        RECT 1.905 2.125 2.615 2.295 ;
    END
  END P_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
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
        RECT -0.190 1.305 3.870 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 3.680 2.960 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.680 0.085 ;
        RECT 0.000 2.635 3.680 2.805 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 0.145 2.635 0.315 2.805 ;
        RECT 0.605 2.635 0.775 2.805 ;
        RECT 1.065 2.635 1.235 2.805 ;
        RECT 1.525 2.635 1.695 2.805 ;
        RECT 1.985 2.635 2.155 2.805 ;
        RECT 2.445 2.635 2.615 2.805 ;
        RECT 2.905 2.635 3.075 2.805 ;
        RECT 3.365 2.635 3.535 2.805 ;
  END
END dapper_carry_pass_1

END LIBRARY
