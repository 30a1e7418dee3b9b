VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
PROPERTYDEFINITIONS
  MACRO maskLayoutSubType STRING ;
END PROPERTYDEFINITIONS
MACRO zipret7t__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__inv_1 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.090 0.950 0.430 1.120 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.330 0.775 2.085 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 1.380 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.175 -0.085 0.345 0.660 ;
      RECT 0.175 1.415 0.345 2.465 ;
  END
END zipret7t__inv_1

MACRO zipret7t__inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__inv_2 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.090 0.950 0.430 1.120 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.330 0.775 2.085 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 1.380 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.175 -0.085 0.345 0.660 ;
      RECT 0.175 1.415 0.345 2.465 ;
      RECT 1.035 -0.085 1.205 0.660 ;
      RECT 1.035 1.415 1.205 2.465 ;
  END
END zipret7t__inv_2

MACRO zipret7t__inv_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__inv_4 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.090 0.950 0.430 1.120 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.330 0.775 2.085 ;
        RECT 0.605 0.950 1.635 1.120 ;
        RECT 1.465 0.330 1.635 2.085 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 2.300 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.175 -0.085 0.345 0.660 ;
      RECT 0.175 1.415 0.345 2.465 ;
      RECT 1.035 -0.085 1.205 0.660 ;
      RECT 1.035 1.415 1.205 2.465 ;
      RECT 1.895 -0.085 2.065 0.660 ;
      RECT 1.895 1.415 2.065 2.465 ;
  END
END zipret7t__inv_4

MACRO zipret7t__buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__buf_2 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.090 0.950 0.430 1.120 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.330 1.205 2.085 ;
    END
  END X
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
        RECT 0.000 0.000 1.840 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 1.840 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.175 0.330 0.345 0.660 ;
      RECT 0.175 1.415 0.345 2.085 ;
      RECT 0.605 -0.085 0.775 0.660 ;
      RECT 0.605 1.415 0.775 2.465 ;
      RECT 1.380 0.950 1.720 1.120 ;
      RECT 1.465 -0.085 1.635 0.660 ;
      RECT 1.465 1.415 1.635 2.465 ;
    LAYER met1 ;
      RECT 0.115 0.395 0.405 0.625 ;
      RECT 0.115 1.415 0.405 1.645 ;
      RECT 0.190 0.440 0.330 0.580 ;
      RECT 0.190 0.510 0.330 0.850 ;
      RECT 0.190 0.780 0.330 0.920 ;
      RECT 0.190 0.850 0.330 1.035 ;
      RECT 0.190 0.965 0.330 1.105 ;
      RECT 0.190 1.035 0.330 1.190 ;
      RECT 0.190 1.120 0.330 1.260 ;
      RECT 0.190 1.190 0.330 1.530 ;
      RECT 0.190 1.460 0.330 1.600 ;
      RECT 0.260 1.120 0.475 1.260 ;
      RECT 0.405 1.120 0.545 1.260 ;
      RECT 0.475 1.120 0.690 1.260 ;
      RECT 0.620 1.120 0.760 1.260 ;
      RECT 0.690 1.120 0.905 1.260 ;
      RECT 0.835 1.120 0.975 1.260 ;
      RECT 0.905 1.120 1.120 1.260 ;
      RECT 1.050 1.120 1.190 1.260 ;
      RECT 1.120 1.120 1.335 1.260 ;
      RECT 1.265 1.120 1.405 1.260 ;
      RECT 1.335 1.120 1.550 1.260 ;
      RECT 1.405 0.920 1.695 1.150 ;
      RECT 1.480 0.965 1.620 1.105 ;
      RECT 1.480 1.035 1.620 1.190 ;
      RECT 1.480 1.120 1.620 1.260 ;
  END
END zipret7t__buf_2

MACRO zipret7t__buf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__buf_4 0.000 0.000 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.090 0.950 0.430 1.120 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.330 1.205 2.085 ;
        RECT 1.895 0.330 2.065 2.085 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 2.760 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.760 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.175 0.330 0.345 0.660 ;
      RECT 0.175 1.415 0.345 2.085 ;
      RECT 0.605 -0.085 0.775 0.660 ;
      RECT 0.605 1.415 0.775 2.465 ;
      RECT 1.380 0.950 1.720 1.120 ;
      RECT 1.465 -0.085 1.635 0.660 ;
      RECT 1.465 1.415 1.635 2.465 ;
      RECT 2.325 -0.085 2.495 0.660 ;
      RECT 2.325 1.415 2.495 2.465 ;
    LAYER met1 ;
      RECT 0.115 0.395 0.405 0.625 ;
      RECT 0.115 1.415 0.405 1.645 ;
      RECT 0.190 0.440 0.330 0.580 ;
      RECT 0.190 0.510 0.330 0.850 ;
      RECT 0.190 0.780 0.330 0.920 ;
      RECT 0.190 0.850 0.330 1.035 ;
      RECT 0.190 0.965 0.330 1.105 ;
      RECT 0.190 1.035 0.330 1.190 ;
      RECT 0.190 1.120 0.330 1.260 ;
      RECT 0.190 1.190 0.330 1.530 ;
      RECT 0.190 1.460 0.330 1.600 ;
      RECT 0.260 1.120 0.475 1.260 ;
      RECT 0.405 1.120 0.545 1.260 ;
      RECT 0.475 1.120 0.690 1.260 ;
      RECT 0.620 1.120 0.760 1.260 ;
      RECT 0.690 1.120 0.905 1.260 ;
      RECT 0.835 1.120 0.975 1.260 ;
      RECT 0.905 1.120 1.120 1.260 ;
      RECT 0.975 0.395 1.265 0.625 ;
      RECT 1.050 0.440 1.190 0.580 ;
      RECT 1.050 1.120 1.190 1.260 ;
      RECT 1.120 0.440 1.335 0.580 ;
      RECT 1.120 1.120 1.335 1.260 ;
      RECT 1.265 0.440 1.405 0.580 ;
      RECT 1.265 1.120 1.405 1.260 ;
      RECT 1.335 0.440 1.550 0.580 ;
      RECT 1.335 1.120 1.550 1.260 ;
      RECT 1.405 0.920 1.695 1.150 ;
      RECT 1.480 0.440 1.620 0.580 ;
      RECT 1.480 0.965 1.620 1.105 ;
      RECT 1.480 1.035 1.620 1.190 ;
      RECT 1.480 1.120 1.620 1.260 ;
      RECT 1.550 0.440 1.765 0.580 ;
      RECT 1.695 0.440 1.835 0.580 ;
      RECT 1.765 0.440 1.980 0.580 ;
      RECT 1.835 0.395 2.125 0.625 ;
      RECT 1.910 0.440 2.050 0.580 ;
  END
END zipret7t__buf_4

MACRO zipret7t__aobuf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__aobuf_2 0.000 0.000 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.090 0.950 0.430 1.120 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.330 1.285 2.085 ;
    END
  END X
  PIN KAGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 2.300 0.640 ;
    END
  END KAGND
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 2.300 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.175 0.330 0.345 0.660 ;
      RECT 0.175 1.415 0.345 2.085 ;
      RECT 0.645 0.330 0.815 0.660 ;
      RECT 0.645 1.415 0.815 2.465 ;
      RECT 1.460 0.950 1.800 1.120 ;
      RECT 1.545 0.330 1.715 0.660 ;
      RECT 1.545 1.415 1.715 2.465 ;
    LAYER met1 ;
      RECT 0.115 0.395 0.405 0.625 ;
      RECT 0.115 1.415 0.405 1.645 ;
      RECT 0.190 0.440 0.330 0.580 ;
      RECT 0.190 0.510 0.330 0.850 ;
      RECT 0.190 0.780 0.330 0.920 ;
      RECT 0.190 0.850 0.330 1.035 ;
      RECT 0.190 0.965 0.330 1.105 ;
      RECT 0.190 1.035 0.330 1.190 ;
      RECT 0.190 1.120 0.330 1.260 ;
      RECT 0.190 1.190 0.330 1.530 ;
      RECT 0.190 1.460 0.330 1.600 ;
      RECT 0.260 1.120 0.475 1.260 ;
      RECT 0.405 1.120 0.545 1.260 ;
      RECT 0.475 1.120 0.730 1.260 ;
      RECT 0.570 0.380 0.890 0.640 ;
      RECT 0.660 1.120 0.800 1.260 ;
      RECT 0.730 1.120 0.985 1.260 ;
      RECT 0.915 1.120 1.055 1.260 ;
      RECT 0.985 1.120 1.200 1.260 ;
      RECT 1.130 1.120 1.270 1.260 ;
      RECT 1.200 1.120 1.415 1.260 ;
      RECT 1.345 1.120 1.485 1.260 ;
      RECT 1.415 1.120 1.630 1.260 ;
      RECT 1.470 0.380 1.790 0.640 ;
      RECT 1.485 0.920 1.775 1.150 ;
      RECT 1.560 0.965 1.700 1.105 ;
      RECT 1.560 1.035 1.700 1.190 ;
      RECT 1.560 1.120 1.700 1.260 ;
  END
END zipret7t__aobuf_2

MACRO zipret7t__tiehi_1
  CLASS CORE TIEHIGH ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__tiehi_1 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.400 0.775 1.730 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 1.380 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.090 0.950 0.430 1.120 ;
      RECT 0.090 0.950 0.775 1.120 ;
      RECT 0.175 -0.085 0.345 0.710 ;
      RECT 0.175 1.400 0.345 2.465 ;
      RECT 0.605 0.380 0.775 0.710 ;
      RECT 0.605 0.700 0.775 1.120 ;
  END
END zipret7t__tiehi_1

MACRO zipret7t__tielo_1
  CLASS CORE TIELOW ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__tielo_1 0.000 0.000 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.380 0.775 0.710 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 1.380 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.090 0.950 0.430 1.120 ;
      RECT 0.090 0.950 0.775 1.120 ;
      RECT 0.175 -0.085 0.345 0.710 ;
      RECT 0.175 1.400 0.345 2.465 ;
      RECT 0.605 0.950 0.775 1.410 ;
      RECT 0.605 1.400 0.775 1.730 ;
  END
END zipret7t__tielo_1

MACRO zipret7t__tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__tap_1 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN KAGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 0.920 0.640 ;
    END
  END KAGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 0.920 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.375 0.315 0.545 0.645 ;
      RECT 0.375 1.395 0.545 2.465 ;
    LAYER met1 ;
      RECT 0.300 0.380 0.620 0.640 ;
  END
END zipret7t__tap_1

MACRO zipret7t__fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__fill_1 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 0.460 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
END zipret7t__fill_1

MACRO zipret7t__fill_2
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__fill_2 0.000 0.000 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 0.920 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
END zipret7t__fill_2

MACRO zipret7t__fill_4
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__fill_4 0.000 0.000 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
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
        RECT 0.000 0.000 1.840 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 1.840 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
END zipret7t__fill_4

MACRO zipret7t__c12gen_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN zipret7t__c12gen_1 0.000 0.000 ;
  SIZE 16.100 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.270 0.950 14.610 1.120 ;
    END
  END CLK
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.060 0.950 10.400 1.120 ;
        RECT 3.265 0.950 3.605 1.120 ;
        RECT 7.915 0.950 8.255 1.120 ;
    END
  END SE
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.160 0.950 1.500 1.120 ;
        RECT 4.300 0.950 4.640 1.120 ;
    END
  END SAVE
  PIN C1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.175 0.380 0.345 1.730 ;
    END
  END C1
  PIN C1N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.950 0.945 1.120 ;
        RECT 2.315 0.380 2.485 0.710 ;
        RECT 2.835 0.380 3.005 2.085 ;
    END
  END C1N
  PIN C2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.625 0.380 9.795 1.730 ;
    END
  END C2
  PIN C2N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.175 0.330 11.345 0.660 ;
        RECT 5.415 1.415 5.585 2.085 ;
        RECT 5.935 0.330 6.105 2.085 ;
        RECT 8.470 0.950 8.810 1.120 ;
    END
  END C2N
  PIN KAGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 16.100 0.640 ;
        RECT 1.200 0.875 1.460 1.195 ;
        RECT 1.200 1.370 1.460 1.690 ;
        RECT 1.260 0.965 1.400 1.105 ;
        RECT 1.260 1.035 1.400 1.190 ;
        RECT 1.260 1.120 1.400 1.260 ;
        RECT 1.260 1.190 1.400 1.530 ;
        RECT 1.260 1.460 1.400 1.600 ;
        RECT 1.755 0.875 2.015 1.195 ;
        RECT 1.755 1.710 2.015 2.030 ;
        RECT 1.815 0.965 1.955 1.105 ;
        RECT 1.815 1.035 1.955 1.190 ;
        RECT 1.815 1.120 1.955 1.260 ;
        RECT 1.815 1.190 1.955 1.530 ;
        RECT 1.815 1.460 1.955 1.600 ;
        RECT 1.815 1.530 1.955 1.870 ;
        RECT 1.815 1.800 1.955 1.940 ;
        RECT 10.100 1.030 10.360 1.350 ;
        RECT 10.160 1.120 10.300 1.260 ;
        RECT 10.160 1.800 10.300 1.940 ;
        RECT 10.230 1.800 10.745 1.940 ;
        RECT 10.615 0.875 10.875 1.195 ;
        RECT 10.615 1.710 10.875 2.030 ;
        RECT 10.675 0.780 10.815 0.920 ;
        RECT 10.675 0.850 10.815 1.035 ;
        RECT 10.675 0.965 10.815 1.105 ;
        RECT 10.675 1.800 10.815 1.940 ;
        RECT 10.745 0.780 11.260 0.920 ;
        RECT 11.190 0.780 11.330 0.920 ;
        RECT 11.260 0.780 11.780 0.920 ;
        RECT 11.710 0.780 11.850 0.920 ;
        RECT 11.780 0.780 12.295 0.920 ;
        RECT 12.165 0.875 12.425 1.195 ;
        RECT 12.225 0.780 12.365 0.920 ;
        RECT 12.225 0.850 12.365 1.035 ;
        RECT 12.225 0.965 12.365 1.105 ;
        RECT 12.720 0.875 12.980 1.195 ;
        RECT 12.780 0.780 12.920 0.920 ;
        RECT 12.780 0.850 12.920 1.035 ;
        RECT 12.780 0.965 12.920 1.105 ;
        RECT 12.850 0.780 13.405 0.920 ;
        RECT 13.335 0.780 13.475 0.920 ;
        RECT 13.405 0.780 13.920 0.920 ;
        RECT 13.850 0.780 13.990 0.920 ;
        RECT 13.920 0.780 14.440 0.920 ;
        RECT 14.370 0.780 14.510 0.920 ;
        RECT 14.370 0.850 14.510 1.035 ;
        RECT 14.370 0.965 14.510 1.105 ;
        RECT 14.440 0.965 14.955 1.105 ;
        RECT 14.885 0.965 15.025 1.105 ;
        RECT 14.955 0.965 15.470 1.105 ;
        RECT 15.340 0.875 15.600 1.195 ;
        RECT 15.400 0.965 15.540 1.105 ;
        RECT 3.305 1.030 3.565 1.350 ;
        RECT 3.365 1.120 3.505 1.260 ;
        RECT 3.435 1.120 3.950 1.260 ;
        RECT 3.880 1.120 4.020 1.260 ;
        RECT 3.950 1.120 4.470 1.260 ;
        RECT 4.400 1.120 4.540 1.260 ;
        RECT 4.470 1.120 4.985 1.260 ;
        RECT 4.855 1.710 5.115 2.030 ;
        RECT 4.915 1.120 5.055 1.260 ;
        RECT 4.915 1.800 5.055 1.940 ;
        RECT 4.985 1.120 5.500 1.260 ;
        RECT 4.985 1.800 5.500 1.940 ;
        RECT 5.430 1.120 5.570 1.260 ;
        RECT 5.430 1.800 5.570 1.940 ;
        RECT 5.500 1.120 6.020 1.260 ;
        RECT 5.500 1.800 6.020 1.940 ;
        RECT 5.950 1.120 6.090 1.260 ;
        RECT 5.950 1.800 6.090 1.940 ;
        RECT 6.020 1.120 6.535 1.260 ;
        RECT 6.020 1.800 6.535 1.940 ;
        RECT 6.465 1.120 6.605 1.260 ;
        RECT 6.465 1.800 6.605 1.940 ;
        RECT 6.535 1.120 7.050 1.260 ;
        RECT 6.535 1.800 7.050 1.940 ;
        RECT 6.980 1.120 7.120 1.260 ;
        RECT 6.980 1.800 7.120 1.940 ;
        RECT 7.050 1.120 7.570 1.260 ;
        RECT 7.050 1.800 7.570 1.940 ;
        RECT 7.500 1.120 7.640 1.260 ;
        RECT 7.500 1.800 7.640 1.940 ;
        RECT 7.570 1.120 8.085 1.260 ;
        RECT 7.570 1.800 8.085 1.940 ;
        RECT 7.955 1.030 8.215 1.350 ;
        RECT 8.015 1.120 8.155 1.260 ;
        RECT 8.015 1.800 8.155 1.940 ;
        RECT 8.085 1.120 8.640 1.260 ;
        RECT 8.085 1.800 8.640 1.940 ;
        RECT 8.570 1.120 8.710 1.260 ;
        RECT 8.570 1.800 8.710 1.940 ;
        RECT 8.640 1.120 9.195 1.260 ;
        RECT 8.640 1.800 9.195 1.940 ;
        RECT 9.125 1.120 9.265 1.260 ;
        RECT 9.125 1.800 9.265 1.940 ;
        RECT 9.195 1.120 9.710 1.260 ;
        RECT 9.195 1.800 9.710 1.940 ;
        RECT 9.640 1.120 9.780 1.260 ;
        RECT 9.640 1.800 9.780 1.940 ;
        RECT 9.710 1.120 10.230 1.260 ;
        RECT 9.710 1.800 10.230 1.940 ;
    END
  END KAGND
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 16.100 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 16.100 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 16.100 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 16.100 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 1.245 0.380 1.415 0.710 ;
      RECT 1.245 1.415 1.415 2.465 ;
      RECT 10.145 0.330 10.315 0.660 ;
      RECT 10.145 1.415 10.315 2.465 ;
      RECT 11.175 1.415 11.345 2.085 ;
      RECT 11.610 0.950 11.950 1.120 ;
      RECT 11.695 0.330 11.865 0.660 ;
      RECT 11.695 1.415 11.865 2.085 ;
      RECT 12.680 0.950 13.020 1.120 ;
      RECT 12.765 0.330 12.935 0.660 ;
      RECT 12.765 1.415 12.935 2.465 ;
      RECT 13.835 0.330 14.005 2.085 ;
      RECT 14.355 0.330 14.525 0.660 ;
      RECT 14.355 1.415 14.525 2.465 ;
      RECT 15.385 0.330 15.555 2.085 ;
      RECT 2.315 1.415 2.485 2.085 ;
      RECT 3.865 0.380 4.035 0.710 ;
      RECT 3.865 1.415 4.035 2.085 ;
      RECT 4.385 0.330 4.555 0.660 ;
      RECT 4.385 1.415 4.555 2.085 ;
      RECT 5.415 0.330 5.585 0.660 ;
      RECT 6.365 0.950 6.705 1.120 ;
      RECT 6.365 0.950 7.655 1.120 ;
      RECT 6.965 0.330 7.135 0.660 ;
      RECT 6.965 1.415 7.135 2.085 ;
      RECT 7.485 0.380 7.655 1.730 ;
      RECT 8.555 0.380 8.725 0.710 ;
      RECT 8.555 1.400 8.725 2.465 ;
    LAYER met1 ;
      RECT 0.630 0.920 0.920 1.150 ;
      RECT 0.705 0.965 0.845 1.105 ;
      RECT 0.705 1.035 0.845 1.190 ;
      RECT 0.705 1.120 0.845 1.260 ;
      RECT 0.705 1.190 0.845 1.530 ;
      RECT 0.705 1.460 0.845 1.600 ;
      RECT 0.705 1.530 0.845 1.870 ;
      RECT 0.705 1.800 0.845 1.940 ;
      RECT 0.775 1.800 1.330 1.940 ;
      RECT 1.170 0.380 1.490 0.640 ;
      RECT 1.170 0.905 1.490 1.165 ;
      RECT 1.170 1.400 1.490 1.660 ;
      RECT 1.185 0.920 1.475 1.150 ;
      RECT 1.260 1.460 1.400 1.600 ;
      RECT 1.260 1.800 1.400 1.940 ;
      RECT 1.330 1.460 1.885 1.600 ;
      RECT 1.330 1.800 1.885 1.940 ;
      RECT 1.725 0.905 2.045 1.165 ;
      RECT 1.725 1.740 2.045 2.000 ;
      RECT 1.815 0.440 1.955 0.580 ;
      RECT 1.815 0.510 1.955 0.850 ;
      RECT 1.815 0.780 1.955 0.920 ;
      RECT 1.815 0.850 1.955 1.035 ;
      RECT 1.815 0.965 1.955 1.105 ;
      RECT 1.815 1.460 1.955 1.600 ;
      RECT 1.815 1.800 1.955 1.940 ;
      RECT 1.885 0.440 2.400 0.580 ;
      RECT 1.885 1.460 2.400 1.600 ;
      RECT 10.070 1.060 10.390 1.320 ;
      RECT 10.085 0.395 10.375 0.625 ;
      RECT 10.085 0.920 10.375 1.150 ;
      RECT 10.160 0.440 10.300 0.580 ;
      RECT 10.160 0.965 10.300 1.105 ;
      RECT 10.160 1.035 10.300 1.190 ;
      RECT 10.160 1.120 10.300 1.260 ;
      RECT 10.160 1.460 10.300 1.600 ;
      RECT 10.160 1.530 10.300 1.870 ;
      RECT 10.160 1.800 10.300 1.940 ;
      RECT 10.230 0.440 10.745 0.580 ;
      RECT 10.230 1.460 10.745 1.600 ;
      RECT 10.585 0.905 10.905 1.165 ;
      RECT 10.585 1.740 10.905 2.000 ;
      RECT 10.675 0.440 10.815 0.580 ;
      RECT 10.675 0.510 10.815 0.850 ;
      RECT 10.675 0.780 10.815 0.920 ;
      RECT 10.675 0.850 10.815 1.035 ;
      RECT 10.675 0.965 10.815 1.105 ;
      RECT 10.675 1.460 10.815 1.600 ;
      RECT 10.675 1.800 10.815 1.940 ;
      RECT 10.745 1.460 11.260 1.600 ;
      RECT 10.745 1.800 11.260 1.940 ;
      RECT 11.115 0.395 11.405 0.625 ;
      RECT 11.115 1.755 11.405 1.985 ;
      RECT 11.190 0.440 11.330 0.580 ;
      RECT 11.190 0.510 11.330 0.850 ;
      RECT 11.190 0.780 11.330 0.920 ;
      RECT 11.190 0.850 11.330 1.035 ;
      RECT 11.190 0.965 11.330 1.105 ;
      RECT 11.190 1.035 11.330 1.190 ;
      RECT 11.190 1.120 11.330 1.260 ;
      RECT 11.190 1.190 11.330 1.530 ;
      RECT 11.190 1.460 11.330 1.600 ;
      RECT 11.190 1.800 11.330 1.940 ;
      RECT 11.260 1.800 11.780 1.940 ;
      RECT 11.635 0.395 11.925 0.625 ;
      RECT 11.635 0.920 11.925 1.150 ;
      RECT 11.635 1.755 11.925 1.985 ;
      RECT 11.710 0.440 11.850 0.580 ;
      RECT 11.710 0.965 11.850 1.105 ;
      RECT 11.710 1.035 11.850 1.190 ;
      RECT 11.710 1.120 11.850 1.260 ;
      RECT 11.710 1.190 11.850 1.530 ;
      RECT 11.710 1.460 11.850 1.600 ;
      RECT 11.710 1.800 11.850 1.940 ;
      RECT 11.780 0.440 12.295 0.580 ;
      RECT 11.780 1.460 12.295 1.600 ;
      RECT 12.135 0.905 12.455 1.165 ;
      RECT 12.225 0.440 12.365 0.580 ;
      RECT 12.225 0.510 12.365 0.850 ;
      RECT 12.225 0.780 12.365 0.920 ;
      RECT 12.225 0.850 12.365 1.035 ;
      RECT 12.225 0.965 12.365 1.105 ;
      RECT 12.225 1.460 12.365 1.600 ;
      RECT 12.295 1.460 12.850 1.600 ;
      RECT 12.690 0.380 13.010 0.640 ;
      RECT 12.690 0.905 13.010 1.165 ;
      RECT 12.705 0.920 12.995 1.150 ;
      RECT 12.780 1.460 12.920 1.600 ;
      RECT 12.850 1.460 13.405 1.600 ;
      RECT 13.335 0.440 13.475 0.580 ;
      RECT 13.335 0.510 13.475 0.850 ;
      RECT 13.335 0.780 13.475 0.920 ;
      RECT 13.335 0.850 13.475 1.035 ;
      RECT 13.335 0.965 13.475 1.105 ;
      RECT 13.335 1.035 13.475 1.190 ;
      RECT 13.335 1.120 13.475 1.260 ;
      RECT 13.335 1.190 13.475 1.530 ;
      RECT 13.335 1.460 13.475 1.600 ;
      RECT 13.405 0.440 13.920 0.580 ;
      RECT 13.775 0.395 14.065 0.625 ;
      RECT 13.850 0.440 13.990 0.580 ;
      RECT 14.280 0.380 14.600 0.640 ;
      RECT 15.310 0.905 15.630 1.165 ;
      RECT 15.325 0.395 15.615 0.625 ;
      RECT 15.400 0.440 15.540 0.580 ;
      RECT 15.400 0.510 15.540 0.850 ;
      RECT 15.400 0.780 15.540 0.920 ;
      RECT 15.400 0.850 15.540 1.035 ;
      RECT 15.400 0.965 15.540 1.105 ;
      RECT 2.255 0.395 2.545 0.625 ;
      RECT 2.255 1.755 2.545 1.985 ;
      RECT 2.330 0.440 2.470 0.580 ;
      RECT 2.330 1.460 2.470 1.600 ;
      RECT 2.330 1.800 2.470 1.940 ;
      RECT 2.400 0.440 2.920 0.580 ;
      RECT 2.400 1.460 2.920 1.600 ;
      RECT 2.400 1.800 2.920 1.940 ;
      RECT 2.775 0.395 3.065 0.625 ;
      RECT 2.850 0.440 2.990 0.580 ;
      RECT 2.850 1.460 2.990 1.600 ;
      RECT 2.850 1.800 2.990 1.940 ;
      RECT 2.920 1.460 3.435 1.600 ;
      RECT 2.920 1.800 3.435 1.940 ;
      RECT 3.275 1.060 3.595 1.320 ;
      RECT 3.290 0.920 3.580 1.150 ;
      RECT 3.365 0.965 3.505 1.105 ;
      RECT 3.365 1.035 3.505 1.190 ;
      RECT 3.365 1.120 3.505 1.260 ;
      RECT 3.365 1.460 3.505 1.600 ;
      RECT 3.365 1.800 3.505 1.940 ;
      RECT 3.435 1.460 3.950 1.600 ;
      RECT 3.435 1.800 3.950 1.940 ;
      RECT 3.790 0.380 4.110 0.640 ;
      RECT 3.805 1.755 4.095 1.985 ;
      RECT 3.880 1.460 4.020 1.600 ;
      RECT 3.880 1.800 4.020 1.940 ;
      RECT 3.950 1.460 4.470 1.600 ;
      RECT 4.310 0.380 4.630 0.640 ;
      RECT 4.325 0.920 4.615 1.150 ;
      RECT 4.325 1.755 4.615 1.985 ;
      RECT 4.400 0.965 4.540 1.105 ;
      RECT 4.400 1.035 4.540 1.190 ;
      RECT 4.400 1.120 4.540 1.260 ;
      RECT 4.400 1.190 4.540 1.530 ;
      RECT 4.400 1.460 4.540 1.600 ;
      RECT 4.400 1.800 4.540 1.940 ;
      RECT 4.470 1.800 4.985 1.940 ;
      RECT 4.825 1.740 5.145 2.000 ;
      RECT 4.915 1.120 5.055 1.260 ;
      RECT 4.915 1.190 5.055 1.530 ;
      RECT 4.915 1.460 5.055 1.600 ;
      RECT 4.915 1.530 5.055 1.870 ;
      RECT 4.915 1.800 5.055 1.940 ;
      RECT 4.985 1.120 5.500 1.260 ;
      RECT 5.355 0.395 5.645 0.625 ;
      RECT 5.355 1.415 5.645 1.645 ;
      RECT 5.430 0.440 5.570 0.580 ;
      RECT 5.430 0.510 5.570 0.850 ;
      RECT 5.430 0.780 5.570 0.920 ;
      RECT 5.430 1.120 5.570 1.260 ;
      RECT 5.430 1.460 5.570 1.600 ;
      RECT 5.430 1.530 5.570 1.870 ;
      RECT 5.430 1.800 5.570 1.940 ;
      RECT 5.500 0.780 6.020 0.920 ;
      RECT 5.500 1.120 6.020 1.260 ;
      RECT 5.500 1.800 6.020 1.940 ;
      RECT 5.875 1.755 6.165 1.985 ;
      RECT 5.950 0.780 6.090 0.920 ;
      RECT 5.950 1.120 6.090 1.260 ;
      RECT 5.950 1.190 6.090 1.530 ;
      RECT 5.950 1.460 6.090 1.600 ;
      RECT 5.950 1.800 6.090 1.940 ;
      RECT 6.020 0.780 6.535 0.920 ;
      RECT 6.020 1.460 6.535 1.600 ;
      RECT 6.020 1.800 6.535 1.940 ;
      RECT 6.465 0.780 6.605 0.920 ;
      RECT 6.465 1.460 6.605 1.600 ;
      RECT 6.465 1.800 6.605 1.940 ;
      RECT 6.535 0.780 7.050 0.920 ;
      RECT 6.535 1.460 7.050 1.600 ;
      RECT 6.535 1.800 7.050 1.940 ;
      RECT 6.905 0.395 7.195 0.625 ;
      RECT 6.905 1.415 7.195 1.645 ;
      RECT 6.980 0.440 7.120 0.580 ;
      RECT 6.980 0.510 7.120 0.850 ;
      RECT 6.980 0.780 7.120 0.920 ;
      RECT 6.980 1.460 7.120 1.600 ;
      RECT 6.980 1.800 7.120 1.940 ;
      RECT 7.050 1.800 7.570 1.940 ;
      RECT 7.500 1.800 7.640 1.940 ;
      RECT 7.570 1.800 8.085 1.940 ;
      RECT 7.925 1.060 8.245 1.320 ;
      RECT 7.940 0.920 8.230 1.150 ;
      RECT 8.015 0.965 8.155 1.105 ;
      RECT 8.015 1.035 8.155 1.190 ;
      RECT 8.015 1.120 8.155 1.260 ;
      RECT 8.015 1.800 8.155 1.940 ;
      RECT 8.085 1.800 8.640 1.940 ;
      RECT 8.480 0.380 8.800 0.640 ;
      RECT 8.495 0.920 8.785 1.150 ;
      RECT 8.570 0.965 8.710 1.105 ;
      RECT 8.570 1.035 8.710 1.190 ;
      RECT 8.570 1.120 8.710 1.260 ;
      RECT 8.570 1.190 8.710 1.530 ;
      RECT 8.570 1.460 8.710 1.600 ;
      RECT 8.570 1.530 8.710 1.870 ;
      RECT 8.570 1.800 8.710 1.940 ;
      RECT 8.640 1.800 9.195 1.940 ;
      RECT 9.125 1.800 9.265 1.940 ;
      RECT 9.195 1.800 9.710 1.940 ;
      RECT 9.640 1.800 9.780 1.940 ;
      RECT 9.710 1.800 10.230 1.940 ;
  END
END zipret7t__c12gen_1
END LIBRARY
