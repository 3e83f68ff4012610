# drevslice__feyn_1: LEF view
# Written by `python -m drevslice.views.lef` from the cells' GDS; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
