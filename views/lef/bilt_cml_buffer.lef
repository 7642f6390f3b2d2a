VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bilt_cml_buffer
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bilt_cml_buffer 0 0 ;
  SIZE 184.800 BY 7.560 ;
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 163.040 0.000 163.340 0.600 ;
    END
  END IN_P
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 155.740 0.000 156.040 0.600 ;
    END
  END IN_N
  PIN LINE_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.720 0.000 7.320 7.560 ;
    END
  END LINE_P
  PIN LINE_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.680 0.000 8.280 7.560 ;
    END
  END LINE_N
  PIN LINE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.760 0.000 9.760 7.560 ;
    END
  END LINE
  PIN VBIAS
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0.480 0.000 1.080 7.560 ;
    END
  END VBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 180.040 3.560 184.800 4.000 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 6.480 0.000 9.760 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 184.800 0.220 ;
        RECT 0.000 7.340 184.800 7.560 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 11.520 0.000 17.040 7.560 ;
    END
  END VSS
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 1.440 0.000 4.720 7.560 ;
    END
  END VCC
  OBS
    LAYER Metal1 ;
      RECT 6.720 0.220 181.480 3.560 ;
      RECT 6.720 3.560 180.040 4.000 ;
      RECT 6.720 4.000 181.480 7.340 ;
    LAYER Metal2 ;
      RECT 10.000 0.000 155.740 0.600 ;
      RECT 10.000 0.600 163.340 7.560 ;
      RECT 156.040 0.000 163.040 0.600 ;
      RECT 163.340 0.000 183.280 7.560 ;
    LAYER Metal3 ;
      RECT 0.480 0.000 183.280 7.560 ;
    LAYER Metal4 ;
      RECT 0.480 0.000 184.800 7.560 ;
    LAYER Metal5 ;
      RECT 1.440 0.000 184.800 7.560 ;
  END
END bilt_cml_buffer
END LIBRARY
