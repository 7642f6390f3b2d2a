VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bilt_cml_under_taper4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bilt_cml_under_taper4 0 0 ;
  SIZE 185.280 BY 15.120 ;
  PIN LINE_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.720 0.000 7.320 15.120 ;
    END
  END LINE_P
  PIN LINE_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.680 0.000 8.280 15.120 ;
    END
  END LINE_N
  PIN LINE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.760 0.000 9.760 15.120 ;
    END
  END LINE
  PIN VBIAS
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0.480 0.000 1.080 15.120 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 11.120 72.960 11.560 ;
        RECT 180.540 3.560 185.280 4.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 6.480 0.000 9.760 15.120 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 185.280 0.220 ;
        RECT 0.000 7.340 185.280 7.780 ;
        RECT 0.000 14.900 72.960 15.120 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 11.520 0.000 17.040 15.120 ;
    END
  END VSS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.440 0.000 4.720 15.120 ;
    END
  END VCC
  PIN IN_P_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 163.040 0.000 163.340 0.600 ;
    END
  END IN_P_0
  PIN IN_N_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 155.740 0.000 156.040 0.600 ;
    END
  END IN_N_0
  PIN IN_1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 72.130 9.050 72.430 13.630 ;
    END
  END IN_1
  OBS
    LAYER Metal1 ;
      RECT 6.720 0.220 181.980 3.560 ;
      RECT 6.720 3.560 180.540 4.000 ;
      RECT 6.720 4.000 181.980 7.340 ;
      RECT 6.720 7.780 181.980 11.120 ;
      RECT 6.720 11.560 72.960 14.900 ;
      RECT 72.960 11.120 181.980 14.900 ;
    LAYER Metal2 ;
      RECT 9.760 0.000 155.740 0.600 ;
      RECT 9.760 0.600 163.340 9.050 ;
      RECT 9.760 9.050 72.130 13.630 ;
      RECT 9.760 13.630 183.780 15.120 ;
      RECT 72.430 9.050 183.780 13.630 ;
      RECT 156.040 0.000 163.040 0.600 ;
      RECT 163.340 0.000 183.780 9.050 ;
    LAYER Metal3 ;
      RECT 0.480 0.000 183.780 15.120 ;
    LAYER Metal4 ;
      RECT 0.480 0.000 185.280 15.120 ;
    LAYER Metal5 ;
      RECT 1.440 0.000 185.280 15.120 ;
  END
END bilt_cml_under_taper4
END LIBRARY
