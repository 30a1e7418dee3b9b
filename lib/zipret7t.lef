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
        RECT 0.305 0.950 0.645 1.120 ;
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
        RECT 0.305 0.950 0.645 1.120 ;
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
        RECT 0.305 0.950 0.645 1.120 ;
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
      RECT 0.175 -0.085 0.345 0.710 ;
      RECT 0.175 1.400 0.345 2.465 ;
      RECT 0.305 0.950 0.645 1.120 ;
      RECT 0.305 0.950 0.775 1.120 ;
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
      RECT 0.175 -0.085 0.345 0.710 ;
      RECT 0.175 1.400 0.345 2.465 ;
      RECT 0.305 0.950 0.645 1.120 ;
      RECT 0.305 0.950 0.775 1.120 ;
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
        RECT 11.685 0.950 12.025 1.120 ;
        RECT 4.375 0.950 4.715 1.120 ;
        RECT 7.035 0.950 7.375 1.120 ;
    END
  END SE
  PIN SAVE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.135 0.950 10.475 1.120 ;
        RECT 12.795 0.950 13.135 1.120 ;
        RECT 12.880 0.765 13.050 1.120 ;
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
        RECT 11.255 1.345 11.425 2.015 ;
        RECT 12.325 0.380 12.495 0.710 ;
        RECT 13.905 0.950 14.245 1.120 ;
        RECT 13.990 0.950 14.160 1.275 ;
    END
  END C1N
  PIN C2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.495 0.380 5.665 1.730 ;
    END
  END C2
  PIN C2N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.975 0.330 5.145 0.660 ;
        RECT 5.925 0.950 6.265 1.120 ;
        RECT 6.010 0.765 6.180 1.120 ;
        RECT 9.185 0.330 9.355 2.015 ;
    END
  END C2N
  PIN KAGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 15.180 0.640 ;
        RECT 1.680 0.875 1.940 1.195 ;
        RECT 1.740 0.965 1.880 1.105 ;
        RECT 1.810 0.965 2.325 1.105 ;
        RECT 10.175 1.370 10.435 1.690 ;
        RECT 10.235 0.965 10.375 1.105 ;
        RECT 10.235 1.460 10.375 1.600 ;
        RECT 10.305 0.965 10.820 1.105 ;
        RECT 10.305 1.460 10.820 1.600 ;
        RECT 10.750 0.965 10.890 1.105 ;
        RECT 10.750 1.460 10.890 1.600 ;
        RECT 10.820 0.965 11.340 1.105 ;
        RECT 10.820 1.460 11.340 1.600 ;
        RECT 11.270 0.965 11.410 1.105 ;
        RECT 11.270 1.460 11.410 1.600 ;
        RECT 11.340 0.965 11.855 1.105 ;
        RECT 11.340 1.460 11.855 1.600 ;
        RECT 11.725 0.875 11.985 1.195 ;
        RECT 11.785 0.965 11.925 1.105 ;
        RECT 11.785 1.460 11.925 1.600 ;
        RECT 11.855 1.460 12.410 1.600 ;
        RECT 12.340 1.460 12.480 1.600 ;
        RECT 12.410 1.460 12.965 1.600 ;
        RECT 12.835 1.370 13.095 1.690 ;
        RECT 12.895 1.460 13.035 1.600 ;
        RECT 2.255 0.965 2.395 1.105 ;
        RECT 2.325 0.965 2.880 1.105 ;
        RECT 2.810 0.965 2.950 1.105 ;
        RECT 2.880 0.965 3.435 1.105 ;
        RECT 3.305 0.875 3.565 1.195 ;
        RECT 3.365 0.965 3.505 1.105 ;
        RECT 4.415 0.875 4.675 1.195 ;
        RECT 4.475 0.965 4.615 1.105 ;
        RECT 4.545 0.965 5.060 1.105 ;
        RECT 4.990 0.965 5.130 1.105 ;
        RECT 5.060 0.965 5.580 1.105 ;
        RECT 5.510 0.965 5.650 1.105 ;
        RECT 5.580 0.965 6.095 1.105 ;
        RECT 5.965 1.370 6.225 1.690 ;
        RECT 6.025 0.965 6.165 1.105 ;
        RECT 6.025 1.460 6.165 1.600 ;
        RECT 6.095 0.965 6.650 1.105 ;
        RECT 6.095 1.460 6.650 1.600 ;
        RECT 6.580 0.965 6.720 1.105 ;
        RECT 6.580 1.460 6.720 1.600 ;
        RECT 6.650 0.965 7.205 1.105 ;
        RECT 6.650 1.460 7.205 1.600 ;
        RECT 7.075 0.875 7.335 1.195 ;
        RECT 7.135 0.965 7.275 1.105 ;
        RECT 7.135 1.460 7.275 1.600 ;
        RECT 7.205 0.965 7.720 1.105 ;
        RECT 7.205 1.460 7.720 1.600 ;
        RECT 7.650 0.965 7.790 1.105 ;
        RECT 7.650 1.460 7.790 1.600 ;
        RECT 7.720 0.965 8.240 1.105 ;
        RECT 7.720 1.460 8.240 1.600 ;
        RECT 8.170 0.965 8.310 1.105 ;
        RECT 8.170 1.460 8.310 1.600 ;
        RECT 8.240 0.965 8.755 1.105 ;
        RECT 8.240 1.460 8.755 1.600 ;
        RECT 8.685 0.965 8.825 1.105 ;
        RECT 8.685 1.460 8.825 1.600 ;
        RECT 8.755 0.965 9.270 1.105 ;
        RECT 8.755 1.460 9.270 1.600 ;
        RECT 9.140 1.370 9.400 1.690 ;
        RECT 9.200 0.965 9.340 1.105 ;
        RECT 9.200 1.460 9.340 1.600 ;
        RECT 9.270 0.965 9.790 1.105 ;
        RECT 9.720 0.965 9.860 1.105 ;
        RECT 9.790 0.965 10.305 1.105 ;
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
      RECT 0.175 0.330 0.345 0.660 ;
      RECT 0.175 1.345 0.345 2.465 ;
      RECT 1.205 0.330 1.375 2.015 ;
      RECT 1.725 0.330 1.895 2.015 ;
      RECT 10.735 0.330 10.905 0.660 ;
      RECT 10.735 1.345 10.905 2.015 ;
      RECT 13.435 0.380 13.605 0.710 ;
      RECT 13.435 1.345 13.605 2.465 ;
      RECT 2.155 0.950 2.495 1.120 ;
      RECT 2.240 0.950 2.410 1.275 ;
      RECT 2.795 0.330 2.965 0.660 ;
      RECT 2.795 1.345 2.965 2.465 ;
      RECT 3.265 0.950 3.605 1.120 ;
      RECT 3.905 1.345 4.075 2.015 ;
      RECT 4.975 1.345 5.145 2.465 ;
      RECT 6.565 0.380 6.735 0.710 ;
      RECT 6.565 1.400 6.735 2.465 ;
      RECT 7.635 0.380 7.805 1.730 ;
      RECT 7.635 0.950 8.925 1.120 ;
      RECT 8.155 0.330 8.325 0.660 ;
      RECT 8.155 1.345 8.325 2.015 ;
      RECT 8.585 0.950 8.925 1.120 ;
      RECT 9.705 0.330 9.875 0.660 ;
    LAYER met1 ;
      RECT 0.100 0.380 0.420 0.640 ;
      RECT 1.145 0.395 1.435 0.625 ;
      RECT 1.220 0.440 1.360 0.580 ;
      RECT 1.220 0.510 1.360 0.850 ;
      RECT 1.220 0.780 1.360 0.920 ;
      RECT 1.220 0.850 1.360 1.035 ;
      RECT 1.220 0.965 1.360 1.105 ;
      RECT 1.220 1.035 1.360 1.190 ;
      RECT 1.220 1.120 1.360 1.260 ;
      RECT 1.220 1.190 1.360 1.530 ;
      RECT 1.220 1.460 1.360 1.600 ;
      RECT 1.290 1.460 1.810 1.600 ;
      RECT 1.650 0.905 1.970 1.165 ;
      RECT 1.665 0.395 1.955 0.625 ;
      RECT 1.740 0.440 1.880 0.580 ;
      RECT 1.740 0.510 1.880 0.850 ;
      RECT 1.740 0.780 1.880 0.920 ;
      RECT 1.740 0.850 1.880 1.035 ;
      RECT 1.740 0.965 1.880 1.105 ;
      RECT 1.740 1.460 1.880 1.600 ;
      RECT 1.810 1.460 2.325 1.600 ;
      RECT 10.145 1.400 10.465 1.660 ;
      RECT 10.160 0.920 10.450 1.150 ;
      RECT 10.235 0.965 10.375 1.105 ;
      RECT 10.235 1.035 10.375 1.190 ;
      RECT 10.235 1.120 10.375 1.260 ;
      RECT 10.235 1.190 10.375 1.530 ;
      RECT 10.235 1.460 10.375 1.600 ;
      RECT 10.235 1.800 10.375 1.940 ;
      RECT 10.305 1.800 10.820 1.940 ;
      RECT 10.660 0.380 10.980 0.640 ;
      RECT 10.675 1.755 10.965 1.985 ;
      RECT 10.750 1.800 10.890 1.940 ;
      RECT 11.195 1.415 11.485 1.645 ;
      RECT 11.270 1.460 11.410 1.600 ;
      RECT 11.340 1.460 11.855 1.600 ;
      RECT 11.695 0.905 12.015 1.165 ;
      RECT 11.710 0.920 12.000 1.150 ;
      RECT 11.785 1.460 11.925 1.600 ;
      RECT 11.855 1.460 12.410 1.600 ;
      RECT 12.265 0.395 12.555 0.625 ;
      RECT 12.340 0.440 12.480 0.580 ;
      RECT 12.340 0.510 12.480 0.850 ;
      RECT 12.340 0.780 12.480 0.920 ;
      RECT 12.340 0.850 12.480 1.035 ;
      RECT 12.340 0.965 12.480 1.105 ;
      RECT 12.340 1.035 12.480 1.190 ;
      RECT 12.340 1.120 12.480 1.260 ;
      RECT 12.340 1.190 12.480 1.530 ;
      RECT 12.340 1.460 12.480 1.600 ;
      RECT 12.410 1.120 12.965 1.260 ;
      RECT 12.805 1.400 13.125 1.660 ;
      RECT 12.820 0.735 13.110 0.965 ;
      RECT 12.895 0.780 13.035 0.920 ;
      RECT 12.895 1.120 13.035 1.260 ;
      RECT 12.895 1.460 13.035 1.600 ;
      RECT 12.965 0.780 13.520 0.920 ;
      RECT 12.965 1.120 13.520 1.260 ;
      RECT 12.965 1.460 13.520 1.600 ;
      RECT 13.360 0.380 13.680 0.640 ;
      RECT 13.450 0.780 13.590 0.920 ;
      RECT 13.450 1.120 13.590 1.260 ;
      RECT 13.450 1.460 13.590 1.600 ;
      RECT 13.520 0.780 14.075 0.920 ;
      RECT 13.520 1.120 14.075 1.260 ;
      RECT 13.520 1.460 14.075 1.600 ;
      RECT 13.930 1.075 14.220 1.305 ;
      RECT 14.005 0.780 14.145 0.920 ;
      RECT 14.005 1.120 14.145 1.260 ;
      RECT 14.005 1.460 14.145 1.600 ;
      RECT 14.075 0.780 14.590 0.920 ;
      RECT 14.075 1.460 14.590 1.600 ;
      RECT 14.520 0.780 14.660 0.920 ;
      RECT 14.520 0.850 14.660 1.035 ;
      RECT 14.520 0.965 14.660 1.105 ;
      RECT 14.520 1.035 14.660 1.190 ;
      RECT 14.520 1.120 14.660 1.260 ;
      RECT 14.520 1.190 14.660 1.530 ;
      RECT 14.520 1.460 14.660 1.600 ;
      RECT 2.180 1.075 2.470 1.305 ;
      RECT 2.255 1.120 2.395 1.260 ;
      RECT 2.255 1.190 2.395 1.530 ;
      RECT 2.255 1.460 2.395 1.600 ;
      RECT 2.720 0.380 3.040 0.640 ;
      RECT 3.275 0.905 3.595 1.165 ;
      RECT 3.290 0.920 3.580 1.150 ;
      RECT 3.845 1.415 4.135 1.645 ;
      RECT 3.920 1.460 4.060 1.600 ;
      RECT 3.920 1.530 4.060 1.870 ;
      RECT 3.920 1.800 4.060 1.940 ;
      RECT 3.990 1.800 4.545 1.940 ;
      RECT 4.385 0.905 4.705 1.165 ;
      RECT 4.400 0.920 4.690 1.150 ;
      RECT 4.475 1.800 4.615 1.940 ;
      RECT 4.545 1.800 5.060 1.940 ;
      RECT 4.915 0.395 5.205 0.625 ;
      RECT 4.990 0.440 5.130 0.580 ;
      RECT 4.990 0.510 5.130 0.850 ;
      RECT 4.990 0.780 5.130 0.920 ;
      RECT 4.990 1.800 5.130 1.940 ;
      RECT 5.060 0.780 5.580 0.920 ;
      RECT 5.060 1.800 5.580 1.940 ;
      RECT 5.510 0.780 5.650 0.920 ;
      RECT 5.510 1.800 5.650 1.940 ;
      RECT 5.580 0.780 6.095 0.920 ;
      RECT 5.580 1.800 6.095 1.940 ;
      RECT 5.935 1.400 6.255 1.660 ;
      RECT 5.950 0.735 6.240 0.965 ;
      RECT 6.025 0.780 6.165 0.920 ;
      RECT 6.025 0.850 6.165 1.035 ;
      RECT 6.025 0.965 6.165 1.105 ;
      RECT 6.025 1.035 6.165 1.190 ;
      RECT 6.025 1.120 6.165 1.260 ;
      RECT 6.025 1.190 6.165 1.530 ;
      RECT 6.025 1.460 6.165 1.600 ;
      RECT 6.025 1.800 6.165 1.940 ;
      RECT 6.095 1.800 6.650 1.940 ;
      RECT 6.490 0.380 6.810 0.640 ;
      RECT 6.580 1.800 6.720 1.940 ;
      RECT 6.650 1.800 7.205 1.940 ;
      RECT 7.045 0.905 7.365 1.165 ;
      RECT 7.060 0.920 7.350 1.150 ;
      RECT 7.135 1.800 7.275 1.940 ;
      RECT 7.205 1.800 7.720 1.940 ;
      RECT 7.650 1.800 7.790 1.940 ;
      RECT 7.720 1.800 8.240 1.940 ;
      RECT 8.095 0.395 8.385 0.625 ;
      RECT 8.095 1.755 8.385 1.985 ;
      RECT 8.170 0.440 8.310 0.580 ;
      RECT 8.170 1.800 8.310 1.940 ;
      RECT 8.240 0.440 8.755 0.580 ;
      RECT 8.240 1.800 8.755 1.940 ;
      RECT 8.685 0.440 8.825 0.580 ;
      RECT 8.685 1.800 8.825 1.940 ;
      RECT 8.755 0.440 9.270 0.580 ;
      RECT 8.755 1.800 9.270 1.940 ;
      RECT 9.110 1.400 9.430 1.660 ;
      RECT 9.125 1.415 9.415 1.645 ;
      RECT 9.200 0.440 9.340 0.580 ;
      RECT 9.200 1.800 9.340 1.940 ;
      RECT 9.270 0.440 9.790 0.580 ;
      RECT 9.270 1.800 9.790 1.940 ;
      RECT 9.645 0.395 9.935 0.625 ;
      RECT 9.720 0.440 9.860 0.580 ;
      RECT 9.720 1.800 9.860 1.940 ;
      RECT 9.790 1.800 10.305 1.940 ;
  END
END zipret7t__c12gen_1
END LIBRARY
