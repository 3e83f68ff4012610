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
