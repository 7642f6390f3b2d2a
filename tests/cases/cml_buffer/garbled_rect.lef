MACRO bilt_cml_buffer
  CLASS CORE ;
  SIZE 70.080 BY 7.560 ;
  PIN IN_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 1.490 0.680 6.070 ;
    END
  END IN_P
  PIN IN_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 1.490 x 6.070 ;
    END
  END IN_N
END bilt_cml_buffer
