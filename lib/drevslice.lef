# drevslice: site and every cell's macro
# Written by `python -m drevslice.views.lef` from the cells' GDS; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE drevslice_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END drevslice_site

MACRO drevslice__feyn_1
  CLASS CORE ;
  FOREIGN drevslice__feyn_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE drevslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.340 2.615 0.680 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.340 0.775 0.680 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.050 0.775 3.390 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.050 1.695 3.390 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 1.525 -0.085 1.695 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 1.525 3.995 1.695 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.050 1.235 3.390 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.050 2.155 3.390 ;
    END
  END Q_N
  OBS
      LAYER li1 ;
        RECT 2.445 1.050 2.615 3.560 ;
        RECT 0.605 3.390 0.775 3.560 ;
        RECT 0.605 3.560 2.615 3.730 ;
  END
END drevslice__feyn_1

MACRO drevslice__fred_1
  CLASS CORE ;
  FOREIGN drevslice__fred_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE drevslice_site ;
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.390 0.425 4.670 0.595 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 2.040 2.615 2.380 ;
    END
  END C_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.050 0.315 3.730 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.050 4.915 3.730 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.050 1.235 3.390 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.050 3.995 3.390 ;
    END
  END B_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 2.445 -0.085 2.615 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 2.445 3.995 2.615 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.050 1.695 3.390 ;
    END
  END P
  PIN P_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.050 3.535 3.390 ;
    END
  END P_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.050 0.775 3.390 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.050 4.455 3.390 ;
    END
  END Q_N
  OBS
      LAYER li1 ;
        RECT 0.390 0.340 0.560 0.425 ;
        RECT 4.500 0.340 4.670 0.425 ;
        RECT 0.390 0.595 0.560 0.680 ;
        RECT 4.500 0.595 4.670 0.680 ;
        RECT 0.315 1.050 0.345 3.560 ;
        RECT 1.955 1.050 2.125 3.560 ;
        RECT 2.935 1.050 3.105 3.560 ;
        RECT 4.715 1.050 4.745 3.730 ;
        RECT 0.315 3.560 2.125 3.730 ;
        RECT 2.935 3.560 4.715 3.730 ;
  END
END drevslice__fred_1

MACRO drevslice__toff_1
  CLASS CORE ;
  FOREIGN drevslice__toff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE drevslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.425 0.315 0.595 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 0.935 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.425 1.235 0.595 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.445 2.615 1.615 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.595 3.075 1.605 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.935 2.155 3.135 ;
    END
  END C_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 2.445 -0.085 2.615 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 2.445 3.995 2.615 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  PIN R
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.935 0.315 3.135 ;
    END
  END R
  PIN R_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.255 4.915 3.475 ;
    END
  END R_N
  OBS
      LAYER li1 ;
        RECT 1.525 0.255 4.745 0.425 ;
        RECT 0.835 0.345 1.005 0.675 ;
        RECT 0.315 0.425 0.485 0.595 ;
        RECT 1.005 0.425 1.065 0.595 ;
        RECT 1.525 0.425 1.695 1.605 ;
        RECT 4.715 0.425 4.745 3.475 ;
        RECT 3.075 0.595 3.995 0.765 ;
        RECT 2.365 0.765 2.445 0.935 ;
        RECT 2.615 0.765 2.695 0.935 ;
        RECT 3.825 0.765 3.995 2.295 ;
        RECT 0.315 0.935 0.345 2.635 ;
        RECT 0.605 0.935 0.775 2.295 ;
        RECT 1.065 0.935 1.235 1.785 ;
        RECT 3.365 0.935 3.535 1.785 ;
        RECT 4.285 0.935 4.455 2.465 ;
        RECT 2.365 1.445 2.445 1.615 ;
        RECT 2.615 1.445 2.695 1.615 ;
        RECT 1.065 1.785 1.985 1.955 ;
        RECT 2.445 1.785 2.615 3.305 ;
        RECT 2.615 1.785 3.535 1.955 ;
        RECT 0.775 2.125 1.695 2.295 ;
        RECT 2.905 2.125 3.825 2.295 ;
        RECT 1.525 2.295 1.695 3.135 ;
        RECT 2.905 2.295 3.075 3.815 ;
        RECT 0.345 2.465 1.065 2.635 ;
        RECT 1.065 2.465 1.235 3.305 ;
        RECT 3.365 2.465 3.535 3.135 ;
        RECT 3.535 2.465 4.455 2.635 ;
        RECT 0.315 2.635 0.345 3.135 ;
        RECT 0.605 2.805 0.775 3.645 ;
        RECT 3.825 2.805 3.995 3.305 ;
        RECT 4.285 2.805 4.455 3.135 ;
        RECT 1.065 3.305 2.615 3.475 ;
        RECT 3.825 3.305 4.715 3.475 ;
        RECT 0.605 3.645 2.905 3.815 ;
      LAYER met1 ;
        RECT 1.925 2.855 4.515 3.085 ;
  END
END drevslice__toff_1

MACRO drevslice__drrest_1
  CLASS CORE ;
  FOREIGN drevslice__drrest_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE drevslice_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.360 1.235 1.700 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.040 0.775 2.380 ;
    END
  END A_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.835 -0.085 1.005 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.835 3.995 1.005 4.165 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.020 0.315 2.965 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.020 1.695 2.965 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 0.085 -0.085 1.755 0.085 ;
        RECT 0.835 0.085 1.005 1.190 ;
        RECT 0.375 0.520 0.545 1.020 ;
        RECT 1.295 0.520 1.465 1.020 ;
        RECT 0.315 1.020 0.545 1.190 ;
        RECT 1.295 1.020 1.525 1.190 ;
        RECT 0.315 2.795 0.545 2.965 ;
        RECT 0.835 2.795 1.005 3.995 ;
        RECT 1.295 2.795 1.525 2.965 ;
        RECT 0.375 2.965 0.545 3.805 ;
        RECT 1.295 2.965 1.465 3.805 ;
        RECT 0.085 3.995 1.755 4.165 ;
  END
END drevslice__drrest_1

MACRO drevslice__tap_1
  CLASS CORE WELLTAP ;
  FOREIGN drevslice__tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE drevslice_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.085 -0.085 0.375 0.890 ;
        RECT 0.085 3.190 0.375 4.165 ;
  END
END drevslice__tap_1

END LIBRARY
