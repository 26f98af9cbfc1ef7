VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ug130_cml__cmos_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__cmos_buf_1 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.490 0.805 1.840 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.315 2.725 2.885 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.360 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 3.360 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 3.360 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 2.075 0.085 2.245 0.985 ;
          RECT 1.115 0.315 1.285 1.490 ;
          RECT 1.115 1.490 2.245 1.840 ;
          RECT 1.115 1.840 1.285 2.885 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 2.075 2.215 2.245 3.245 ;
          RECT 0.000 3.245 3.360 3.415 ;
  END
END ug130_cml__cmos_buf_1

MACRO ug130_cml__cmos_buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__cmos_buf_2 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.490 0.805 1.840 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 0.315 2.725 2.885 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 3.840 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 3.840 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 2.075 0.085 2.245 0.985 ;
          RECT 3.035 0.085 3.205 0.985 ;
          RECT 1.115 0.315 1.285 1.490 ;
          RECT 1.115 1.490 2.245 1.840 ;
          RECT 1.115 1.840 1.285 2.885 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 2.075 2.215 2.245 3.245 ;
          RECT 3.035 2.215 3.205 3.245 ;
          RECT 0.000 3.245 3.840 3.415 ;
  END
END ug130_cml__cmos_buf_2

MACRO ug130_cml__cmos_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__cmos_inv_1 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.490 0.805 1.840 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.315 1.285 2.885 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 1.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 1.920 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 0.000 3.245 1.920 3.415 ;
  END
END ug130_cml__cmos_inv_1

MACRO ug130_cml__cmos_inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__cmos_inv_2 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.490 0.805 1.840 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.315 1.285 2.885 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 2.400 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 2.400 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 1.595 0.085 1.765 0.985 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 1.595 2.215 1.765 3.245 ;
          RECT 0.000 3.245 2.400 3.415 ;
  END
END ug130_cml__cmos_inv_2

MACRO ug130_cml__cmos_tiehi_1
  CLASS CORE TIEHIGH ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__cmos_tiehi_1 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 2.215 1.285 2.885 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 1.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 1.920 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 1.115 0.315 1.285 1.490 ;
          RECT 0.635 1.490 1.285 1.840 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 0.000 3.245 1.920 3.415 ;
  END
END ug130_cml__cmos_tiehi_1

MACRO ug130_cml__cmos_tielo_1
  CLASS CORE TIELOW ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__cmos_tielo_1 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.315 1.285 0.985 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 1.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 1.920 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 0.635 1.490 1.285 1.840 ;
          RECT 1.115 1.840 1.285 2.885 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 0.000 3.245 1.920 3.415 ;
  END
END ug130_cml__cmos_tielo_1

MACRO ug130_cml__decap_12
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__decap_12 ;
  SIZE 5.760 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 5.760 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 5.760 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 5.760 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 2.555 0.085 2.725 0.985 ;
          RECT 4.235 0.085 4.405 1.470 ;
          RECT 1.595 1.490 1.765 3.245 ;
          RECT 3.275 2.215 3.445 3.245 ;
          RECT 5.195 2.215 5.365 3.245 ;
          RECT 0.000 3.245 5.760 3.415 ;
  END
END ug130_cml__decap_12

MACRO ug130_cml__decap_6
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__decap_6 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 2.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 2.880 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 1.115 0.085 1.285 0.985 ;
          RECT 2.075 0.085 2.245 1.470 ;
          RECT 0.875 1.490 1.045 3.245 ;
          RECT 1.835 2.215 2.005 3.245 ;
          RECT 2.315 2.215 2.485 3.245 ;
          RECT 0.000 3.245 2.880 3.415 ;
  END
END ug130_cml__decap_6

MACRO ug130_cml__fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fill_1 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 0.480 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 0.480 0.085 ;
          RECT 0.000 3.245 0.480 3.415 ;
  END
END ug130_cml__fill_1

MACRO ug130_cml__fill_2
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fill_2 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 0.960 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 0.960 0.085 ;
          RECT 0.000 3.245 0.960 3.415 ;
  END
END ug130_cml__fill_2

MACRO ug130_cml__fill_4
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fill_4 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 1.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 1.920 0.085 ;
          RECT 0.000 3.245 1.920 3.415 ;
  END
END ug130_cml__fill_4

MACRO ug130_cml__fill_8
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fill_8 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 3.840 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 3.840 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 3.840 0.085 ;
          RECT 0.000 3.245 3.840 3.415 ;
  END
END ug130_cml__fill_8

MACRO ug130_cml__fscl_and2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_and2_1 ;
  SIZE 14.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395 1.490 6.565 1.840 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.315 1.490 8.485 1.840 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.490 4.165 1.840 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.490 5.605 1.840 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.575 0.325 11.745 1.490 ;
        RECT 10.740 1.490 11.745 1.840 ;
        RECT 4.955 0.340 5.125 2.320 ;
        RECT 7.835 0.340 8.005 2.320 ;
        RECT 11.575 1.840 11.745 2.320 ;
        RECT 12.415 2.215 12.585 2.320 ;
        RECT 4.955 2.320 12.585 2.490 ;
        RECT 12.415 2.490 12.585 2.885 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.875 0.340 7.045 1.750 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 14.880 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 14.880 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 14.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 14.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 1.265 0.340 1.435 1.010 ;
          RECT 0.000 -0.085 14.880 0.085 ;
          RECT 10.245 0.085 10.415 0.655 ;
          RECT 0.635 0.085 0.805 1.010 ;
          RECT 1.895 0.085 2.065 1.010 ;
          RECT 2.525 0.340 2.695 1.010 ;
          RECT 3.515 0.340 3.685 1.010 ;
          RECT 3.995 0.340 4.165 1.010 ;
          RECT 4.475 0.340 4.645 1.010 ;
          RECT 5.435 0.340 5.605 1.010 ;
          RECT 6.395 0.340 6.565 1.010 ;
          RECT 7.355 0.340 7.525 1.010 ;
          RECT 8.315 0.340 8.485 1.010 ;
          RECT 1.580 1.490 1.750 1.840 ;
          RECT 8.915 0.325 9.085 1.490 ;
          RECT 8.915 1.490 9.920 1.840 ;
          RECT 13.245 1.490 13.415 1.840 ;
          RECT 14.075 2.215 14.245 2.885 ;
          RECT 13.245 2.215 13.415 3.245 ;
          RECT 0.000 3.245 14.880 3.415 ;
      LAYER met1 ;
          RECT 1.205 0.440 1.495 0.485 ;
          RECT 2.465 0.440 2.755 0.485 ;
          RECT 3.455 0.440 3.745 0.485 ;
          RECT 4.415 0.440 4.705 0.485 ;
          RECT 5.375 0.440 5.665 0.485 ;
          RECT 1.205 0.485 5.665 0.625 ;
          RECT 1.205 0.625 1.495 0.670 ;
          RECT 2.465 0.625 2.755 0.670 ;
          RECT 3.455 0.625 3.745 0.670 ;
          RECT 4.415 0.625 4.705 0.670 ;
          RECT 5.375 0.625 5.665 0.670 ;
          RECT 3.935 0.810 4.225 0.855 ;
          RECT 6.335 0.810 6.625 0.855 ;
          RECT 7.295 0.810 7.585 0.855 ;
          RECT 8.255 0.810 8.545 0.855 ;
          RECT 3.935 0.855 8.545 0.995 ;
          RECT 3.935 0.995 4.225 1.040 ;
          RECT 6.335 0.995 6.625 1.040 ;
          RECT 7.295 0.995 7.585 1.040 ;
          RECT 8.255 0.995 8.545 1.040 ;
          RECT 1.535 1.040 1.795 1.360 ;
          RECT 1.595 1.360 1.735 1.550 ;
          RECT 1.520 1.550 1.810 1.780 ;
          RECT 13.185 1.550 13.475 1.780 ;
          RECT 13.260 1.780 13.400 2.000 ;
          RECT 13.200 2.000 13.460 2.320 ;
          RECT 6.815 1.550 7.105 1.780 ;
          RECT 8.855 1.550 9.145 1.780 ;
          RECT 6.890 1.780 7.030 2.660 ;
          RECT 8.930 1.780 9.070 2.660 ;
          RECT 6.815 2.660 14.305 2.890 ;
  END
END ug130_cml__fscl_and2_1

MACRO ug130_cml__fscl_bias_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_bias_1 ;
  SIZE 13.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 13.920 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 13.920 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 13.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 13.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 10.435 0.325 10.605 0.655 ;
          RECT 5.015 0.285 5.185 0.955 ;
          RECT 7.675 0.285 7.845 0.955 ;
          RECT 0.635 0.340 0.805 1.010 ;
          RECT 1.895 0.340 2.065 1.010 ;
          RECT 3.155 0.340 3.325 1.010 ;
          RECT 0.000 -0.085 13.920 0.085 ;
          RECT 8.275 0.085 8.445 0.655 ;
          RECT 1.265 0.085 1.435 1.010 ;
          RECT 2.525 0.085 2.695 1.010 ;
          RECT 3.785 0.085 3.955 1.010 ;
          RECT 4.415 0.340 4.585 1.010 ;
          RECT 6.345 0.285 6.515 1.380 ;
          RECT 1.595 1.490 1.765 1.840 ;
          RECT 10.020 1.490 10.190 1.840 ;
          RECT 9.605 0.325 9.775 1.490 ;
          RECT 8.770 1.490 9.775 1.840 ;
          RECT 5.435 1.490 5.605 2.320 ;
          RECT 9.605 1.840 9.775 2.320 ;
          RECT 11.275 2.215 11.445 2.320 ;
          RECT 5.435 2.320 11.445 2.490 ;
          RECT 11.275 2.490 11.445 2.885 ;
          RECT 13.120 1.490 13.705 1.840 ;
          RECT 13.535 1.840 13.705 3.015 ;
          RECT 12.105 2.215 12.275 3.245 ;
          RECT 12.705 2.345 12.875 3.245 ;
          RECT 0.000 3.245 13.920 3.415 ;
      LAYER met1 ;
          RECT 3.095 0.440 7.905 0.670 ;
          RECT 0.575 0.440 2.125 0.670 ;
          RECT 0.650 0.670 0.790 1.040 ;
          RECT 0.590 1.040 0.850 1.360 ;
          RECT 1.550 1.040 1.810 1.360 ;
          RECT 1.610 1.360 1.750 1.550 ;
          RECT 1.535 1.550 1.825 1.780 ;
          RECT 9.975 1.040 10.235 1.360 ;
          RECT 10.035 1.360 10.175 1.550 ;
          RECT 9.960 1.550 10.250 1.780 ;
          RECT 6.285 1.180 6.575 1.410 ;
          RECT 6.360 1.410 6.500 2.000 ;
          RECT 6.300 2.000 6.560 2.320 ;
          RECT 10.375 0.440 10.665 0.670 ;
          RECT 10.450 0.670 10.590 2.000 ;
          RECT 10.390 2.000 10.650 2.320 ;
          RECT 13.060 1.550 13.350 1.780 ;
          RECT 13.135 1.780 13.275 2.000 ;
          RECT 13.075 2.000 13.335 2.320 ;
  END
END ug130_cml__fscl_bias_1

MACRO ug130_cml__fscl_buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_buf_1 ;
  SIZE 14.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.490 3.685 1.840 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395 1.490 6.565 1.840 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.725 0.325 11.895 1.490 ;
        RECT 10.890 1.490 11.895 1.840 ;
        RECT 7.135 0.285 7.305 2.320 ;
        RECT 11.725 1.840 11.895 2.320 ;
        RECT 12.565 2.215 12.735 2.320 ;
        RECT 7.135 2.320 12.735 2.490 ;
        RECT 12.565 2.490 12.735 2.885 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 0.285 4.645 1.750 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 14.880 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 14.880 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 14.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 14.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 3.145 0.285 3.315 0.955 ;
          RECT 5.805 0.285 5.975 0.955 ;
          RECT 8.465 0.285 8.635 0.955 ;
          RECT 1.265 0.340 1.435 1.010 ;
          RECT 0.000 -0.085 14.880 0.085 ;
          RECT 10.395 0.085 10.565 0.655 ;
          RECT 0.635 0.085 0.805 1.010 ;
          RECT 1.895 0.085 2.065 1.010 ;
          RECT 2.525 0.340 2.695 1.010 ;
          RECT 1.580 1.490 1.750 1.840 ;
          RECT 9.065 0.325 9.235 1.490 ;
          RECT 9.065 1.490 10.070 1.840 ;
          RECT 13.395 1.490 13.565 1.840 ;
          RECT 14.225 2.215 14.395 2.885 ;
          RECT 13.395 2.215 13.565 3.245 ;
          RECT 0.000 3.245 14.880 3.415 ;
      LAYER met1 ;
          RECT 1.205 0.440 8.695 0.670 ;
          RECT 1.535 1.040 1.795 1.360 ;
          RECT 1.595 1.360 1.735 1.550 ;
          RECT 1.520 1.550 1.810 1.780 ;
          RECT 13.335 1.550 13.625 1.780 ;
          RECT 13.410 1.780 13.550 2.000 ;
          RECT 13.350 2.000 13.610 2.320 ;
          RECT 4.415 1.550 4.705 1.780 ;
          RECT 9.005 1.550 9.295 1.780 ;
          RECT 4.490 1.780 4.630 2.660 ;
          RECT 9.080 1.780 9.220 2.660 ;
          RECT 4.415 2.660 14.455 2.890 ;
  END
END ug130_cml__fscl_buf_1

MACRO ug130_cml__fscl_in_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_in_1 ;
  SIZE 13.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.490 4.645 1.840 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.705 0.325 10.875 1.490 ;
        RECT 9.870 1.490 10.875 1.840 ;
        RECT 2.295 0.285 2.465 2.320 ;
        RECT 10.705 1.840 10.875 2.320 ;
        RECT 11.545 2.215 11.715 2.320 ;
        RECT 2.295 2.320 11.715 2.490 ;
        RECT 11.545 2.490 11.715 2.885 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 0.285 5.125 1.750 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 13.920 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 13.920 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 13.920 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 13.920 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 3.625 0.285 3.795 0.955 ;
          RECT 6.185 0.340 6.355 1.010 ;
          RECT 0.000 -0.085 13.920 0.085 ;
          RECT 9.375 0.085 9.545 0.655 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 5.555 0.085 5.725 1.010 ;
          RECT 6.815 0.085 6.985 1.010 ;
          RECT 7.445 0.340 7.615 1.010 ;
          RECT 0.635 1.490 0.805 1.840 ;
          RECT 3.925 1.490 4.095 1.840 ;
          RECT 6.500 1.490 6.670 1.840 ;
          RECT 8.045 0.325 8.215 1.490 ;
          RECT 8.045 1.490 9.050 1.840 ;
          RECT 12.375 1.490 12.545 1.840 ;
          RECT 1.115 0.315 1.285 1.490 ;
          RECT 1.115 1.490 1.565 1.840 ;
          RECT 1.115 1.840 1.285 2.885 ;
          RECT 13.205 2.215 13.375 2.885 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 12.375 2.215 12.545 3.245 ;
          RECT 0.000 3.245 13.920 3.415 ;
      LAYER met1 ;
          RECT 3.565 0.440 7.675 0.670 ;
          RECT 6.455 1.040 6.715 1.360 ;
          RECT 6.515 1.360 6.655 1.550 ;
          RECT 6.440 1.550 6.730 1.780 ;
          RECT 12.315 1.550 12.605 1.780 ;
          RECT 12.390 1.780 12.530 2.000 ;
          RECT 12.330 2.000 12.590 2.320 ;
          RECT 0.575 1.550 0.865 1.780 ;
          RECT 3.865 1.550 4.155 1.780 ;
          RECT 0.650 1.780 0.790 2.290 ;
          RECT 3.940 1.780 4.080 2.290 ;
          RECT 0.575 2.290 4.155 2.520 ;
          RECT 4.895 1.550 5.185 1.780 ;
          RECT 7.985 1.550 8.275 1.780 ;
          RECT 4.970 1.780 5.110 2.660 ;
          RECT 8.060 1.780 8.200 2.660 ;
          RECT 4.895 2.660 13.435 2.890 ;
  END
END ug130_cml__fscl_in_1

MACRO ug130_cml__fscl_latch_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_latch_1 ;
  SIZE 14.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.490 3.685 1.840 ;
    END
  END CLK
  PIN CLK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.490 4.645 1.840 ;
    END
  END CLK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395 1.490 6.565 1.840 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.315 1.490 8.485 1.840 ;
    END
  END D_N
  PIN Q
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.575 0.325 11.745 1.490 ;
        RECT 10.740 1.490 11.745 1.840 ;
        RECT 5.435 1.490 5.605 2.320 ;
        RECT 7.835 0.340 8.005 2.320 ;
        RECT 11.575 1.840 11.745 2.320 ;
        RECT 12.415 2.215 12.585 2.320 ;
        RECT 5.435 2.320 12.585 2.490 ;
        RECT 12.415 2.490 12.585 2.885 ;
    END
  END Q
  PIN Q_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.915 0.340 6.085 1.750 ;
    END
  END Q_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 14.880 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 14.880 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 14.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 14.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 1.265 0.340 1.435 1.010 ;
          RECT 0.000 -0.085 14.880 0.085 ;
          RECT 10.245 0.085 10.415 0.655 ;
          RECT 0.635 0.085 0.805 1.010 ;
          RECT 1.895 0.085 2.065 1.010 ;
          RECT 2.525 0.340 2.695 1.010 ;
          RECT 3.515 0.340 3.685 1.010 ;
          RECT 3.995 0.340 4.165 1.010 ;
          RECT 4.475 0.340 4.645 1.010 ;
          RECT 5.435 0.340 5.605 1.010 ;
          RECT 6.395 0.340 6.565 1.010 ;
          RECT 7.355 0.340 7.525 1.010 ;
          RECT 8.315 0.340 8.485 1.010 ;
          RECT 1.580 1.490 1.750 1.840 ;
          RECT 7.355 1.490 7.525 1.840 ;
          RECT 8.915 0.325 9.085 1.490 ;
          RECT 8.915 1.490 9.920 1.840 ;
          RECT 13.245 1.490 13.415 1.840 ;
          RECT 14.075 2.215 14.245 2.885 ;
          RECT 13.245 2.215 13.415 3.245 ;
          RECT 0.000 3.245 14.880 3.415 ;
      LAYER met1 ;
          RECT 1.205 0.440 1.495 0.485 ;
          RECT 2.465 0.440 2.755 0.485 ;
          RECT 3.935 0.440 4.225 0.485 ;
          RECT 1.205 0.485 4.225 0.625 ;
          RECT 1.205 0.625 1.495 0.670 ;
          RECT 2.465 0.625 2.755 0.670 ;
          RECT 3.935 0.625 4.225 0.670 ;
          RECT 4.415 0.440 4.705 0.485 ;
          RECT 5.375 0.440 5.665 0.485 ;
          RECT 7.295 0.440 7.585 0.485 ;
          RECT 4.415 0.485 7.585 0.625 ;
          RECT 4.415 0.625 4.705 0.670 ;
          RECT 5.375 0.625 5.665 0.670 ;
          RECT 7.295 0.625 7.585 0.670 ;
          RECT 3.455 0.810 3.745 0.855 ;
          RECT 6.335 0.810 6.625 0.855 ;
          RECT 8.255 0.810 8.545 0.855 ;
          RECT 3.455 0.855 8.545 0.995 ;
          RECT 3.455 0.995 3.745 1.040 ;
          RECT 6.335 0.995 6.625 1.040 ;
          RECT 8.255 0.995 8.545 1.040 ;
          RECT 1.535 1.040 1.795 1.360 ;
          RECT 1.595 1.360 1.735 1.550 ;
          RECT 1.520 1.550 1.810 1.780 ;
          RECT 13.185 1.550 13.475 1.780 ;
          RECT 13.260 1.780 13.400 2.000 ;
          RECT 13.200 2.000 13.460 2.320 ;
          RECT 5.855 1.550 6.145 1.780 ;
          RECT 7.295 1.550 7.585 1.780 ;
          RECT 8.855 1.550 9.145 1.780 ;
          RECT 5.930 1.780 6.070 2.660 ;
          RECT 7.370 1.780 7.510 2.660 ;
          RECT 8.930 1.780 9.070 2.660 ;
          RECT 5.855 2.660 14.305 2.890 ;
  END
END ug130_cml__fscl_latch_1

MACRO ug130_cml__fscl_mux2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_mux2_1 ;
  SIZE 14.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.435 1.490 5.605 1.840 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.355 1.490 7.525 1.840 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395 1.490 6.565 1.840 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.315 1.490 8.485 1.840 ;
    END
  END A1_N
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.490 3.685 1.840 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.490 4.645 1.840 ;
    END
  END S_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.575 0.325 11.745 1.490 ;
        RECT 10.740 1.490 11.745 1.840 ;
        RECT 7.835 0.340 8.005 2.320 ;
        RECT 11.575 1.840 11.745 2.320 ;
        RECT 12.415 2.215 12.585 2.320 ;
        RECT 7.835 2.320 12.585 2.490 ;
        RECT 12.415 2.490 12.585 2.885 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.915 0.340 6.085 1.750 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 14.880 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 14.880 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 14.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 14.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 1.265 0.340 1.435 1.010 ;
          RECT 0.000 -0.085 14.880 0.085 ;
          RECT 10.245 0.085 10.415 0.655 ;
          RECT 0.635 0.085 0.805 1.010 ;
          RECT 1.895 0.085 2.065 1.010 ;
          RECT 2.525 0.340 2.695 1.010 ;
          RECT 3.515 0.340 3.685 1.010 ;
          RECT 3.995 0.340 4.165 1.010 ;
          RECT 4.475 0.340 4.645 1.010 ;
          RECT 5.435 0.340 5.605 1.010 ;
          RECT 6.395 0.340 6.565 1.010 ;
          RECT 7.355 0.340 7.525 1.010 ;
          RECT 8.315 0.340 8.485 1.010 ;
          RECT 1.580 1.490 1.750 1.840 ;
          RECT 8.915 0.325 9.085 1.490 ;
          RECT 8.915 1.490 9.920 1.840 ;
          RECT 13.245 1.490 13.415 1.840 ;
          RECT 14.075 2.215 14.245 2.885 ;
          RECT 13.245 2.215 13.415 3.245 ;
          RECT 0.000 3.245 14.880 3.415 ;
      LAYER met1 ;
          RECT 1.205 0.440 1.495 0.485 ;
          RECT 2.465 0.440 2.755 0.485 ;
          RECT 3.935 0.440 4.225 0.485 ;
          RECT 1.205 0.485 4.225 0.625 ;
          RECT 1.205 0.625 1.495 0.670 ;
          RECT 2.465 0.625 2.755 0.670 ;
          RECT 3.935 0.625 4.225 0.670 ;
          RECT 4.415 0.440 4.705 0.485 ;
          RECT 5.375 0.440 5.665 0.485 ;
          RECT 7.295 0.440 7.585 0.485 ;
          RECT 4.415 0.485 7.585 0.625 ;
          RECT 4.415 0.625 4.705 0.670 ;
          RECT 5.375 0.625 5.665 0.670 ;
          RECT 7.295 0.625 7.585 0.670 ;
          RECT 3.455 0.810 3.745 0.855 ;
          RECT 6.335 0.810 6.625 0.855 ;
          RECT 8.255 0.810 8.545 0.855 ;
          RECT 3.455 0.855 8.545 0.995 ;
          RECT 3.455 0.995 3.745 1.040 ;
          RECT 6.335 0.995 6.625 1.040 ;
          RECT 8.255 0.995 8.545 1.040 ;
          RECT 1.535 1.040 1.795 1.360 ;
          RECT 1.595 1.360 1.735 1.550 ;
          RECT 1.520 1.550 1.810 1.780 ;
          RECT 13.185 1.550 13.475 1.780 ;
          RECT 13.260 1.780 13.400 2.000 ;
          RECT 13.200 2.000 13.460 2.320 ;
          RECT 5.855 1.550 6.145 1.780 ;
          RECT 8.855 1.550 9.145 1.780 ;
          RECT 5.930 1.780 6.070 2.660 ;
          RECT 8.930 1.780 9.070 2.660 ;
          RECT 5.855 2.660 14.305 2.890 ;
  END
END ug130_cml__fscl_mux2_1

MACRO ug130_cml__fscl_or2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_or2_1 ;
  SIZE 14.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.395 1.490 6.565 1.840 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.315 1.490 8.485 1.840 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.490 3.685 1.840 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 1.490 5.125 1.840 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.575 0.325 11.745 1.490 ;
        RECT 10.740 1.490 11.745 1.840 ;
        RECT 7.835 0.340 8.005 2.320 ;
        RECT 11.575 1.840 11.745 2.320 ;
        RECT 12.415 2.215 12.585 2.320 ;
        RECT 7.835 2.320 12.585 2.490 ;
        RECT 12.415 2.490 12.585 2.885 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 0.340 4.165 1.750 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 14.880 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 14.880 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 14.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 14.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 1.265 0.340 1.435 1.010 ;
          RECT 0.000 -0.085 14.880 0.085 ;
          RECT 10.245 0.085 10.415 0.655 ;
          RECT 0.635 0.085 0.805 1.010 ;
          RECT 1.895 0.085 2.065 1.010 ;
          RECT 2.525 0.340 2.695 1.010 ;
          RECT 3.515 0.340 3.685 1.010 ;
          RECT 4.475 0.340 4.645 1.010 ;
          RECT 4.955 0.340 5.125 1.010 ;
          RECT 5.435 0.340 5.605 1.010 ;
          RECT 6.395 0.340 6.565 1.010 ;
          RECT 7.355 0.340 7.525 1.010 ;
          RECT 8.315 0.340 8.485 1.010 ;
          RECT 6.875 0.340 7.045 1.750 ;
          RECT 1.580 1.490 1.750 1.840 ;
          RECT 8.915 0.325 9.085 1.490 ;
          RECT 8.915 1.490 9.920 1.840 ;
          RECT 13.245 1.490 13.415 1.840 ;
          RECT 14.075 2.215 14.245 2.885 ;
          RECT 13.245 2.215 13.415 3.245 ;
          RECT 0.000 3.245 14.880 3.415 ;
      LAYER met1 ;
          RECT 1.205 0.440 1.495 0.485 ;
          RECT 2.465 0.440 2.755 0.485 ;
          RECT 3.455 0.440 3.745 0.485 ;
          RECT 4.415 0.440 4.705 0.485 ;
          RECT 5.375 0.440 5.665 0.485 ;
          RECT 1.205 0.485 5.665 0.625 ;
          RECT 1.205 0.625 1.495 0.670 ;
          RECT 2.465 0.625 2.755 0.670 ;
          RECT 3.455 0.625 3.745 0.670 ;
          RECT 4.415 0.625 4.705 0.670 ;
          RECT 5.375 0.625 5.665 0.670 ;
          RECT 4.895 0.810 5.185 0.855 ;
          RECT 6.335 0.810 6.625 0.855 ;
          RECT 7.295 0.810 7.585 0.855 ;
          RECT 8.255 0.810 8.545 0.855 ;
          RECT 4.895 0.855 8.545 0.995 ;
          RECT 4.895 0.995 5.185 1.040 ;
          RECT 6.335 0.995 6.625 1.040 ;
          RECT 7.295 0.995 7.585 1.040 ;
          RECT 8.255 0.995 8.545 1.040 ;
          RECT 1.535 1.040 1.795 1.360 ;
          RECT 1.595 1.360 1.735 1.550 ;
          RECT 1.520 1.550 1.810 1.780 ;
          RECT 13.185 1.550 13.475 1.780 ;
          RECT 13.260 1.780 13.400 2.000 ;
          RECT 13.200 2.000 13.460 2.320 ;
          RECT 3.935 1.550 4.225 1.780 ;
          RECT 6.815 1.550 7.105 1.780 ;
          RECT 8.855 1.550 9.145 1.780 ;
          RECT 4.010 1.780 4.150 2.660 ;
          RECT 6.890 1.780 7.030 2.660 ;
          RECT 8.930 1.780 9.070 2.660 ;
          RECT 3.935 2.660 14.305 2.890 ;
  END
END ug130_cml__fscl_or2_1

MACRO ug130_cml__fscl_out_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_out_1 ;
  SIZE 10.080 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.555 1.490 2.725 1.840 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.515 1.490 3.685 1.840 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 0.315 1.285 2.885 ;
    END
  END Y
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 10.080 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 10.080 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.080 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 10.080 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 10.080 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 3.045 0.285 3.215 0.955 ;
          RECT 5.605 0.340 5.775 1.010 ;
          RECT 0.000 -0.085 10.080 0.085 ;
          RECT 0.635 0.085 0.805 0.985 ;
          RECT 4.975 0.085 5.145 1.010 ;
          RECT 6.235 0.085 6.405 1.010 ;
          RECT 6.865 0.340 7.035 1.010 ;
          RECT 1.715 0.285 1.885 1.750 ;
          RECT 0.635 1.490 0.805 1.840 ;
          RECT 5.920 1.490 6.090 1.840 ;
          RECT 7.705 1.490 8.290 1.840 ;
          RECT 4.375 0.285 4.545 2.320 ;
          RECT 7.705 1.840 7.875 2.320 ;
          RECT 4.375 2.320 7.875 2.490 ;
          RECT 7.705 2.490 7.875 2.885 ;
          RECT 9.365 2.215 9.535 2.885 ;
          RECT 0.635 2.215 0.805 3.245 ;
          RECT 8.535 2.215 8.705 3.245 ;
          RECT 0.000 3.245 10.080 3.415 ;
      LAYER met1 ;
          RECT 2.985 0.440 7.095 0.670 ;
          RECT 5.875 1.040 6.135 1.360 ;
          RECT 5.935 1.360 6.075 1.550 ;
          RECT 5.860 1.550 6.150 1.780 ;
          RECT 0.575 1.550 0.865 1.780 ;
          RECT 1.655 1.550 1.945 1.780 ;
          RECT 0.650 1.780 0.790 2.660 ;
          RECT 1.730 1.780 1.870 2.660 ;
          RECT 0.575 2.660 9.595 2.890 ;
  END
END ug130_cml__fscl_out_1

MACRO ug130_cml__fscl_xor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__fscl_xor2_1 ;
  SIZE 14.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.955 1.490 5.125 1.840 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.315 1.490 8.485 1.840 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.490 3.205 1.840 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.490 4.165 1.840 ;
    END
  END B_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.935 0.325 12.105 1.490 ;
        RECT 11.100 1.490 12.105 1.840 ;
        RECT 5.435 0.340 5.605 2.320 ;
        RECT 6.995 0.340 7.165 2.320 ;
        RECT 11.935 1.840 12.105 2.320 ;
        RECT 12.775 2.215 12.945 2.320 ;
        RECT 5.435 2.320 12.945 2.490 ;
        RECT 12.775 2.490 12.945 2.885 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.275 0.325 9.445 1.490 ;
        RECT 9.275 1.490 10.280 1.840 ;
    END
  END X_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 1.060 14.880 1.340 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.020 14.880 2.300 ;
    END
  END VBP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 14.880 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 14.880 3.570 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.850 14.880 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  OBS
      LAYER li1 ;
          RECT 1.265 0.340 1.435 1.010 ;
          RECT 0.000 -0.085 14.880 0.085 ;
          RECT 10.605 0.085 10.775 0.655 ;
          RECT 0.635 0.085 0.805 1.010 ;
          RECT 1.895 0.085 2.065 1.010 ;
          RECT 2.525 0.340 2.695 1.010 ;
          RECT 3.605 0.340 3.775 1.010 ;
          RECT 4.085 0.340 4.255 1.010 ;
          RECT 6.515 0.340 6.685 1.010 ;
          RECT 3.125 0.340 3.295 1.035 ;
          RECT 4.955 0.340 5.125 1.035 ;
          RECT 8.315 0.340 8.485 1.035 ;
          RECT 6.035 0.340 6.205 1.750 ;
          RECT 7.835 0.340 8.005 1.750 ;
          RECT 1.580 1.490 1.750 1.840 ;
          RECT 13.605 1.490 13.775 1.840 ;
          RECT 14.435 2.215 14.605 2.885 ;
          RECT 13.605 2.215 13.775 3.245 ;
          RECT 0.000 3.245 14.880 3.415 ;
      LAYER met1 ;
          RECT 1.205 0.440 3.835 0.670 ;
          RECT 4.025 0.440 6.745 0.670 ;
          RECT 3.065 0.835 8.545 1.065 ;
          RECT 1.535 1.040 1.795 1.360 ;
          RECT 1.595 1.360 1.735 1.550 ;
          RECT 1.520 1.550 1.810 1.780 ;
          RECT 13.545 1.550 13.835 1.780 ;
          RECT 13.620 1.780 13.760 2.000 ;
          RECT 13.560 2.000 13.820 2.320 ;
          RECT 5.975 1.550 6.265 1.780 ;
          RECT 7.775 1.550 8.065 1.780 ;
          RECT 9.215 1.550 9.505 1.780 ;
          RECT 6.050 1.780 6.190 2.660 ;
          RECT 7.850 1.780 7.990 2.660 ;
          RECT 9.290 1.780 9.430 2.660 ;
          RECT 5.975 2.660 14.665 2.890 ;
  END
END ug130_cml__fscl_xor2_1

MACRO ug130_cml__tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ug130_cml__tap_1 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ug130_cml_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
          RECT 0.000 -0.085 0.480 0.085 ;
          RECT 0.155 0.085 0.325 0.545 ;
          RECT 0.155 2.785 0.325 3.245 ;
          RECT 0.000 3.245 0.480 3.415 ;
  END
END ug130_cml__tap_1

END LIBRARY
