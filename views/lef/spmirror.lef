VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO spmirror
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN spmirror 0.000 0.000 ;
  SIZE 28.620 BY 10.990 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.550 2.895 5.790 10.990 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.965 6.600 28.620 6.840 ;
    END
  END OUT
  PIN SEL300
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 24.845 7.560 28.620 7.800 ;
    END
  END SEL300
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.810 0.810 27.810 1.110 ;
        RECT 0.810 1.110 1.110 1.340 ;
        RECT 27.510 1.110 27.810 10.180 ;
        RECT 0.810 1.340 27.510 1.600 ;
        RECT 0.810 1.600 1.110 2.470 ;
        RECT 1.920 1.600 2.220 2.160 ;
        RECT 3.360 1.600 3.660 2.160 ;
        RECT 4.800 1.600 5.100 2.160 ;
        RECT 6.240 1.600 6.540 2.160 ;
        RECT 7.680 1.600 7.980 2.160 ;
        RECT 9.120 1.600 9.420 2.160 ;
        RECT 10.560 1.600 10.860 2.160 ;
        RECT 12.000 1.600 12.300 2.160 ;
        RECT 13.440 1.600 13.740 2.160 ;
        RECT 14.880 1.600 15.180 2.160 ;
        RECT 16.320 1.600 16.620 2.160 ;
        RECT 17.760 1.600 18.060 2.160 ;
        RECT 19.200 1.600 19.500 2.160 ;
        RECT 20.640 1.600 20.940 2.160 ;
        RECT 22.080 1.600 22.380 2.160 ;
        RECT 23.520 1.600 23.820 2.160 ;
        RECT 24.960 1.600 25.260 2.160 ;
        RECT 26.400 1.600 26.700 2.160 ;
        RECT 1.320 2.350 1.620 2.910 ;
        RECT 2.760 2.350 3.060 2.470 ;
        RECT 3.360 2.350 3.660 2.730 ;
        RECT 25.560 2.350 25.860 2.910 ;
        RECT 27.000 2.350 27.300 2.470 ;
        RECT 0.810 2.470 1.320 2.730 ;
        RECT 2.760 2.470 3.360 2.730 ;
        RECT 27.000 2.470 27.510 2.730 ;
        RECT 0.810 2.730 1.110 3.500 ;
        RECT 2.760 2.730 3.060 3.170 ;
        RECT 27.000 2.730 27.300 3.170 ;
        RECT 1.320 2.910 2.760 3.170 ;
        RECT 25.560 2.910 27.000 3.170 ;
        RECT 1.320 3.380 1.620 3.940 ;
        RECT 2.760 3.380 3.060 4.200 ;
        RECT 25.560 3.380 25.860 3.940 ;
        RECT 27.000 3.380 27.300 3.500 ;
        RECT 0.810 3.500 1.320 3.760 ;
        RECT 27.000 3.500 27.510 3.760 ;
        RECT 0.810 3.760 1.110 4.530 ;
        RECT 27.000 3.760 27.300 4.200 ;
        RECT 1.320 3.940 2.760 4.200 ;
        RECT 25.560 3.940 27.000 4.200 ;
        RECT 1.320 4.410 1.620 4.970 ;
        RECT 2.760 4.410 3.060 5.230 ;
        RECT 25.560 4.410 25.860 4.970 ;
        RECT 27.000 4.410 27.300 4.530 ;
        RECT 0.810 4.530 1.320 4.790 ;
        RECT 27.000 4.530 27.510 4.790 ;
        RECT 0.810 4.790 1.110 5.560 ;
        RECT 27.000 4.790 27.300 5.230 ;
        RECT 1.320 4.970 2.760 5.230 ;
        RECT 25.560 4.970 27.000 5.230 ;
        RECT 1.320 5.440 1.620 6.000 ;
        RECT 2.760 5.440 3.060 6.260 ;
        RECT 25.560 5.440 25.860 6.000 ;
        RECT 27.000 5.440 27.300 5.560 ;
        RECT 0.810 5.560 1.320 5.820 ;
        RECT 27.000 5.560 27.510 5.820 ;
        RECT 0.810 5.820 1.110 6.590 ;
        RECT 27.000 5.820 27.300 6.260 ;
        RECT 1.320 6.000 2.760 6.260 ;
        RECT 25.560 6.000 27.000 6.260 ;
        RECT 1.320 6.470 1.620 7.030 ;
        RECT 2.760 6.470 3.060 7.290 ;
        RECT 25.560 6.470 25.860 7.030 ;
        RECT 27.000 6.470 27.300 6.590 ;
        RECT 0.810 6.590 1.320 6.850 ;
        RECT 27.000 6.590 27.510 6.850 ;
        RECT 0.810 6.850 1.110 9.390 ;
        RECT 27.000 6.850 27.300 7.290 ;
        RECT 1.320 7.030 2.760 7.290 ;
        RECT 25.560 7.030 27.000 7.290 ;
        RECT 3.360 7.520 4.800 7.840 ;
        RECT 4.800 7.520 5.100 8.180 ;
        RECT 22.080 7.520 23.520 7.840 ;
        RECT 23.520 7.520 23.820 8.180 ;
        RECT 7.680 7.800 7.980 8.180 ;
        RECT 10.560 7.800 10.860 8.180 ;
        RECT 13.440 7.800 13.740 8.180 ;
        RECT 16.320 7.800 16.620 8.180 ;
        RECT 19.200 7.800 19.500 8.180 ;
        RECT 3.360 7.840 3.660 8.180 ;
        RECT 22.080 7.840 22.380 8.180 ;
        RECT 1.920 8.830 2.220 9.390 ;
        RECT 3.360 8.830 3.660 9.390 ;
        RECT 4.800 8.830 5.100 9.390 ;
        RECT 6.240 8.830 6.540 9.390 ;
        RECT 7.680 8.830 7.980 9.390 ;
        RECT 9.120 8.830 9.420 9.390 ;
        RECT 10.560 8.830 10.860 9.390 ;
        RECT 12.000 8.830 12.300 9.390 ;
        RECT 13.440 8.830 13.740 9.390 ;
        RECT 14.880 8.830 15.180 9.390 ;
        RECT 16.320 8.830 16.620 9.390 ;
        RECT 17.760 8.830 18.060 9.390 ;
        RECT 19.200 8.830 19.500 9.390 ;
        RECT 20.640 8.830 20.940 9.390 ;
        RECT 22.080 8.830 22.380 9.390 ;
        RECT 23.520 8.830 23.820 9.390 ;
        RECT 24.960 8.830 25.260 9.390 ;
        RECT 26.400 8.830 26.700 9.390 ;
        RECT 0.810 9.390 27.510 9.650 ;
        RECT 0.810 9.650 1.110 9.880 ;
        RECT 0.810 9.880 27.510 10.180 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.030 28.590 0.330 ;
        RECT 0.030 0.330 0.330 10.660 ;
        RECT 28.290 0.330 28.590 10.960 ;
        RECT 0.030 10.660 28.290 10.960 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.800 2.350 5.100 2.730 ;
      RECT 6.240 2.350 6.540 2.730 ;
      RECT 7.680 2.350 7.980 2.730 ;
      RECT 9.120 2.350 9.420 2.730 ;
      RECT 10.560 2.350 10.860 2.730 ;
      RECT 12.000 2.350 12.300 2.730 ;
      RECT 13.440 2.350 13.740 2.730 ;
      RECT 14.880 2.350 15.180 2.730 ;
      RECT 16.320 2.350 16.620 2.730 ;
      RECT 17.760 2.350 18.060 2.730 ;
      RECT 19.200 2.350 19.500 2.730 ;
      RECT 20.640 2.350 20.940 2.730 ;
      RECT 22.080 2.350 22.380 2.730 ;
      RECT 23.520 2.350 23.820 2.730 ;
      RECT 24.960 2.350 25.260 3.760 ;
      RECT 4.080 2.910 24.540 3.170 ;
      RECT 3.360 3.380 3.660 4.790 ;
      RECT 4.800 3.380 5.100 3.760 ;
      RECT 6.240 3.380 6.540 3.760 ;
      RECT 7.680 3.380 7.980 3.760 ;
      RECT 9.120 3.380 9.420 3.760 ;
      RECT 10.560 3.380 10.860 3.760 ;
      RECT 12.000 3.380 12.300 3.760 ;
      RECT 13.440 3.380 13.740 3.760 ;
      RECT 14.880 3.380 15.180 3.760 ;
      RECT 16.320 3.380 16.620 3.760 ;
      RECT 17.760 3.380 18.060 3.760 ;
      RECT 19.200 3.380 19.500 3.760 ;
      RECT 20.640 3.380 20.940 3.760 ;
      RECT 22.080 3.380 22.380 3.760 ;
      RECT 23.520 3.380 23.820 3.760 ;
      RECT 4.080 3.940 24.540 4.200 ;
      RECT 4.800 4.410 5.100 4.790 ;
      RECT 6.240 4.410 6.540 4.790 ;
      RECT 7.680 4.410 7.980 4.790 ;
      RECT 9.120 4.410 9.420 4.790 ;
      RECT 10.560 4.410 10.860 4.790 ;
      RECT 12.000 4.410 12.300 4.790 ;
      RECT 13.440 4.410 13.740 4.790 ;
      RECT 14.880 4.410 15.180 4.790 ;
      RECT 16.320 4.410 16.620 4.790 ;
      RECT 17.760 4.410 18.060 4.790 ;
      RECT 19.200 4.410 19.500 4.790 ;
      RECT 20.640 4.410 20.940 4.790 ;
      RECT 22.080 4.410 22.380 4.790 ;
      RECT 23.520 4.410 23.820 4.790 ;
      RECT 24.960 4.410 25.260 5.820 ;
      RECT 4.080 4.970 24.540 5.230 ;
      RECT 3.360 5.440 3.660 6.850 ;
      RECT 4.800 5.440 5.100 5.820 ;
      RECT 6.240 5.440 6.540 5.820 ;
      RECT 7.680 5.440 7.980 5.820 ;
      RECT 9.120 5.440 9.420 5.820 ;
      RECT 10.560 5.440 10.860 5.820 ;
      RECT 12.000 5.440 12.300 5.820 ;
      RECT 13.440 5.440 13.740 5.820 ;
      RECT 14.880 5.440 15.180 5.820 ;
      RECT 16.320 5.440 16.620 5.820 ;
      RECT 17.760 5.440 18.060 5.820 ;
      RECT 19.200 5.440 19.500 5.820 ;
      RECT 20.640 5.440 20.940 5.820 ;
      RECT 22.080 5.440 22.380 5.820 ;
      RECT 23.520 5.440 23.820 5.820 ;
      RECT 4.080 6.000 24.540 6.260 ;
      RECT 4.800 6.470 5.100 6.850 ;
      RECT 6.240 6.470 6.540 6.850 ;
      RECT 7.680 6.470 7.980 6.850 ;
      RECT 9.120 6.470 9.420 6.850 ;
      RECT 10.560 6.470 10.860 6.850 ;
      RECT 12.000 6.470 12.300 6.850 ;
      RECT 13.440 6.470 13.740 6.850 ;
      RECT 14.880 6.470 15.180 6.850 ;
      RECT 16.320 6.470 16.620 6.850 ;
      RECT 17.760 6.470 18.060 6.850 ;
      RECT 19.200 6.470 19.500 6.850 ;
      RECT 20.640 6.470 20.940 6.850 ;
      RECT 22.080 6.470 22.380 6.850 ;
      RECT 23.520 6.470 23.820 6.850 ;
      RECT 24.960 6.470 25.260 6.850 ;
      RECT 4.080 7.030 24.540 7.290 ;
      RECT 6.240 7.470 6.540 8.180 ;
      RECT 12.000 7.470 12.300 8.180 ;
      RECT 14.880 7.470 15.180 8.180 ;
      RECT 20.640 7.470 20.940 8.180 ;
      RECT 24.120 7.470 24.420 8.180 ;
      RECT 24.830 7.520 25.150 7.840 ;
      RECT 9.120 7.800 9.420 8.360 ;
      RECT 17.760 7.800 18.060 8.360 ;
      RECT 25.560 7.800 25.860 8.620 ;
      RECT 5.520 8.360 25.560 8.620 ;
    LAYER Metal2 ;
      RECT 5.470 2.840 5.870 3.240 ;
      RECT 5.470 3.870 5.870 4.270 ;
      RECT 5.470 4.900 5.870 5.300 ;
      RECT 5.470 5.930 5.870 6.330 ;
      RECT 5.470 6.960 5.870 7.360 ;
      RECT 6.245 7.455 24.415 7.695 ;
      RECT 3.390 7.905 3.630 9.225 ;
      RECT 4.830 7.905 5.070 9.225 ;
      RECT 7.710 7.905 7.950 9.225 ;
      RECT 10.590 7.905 10.830 9.225 ;
      RECT 13.470 7.905 13.710 9.225 ;
      RECT 16.350 7.905 16.590 9.225 ;
      RECT 19.230 7.905 19.470 9.225 ;
      RECT 22.110 7.905 22.350 9.225 ;
      RECT 23.550 7.905 23.790 9.225 ;
      RECT 5.470 8.290 5.870 8.690 ;
  END
END spmirror

END LIBRARY
