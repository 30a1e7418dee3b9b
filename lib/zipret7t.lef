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
  SIZE 15.180 BY 2.380 ;
  SYMMETRY X Y ;
  SITE zipret7t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.950 0.945 1.120 ;
    END
  END CLK
  PIN SE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.245 0.950 11.585 1.120 ;
        RECT 4.930 0.950 5.270 1.120 ;
        RECT 6.520 0.950 6.860 1.120 ;
    END
  END SE
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.800 0.950 12.140 1.120 ;
        RECT 9.140 0.950 9.480 1.120 ;
    END
  END SAVE
  PIN C1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.505 0.380 14.675 1.730 ;
    END
  END C1
  PIN C1N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.815 0.380 10.985 2.015 ;
        RECT 12.955 0.380 13.125 0.710 ;
        RECT 13.390 0.950 13.730 1.120 ;
    END
  END C1N
  PIN C2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.835 0.380 3.005 1.730 ;
    END
  END C2
  PIN C2N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.295 1.345 10.465 2.015 ;
        RECT 3.265 0.950 3.605 1.120 ;
        RECT 6.085 0.330 6.255 0.660 ;
        RECT 8.155 0.330 8.325 2.015 ;
    END
  END C2N
  PIN KAGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 15.180 0.640 ;
        RECT 10.310 1.120 10.450 1.260 ;
        RECT 10.310 1.190 10.450 1.530 ;
        RECT 10.310 1.460 10.450 1.600 ;
        RECT 10.310 1.530 10.450 1.870 ;
        RECT 10.310 1.800 10.450 1.940 ;
        RECT 10.310 1.870 10.450 2.180 ;
        RECT 10.310 2.110 10.450 2.250 ;
        RECT 10.380 1.120 10.900 1.260 ;
        RECT 10.830 1.120 10.970 1.260 ;
        RECT 10.900 1.120 11.415 1.260 ;
        RECT 11.285 0.875 11.545 1.195 ;
        RECT 11.345 0.965 11.485 1.105 ;
        RECT 11.345 1.035 11.485 1.190 ;
        RECT 11.345 1.120 11.485 1.260 ;
        RECT 11.840 0.875 12.100 1.195 ;
        RECT 11.840 1.370 12.100 1.690 ;
        RECT 11.900 0.965 12.040 1.105 ;
        RECT 11.900 1.035 12.040 1.190 ;
        RECT 11.900 1.120 12.040 1.260 ;
        RECT 11.900 1.190 12.040 1.530 ;
        RECT 11.900 1.460 12.040 1.600 ;
        RECT 3.305 0.875 3.565 1.195 ;
        RECT 3.305 1.370 3.565 1.690 ;
        RECT 3.365 0.965 3.505 1.105 ;
        RECT 3.365 1.035 3.505 1.190 ;
        RECT 3.365 1.120 3.505 1.260 ;
        RECT 3.365 1.190 3.505 1.530 ;
        RECT 3.365 1.460 3.505 1.600 ;
        RECT 3.860 0.875 4.120 1.195 ;
        RECT 3.860 1.710 4.120 2.030 ;
        RECT 3.920 0.965 4.060 1.105 ;
        RECT 3.920 1.035 4.060 1.190 ;
        RECT 3.920 1.120 4.060 1.260 ;
        RECT 3.920 1.190 4.060 1.530 ;
        RECT 3.920 1.460 4.060 1.600 ;
        RECT 3.920 1.530 4.060 1.870 ;
        RECT 3.920 1.800 4.060 1.940 ;
        RECT 4.970 1.030 5.230 1.350 ;
        RECT 5.030 1.120 5.170 1.260 ;
        RECT 5.100 1.120 5.655 1.260 ;
        RECT 5.585 1.120 5.725 1.260 ;
        RECT 5.655 1.120 6.170 1.260 ;
        RECT 6.040 1.030 6.300 1.350 ;
        RECT 6.100 1.120 6.240 1.260 ;
        RECT 6.100 1.190 6.240 1.530 ;
        RECT 6.100 1.460 6.240 1.600 ;
        RECT 6.100 1.530 6.240 1.870 ;
        RECT 6.100 1.800 6.240 1.940 ;
        RECT 6.100 1.870 6.240 2.180 ;
        RECT 6.100 2.110 6.240 2.250 ;
        RECT 6.170 2.110 6.690 2.250 ;
        RECT 6.620 2.110 6.760 2.250 ;
        RECT 6.690 2.110 7.205 2.250 ;
        RECT 7.075 1.370 7.335 1.690 ;
        RECT 7.135 1.460 7.275 1.600 ;
        RECT 7.135 2.110 7.275 2.250 ;
        RECT 7.205 1.460 7.720 1.600 ;
        RECT 7.205 2.110 7.720 2.250 ;
        RECT 7.650 1.460 7.790 1.600 ;
        RECT 7.650 2.110 7.790 2.250 ;
        RECT 7.720 1.460 8.240 1.600 ;
        RECT 7.720 2.110 8.240 2.250 ;
        RECT 8.110 1.370 8.370 1.690 ;
        RECT 8.170 1.460 8.310 1.600 ;
        RECT 8.170 2.110 8.310 2.250 ;
        RECT 8.240 1.460 8.755 1.600 ;
        RECT 8.240 2.110 8.755 2.250 ;
        RECT 8.685 1.460 8.825 1.600 ;
        RECT 8.685 2.110 8.825 2.250 ;
        RECT 8.755 1.460 9.310 1.600 ;
        RECT 8.755 2.110 9.310 2.250 ;
        RECT 9.240 1.460 9.380 1.600 ;
        RECT 9.240 2.110 9.380 2.250 ;
        RECT 9.310 1.460 9.865 1.600 ;
        RECT 9.310 2.110 9.865 2.250 ;
        RECT 9.735 1.370 9.995 1.690 ;
        RECT 9.795 1.460 9.935 1.600 ;
        RECT 9.795 2.110 9.935 2.250 ;
        RECT 9.865 2.110 10.380 2.250 ;
    END
  END KAGND
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 15.180 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 15.180 1.135 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.135 15.180 2.570 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 15.180 2.620 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.175 0.330 0.345 2.015 ;
      RECT 1.160 0.950 1.500 1.120 ;
      RECT 1.245 0.330 1.415 0.660 ;
      RECT 1.245 1.345 1.415 2.465 ;
      RECT 10.295 0.330 10.465 0.660 ;
      RECT 11.885 0.380 12.055 0.710 ;
      RECT 12.955 1.345 13.125 2.465 ;
      RECT 13.475 0.380 13.645 0.710 ;
      RECT 2.315 0.330 2.485 2.015 ;
      RECT 3.820 0.950 4.160 1.120 ;
      RECT 3.905 0.330 4.075 0.660 ;
      RECT 3.905 1.345 4.075 2.465 ;
      RECT 5.015 1.345 5.185 2.015 ;
      RECT 6.085 1.345 6.255 2.465 ;
      RECT 6.605 0.380 6.775 0.710 ;
      RECT 7.635 0.380 7.805 0.710 ;
      RECT 7.635 1.105 7.805 1.730 ;
      RECT 7.635 1.400 7.805 1.730 ;
      RECT 8.585 0.950 8.925 1.120 ;
      RECT 9.225 1.345 9.395 2.015 ;
    LAYER met1 ;
      RECT 0.115 0.395 0.405 0.625 ;
      RECT 0.190 0.440 0.330 0.580 ;
      RECT 0.190 0.510 0.330 0.850 ;
      RECT 0.190 0.780 0.330 0.920 ;
      RECT 0.260 0.780 0.775 0.920 ;
      RECT 0.705 0.780 0.845 0.920 ;
      RECT 0.705 0.850 0.845 1.035 ;
      RECT 0.705 0.965 0.845 1.105 ;
      RECT 0.705 1.035 0.845 1.190 ;
      RECT 0.705 1.120 0.845 1.260 ;
      RECT 0.775 1.120 1.330 1.260 ;
      RECT 1.170 0.380 1.490 0.640 ;
      RECT 1.185 0.920 1.475 1.150 ;
      RECT 1.260 0.965 1.400 1.105 ;
      RECT 1.260 1.035 1.400 1.190 ;
      RECT 1.260 1.120 1.400 1.260 ;
      RECT 10.220 0.380 10.540 0.640 ;
      RECT 10.235 1.415 10.525 1.645 ;
      RECT 10.310 1.120 10.450 1.260 ;
      RECT 10.310 1.460 10.450 1.600 ;
      RECT 10.380 1.120 10.900 1.260 ;
      RECT 10.755 1.755 11.045 1.985 ;
      RECT 10.830 1.120 10.970 1.260 ;
      RECT 10.830 1.190 10.970 1.530 ;
      RECT 10.830 1.460 10.970 1.600 ;
      RECT 10.830 1.800 10.970 1.940 ;
      RECT 10.900 1.460 11.415 1.600 ;
      RECT 10.900 1.800 11.415 1.940 ;
      RECT 11.255 0.905 11.575 1.165 ;
      RECT 11.270 0.920 11.560 1.150 ;
      RECT 11.345 1.460 11.485 1.600 ;
      RECT 11.345 1.800 11.485 1.940 ;
      RECT 11.415 1.460 11.970 1.600 ;
      RECT 11.415 1.800 11.970 1.940 ;
      RECT 11.810 0.380 12.130 0.640 ;
      RECT 11.810 0.905 12.130 1.165 ;
      RECT 11.810 1.400 12.130 1.660 ;
      RECT 11.825 0.920 12.115 1.150 ;
      RECT 11.900 1.460 12.040 1.600 ;
      RECT 11.900 1.800 12.040 1.940 ;
      RECT 11.970 1.800 12.525 1.940 ;
      RECT 12.455 1.800 12.595 1.940 ;
      RECT 12.525 1.800 13.040 1.940 ;
      RECT 12.895 0.395 13.185 0.625 ;
      RECT 12.970 0.440 13.110 0.580 ;
      RECT 12.970 0.510 13.110 0.850 ;
      RECT 12.970 0.780 13.110 0.920 ;
      RECT 12.970 0.850 13.110 1.035 ;
      RECT 12.970 0.965 13.110 1.105 ;
      RECT 12.970 1.035 13.110 1.190 ;
      RECT 12.970 1.120 13.110 1.260 ;
      RECT 12.970 1.190 13.110 1.530 ;
      RECT 12.970 1.460 13.110 1.600 ;
      RECT 12.970 1.530 13.110 1.870 ;
      RECT 12.970 1.800 13.110 1.940 ;
      RECT 13.040 1.120 13.560 1.260 ;
      RECT 13.400 0.380 13.720 0.640 ;
      RECT 13.415 0.920 13.705 1.150 ;
      RECT 13.490 0.965 13.630 1.105 ;
      RECT 13.490 1.035 13.630 1.190 ;
      RECT 13.490 1.120 13.630 1.260 ;
      RECT 2.255 0.395 2.545 0.625 ;
      RECT 2.330 0.440 2.470 0.580 ;
      RECT 2.330 0.510 2.470 0.850 ;
      RECT 2.330 0.780 2.470 0.920 ;
      RECT 2.400 0.780 2.920 0.920 ;
      RECT 2.850 0.780 2.990 0.920 ;
      RECT 2.850 0.850 2.990 1.035 ;
      RECT 2.850 0.965 2.990 1.105 ;
      RECT 2.850 1.035 2.990 1.190 ;
      RECT 2.850 1.120 2.990 1.260 ;
      RECT 2.850 1.190 2.990 1.530 ;
      RECT 2.850 1.460 2.990 1.600 ;
      RECT 2.850 1.530 2.990 1.870 ;
      RECT 2.850 1.800 2.990 1.940 ;
      RECT 2.920 1.800 3.435 1.940 ;
      RECT 3.275 0.905 3.595 1.165 ;
      RECT 3.275 1.400 3.595 1.660 ;
      RECT 3.290 0.920 3.580 1.150 ;
      RECT 3.365 1.460 3.505 1.600 ;
      RECT 3.365 1.800 3.505 1.940 ;
      RECT 3.435 1.460 3.990 1.600 ;
      RECT 3.435 1.800 3.990 1.940 ;
      RECT 3.830 0.380 4.150 0.640 ;
      RECT 3.830 0.905 4.150 1.165 ;
      RECT 3.830 1.740 4.150 2.000 ;
      RECT 3.845 0.920 4.135 1.150 ;
      RECT 3.920 1.460 4.060 1.600 ;
      RECT 3.920 1.800 4.060 1.940 ;
      RECT 3.990 1.460 4.545 1.600 ;
      RECT 4.475 1.460 4.615 1.600 ;
      RECT 4.545 1.460 5.100 1.600 ;
      RECT 4.940 1.060 5.260 1.320 ;
      RECT 4.955 0.920 5.245 1.150 ;
      RECT 4.955 1.755 5.245 1.985 ;
      RECT 5.030 0.965 5.170 1.105 ;
      RECT 5.030 1.035 5.170 1.190 ;
      RECT 5.030 1.120 5.170 1.260 ;
      RECT 5.030 1.460 5.170 1.600 ;
      RECT 5.030 1.800 5.170 1.940 ;
      RECT 5.100 1.460 5.655 1.600 ;
      RECT 5.100 1.800 5.655 1.940 ;
      RECT 5.585 0.440 5.725 0.580 ;
      RECT 5.585 0.510 5.725 0.850 ;
      RECT 5.585 0.780 5.725 0.920 ;
      RECT 5.585 0.850 5.725 1.035 ;
      RECT 5.585 0.965 5.725 1.105 ;
      RECT 5.585 1.035 5.725 1.190 ;
      RECT 5.585 1.120 5.725 1.260 ;
      RECT 5.585 1.190 5.725 1.530 ;
      RECT 5.585 1.460 5.725 1.600 ;
      RECT 5.585 1.800 5.725 1.940 ;
      RECT 5.655 0.440 6.170 0.580 ;
      RECT 5.655 1.460 6.170 1.600 ;
      RECT 5.655 1.800 6.170 1.940 ;
      RECT 6.010 1.060 6.330 1.320 ;
      RECT 6.025 0.395 6.315 0.625 ;
      RECT 6.100 0.440 6.240 0.580 ;
      RECT 6.100 1.120 6.240 1.260 ;
      RECT 6.100 1.460 6.240 1.600 ;
      RECT 6.100 1.800 6.240 1.940 ;
      RECT 6.170 1.120 6.690 1.260 ;
      RECT 6.170 1.460 6.690 1.600 ;
      RECT 6.170 1.800 6.690 1.940 ;
      RECT 6.545 0.395 6.835 0.625 ;
      RECT 6.545 0.920 6.835 1.150 ;
      RECT 6.620 0.440 6.760 0.580 ;
      RECT 6.620 0.965 6.760 1.105 ;
      RECT 6.620 1.035 6.760 1.190 ;
      RECT 6.620 1.120 6.760 1.260 ;
      RECT 6.620 1.460 6.760 1.600 ;
      RECT 6.620 1.800 6.760 1.940 ;
      RECT 6.690 0.440 7.205 0.580 ;
      RECT 6.690 1.460 7.205 1.600 ;
      RECT 6.690 1.800 7.205 1.940 ;
      RECT 7.045 1.400 7.365 1.660 ;
      RECT 7.135 0.440 7.275 0.580 ;
      RECT 7.135 0.510 7.275 0.850 ;
      RECT 7.135 0.780 7.275 0.920 ;
      RECT 7.135 0.850 7.275 1.035 ;
      RECT 7.135 0.965 7.275 1.105 ;
      RECT 7.135 1.035 7.275 1.190 ;
      RECT 7.135 1.120 7.275 1.260 ;
      RECT 7.135 1.460 7.275 1.600 ;
      RECT 7.135 1.800 7.275 1.940 ;
      RECT 7.205 1.120 7.720 1.260 ;
      RECT 7.205 1.800 7.720 1.940 ;
      RECT 7.560 0.380 7.880 0.640 ;
      RECT 7.575 1.075 7.865 1.305 ;
      RECT 7.650 1.120 7.790 1.260 ;
      RECT 7.650 1.800 7.790 1.940 ;
      RECT 7.720 1.120 8.240 1.260 ;
      RECT 7.720 1.800 8.240 1.940 ;
      RECT 8.080 1.400 8.400 1.660 ;
      RECT 8.095 1.415 8.385 1.645 ;
      RECT 8.170 1.120 8.310 1.260 ;
      RECT 8.170 1.800 8.310 1.940 ;
      RECT 8.240 1.120 8.755 1.260 ;
      RECT 8.240 1.800 8.755 1.940 ;
      RECT 8.610 0.920 8.900 1.150 ;
      RECT 8.685 0.965 8.825 1.105 ;
      RECT 8.685 1.035 8.825 1.190 ;
      RECT 8.685 1.120 8.825 1.260 ;
      RECT 8.685 1.800 8.825 1.940 ;
      RECT 8.755 1.800 9.310 1.940 ;
      RECT 9.165 0.920 9.455 1.150 ;
      RECT 9.165 1.755 9.455 1.985 ;
      RECT 9.240 0.780 9.380 0.920 ;
      RECT 9.240 0.850 9.380 1.035 ;
      RECT 9.240 0.965 9.380 1.105 ;
      RECT 9.240 1.800 9.380 1.940 ;
      RECT 9.310 0.780 9.865 0.920 ;
      RECT 9.705 1.400 10.025 1.660 ;
      RECT 9.795 0.780 9.935 0.920 ;
      RECT 9.795 0.850 9.935 1.035 ;
      RECT 9.795 0.965 9.935 1.105 ;
      RECT 9.795 1.035 9.935 1.190 ;
      RECT 9.795 1.120 9.935 1.260 ;
      RECT 9.795 1.460 9.935 1.600 ;
      RECT 9.865 1.120 10.380 1.260 ;
      RECT 9.865 1.460 10.380 1.600 ;
  END
END zipret7t__c12gen_1
END LIBRARY
