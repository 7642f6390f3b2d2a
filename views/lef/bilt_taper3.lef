VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO bilt_taper3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN bilt_taper3 0 0 ;
  SIZE 54.240 BY 7.560 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 53.260 1.490 53.560 6.070 ;
    END
  END IN
  PIN LINE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.560 0.000 14.560 7.560 ;
    END
  END LINE
  PIN LINE_P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.520 0.000 12.120 7.560 ;
    END
  END LINE_P
  PIN LINE_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 12.480 0.000 13.080 7.560 ;
    END
  END LINE_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 11.280 0.000 14.560 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 6.360 0.000 9.640 7.560 ;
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
  PIN VBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 0.480 0.000 1.080 7.560 ;
    END
  END VBIAS
  OBS
    LAYER Metal1 ;
      RECT 0.000 -0.220 54.240 0.220 ;
      RECT 0.000 3.560 54.240 4.000 ;
      RECT 0.000 7.340 54.240 7.780 ;
      RECT 15.600 0.220 16.800 0.960 ;
      RECT 15.600 6.600 16.800 7.340 ;
      RECT 18.040 0.480 18.300 1.280 ;
      RECT 18.040 2.060 18.300 3.260 ;
      RECT 18.040 4.300 18.300 5.500 ;
      RECT 18.040 6.280 18.300 7.080 ;
      RECT 18.295 1.520 43.960 1.780 ;
      RECT 18.295 5.780 43.960 6.040 ;
      RECT 18.550 0.480 18.810 1.280 ;
      RECT 18.550 2.060 18.810 3.260 ;
      RECT 18.550 4.300 18.810 5.500 ;
      RECT 18.550 6.280 18.810 7.080 ;
      RECT 19.060 0.480 19.320 1.280 ;
      RECT 19.060 2.060 19.320 3.260 ;
      RECT 19.060 4.300 19.320 5.500 ;
      RECT 19.060 6.280 19.320 7.080 ;
      RECT 19.570 0.480 19.830 1.280 ;
      RECT 19.570 2.060 19.830 3.260 ;
      RECT 19.570 4.300 19.830 5.500 ;
      RECT 19.570 6.280 19.830 7.080 ;
      RECT 20.080 0.480 20.340 1.280 ;
      RECT 20.080 2.060 20.340 3.260 ;
      RECT 20.080 4.300 20.340 5.500 ;
      RECT 20.080 6.280 20.340 7.080 ;
      RECT 20.590 0.480 20.850 1.280 ;
      RECT 20.590 2.060 20.850 3.260 ;
      RECT 20.590 4.300 20.850 5.500 ;
      RECT 20.590 6.280 20.850 7.080 ;
      RECT 21.100 0.480 21.360 1.280 ;
      RECT 21.100 2.060 21.360 3.260 ;
      RECT 21.100 4.300 21.360 5.500 ;
      RECT 21.100 6.280 21.360 7.080 ;
      RECT 21.610 0.480 21.870 1.280 ;
      RECT 21.610 2.060 21.870 3.260 ;
      RECT 21.610 4.300 21.870 5.500 ;
      RECT 21.610 6.280 21.870 7.080 ;
      RECT 22.120 0.480 22.380 1.280 ;
      RECT 22.120 2.060 22.380 3.260 ;
      RECT 22.120 4.300 22.380 5.500 ;
      RECT 22.120 6.280 22.380 7.080 ;
      RECT 22.630 0.480 22.890 1.280 ;
      RECT 22.630 2.060 22.890 3.260 ;
      RECT 22.630 4.300 22.890 5.500 ;
      RECT 22.630 6.280 22.890 7.080 ;
      RECT 23.140 0.480 23.400 1.280 ;
      RECT 23.140 2.060 23.400 3.260 ;
      RECT 23.140 4.300 23.400 5.500 ;
      RECT 23.140 6.280 23.400 7.080 ;
      RECT 23.650 0.480 23.910 1.280 ;
      RECT 23.650 2.060 23.910 3.260 ;
      RECT 23.650 4.300 23.910 5.500 ;
      RECT 23.650 6.280 23.910 7.080 ;
      RECT 24.160 0.480 24.420 1.280 ;
      RECT 24.160 2.060 24.420 3.260 ;
      RECT 24.160 4.300 24.420 5.500 ;
      RECT 24.160 6.280 24.420 7.080 ;
      RECT 24.670 0.480 24.930 1.280 ;
      RECT 24.670 2.060 24.930 3.260 ;
      RECT 24.670 4.300 24.930 5.500 ;
      RECT 24.670 6.280 24.930 7.080 ;
      RECT 25.180 0.480 25.440 1.280 ;
      RECT 25.180 2.060 25.440 3.260 ;
      RECT 25.180 4.300 25.440 5.500 ;
      RECT 25.180 6.280 25.440 7.080 ;
      RECT 25.690 0.480 25.950 1.280 ;
      RECT 25.690 2.060 25.950 3.260 ;
      RECT 25.690 4.300 25.950 5.500 ;
      RECT 25.690 6.280 25.950 7.080 ;
      RECT 26.200 0.480 26.460 1.280 ;
      RECT 26.200 2.060 26.460 3.260 ;
      RECT 26.200 4.300 26.460 5.500 ;
      RECT 26.200 6.280 26.460 7.080 ;
      RECT 26.710 0.480 26.970 1.280 ;
      RECT 26.710 2.060 26.970 3.260 ;
      RECT 26.710 4.300 26.970 5.500 ;
      RECT 26.710 6.280 26.970 7.080 ;
      RECT 27.220 0.480 27.480 1.280 ;
      RECT 27.220 2.060 27.480 3.260 ;
      RECT 27.220 4.300 27.480 5.500 ;
      RECT 27.220 6.280 27.480 7.080 ;
      RECT 27.730 0.480 27.990 1.280 ;
      RECT 27.730 2.060 27.990 3.260 ;
      RECT 27.730 4.300 27.990 5.500 ;
      RECT 27.730 6.280 27.990 7.080 ;
      RECT 28.240 0.480 28.500 1.280 ;
      RECT 28.240 2.060 28.500 3.260 ;
      RECT 28.240 4.300 28.500 5.500 ;
      RECT 28.240 6.280 28.500 7.080 ;
      RECT 28.750 0.480 29.010 1.280 ;
      RECT 28.750 2.060 29.010 3.260 ;
      RECT 28.750 4.300 29.010 5.500 ;
      RECT 28.750 6.280 29.010 7.080 ;
      RECT 29.260 0.480 29.520 1.280 ;
      RECT 29.260 2.060 29.520 3.260 ;
      RECT 29.260 4.300 29.520 5.500 ;
      RECT 29.260 6.280 29.520 7.080 ;
      RECT 29.770 0.480 30.030 1.280 ;
      RECT 29.770 2.060 30.030 3.260 ;
      RECT 29.770 4.300 30.030 5.500 ;
      RECT 29.770 6.280 30.030 7.080 ;
      RECT 30.280 0.480 30.540 1.280 ;
      RECT 30.280 2.060 30.540 3.260 ;
      RECT 30.280 4.300 30.540 5.500 ;
      RECT 30.280 6.280 30.540 7.080 ;
      RECT 30.790 0.480 31.050 1.280 ;
      RECT 30.790 2.060 31.050 3.260 ;
      RECT 30.790 4.300 31.050 5.500 ;
      RECT 30.790 6.280 31.050 7.080 ;
      RECT 31.300 0.480 31.560 1.280 ;
      RECT 31.300 2.060 31.560 3.260 ;
      RECT 31.300 4.300 31.560 5.500 ;
      RECT 31.300 6.280 31.560 7.080 ;
      RECT 31.810 0.480 32.070 1.280 ;
      RECT 31.810 2.060 32.070 3.260 ;
      RECT 31.810 4.300 32.070 5.500 ;
      RECT 31.810 6.280 32.070 7.080 ;
      RECT 32.320 0.480 32.580 1.280 ;
      RECT 32.320 2.060 32.580 3.260 ;
      RECT 32.320 4.300 32.580 5.500 ;
      RECT 32.320 6.280 32.580 7.080 ;
      RECT 32.830 0.480 33.090 1.280 ;
      RECT 32.830 2.060 33.090 3.260 ;
      RECT 32.830 4.300 33.090 5.500 ;
      RECT 32.830 6.280 33.090 7.080 ;
      RECT 33.340 0.480 33.600 1.280 ;
      RECT 33.340 2.060 33.600 3.260 ;
      RECT 33.340 4.300 33.600 5.500 ;
      RECT 33.340 6.280 33.600 7.080 ;
      RECT 33.850 0.480 34.110 1.280 ;
      RECT 33.850 2.060 34.110 3.260 ;
      RECT 33.850 4.300 34.110 5.500 ;
      RECT 33.850 6.280 34.110 7.080 ;
      RECT 34.360 0.480 34.620 1.280 ;
      RECT 34.360 2.060 34.620 3.260 ;
      RECT 34.360 4.300 34.620 5.500 ;
      RECT 34.360 6.280 34.620 7.080 ;
      RECT 34.870 0.480 35.130 1.280 ;
      RECT 34.870 2.060 35.130 3.260 ;
      RECT 34.870 4.300 35.130 5.500 ;
      RECT 34.870 6.280 35.130 7.080 ;
      RECT 35.380 0.480 35.640 1.280 ;
      RECT 35.380 2.060 35.640 3.260 ;
      RECT 35.380 4.300 35.640 5.500 ;
      RECT 35.380 6.280 35.640 7.080 ;
      RECT 35.890 0.480 36.150 1.280 ;
      RECT 35.890 2.060 36.150 3.260 ;
      RECT 35.890 4.300 36.150 5.500 ;
      RECT 35.890 6.280 36.150 7.080 ;
      RECT 36.400 0.480 36.660 1.280 ;
      RECT 36.400 2.060 36.660 3.260 ;
      RECT 36.400 4.300 36.660 5.500 ;
      RECT 36.400 6.280 36.660 7.080 ;
      RECT 36.910 0.480 37.170 1.280 ;
      RECT 36.910 2.060 37.170 3.260 ;
      RECT 36.910 4.300 37.170 5.500 ;
      RECT 36.910 6.280 37.170 7.080 ;
      RECT 37.420 0.480 37.680 1.280 ;
      RECT 37.420 2.060 37.680 3.260 ;
      RECT 37.420 4.300 37.680 5.500 ;
      RECT 37.420 6.280 37.680 7.080 ;
      RECT 37.930 0.480 38.190 1.280 ;
      RECT 37.930 2.060 38.190 3.260 ;
      RECT 37.930 4.300 38.190 5.500 ;
      RECT 37.930 6.280 38.190 7.080 ;
      RECT 38.440 0.480 38.700 1.280 ;
      RECT 38.440 2.060 38.700 3.260 ;
      RECT 38.440 4.300 38.700 5.500 ;
      RECT 38.440 6.280 38.700 7.080 ;
      RECT 38.950 0.480 39.210 1.280 ;
      RECT 38.950 2.060 39.210 3.260 ;
      RECT 38.950 4.300 39.210 5.500 ;
      RECT 38.950 6.280 39.210 7.080 ;
      RECT 39.460 0.480 39.720 1.280 ;
      RECT 39.460 2.060 39.720 3.260 ;
      RECT 39.460 4.300 39.720 5.500 ;
      RECT 39.460 6.280 39.720 7.080 ;
      RECT 39.970 0.480 40.230 1.280 ;
      RECT 39.970 2.060 40.230 3.260 ;
      RECT 39.970 4.300 40.230 5.500 ;
      RECT 39.970 6.280 40.230 7.080 ;
      RECT 40.480 0.480 40.740 1.280 ;
      RECT 40.480 2.060 40.740 3.260 ;
      RECT 40.480 4.300 40.740 5.500 ;
      RECT 40.480 6.280 40.740 7.080 ;
      RECT 40.990 0.480 41.250 1.280 ;
      RECT 40.990 2.060 41.250 3.260 ;
      RECT 40.990 4.300 41.250 5.500 ;
      RECT 40.990 6.280 41.250 7.080 ;
      RECT 41.500 0.480 41.760 1.280 ;
      RECT 41.500 2.060 41.760 3.260 ;
      RECT 41.500 4.300 41.760 5.500 ;
      RECT 41.500 6.280 41.760 7.080 ;
      RECT 42.010 0.480 42.270 1.280 ;
      RECT 42.010 2.060 42.270 3.260 ;
      RECT 42.010 4.300 42.270 5.500 ;
      RECT 42.010 6.280 42.270 7.080 ;
      RECT 42.520 0.480 42.780 1.280 ;
      RECT 42.520 2.060 42.780 3.260 ;
      RECT 42.520 4.300 42.780 5.500 ;
      RECT 42.520 6.280 42.780 7.080 ;
      RECT 43.030 0.480 43.290 1.280 ;
      RECT 43.030 2.060 43.290 3.260 ;
      RECT 43.030 4.300 43.290 5.500 ;
      RECT 43.030 6.280 43.290 7.080 ;
      RECT 44.770 0.480 45.030 1.280 ;
      RECT 44.770 2.060 45.030 3.260 ;
      RECT 44.770 4.300 45.030 5.500 ;
      RECT 44.770 6.280 45.030 7.080 ;
      RECT 45.025 1.520 50.800 1.780 ;
      RECT 45.025 5.780 50.800 6.040 ;
      RECT 45.280 0.480 45.540 1.280 ;
      RECT 45.280 2.060 45.540 3.260 ;
      RECT 45.280 4.300 45.540 5.500 ;
      RECT 45.280 6.280 45.540 7.080 ;
      RECT 45.790 0.480 46.050 1.280 ;
      RECT 45.790 2.060 46.050 3.260 ;
      RECT 45.790 4.300 46.050 5.500 ;
      RECT 45.790 6.280 46.050 7.080 ;
      RECT 46.300 0.480 46.560 1.280 ;
      RECT 46.300 2.060 46.560 3.260 ;
      RECT 46.300 4.300 46.560 5.500 ;
      RECT 46.300 6.280 46.560 7.080 ;
      RECT 46.810 0.480 47.070 1.280 ;
      RECT 46.810 2.060 47.070 3.260 ;
      RECT 46.810 4.300 47.070 5.500 ;
      RECT 46.810 6.280 47.070 7.080 ;
      RECT 47.320 0.480 47.580 1.280 ;
      RECT 47.320 2.060 47.580 3.260 ;
      RECT 47.320 4.300 47.580 5.500 ;
      RECT 47.320 6.280 47.580 7.080 ;
      RECT 47.830 0.480 48.090 1.280 ;
      RECT 47.830 2.060 48.090 3.260 ;
      RECT 47.830 4.300 48.090 5.500 ;
      RECT 47.830 6.280 48.090 7.080 ;
      RECT 48.340 0.480 48.600 1.280 ;
      RECT 48.340 2.060 48.600 3.260 ;
      RECT 48.340 4.300 48.600 5.500 ;
      RECT 48.340 6.280 48.600 7.080 ;
      RECT 48.850 0.480 49.110 1.280 ;
      RECT 48.850 2.060 49.110 3.260 ;
      RECT 48.850 4.300 49.110 5.500 ;
      RECT 48.850 6.280 49.110 7.080 ;
      RECT 49.360 0.480 49.620 1.280 ;
      RECT 49.360 2.060 49.620 3.260 ;
      RECT 49.360 4.300 49.620 5.500 ;
      RECT 49.360 6.280 49.620 7.080 ;
      RECT 49.870 0.480 50.130 1.280 ;
      RECT 49.870 2.060 50.130 3.260 ;
      RECT 49.870 4.300 50.130 5.500 ;
      RECT 49.870 6.280 50.130 7.080 ;
      RECT 51.610 0.480 51.870 1.280 ;
      RECT 51.610 2.060 51.870 3.260 ;
      RECT 51.610 4.300 51.870 5.500 ;
      RECT 51.610 6.280 51.870 7.080 ;
      RECT 51.865 1.520 53.560 1.780 ;
      RECT 51.865 5.780 53.560 6.040 ;
      RECT 52.120 0.480 52.380 1.280 ;
      RECT 52.120 2.060 52.380 3.260 ;
      RECT 52.120 4.300 52.380 5.500 ;
      RECT 52.120 6.280 52.380 7.080 ;
      RECT 52.630 0.480 52.890 1.280 ;
      RECT 52.630 2.060 52.890 3.260 ;
      RECT 52.630 4.300 52.890 5.500 ;
      RECT 52.630 6.280 52.890 7.080 ;
    LAYER Metal2 ;
      RECT 14.560 1.490 43.030 1.840 ;
      RECT 14.560 5.720 43.030 6.070 ;
      RECT 15.600 0.000 16.800 0.960 ;
      RECT 15.600 3.560 16.800 4.000 ;
      RECT 15.600 6.600 16.800 7.560 ;
      RECT 18.040 0.480 18.300 1.280 ;
      RECT 18.040 2.060 18.300 3.260 ;
      RECT 18.040 4.300 18.300 5.500 ;
      RECT 18.040 6.280 18.300 7.080 ;
      RECT 18.550 0.480 18.810 1.490 ;
      RECT 18.550 1.840 18.810 5.720 ;
      RECT 18.550 6.070 18.810 7.080 ;
      RECT 19.060 0.480 19.320 1.280 ;
      RECT 19.060 2.060 19.320 3.260 ;
      RECT 19.060 4.300 19.320 5.500 ;
      RECT 19.060 6.280 19.320 7.080 ;
      RECT 19.570 0.480 19.830 1.490 ;
      RECT 19.570 1.840 19.830 5.720 ;
      RECT 19.570 6.070 19.830 7.080 ;
      RECT 20.080 0.480 20.340 1.280 ;
      RECT 20.080 2.060 20.340 3.260 ;
      RECT 20.080 4.300 20.340 5.500 ;
      RECT 20.080 6.280 20.340 7.080 ;
      RECT 20.590 0.480 20.850 1.490 ;
      RECT 20.590 1.840 20.850 5.720 ;
      RECT 20.590 6.070 20.850 7.080 ;
      RECT 21.100 0.480 21.360 1.280 ;
      RECT 21.100 2.060 21.360 3.260 ;
      RECT 21.100 4.300 21.360 5.500 ;
      RECT 21.100 6.280 21.360 7.080 ;
      RECT 21.610 0.480 21.870 1.490 ;
      RECT 21.610 1.840 21.870 5.720 ;
      RECT 21.610 6.070 21.870 7.080 ;
      RECT 22.120 0.480 22.380 1.280 ;
      RECT 22.120 2.060 22.380 3.260 ;
      RECT 22.120 4.300 22.380 5.500 ;
      RECT 22.120 6.280 22.380 7.080 ;
      RECT 22.630 0.480 22.890 1.490 ;
      RECT 22.630 1.840 22.890 5.720 ;
      RECT 22.630 6.070 22.890 7.080 ;
      RECT 23.140 0.480 23.400 1.280 ;
      RECT 23.140 2.060 23.400 3.260 ;
      RECT 23.140 4.300 23.400 5.500 ;
      RECT 23.140 6.280 23.400 7.080 ;
      RECT 23.650 0.480 23.910 1.490 ;
      RECT 23.650 1.840 23.910 5.720 ;
      RECT 23.650 6.070 23.910 7.080 ;
      RECT 24.160 0.480 24.420 1.280 ;
      RECT 24.160 2.060 24.420 3.260 ;
      RECT 24.160 4.300 24.420 5.500 ;
      RECT 24.160 6.280 24.420 7.080 ;
      RECT 24.670 0.480 24.930 1.490 ;
      RECT 24.670 1.840 24.930 5.720 ;
      RECT 24.670 6.070 24.930 7.080 ;
      RECT 25.180 0.480 25.440 1.280 ;
      RECT 25.180 2.060 25.440 3.260 ;
      RECT 25.180 4.300 25.440 5.500 ;
      RECT 25.180 6.280 25.440 7.080 ;
      RECT 25.690 0.480 25.950 1.490 ;
      RECT 25.690 1.840 25.950 5.720 ;
      RECT 25.690 6.070 25.950 7.080 ;
      RECT 26.200 0.480 26.460 1.280 ;
      RECT 26.200 2.060 26.460 3.260 ;
      RECT 26.200 4.300 26.460 5.500 ;
      RECT 26.200 6.280 26.460 7.080 ;
      RECT 26.710 0.480 26.970 1.490 ;
      RECT 26.710 1.840 26.970 5.720 ;
      RECT 26.710 6.070 26.970 7.080 ;
      RECT 27.220 0.480 27.480 1.280 ;
      RECT 27.220 2.060 27.480 3.260 ;
      RECT 27.220 4.300 27.480 5.500 ;
      RECT 27.220 6.280 27.480 7.080 ;
      RECT 27.730 0.480 27.990 1.490 ;
      RECT 27.730 1.840 27.990 5.720 ;
      RECT 27.730 6.070 27.990 7.080 ;
      RECT 28.240 0.480 28.500 1.280 ;
      RECT 28.240 2.060 28.500 3.260 ;
      RECT 28.240 4.300 28.500 5.500 ;
      RECT 28.240 6.280 28.500 7.080 ;
      RECT 28.750 0.480 29.010 1.490 ;
      RECT 28.750 1.840 29.010 5.720 ;
      RECT 28.750 6.070 29.010 7.080 ;
      RECT 29.260 0.480 29.520 1.280 ;
      RECT 29.260 2.060 29.520 3.260 ;
      RECT 29.260 4.300 29.520 5.500 ;
      RECT 29.260 6.280 29.520 7.080 ;
      RECT 29.770 0.480 30.030 1.490 ;
      RECT 29.770 1.840 30.030 5.720 ;
      RECT 29.770 6.070 30.030 7.080 ;
      RECT 30.280 0.480 30.540 1.280 ;
      RECT 30.280 2.060 30.540 3.260 ;
      RECT 30.280 4.300 30.540 5.500 ;
      RECT 30.280 6.280 30.540 7.080 ;
      RECT 30.790 0.480 31.050 1.490 ;
      RECT 30.790 1.840 31.050 5.720 ;
      RECT 30.790 6.070 31.050 7.080 ;
      RECT 31.300 0.480 31.560 1.280 ;
      RECT 31.300 2.060 31.560 3.260 ;
      RECT 31.300 4.300 31.560 5.500 ;
      RECT 31.300 6.280 31.560 7.080 ;
      RECT 31.810 0.480 32.070 1.490 ;
      RECT 31.810 1.840 32.070 5.720 ;
      RECT 31.810 6.070 32.070 7.080 ;
      RECT 32.320 0.480 32.580 1.280 ;
      RECT 32.320 2.060 32.580 3.260 ;
      RECT 32.320 4.300 32.580 5.500 ;
      RECT 32.320 6.280 32.580 7.080 ;
      RECT 32.830 0.480 33.090 1.490 ;
      RECT 32.830 1.840 33.090 5.720 ;
      RECT 32.830 6.070 33.090 7.080 ;
      RECT 33.340 0.480 33.600 1.280 ;
      RECT 33.340 2.060 33.600 3.260 ;
      RECT 33.340 4.300 33.600 5.500 ;
      RECT 33.340 6.280 33.600 7.080 ;
      RECT 33.850 0.480 34.110 1.490 ;
      RECT 33.850 1.840 34.110 5.720 ;
      RECT 33.850 6.070 34.110 7.080 ;
      RECT 34.360 0.480 34.620 1.280 ;
      RECT 34.360 2.060 34.620 3.260 ;
      RECT 34.360 4.300 34.620 5.500 ;
      RECT 34.360 6.280 34.620 7.080 ;
      RECT 34.870 0.480 35.130 1.490 ;
      RECT 34.870 1.840 35.130 5.720 ;
      RECT 34.870 6.070 35.130 7.080 ;
      RECT 35.380 0.480 35.640 1.280 ;
      RECT 35.380 2.060 35.640 3.260 ;
      RECT 35.380 4.300 35.640 5.500 ;
      RECT 35.380 6.280 35.640 7.080 ;
      RECT 35.890 0.480 36.150 1.490 ;
      RECT 35.890 1.840 36.150 5.720 ;
      RECT 35.890 6.070 36.150 7.080 ;
      RECT 36.400 0.480 36.660 1.280 ;
      RECT 36.400 2.060 36.660 3.260 ;
      RECT 36.400 4.300 36.660 5.500 ;
      RECT 36.400 6.280 36.660 7.080 ;
      RECT 36.910 0.480 37.170 1.490 ;
      RECT 36.910 1.840 37.170 5.720 ;
      RECT 36.910 6.070 37.170 7.080 ;
      RECT 37.420 0.480 37.680 1.280 ;
      RECT 37.420 2.060 37.680 3.260 ;
      RECT 37.420 4.300 37.680 5.500 ;
      RECT 37.420 6.280 37.680 7.080 ;
      RECT 37.930 0.480 38.190 1.490 ;
      RECT 37.930 1.840 38.190 5.720 ;
      RECT 37.930 6.070 38.190 7.080 ;
      RECT 38.440 0.480 38.700 1.280 ;
      RECT 38.440 2.060 38.700 3.260 ;
      RECT 38.440 4.300 38.700 5.500 ;
      RECT 38.440 6.280 38.700 7.080 ;
      RECT 38.950 0.480 39.210 1.490 ;
      RECT 38.950 1.840 39.210 5.720 ;
      RECT 38.950 6.070 39.210 7.080 ;
      RECT 39.460 0.480 39.720 1.280 ;
      RECT 39.460 2.060 39.720 3.260 ;
      RECT 39.460 4.300 39.720 5.500 ;
      RECT 39.460 6.280 39.720 7.080 ;
      RECT 39.970 0.480 40.230 1.490 ;
      RECT 39.970 1.840 40.230 5.720 ;
      RECT 39.970 6.070 40.230 7.080 ;
      RECT 40.480 0.480 40.740 1.280 ;
      RECT 40.480 2.060 40.740 3.260 ;
      RECT 40.480 4.300 40.740 5.500 ;
      RECT 40.480 6.280 40.740 7.080 ;
      RECT 40.990 0.480 41.250 1.490 ;
      RECT 40.990 1.840 41.250 5.720 ;
      RECT 40.990 6.070 41.250 7.080 ;
      RECT 41.500 0.480 41.760 1.280 ;
      RECT 41.500 2.060 41.760 3.260 ;
      RECT 41.500 4.300 41.760 5.500 ;
      RECT 41.500 6.280 41.760 7.080 ;
      RECT 42.010 0.480 42.270 1.490 ;
      RECT 42.010 1.840 42.270 5.720 ;
      RECT 42.010 6.070 42.270 7.080 ;
      RECT 42.520 0.480 42.780 1.280 ;
      RECT 42.520 2.060 42.780 3.260 ;
      RECT 42.520 4.300 42.780 5.500 ;
      RECT 42.520 6.280 42.780 7.080 ;
      RECT 43.030 0.480 43.290 7.080 ;
      RECT 43.660 1.490 49.360 1.840 ;
      RECT 43.660 5.720 49.360 6.070 ;
      RECT 44.770 0.480 45.030 1.280 ;
      RECT 44.770 2.060 45.030 3.260 ;
      RECT 44.770 4.300 45.030 5.500 ;
      RECT 44.770 6.280 45.030 7.080 ;
      RECT 45.280 0.480 45.540 1.490 ;
      RECT 45.280 1.840 45.540 5.720 ;
      RECT 45.280 6.070 45.540 7.080 ;
      RECT 45.790 0.480 46.050 1.280 ;
      RECT 45.790 2.060 46.050 3.260 ;
      RECT 45.790 4.300 46.050 5.500 ;
      RECT 45.790 6.280 46.050 7.080 ;
      RECT 46.300 0.480 46.560 1.490 ;
      RECT 46.300 1.840 46.560 5.720 ;
      RECT 46.300 6.070 46.560 7.080 ;
      RECT 46.810 0.480 47.070 1.280 ;
      RECT 46.810 2.060 47.070 3.260 ;
      RECT 46.810 4.300 47.070 5.500 ;
      RECT 46.810 6.280 47.070 7.080 ;
      RECT 47.320 0.480 47.580 1.490 ;
      RECT 47.320 1.840 47.580 5.720 ;
      RECT 47.320 6.070 47.580 7.080 ;
      RECT 47.830 0.480 48.090 1.280 ;
      RECT 47.830 2.060 48.090 3.260 ;
      RECT 47.830 4.300 48.090 5.500 ;
      RECT 47.830 6.280 48.090 7.080 ;
      RECT 48.340 0.480 48.600 1.490 ;
      RECT 48.340 1.840 48.600 5.720 ;
      RECT 48.340 6.070 48.600 7.080 ;
      RECT 48.850 0.480 49.110 1.280 ;
      RECT 48.850 2.060 49.110 3.260 ;
      RECT 48.850 4.300 49.110 5.500 ;
      RECT 48.850 6.280 49.110 7.080 ;
      RECT 49.360 0.480 49.620 7.080 ;
      RECT 49.870 0.480 50.130 1.280 ;
      RECT 49.870 2.060 50.130 3.260 ;
      RECT 49.870 4.300 50.130 5.500 ;
      RECT 49.870 6.280 50.130 7.080 ;
      RECT 50.500 1.490 52.120 1.840 ;
      RECT 50.500 5.720 52.120 6.070 ;
      RECT 51.610 0.480 51.870 1.280 ;
      RECT 51.610 2.060 51.870 3.260 ;
      RECT 51.610 4.300 51.870 5.500 ;
      RECT 51.610 6.280 51.870 7.080 ;
      RECT 52.120 0.480 52.380 7.080 ;
      RECT 52.630 0.480 52.890 1.280 ;
      RECT 52.630 2.060 52.890 3.260 ;
      RECT 52.630 4.300 52.890 5.500 ;
      RECT 52.630 6.280 52.890 7.080 ;
    LAYER Metal3 ;
      RECT 15.600 0.000 16.800 0.960 ;
      RECT 15.600 3.560 16.800 4.000 ;
      RECT 15.600 6.600 16.800 7.560 ;
      RECT 18.040 0.480 18.300 1.280 ;
      RECT 18.040 2.060 18.300 3.260 ;
      RECT 18.040 4.300 18.300 5.500 ;
      RECT 18.040 6.280 18.300 7.080 ;
      RECT 19.060 0.480 19.320 1.280 ;
      RECT 19.060 2.060 19.320 3.260 ;
      RECT 19.060 4.300 19.320 5.500 ;
      RECT 19.060 6.280 19.320 7.080 ;
      RECT 20.080 0.480 20.340 1.280 ;
      RECT 20.080 2.060 20.340 3.260 ;
      RECT 20.080 4.300 20.340 5.500 ;
      RECT 20.080 6.280 20.340 7.080 ;
      RECT 21.100 0.480 21.360 1.280 ;
      RECT 21.100 2.060 21.360 3.260 ;
      RECT 21.100 4.300 21.360 5.500 ;
      RECT 21.100 6.280 21.360 7.080 ;
      RECT 22.120 0.480 22.380 1.280 ;
      RECT 22.120 2.060 22.380 3.260 ;
      RECT 22.120 4.300 22.380 5.500 ;
      RECT 22.120 6.280 22.380 7.080 ;
      RECT 23.140 0.480 23.400 1.280 ;
      RECT 23.140 2.060 23.400 3.260 ;
      RECT 23.140 4.300 23.400 5.500 ;
      RECT 23.140 6.280 23.400 7.080 ;
      RECT 24.160 0.480 24.420 1.280 ;
      RECT 24.160 2.060 24.420 3.260 ;
      RECT 24.160 4.300 24.420 5.500 ;
      RECT 24.160 6.280 24.420 7.080 ;
      RECT 25.180 0.480 25.440 1.280 ;
      RECT 25.180 2.060 25.440 3.260 ;
      RECT 25.180 4.300 25.440 5.500 ;
      RECT 25.180 6.280 25.440 7.080 ;
      RECT 26.200 0.480 26.460 1.280 ;
      RECT 26.200 2.060 26.460 3.260 ;
      RECT 26.200 4.300 26.460 5.500 ;
      RECT 26.200 6.280 26.460 7.080 ;
      RECT 27.220 0.480 27.480 1.280 ;
      RECT 27.220 2.060 27.480 3.260 ;
      RECT 27.220 4.300 27.480 5.500 ;
      RECT 27.220 6.280 27.480 7.080 ;
      RECT 28.240 0.480 28.500 1.280 ;
      RECT 28.240 2.060 28.500 3.260 ;
      RECT 28.240 4.300 28.500 5.500 ;
      RECT 28.240 6.280 28.500 7.080 ;
      RECT 29.260 0.480 29.520 1.280 ;
      RECT 29.260 2.060 29.520 3.260 ;
      RECT 29.260 4.300 29.520 5.500 ;
      RECT 29.260 6.280 29.520 7.080 ;
      RECT 30.280 0.480 30.540 1.280 ;
      RECT 30.280 2.060 30.540 3.260 ;
      RECT 30.280 4.300 30.540 5.500 ;
      RECT 30.280 6.280 30.540 7.080 ;
      RECT 31.300 0.480 31.560 1.280 ;
      RECT 31.300 2.060 31.560 3.260 ;
      RECT 31.300 4.300 31.560 5.500 ;
      RECT 31.300 6.280 31.560 7.080 ;
      RECT 32.320 0.480 32.580 1.280 ;
      RECT 32.320 2.060 32.580 3.260 ;
      RECT 32.320 4.300 32.580 5.500 ;
      RECT 32.320 6.280 32.580 7.080 ;
      RECT 33.340 0.480 33.600 1.280 ;
      RECT 33.340 2.060 33.600 3.260 ;
      RECT 33.340 4.300 33.600 5.500 ;
      RECT 33.340 6.280 33.600 7.080 ;
      RECT 34.360 0.480 34.620 1.280 ;
      RECT 34.360 2.060 34.620 3.260 ;
      RECT 34.360 4.300 34.620 5.500 ;
      RECT 34.360 6.280 34.620 7.080 ;
      RECT 35.380 0.480 35.640 1.280 ;
      RECT 35.380 2.060 35.640 3.260 ;
      RECT 35.380 4.300 35.640 5.500 ;
      RECT 35.380 6.280 35.640 7.080 ;
      RECT 36.400 0.480 36.660 1.280 ;
      RECT 36.400 2.060 36.660 3.260 ;
      RECT 36.400 4.300 36.660 5.500 ;
      RECT 36.400 6.280 36.660 7.080 ;
      RECT 37.420 0.480 37.680 1.280 ;
      RECT 37.420 2.060 37.680 3.260 ;
      RECT 37.420 4.300 37.680 5.500 ;
      RECT 37.420 6.280 37.680 7.080 ;
      RECT 38.440 0.480 38.700 1.280 ;
      RECT 38.440 2.060 38.700 3.260 ;
      RECT 38.440 4.300 38.700 5.500 ;
      RECT 38.440 6.280 38.700 7.080 ;
      RECT 39.460 0.480 39.720 1.280 ;
      RECT 39.460 2.060 39.720 3.260 ;
      RECT 39.460 4.300 39.720 5.500 ;
      RECT 39.460 6.280 39.720 7.080 ;
      RECT 40.480 0.480 40.740 1.280 ;
      RECT 40.480 2.060 40.740 3.260 ;
      RECT 40.480 4.300 40.740 5.500 ;
      RECT 40.480 6.280 40.740 7.080 ;
      RECT 41.500 0.480 41.760 1.280 ;
      RECT 41.500 2.060 41.760 3.260 ;
      RECT 41.500 4.300 41.760 5.500 ;
      RECT 41.500 6.280 41.760 7.080 ;
      RECT 42.520 0.480 42.780 1.280 ;
      RECT 42.520 2.060 42.780 3.260 ;
      RECT 42.520 4.300 42.780 5.500 ;
      RECT 42.520 6.280 42.780 7.080 ;
      RECT 44.770 0.480 45.030 1.280 ;
      RECT 44.770 2.060 45.030 3.260 ;
      RECT 44.770 4.300 45.030 5.500 ;
      RECT 44.770 6.280 45.030 7.080 ;
      RECT 45.790 0.480 46.050 1.280 ;
      RECT 45.790 2.060 46.050 3.260 ;
      RECT 45.790 4.300 46.050 5.500 ;
      RECT 45.790 6.280 46.050 7.080 ;
      RECT 46.810 0.480 47.070 1.280 ;
      RECT 46.810 2.060 47.070 3.260 ;
      RECT 46.810 4.300 47.070 5.500 ;
      RECT 46.810 6.280 47.070 7.080 ;
      RECT 47.830 0.480 48.090 1.280 ;
      RECT 47.830 2.060 48.090 3.260 ;
      RECT 47.830 4.300 48.090 5.500 ;
      RECT 47.830 6.280 48.090 7.080 ;
      RECT 48.850 0.480 49.110 1.280 ;
      RECT 48.850 2.060 49.110 3.260 ;
      RECT 48.850 4.300 49.110 5.500 ;
      RECT 48.850 6.280 49.110 7.080 ;
      RECT 49.870 0.480 50.130 1.280 ;
      RECT 49.870 2.060 50.130 3.260 ;
      RECT 49.870 4.300 50.130 5.500 ;
      RECT 49.870 6.280 50.130 7.080 ;
      RECT 51.610 0.480 51.870 1.280 ;
      RECT 51.610 2.060 51.870 3.260 ;
      RECT 51.610 4.300 51.870 5.500 ;
      RECT 51.610 6.280 51.870 7.080 ;
      RECT 52.630 0.480 52.890 1.280 ;
      RECT 52.630 2.060 52.890 3.260 ;
      RECT 52.630 4.300 52.890 5.500 ;
      RECT 52.630 6.280 52.890 7.080 ;
    LAYER Metal4 ;
      RECT 6.360 0.000 9.640 2.100 ;
      RECT 6.360 5.460 9.640 7.560 ;
      RECT 9.640 0.000 54.240 1.560 ;
      RECT 9.640 6.000 54.240 7.560 ;
      RECT 11.280 2.040 54.240 5.520 ;
    LAYER Metal5 ;
      RECT 6.360 0.000 9.640 2.100 ;
      RECT 6.360 5.460 9.640 7.560 ;
      RECT 9.640 0.000 54.240 1.560 ;
      RECT 9.640 6.000 54.240 7.560 ;
      RECT 11.280 2.040 54.240 5.520 ;
  END
END bilt_taper3
END LIBRARY
