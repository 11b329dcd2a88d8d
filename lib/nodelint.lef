VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE nodelint_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END nodelint_site

MACRO buf_16
  CLASS CORE ;
  FOREIGN buf_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.145 2.125 0.410 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 3.828000 ;
    PORT
      LAYER li1 ;
        RECT 2.150 2.635 2.320 5.060 ;
        RECT 3.030 2.635 3.200 5.060 ;
        RECT 3.910 2.635 4.080 5.060 ;
        RECT 4.790 2.635 4.960 5.060 ;
        RECT 2.150 2.125 5.375 2.635 ;
        RECT 2.150 0.380 2.320 2.125 ;
        RECT 3.030 0.380 3.200 2.125 ;
        RECT 3.910 0.380 4.080 2.125 ;
        RECT 4.790 0.380 4.960 2.125 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.720 ;
        RECT 1.120 0.170 1.290 1.720 ;
        RECT 1.710 0.170 1.880 1.720 ;
        RECT 2.590 0.170 2.760 1.720 ;
        RECT 3.470 0.170 3.640 1.720 ;
        RECT 4.350 0.170 4.520 1.720 ;
        RECT 5.230 0.170 5.400 1.720 ;
        RECT 0.000 -0.170 5.980 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 5.980 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 5.980 5.610 ;
        RECT 0.240 3.020 0.410 5.270 ;
        RECT 1.120 3.020 1.290 5.270 ;
        RECT 1.710 3.020 1.880 5.270 ;
        RECT 2.590 3.020 2.760 5.270 ;
        RECT 3.470 3.020 3.640 5.270 ;
        RECT 4.350 3.020 4.520 5.270 ;
        RECT 5.230 3.020 5.400 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 5.980 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.980 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 5.980 5.630 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 1.710 2.635 1.880 2.715 ;
        RECT 0.680 2.125 1.880 2.635 ;
        RECT 0.680 0.380 0.850 2.125 ;
        RECT 1.710 2.045 1.880 2.125 ;
  END
END buf_16

MACRO buf_4
  CLASS CORE ;
  FOREIGN buf_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.145 2.125 0.410 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.957000 ;
    PORT
      LAYER li1 ;
        RECT 1.710 2.635 1.880 5.060 ;
        RECT 1.710 2.125 2.155 2.635 ;
        RECT 1.710 0.380 1.880 2.125 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.070 ;
        RECT 1.270 0.170 1.440 1.720 ;
        RECT 2.150 0.170 2.320 1.720 ;
        RECT 0.000 -0.170 2.760 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 2.760 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 2.760 5.610 ;
        RECT 0.240 4.020 0.410 5.270 ;
        RECT 1.270 3.020 1.440 5.270 ;
        RECT 2.150 3.020 2.320 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 2.760 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 2.760 5.630 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 1.270 2.635 1.440 2.715 ;
        RECT 0.680 2.125 1.440 2.635 ;
        RECT 0.680 0.380 0.850 2.125 ;
        RECT 1.270 2.045 1.440 2.125 ;
  END
END buf_4

MACRO buf_8
  CLASS CORE ;
  FOREIGN buf_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.145 2.125 0.410 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.914000 ;
    PORT
      LAYER li1 ;
        RECT 1.710 2.635 1.880 5.060 ;
        RECT 2.590 2.635 2.760 5.060 ;
        RECT 1.710 2.125 3.075 2.635 ;
        RECT 1.710 0.380 1.880 2.125 ;
        RECT 2.590 0.380 2.760 2.125 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.720 ;
        RECT 1.270 0.170 1.440 1.720 ;
        RECT 2.150 0.170 2.320 1.720 ;
        RECT 3.030 0.170 3.200 1.720 ;
        RECT 0.000 -0.170 3.680 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 3.680 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 3.680 5.610 ;
        RECT 0.240 3.020 0.410 5.270 ;
        RECT 1.270 3.020 1.440 5.270 ;
        RECT 2.150 3.020 2.320 5.270 ;
        RECT 3.030 3.020 3.200 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 3.680 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 3.680 5.630 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 1.270 2.635 1.440 2.715 ;
        RECT 0.680 2.125 1.440 2.635 ;
        RECT 0.680 0.380 0.850 2.125 ;
        RECT 1.270 2.045 1.440 2.125 ;
  END
END buf_8

MACRO decap_4
  CLASS CORE ;
  FOREIGN decap_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.615 3.275 1.125 3.355 ;
        RECT 0.615 3.105 1.500 3.275 ;
        RECT 0.615 3.025 1.125 3.105 ;
        RECT 0.240 0.170 0.410 1.120 ;
        RECT 1.330 0.170 1.500 3.105 ;
        RECT 0.000 -0.170 1.840 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.840 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 1.840 5.610 ;
        RECT 0.240 1.655 0.410 5.270 ;
        RECT 1.330 3.670 1.500 5.270 ;
        RECT 0.615 1.655 1.125 1.735 ;
        RECT 0.240 1.485 1.125 1.655 ;
        RECT 0.615 1.405 1.125 1.485 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.840 5.630 ;
    END
  END VPB
END decap_4

MACRO fill_1
  CLASS CORE SPACER ;
  FOREIGN fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 0.460 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 0.460 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 0.460 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 0.460 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 0.460 5.630 ;
    END
  END VPB
END fill_1

MACRO fill_2
  CLASS CORE SPACER ;
  FOREIGN fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 0.920 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 0.920 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 0.920 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 0.920 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 0.920 5.630 ;
    END
  END VPB
END fill_2

MACRO fill_4
  CLASS CORE SPACER ;
  FOREIGN fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.170 1.840 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.840 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 1.840 5.610 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.840 5.630 ;
    END
  END VPB
END fill_4

MACRO inv_1
  CLASS CORE ;
  FOREIGN inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247500 ;
    PORT
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.145 2.125 0.410 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.478500 ;
    PORT
      LAYER li1 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 0.680 2.125 1.235 2.635 ;
        RECT 0.680 0.380 0.850 2.125 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.070 ;
        RECT 0.000 -0.170 1.380 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.380 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 1.380 5.610 ;
        RECT 0.240 4.020 0.410 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.380 5.630 ;
    END
  END VPB
END inv_1

MACRO inv_2
  CLASS CORE ;
  FOREIGN inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.495000 ;
    PORT
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.145 2.125 0.410 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.957000 ;
    PORT
      LAYER li1 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 0.680 2.125 1.235 2.635 ;
        RECT 0.680 0.380 0.850 2.125 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.720 ;
        RECT 0.000 -0.170 1.380 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.380 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 1.380 5.610 ;
        RECT 0.240 3.020 0.410 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.380 5.630 ;
    END
  END VPB
END inv_2

MACRO inv_4
  CLASS CORE ;
  FOREIGN inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.990000 ;
    PORT
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.145 2.125 0.410 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.957000 ;
    PORT
      LAYER li1 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 0.680 2.125 1.235 2.635 ;
        RECT 0.680 0.380 0.850 2.125 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.720 ;
        RECT 1.120 0.170 1.290 1.720 ;
        RECT 0.000 -0.170 1.840 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.840 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 1.840 5.610 ;
        RECT 0.240 3.020 0.410 5.270 ;
        RECT 1.120 3.020 1.290 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.840 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.840 5.630 ;
    END
  END VPB
END inv_4

MACRO inv_8
  CLASS CORE ;
  FOREIGN inv_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.980000 ;
    PORT
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.145 2.125 0.410 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.914000 ;
    PORT
      LAYER li1 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 1.560 2.635 1.730 5.060 ;
        RECT 0.680 2.125 2.155 2.635 ;
        RECT 0.680 0.380 0.850 2.125 ;
        RECT 1.560 0.380 1.730 2.125 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.720 ;
        RECT 1.120 0.170 1.290 1.720 ;
        RECT 2.000 0.170 2.170 1.720 ;
        RECT 0.000 -0.170 2.760 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 2.760 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 2.760 5.610 ;
        RECT 0.240 3.020 0.410 5.270 ;
        RECT 1.120 3.020 1.290 5.270 ;
        RECT 2.000 3.020 2.170 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 2.760 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 2.760 5.630 ;
    END
  END VPB
END inv_8

MACRO tap
  CLASS CORE WELLTAP ;
  FOREIGN tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.500 ;
      LAYER li1 ;
        RECT 0.605 0.170 0.775 1.215 ;
        RECT 0.000 -0.170 1.380 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.380 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.380 5.630 ;
      LAYER li1 ;
        RECT 0.000 5.270 1.380 5.610 ;
        RECT 0.605 4.225 0.775 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
END tap

MACRO tiehi
  CLASS CORE ;
  FOREIGN tiehi ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.290000 ;
    PORT
      LAYER li1 ;
        RECT 0.680 4.675 0.850 5.060 ;
        RECT 0.680 4.165 1.235 4.675 ;
        RECT 0.680 4.020 0.850 4.165 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.070 ;
        RECT 0.000 -0.170 1.380 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.380 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 1.380 5.610 ;
        RECT 0.240 4.020 0.410 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.380 5.630 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.240 2.125 0.850 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
        RECT 0.680 0.380 0.850 2.125 ;
  END
END tiehi

MACRO tielo
  CLASS CORE ;
  FOREIGN tielo ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 5.440 ;
  SYMMETRY X Y ;
  SITE nodelint_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.188500 ;
    PORT
      LAYER li1 ;
        RECT 0.680 0.765 1.235 1.275 ;
        RECT 0.680 0.380 0.850 0.765 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.240 0.170 0.410 1.070 ;
        RECT 0.000 -0.170 1.380 0.170 ;
      LAYER met1 ;
        RECT 0.000 -0.480 1.380 0.480 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 5.270 1.380 5.610 ;
        RECT 0.240 4.020 0.410 5.270 ;
      LAYER met1 ;
        RECT 0.000 4.960 1.380 5.920 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.500 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.500 1.380 5.630 ;
    END
  END VPB
  OBS
      LAYER li1 ;
        RECT 0.240 2.635 0.410 2.715 ;
        RECT 0.680 2.635 0.850 5.060 ;
        RECT 0.240 2.125 0.850 2.635 ;
        RECT 0.240 2.045 0.410 2.125 ;
  END
END tielo

END LIBRARY
