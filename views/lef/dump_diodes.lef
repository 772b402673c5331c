VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dump_diodes
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN dump_diodes 0.000 0.000 ;
  SIZE 9.455 BY 36.260 ;
  SYMMETRY X Y ;
  PIN DB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.370 3.700 7.610 36.200 ;
    END
  END DB1
  PIN DB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.820 3.250 8.060 36.200 ;
    END
  END DB2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.780 8.615 1.080 ;
        RECT 0.780 1.080 1.080 35.120 ;
        RECT 8.315 1.080 8.615 35.120 ;
        RECT 1.335 1.310 1.585 2.285 ;
        RECT 2.215 1.310 2.465 2.285 ;
        RECT 3.095 1.310 3.345 2.285 ;
        RECT 3.975 1.310 4.225 2.285 ;
        RECT 4.855 1.310 5.105 2.285 ;
        RECT 5.735 1.310 5.985 2.285 ;
        RECT 6.615 1.310 6.865 2.285 ;
        RECT 1.755 2.505 2.045 3.030 ;
        RECT 2.635 2.505 2.925 3.030 ;
        RECT 3.515 2.505 3.805 3.030 ;
        RECT 4.395 2.505 4.685 3.030 ;
        RECT 5.275 2.505 5.565 3.030 ;
        RECT 6.155 2.505 6.445 3.030 ;
        RECT 1.615 4.150 1.865 5.125 ;
        RECT 2.495 4.150 2.745 5.125 ;
        RECT 3.975 4.150 4.225 5.125 ;
        RECT 5.455 4.150 5.705 5.125 ;
        RECT 6.335 4.150 6.585 5.125 ;
        RECT 2.035 5.345 2.325 5.870 ;
        RECT 5.875 5.345 6.165 5.870 ;
        RECT 1.615 7.890 1.865 8.865 ;
        RECT 2.495 7.890 2.745 8.865 ;
        RECT 3.975 7.890 4.225 8.865 ;
        RECT 5.455 7.890 5.705 8.865 ;
        RECT 6.335 7.890 6.585 8.865 ;
        RECT 2.035 9.085 2.325 9.610 ;
        RECT 5.875 9.085 6.165 9.610 ;
        RECT 1.615 11.630 1.865 12.605 ;
        RECT 2.495 11.630 2.745 12.605 ;
        RECT 3.975 11.630 4.225 12.605 ;
        RECT 5.455 11.630 5.705 12.605 ;
        RECT 6.335 11.630 6.585 12.605 ;
        RECT 2.035 12.825 2.325 13.350 ;
        RECT 5.875 12.825 6.165 13.350 ;
        RECT 1.615 15.370 1.865 16.345 ;
        RECT 2.495 15.370 2.745 16.345 ;
        RECT 3.975 15.370 4.225 16.345 ;
        RECT 5.455 15.370 5.705 16.345 ;
        RECT 6.335 15.370 6.585 16.345 ;
        RECT 2.035 16.565 2.325 17.090 ;
        RECT 5.875 16.565 6.165 17.090 ;
        RECT 1.615 19.110 1.865 20.085 ;
        RECT 2.495 19.110 2.745 20.085 ;
        RECT 3.975 19.110 4.225 20.085 ;
        RECT 5.455 19.110 5.705 20.085 ;
        RECT 6.335 19.110 6.585 20.085 ;
        RECT 2.035 20.305 2.325 20.830 ;
        RECT 5.875 20.305 6.165 20.830 ;
        RECT 1.615 22.850 1.865 23.825 ;
        RECT 2.495 22.850 2.745 23.825 ;
        RECT 3.975 22.850 4.225 23.825 ;
        RECT 5.455 22.850 5.705 23.825 ;
        RECT 6.335 22.850 6.585 23.825 ;
        RECT 2.035 24.045 2.325 24.570 ;
        RECT 5.875 24.045 6.165 24.570 ;
        RECT 1.615 26.590 1.865 27.565 ;
        RECT 2.495 26.590 2.745 27.565 ;
        RECT 3.975 26.590 4.225 27.565 ;
        RECT 5.455 26.590 5.705 27.565 ;
        RECT 6.335 26.590 6.585 27.565 ;
        RECT 2.035 27.785 2.325 28.310 ;
        RECT 5.875 27.785 6.165 28.310 ;
        RECT 1.615 30.330 1.865 31.305 ;
        RECT 2.495 30.330 2.745 31.305 ;
        RECT 3.975 30.330 4.225 31.305 ;
        RECT 5.455 30.330 5.705 31.305 ;
        RECT 6.335 30.330 6.585 31.305 ;
        RECT 2.035 31.525 2.325 32.050 ;
        RECT 5.875 31.525 6.165 32.050 ;
        RECT 1.335 33.170 1.585 34.145 ;
        RECT 2.215 33.170 2.465 34.145 ;
        RECT 3.095 33.170 3.345 34.145 ;
        RECT 3.975 33.170 4.225 34.145 ;
        RECT 4.855 33.170 5.105 34.145 ;
        RECT 5.735 33.170 5.985 34.145 ;
        RECT 6.615 33.170 6.865 34.145 ;
        RECT 1.755 34.365 2.045 34.890 ;
        RECT 2.635 34.365 2.925 34.890 ;
        RECT 3.515 34.365 3.805 34.890 ;
        RECT 4.395 34.365 4.685 34.890 ;
        RECT 5.275 34.365 5.565 34.890 ;
        RECT 6.155 34.365 6.445 34.890 ;
        RECT 0.780 35.120 8.615 35.420 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 9.395 0.300 ;
        RECT 0.000 0.300 0.300 35.900 ;
        RECT 9.095 0.300 9.395 35.900 ;
        RECT 0.000 35.900 9.395 36.200 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.855 3.250 5.105 5.125 ;
      RECT 3.095 3.700 3.345 5.125 ;
      RECT 3.515 5.345 3.805 6.320 ;
      RECT 4.395 5.345 4.685 6.770 ;
      RECT 4.855 6.990 5.105 8.865 ;
      RECT 3.095 7.440 3.345 8.865 ;
      RECT 3.515 9.085 3.805 10.060 ;
      RECT 4.395 9.085 4.685 10.510 ;
      RECT 4.855 10.730 5.105 12.605 ;
      RECT 3.095 11.180 3.345 12.605 ;
      RECT 3.515 12.825 3.805 13.800 ;
      RECT 4.395 12.825 4.685 14.250 ;
      RECT 4.855 14.470 5.105 16.345 ;
      RECT 3.095 14.920 3.345 16.345 ;
      RECT 3.515 16.565 3.805 17.540 ;
      RECT 4.395 16.565 4.685 17.990 ;
      RECT 4.855 18.210 5.105 20.085 ;
      RECT 3.095 18.660 3.345 20.085 ;
      RECT 3.515 20.305 3.805 21.280 ;
      RECT 4.395 20.305 4.685 21.730 ;
      RECT 4.855 21.950 5.105 23.825 ;
      RECT 3.095 22.400 3.345 23.825 ;
      RECT 3.515 24.045 3.805 25.020 ;
      RECT 4.395 24.045 4.685 25.470 ;
      RECT 4.855 25.690 5.105 27.565 ;
      RECT 3.095 26.140 3.345 27.565 ;
      RECT 3.515 27.785 3.805 28.760 ;
      RECT 4.395 27.785 4.685 29.210 ;
      RECT 4.855 29.430 5.105 31.305 ;
      RECT 3.095 29.880 3.345 31.305 ;
      RECT 3.515 31.525 3.805 32.500 ;
      RECT 4.395 31.525 4.685 32.950 ;
    LAYER Metal2 ;
      RECT 0.785 1.335 6.885 1.575 ;
      RECT 0.785 2.765 6.445 3.005 ;
      RECT 4.835 3.275 8.085 3.515 ;
      RECT 3.075 3.725 7.635 3.965 ;
      RECT 0.785 4.175 6.605 4.415 ;
      RECT 0.785 5.605 6.165 5.845 ;
      RECT 3.515 6.055 7.635 6.295 ;
      RECT 4.395 6.505 8.085 6.745 ;
      RECT 4.835 7.015 7.635 7.255 ;
      RECT 3.075 7.465 8.085 7.705 ;
      RECT 0.785 7.915 6.605 8.155 ;
      RECT 0.785 9.345 6.165 9.585 ;
      RECT 3.515 9.795 8.085 10.035 ;
      RECT 4.395 10.245 7.635 10.485 ;
      RECT 4.835 10.755 8.085 10.995 ;
      RECT 3.075 11.205 7.635 11.445 ;
      RECT 0.785 11.655 6.605 11.895 ;
      RECT 0.785 13.085 6.165 13.325 ;
      RECT 3.515 13.535 7.635 13.775 ;
      RECT 4.395 13.985 8.085 14.225 ;
      RECT 4.835 14.495 7.635 14.735 ;
      RECT 3.075 14.945 8.085 15.185 ;
      RECT 0.785 15.395 6.605 15.635 ;
      RECT 0.785 16.825 6.165 17.065 ;
      RECT 3.515 17.275 8.085 17.515 ;
      RECT 4.395 17.725 7.635 17.965 ;
      RECT 4.835 18.235 8.085 18.475 ;
      RECT 3.075 18.685 7.635 18.925 ;
      RECT 0.785 19.135 6.605 19.375 ;
      RECT 0.785 20.565 6.165 20.805 ;
      RECT 3.515 21.015 7.635 21.255 ;
      RECT 4.395 21.465 8.085 21.705 ;
      RECT 4.835 21.975 7.635 22.215 ;
      RECT 3.075 22.425 8.085 22.665 ;
      RECT 0.785 22.875 6.605 23.115 ;
      RECT 0.785 24.305 6.165 24.545 ;
      RECT 3.515 24.755 8.085 24.995 ;
      RECT 4.395 25.205 7.635 25.445 ;
      RECT 4.835 25.715 8.085 25.955 ;
      RECT 3.075 26.165 7.635 26.405 ;
      RECT 0.785 26.615 6.605 26.855 ;
      RECT 0.785 28.045 6.165 28.285 ;
      RECT 3.515 28.495 7.635 28.735 ;
      RECT 4.395 28.945 8.085 29.185 ;
      RECT 4.835 29.455 7.635 29.695 ;
      RECT 3.075 29.905 8.085 30.145 ;
      RECT 0.785 30.355 6.605 30.595 ;
      RECT 0.785 31.785 6.165 32.025 ;
      RECT 3.515 32.235 8.085 32.475 ;
      RECT 4.395 32.685 7.635 32.925 ;
      RECT 0.785 33.195 6.885 33.435 ;
      RECT 0.785 34.625 6.445 34.865 ;
  END
END dump_diodes

END LIBRARY
