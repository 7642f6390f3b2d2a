VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bilt_bias_over_taper4
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bilt_bias_over_taper4 0 0 ;
  SIZE 74.880 BY 15.120 ;
  PIN LINE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.760 0.000 9.760 15.120 ;
    END
  END LINE
  PIN LINE_P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.720 0.000 7.320 15.120 ;
    END
  END LINE_P
  PIN LINE_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.680 0.000 8.280 15.120 ;
    END
  END LINE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 72.960 4.000 ;
        RECT 69.940 11.120 74.880 11.560 ;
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
        RECT 0.000 0.000 72.960 0.220 ;
        RECT 0.000 7.340 74.880 7.780 ;
        RECT 0.000 14.900 74.880 15.120 ;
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
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0.480 0.000 1.080 15.120 ;
    END
  END VBIAS
  PIN IN_0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 72.130 1.490 72.430 6.070 ;
    END
  END IN_0
  OBS
    LAYER Metal1 ;
      RECT 10.800 0.220 72.430 3.560 ;
      RECT 10.800 4.000 72.430 7.340 ;
      RECT 10.800 7.780 72.430 11.120 ;
      RECT 10.800 11.120 69.940 11.560 ;
      RECT 10.800 11.560 72.430 14.900 ;
    LAYER Metal2 ;
      RECT 9.760 0.000 71.760 15.120 ;
    LAYER Metal3 ;
      RECT 0.480 0.000 71.760 15.120 ;
    LAYER Metal4 ;
      RECT 0.480 0.000 74.880 15.120 ;
    LAYER Metal5 ;
      RECT 1.440 0.000 74.880 15.120 ;
  END
END bilt_bias_over_taper4
END LIBRARY
