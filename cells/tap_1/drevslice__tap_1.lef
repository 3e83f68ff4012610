# drevslice__tap_1: LEF view
# Written by `python -m drevslice.views.lef` from the cells' GDS; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
