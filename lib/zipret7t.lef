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
END LIBRARY
