VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bilt_bias_reference
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bilt_bias_reference 0 0 ;
  SIZE 74.880 BY 7.560 ;
  PIN VBIAS
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal5 ;
        RECT 0.480 0.000 1.080 7.560 ;
    END
  END VBIAS
  PIN LINE
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.760 0.000 9.760 7.560 ;
    END
  END LINE
  PIN LINE_P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.720 0.000 7.320 7.560 ;
    END
  END LINE_P
  PIN LINE_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.680 0.000 8.280 7.560 ;
    END
  END LINE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 69.940 3.560 74.880 4.000 ;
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
        RECT 0.000 0.000 74.880 0.220 ;
        RECT 0.000 7.340 74.880 7.560 ;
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
      RECT 11.060 0.220 71.380 3.560 ;
      RECT 11.060 3.560 69.940 4.000 ;
      RECT 11.060 4.000 71.380 7.340 ;
    LAYER Metal2 ;
      RECT 11.640 0.000 71.380 7.560 ;
    LAYER Metal3 ;
      RECT 0.480 0.000 71.380 7.560 ;
    LAYER Metal4 ;
      RECT 0.480 0.000 74.880 7.560 ;
    LAYER Metal5 ;
      RECT 1.440 0.000 74.880 7.560 ;
  END
END bilt_bias_reference
END LIBRARY
