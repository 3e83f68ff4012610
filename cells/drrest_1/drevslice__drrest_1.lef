# drevslice__drrest_1: LEF view
# Written by `python -m drevslice.views.lef` from the cells' GDS; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
