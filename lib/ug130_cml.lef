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
        RECT 0.635 1.500 0.805 1.830 ;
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
          RECT 1.115 0.315 1.285 1.500 ;
          RECT 1.115 1.500 2.245 1.830 ;
          RECT 1.115 1.830 1.285 2.885 ;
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
        RECT 0.635 1.500 0.805 1.830 ;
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
          RECT 1.115 0.315 1.285 1.500 ;
          RECT 1.115 1.500 2.245 1.830 ;
          RECT 1.115 1.830 1.285 2.885 ;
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
        RECT 0.635 1.500 0.805 1.830 ;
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
        RECT 0.635 1.500 0.805 1.830 ;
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
          RECT 1.115 0.315 1.285 1.500 ;
          RECT 0.635 1.500 1.285 1.830 ;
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
          RECT 0.635 1.500 1.285 1.830 ;
          RECT 1.115 1.830 1.285 2.885 ;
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
          RECT 4.235 0.085 4.405 1.460 ;
          RECT 1.595 1.500 1.765 3.245 ;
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
          RECT 2.075 0.085 2.245 1.460 ;
          RECT 0.875 1.500 1.045 3.245 ;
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
