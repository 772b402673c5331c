VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_pair
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN cascode_pair 0.000 0.000 ;
  SIZE 40.425 BY 23.680 ;
  SYMMETRY X Y ;
  PIN XA1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.050 9.080 38.290 23.620 ;
    END
  END XA1
  PIN XA2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.400 7.730 39.640 23.620 ;
    END
  END XA2
  PIN XB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.150 2.640 37.390 23.620 ;
    END
  END XB1
  PIN XB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.800 3.990 36.040 23.620 ;
    END
  END XB2
  PIN DA1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.500 8.630 38.740 23.620 ;
    END
  END DA1
  PIN DA2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 38.950 8.180 39.190 23.620 ;
    END
  END DA2
  PIN DB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.700 3.090 36.940 23.620 ;
    END
  END DB1
  PIN DB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.250 3.540 36.490 23.620 ;
    END
  END DB2
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.600 6.320 37.840 23.620 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 40.365 0.300 ;
        RECT 0.000 0.300 0.300 23.320 ;
        RECT 40.065 0.300 40.365 23.620 ;
        RECT 0.725 0.700 0.975 1.675 ;
        RECT 1.605 0.700 1.855 1.675 ;
        RECT 2.485 0.700 2.735 1.675 ;
        RECT 3.365 0.700 3.615 1.675 ;
        RECT 4.245 0.700 4.495 1.675 ;
        RECT 5.125 0.700 5.375 1.675 ;
        RECT 6.005 0.700 6.255 1.675 ;
        RECT 6.885 0.700 7.135 1.675 ;
        RECT 7.765 0.700 8.015 1.675 ;
        RECT 8.645 0.700 8.895 1.675 ;
        RECT 9.525 0.700 9.775 1.675 ;
        RECT 10.405 0.700 10.655 1.675 ;
        RECT 11.285 0.700 11.535 1.675 ;
        RECT 12.165 0.700 12.415 1.675 ;
        RECT 13.045 0.700 13.295 1.675 ;
        RECT 13.925 0.700 14.175 1.675 ;
        RECT 14.805 0.700 15.055 1.675 ;
        RECT 15.685 0.700 15.935 1.675 ;
        RECT 16.565 0.700 16.815 1.675 ;
        RECT 17.445 0.700 17.695 1.675 ;
        RECT 18.325 0.700 18.575 1.675 ;
        RECT 19.205 0.700 19.455 1.675 ;
        RECT 20.085 0.700 20.335 1.675 ;
        RECT 20.965 0.700 21.215 1.675 ;
        RECT 21.845 0.700 22.095 1.675 ;
        RECT 22.725 0.700 22.975 1.675 ;
        RECT 23.605 0.700 23.855 1.675 ;
        RECT 24.485 0.700 24.735 1.675 ;
        RECT 25.365 0.700 25.615 1.675 ;
        RECT 26.245 0.700 26.495 1.675 ;
        RECT 27.125 0.700 27.375 1.675 ;
        RECT 28.005 0.700 28.255 1.675 ;
        RECT 28.885 0.700 29.135 1.675 ;
        RECT 29.765 0.700 30.015 1.675 ;
        RECT 30.645 0.700 30.895 1.675 ;
        RECT 31.525 0.700 31.775 1.675 ;
        RECT 32.405 0.700 32.655 1.675 ;
        RECT 33.285 0.700 33.535 1.675 ;
        RECT 34.165 0.700 34.415 1.675 ;
        RECT 35.045 0.700 35.295 1.675 ;
        RECT 1.145 1.895 1.435 2.420 ;
        RECT 2.025 1.895 2.315 2.420 ;
        RECT 2.905 1.895 3.195 2.420 ;
        RECT 3.785 1.895 4.075 2.420 ;
        RECT 4.665 1.895 4.955 2.420 ;
        RECT 5.545 1.895 5.835 2.420 ;
        RECT 6.425 1.895 6.715 2.420 ;
        RECT 7.305 1.895 7.595 2.420 ;
        RECT 8.185 1.895 8.475 2.420 ;
        RECT 9.065 1.895 9.355 2.420 ;
        RECT 9.945 1.895 10.235 2.420 ;
        RECT 10.825 1.895 11.115 2.420 ;
        RECT 11.705 1.895 11.995 2.420 ;
        RECT 12.585 1.895 12.875 2.420 ;
        RECT 13.465 1.895 13.755 2.420 ;
        RECT 14.345 1.895 14.635 2.420 ;
        RECT 15.225 1.895 15.515 2.420 ;
        RECT 16.105 1.895 16.395 2.420 ;
        RECT 16.985 1.895 17.275 2.420 ;
        RECT 17.865 1.895 18.155 2.420 ;
        RECT 18.745 1.895 19.035 2.420 ;
        RECT 19.625 1.895 19.915 2.420 ;
        RECT 20.505 1.895 20.795 2.420 ;
        RECT 21.385 1.895 21.675 2.420 ;
        RECT 22.265 1.895 22.555 2.420 ;
        RECT 23.145 1.895 23.435 2.420 ;
        RECT 24.025 1.895 24.315 2.420 ;
        RECT 24.905 1.895 25.195 2.420 ;
        RECT 25.785 1.895 26.075 2.420 ;
        RECT 26.665 1.895 26.955 2.420 ;
        RECT 27.545 1.895 27.835 2.420 ;
        RECT 28.425 1.895 28.715 2.420 ;
        RECT 29.305 1.895 29.595 2.420 ;
        RECT 30.185 1.895 30.475 2.420 ;
        RECT 31.065 1.895 31.355 2.420 ;
        RECT 31.945 1.895 32.235 2.420 ;
        RECT 32.825 1.895 33.115 2.420 ;
        RECT 33.705 1.895 33.995 2.420 ;
        RECT 34.585 1.895 34.875 2.420 ;
        RECT 2.905 4.440 3.155 5.415 ;
        RECT 3.785 4.440 4.035 5.415 ;
        RECT 31.985 4.440 32.235 5.415 ;
        RECT 32.865 4.440 33.115 5.415 ;
        RECT 3.325 5.635 3.615 6.160 ;
        RECT 32.405 5.635 32.695 6.160 ;
        RECT 1.425 10.430 1.675 11.405 ;
        RECT 2.305 10.430 2.555 11.405 ;
        RECT 33.465 10.430 33.715 11.405 ;
        RECT 34.345 10.430 34.595 11.405 ;
        RECT 1.845 11.625 2.135 12.150 ;
        RECT 33.885 11.625 34.175 12.150 ;
        RECT 2.905 14.620 3.155 15.595 ;
        RECT 3.785 14.620 4.035 15.595 ;
        RECT 31.985 14.620 32.235 15.595 ;
        RECT 32.865 14.620 33.115 15.595 ;
        RECT 3.325 15.815 3.615 16.340 ;
        RECT 32.405 15.815 32.695 16.340 ;
        RECT 2.905 18.810 3.155 19.785 ;
        RECT 3.785 18.810 4.035 19.785 ;
        RECT 31.985 18.810 32.235 19.785 ;
        RECT 32.865 18.810 33.115 19.785 ;
        RECT 3.325 20.005 3.615 20.530 ;
        RECT 32.405 20.005 32.695 20.530 ;
        RECT 0.725 21.200 0.975 22.175 ;
        RECT 1.605 21.200 1.855 22.175 ;
        RECT 2.485 21.200 2.735 22.175 ;
        RECT 3.365 21.200 3.615 22.175 ;
        RECT 4.245 21.200 4.495 22.175 ;
        RECT 5.125 21.200 5.375 22.175 ;
        RECT 6.005 21.200 6.255 22.175 ;
        RECT 6.885 21.200 7.135 22.175 ;
        RECT 7.765 21.200 8.015 22.175 ;
        RECT 8.645 21.200 8.895 22.175 ;
        RECT 9.525 21.200 9.775 22.175 ;
        RECT 10.405 21.200 10.655 22.175 ;
        RECT 11.285 21.200 11.535 22.175 ;
        RECT 12.165 21.200 12.415 22.175 ;
        RECT 13.045 21.200 13.295 22.175 ;
        RECT 13.925 21.200 14.175 22.175 ;
        RECT 14.805 21.200 15.055 22.175 ;
        RECT 15.685 21.200 15.935 22.175 ;
        RECT 16.565 21.200 16.815 22.175 ;
        RECT 17.445 21.200 17.695 22.175 ;
        RECT 18.325 21.200 18.575 22.175 ;
        RECT 19.205 21.200 19.455 22.175 ;
        RECT 20.085 21.200 20.335 22.175 ;
        RECT 20.965 21.200 21.215 22.175 ;
        RECT 21.845 21.200 22.095 22.175 ;
        RECT 22.725 21.200 22.975 22.175 ;
        RECT 23.605 21.200 23.855 22.175 ;
        RECT 24.485 21.200 24.735 22.175 ;
        RECT 25.365 21.200 25.615 22.175 ;
        RECT 26.245 21.200 26.495 22.175 ;
        RECT 27.125 21.200 27.375 22.175 ;
        RECT 28.005 21.200 28.255 22.175 ;
        RECT 28.885 21.200 29.135 22.175 ;
        RECT 29.765 21.200 30.015 22.175 ;
        RECT 30.645 21.200 30.895 22.175 ;
        RECT 31.525 21.200 31.775 22.175 ;
        RECT 32.405 21.200 32.655 22.175 ;
        RECT 33.285 21.200 33.535 22.175 ;
        RECT 34.165 21.200 34.415 22.175 ;
        RECT 35.045 21.200 35.295 22.175 ;
        RECT 1.145 22.395 1.435 22.920 ;
        RECT 2.025 22.395 2.315 22.920 ;
        RECT 2.905 22.395 3.195 22.920 ;
        RECT 3.785 22.395 4.075 22.920 ;
        RECT 4.665 22.395 4.955 22.920 ;
        RECT 5.545 22.395 5.835 22.920 ;
        RECT 6.425 22.395 6.715 22.920 ;
        RECT 7.305 22.395 7.595 22.920 ;
        RECT 8.185 22.395 8.475 22.920 ;
        RECT 9.065 22.395 9.355 22.920 ;
        RECT 9.945 22.395 10.235 22.920 ;
        RECT 10.825 22.395 11.115 22.920 ;
        RECT 11.705 22.395 11.995 22.920 ;
        RECT 12.585 22.395 12.875 22.920 ;
        RECT 13.465 22.395 13.755 22.920 ;
        RECT 14.345 22.395 14.635 22.920 ;
        RECT 15.225 22.395 15.515 22.920 ;
        RECT 16.105 22.395 16.395 22.920 ;
        RECT 16.985 22.395 17.275 22.920 ;
        RECT 17.865 22.395 18.155 22.920 ;
        RECT 18.745 22.395 19.035 22.920 ;
        RECT 19.625 22.395 19.915 22.920 ;
        RECT 20.505 22.395 20.795 22.920 ;
        RECT 21.385 22.395 21.675 22.920 ;
        RECT 22.265 22.395 22.555 22.920 ;
        RECT 23.145 22.395 23.435 22.920 ;
        RECT 24.025 22.395 24.315 22.920 ;
        RECT 24.905 22.395 25.195 22.920 ;
        RECT 25.785 22.395 26.075 22.920 ;
        RECT 26.665 22.395 26.955 22.920 ;
        RECT 27.545 22.395 27.835 22.920 ;
        RECT 28.425 22.395 28.715 22.920 ;
        RECT 29.305 22.395 29.595 22.920 ;
        RECT 30.185 22.395 30.475 22.920 ;
        RECT 31.065 22.395 31.355 22.920 ;
        RECT 31.945 22.395 32.235 22.920 ;
        RECT 32.825 22.395 33.115 22.920 ;
        RECT 33.705 22.395 33.995 22.920 ;
        RECT 34.585 22.395 34.875 22.920 ;
        RECT 0.000 23.320 40.065 23.620 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 19.065 2.640 19.315 5.415 ;
      RECT 20.825 2.640 21.075 5.415 ;
      RECT 22.585 2.640 22.835 5.415 ;
      RECT 24.345 2.640 24.595 5.415 ;
      RECT 26.105 2.640 26.355 5.415 ;
      RECT 27.865 2.640 28.115 5.415 ;
      RECT 29.625 2.640 29.875 5.415 ;
      RECT 31.385 2.640 31.635 5.415 ;
      RECT 18.185 3.090 18.435 5.415 ;
      RECT 19.945 3.090 20.195 5.415 ;
      RECT 21.705 3.090 21.955 5.415 ;
      RECT 23.465 3.090 23.715 5.415 ;
      RECT 25.225 3.090 25.475 5.415 ;
      RECT 26.985 3.090 27.235 5.415 ;
      RECT 28.745 3.090 28.995 5.415 ;
      RECT 30.505 3.090 30.755 5.415 ;
      RECT 5.265 3.540 5.515 5.415 ;
      RECT 7.025 3.540 7.275 5.415 ;
      RECT 8.785 3.540 9.035 5.415 ;
      RECT 10.545 3.540 10.795 5.415 ;
      RECT 12.305 3.540 12.555 5.415 ;
      RECT 14.065 3.540 14.315 5.415 ;
      RECT 15.825 3.540 16.075 5.415 ;
      RECT 17.585 3.540 17.835 5.415 ;
      RECT 4.385 3.990 4.635 5.415 ;
      RECT 6.145 3.990 6.395 5.415 ;
      RECT 7.905 3.990 8.155 5.415 ;
      RECT 9.665 3.990 9.915 5.415 ;
      RECT 11.425 3.990 11.675 5.415 ;
      RECT 13.185 3.990 13.435 5.415 ;
      RECT 14.945 3.990 15.195 5.415 ;
      RECT 16.705 3.990 16.955 5.415 ;
      RECT 4.805 5.635 5.095 6.610 ;
      RECT 5.685 5.635 5.975 6.610 ;
      RECT 6.565 5.635 6.855 6.610 ;
      RECT 7.445 5.635 7.735 6.610 ;
      RECT 8.325 5.635 8.615 6.610 ;
      RECT 9.205 5.635 9.495 6.610 ;
      RECT 10.085 5.635 10.375 6.610 ;
      RECT 10.965 5.635 11.255 6.610 ;
      RECT 11.845 5.635 12.135 6.610 ;
      RECT 12.725 5.635 13.015 6.610 ;
      RECT 13.605 5.635 13.895 6.610 ;
      RECT 14.485 5.635 14.775 6.610 ;
      RECT 15.365 5.635 15.655 6.610 ;
      RECT 16.245 5.635 16.535 6.610 ;
      RECT 17.125 5.635 17.415 6.610 ;
      RECT 18.605 5.635 18.895 6.610 ;
      RECT 19.485 5.635 19.775 6.610 ;
      RECT 20.365 5.635 20.655 6.610 ;
      RECT 21.245 5.635 21.535 6.610 ;
      RECT 22.125 5.635 22.415 6.610 ;
      RECT 23.005 5.635 23.295 6.610 ;
      RECT 23.885 5.635 24.175 6.610 ;
      RECT 24.765 5.635 25.055 6.610 ;
      RECT 25.645 5.635 25.935 6.610 ;
      RECT 26.525 5.635 26.815 6.610 ;
      RECT 27.405 5.635 27.695 6.610 ;
      RECT 28.285 5.635 28.575 6.610 ;
      RECT 29.165 5.635 29.455 6.610 ;
      RECT 30.045 5.635 30.335 6.610 ;
      RECT 30.925 5.635 31.215 6.610 ;
      RECT 20.545 6.830 20.795 11.405 ;
      RECT 22.305 6.830 22.555 11.405 ;
      RECT 24.065 6.830 24.315 11.405 ;
      RECT 25.825 6.830 26.075 11.405 ;
      RECT 27.585 6.830 27.835 11.405 ;
      RECT 29.345 6.830 29.595 11.405 ;
      RECT 31.105 6.830 31.355 11.405 ;
      RECT 32.865 6.830 33.115 11.405 ;
      RECT 19.665 7.280 19.915 11.405 ;
      RECT 21.425 7.280 21.675 11.405 ;
      RECT 23.185 7.280 23.435 11.405 ;
      RECT 24.945 7.280 25.195 11.405 ;
      RECT 26.705 7.280 26.955 11.405 ;
      RECT 28.465 7.280 28.715 11.405 ;
      RECT 30.225 7.280 30.475 11.405 ;
      RECT 31.985 7.280 32.235 11.405 ;
      RECT 19.065 7.730 19.315 11.405 ;
      RECT 18.185 8.180 18.435 11.405 ;
      RECT 17.585 8.630 17.835 11.405 ;
      RECT 16.705 9.080 16.955 11.405 ;
      RECT 3.785 9.530 4.035 11.405 ;
      RECT 5.545 9.530 5.795 11.405 ;
      RECT 7.305 9.530 7.555 11.405 ;
      RECT 9.065 9.530 9.315 11.405 ;
      RECT 10.825 9.530 11.075 11.405 ;
      RECT 12.585 9.530 12.835 11.405 ;
      RECT 14.345 9.530 14.595 11.405 ;
      RECT 16.105 9.530 16.355 11.405 ;
      RECT 2.905 9.980 3.155 11.405 ;
      RECT 4.665 9.980 4.915 11.405 ;
      RECT 6.425 9.980 6.675 11.405 ;
      RECT 8.185 9.980 8.435 11.405 ;
      RECT 9.945 9.980 10.195 11.405 ;
      RECT 11.705 9.980 11.955 11.405 ;
      RECT 13.465 9.980 13.715 11.405 ;
      RECT 15.225 9.980 15.475 11.405 ;
      RECT 3.325 11.625 3.615 12.600 ;
      RECT 4.205 11.625 4.495 12.600 ;
      RECT 5.085 11.625 5.375 12.600 ;
      RECT 5.965 11.625 6.255 12.600 ;
      RECT 6.845 11.625 7.135 12.600 ;
      RECT 7.725 11.625 8.015 12.600 ;
      RECT 8.605 11.625 8.895 12.600 ;
      RECT 9.485 11.625 9.775 12.600 ;
      RECT 10.365 11.625 10.655 12.600 ;
      RECT 11.245 11.625 11.535 12.600 ;
      RECT 12.125 11.625 12.415 12.600 ;
      RECT 13.005 11.625 13.295 12.600 ;
      RECT 13.885 11.625 14.175 12.600 ;
      RECT 14.765 11.625 15.055 12.600 ;
      RECT 15.645 11.625 15.935 12.600 ;
      RECT 17.125 11.625 17.415 12.600 ;
      RECT 18.605 11.625 18.895 12.600 ;
      RECT 20.085 11.625 20.375 12.600 ;
      RECT 20.965 11.625 21.255 12.600 ;
      RECT 21.845 11.625 22.135 12.600 ;
      RECT 22.725 11.625 23.015 12.600 ;
      RECT 23.605 11.625 23.895 12.600 ;
      RECT 24.485 11.625 24.775 12.600 ;
      RECT 25.365 11.625 25.655 12.600 ;
      RECT 26.245 11.625 26.535 12.600 ;
      RECT 27.125 11.625 27.415 12.600 ;
      RECT 28.005 11.625 28.295 12.600 ;
      RECT 28.885 11.625 29.175 12.600 ;
      RECT 29.765 11.625 30.055 12.600 ;
      RECT 30.645 11.625 30.935 12.600 ;
      RECT 31.525 11.625 31.815 12.600 ;
      RECT 32.405 11.625 32.695 12.600 ;
      RECT 19.065 12.820 19.315 15.595 ;
      RECT 20.825 12.820 21.075 15.595 ;
      RECT 22.585 12.820 22.835 15.595 ;
      RECT 24.345 12.820 24.595 15.595 ;
      RECT 26.105 12.820 26.355 15.595 ;
      RECT 27.865 12.820 28.115 15.595 ;
      RECT 29.625 12.820 29.875 15.595 ;
      RECT 31.385 12.820 31.635 15.595 ;
      RECT 18.185 13.270 18.435 15.595 ;
      RECT 19.945 13.270 20.195 15.595 ;
      RECT 21.705 13.270 21.955 15.595 ;
      RECT 23.465 13.270 23.715 15.595 ;
      RECT 25.225 13.270 25.475 15.595 ;
      RECT 26.985 13.270 27.235 15.595 ;
      RECT 28.745 13.270 28.995 15.595 ;
      RECT 30.505 13.270 30.755 15.595 ;
      RECT 5.265 13.720 5.515 15.595 ;
      RECT 7.025 13.720 7.275 15.595 ;
      RECT 8.785 13.720 9.035 15.595 ;
      RECT 10.545 13.720 10.795 15.595 ;
      RECT 12.305 13.720 12.555 15.595 ;
      RECT 14.065 13.720 14.315 15.595 ;
      RECT 15.825 13.720 16.075 15.595 ;
      RECT 17.585 13.720 17.835 15.595 ;
      RECT 4.385 14.170 4.635 15.595 ;
      RECT 6.145 14.170 6.395 15.595 ;
      RECT 7.905 14.170 8.155 15.595 ;
      RECT 9.665 14.170 9.915 15.595 ;
      RECT 11.425 14.170 11.675 15.595 ;
      RECT 13.185 14.170 13.435 15.595 ;
      RECT 14.945 14.170 15.195 15.595 ;
      RECT 16.705 14.170 16.955 15.595 ;
      RECT 4.805 15.815 5.095 16.790 ;
      RECT 5.685 15.815 5.975 16.790 ;
      RECT 6.565 15.815 6.855 16.790 ;
      RECT 7.445 15.815 7.735 16.790 ;
      RECT 8.325 15.815 8.615 16.790 ;
      RECT 9.205 15.815 9.495 16.790 ;
      RECT 10.085 15.815 10.375 16.790 ;
      RECT 10.965 15.815 11.255 16.790 ;
      RECT 11.845 15.815 12.135 16.790 ;
      RECT 12.725 15.815 13.015 16.790 ;
      RECT 13.605 15.815 13.895 16.790 ;
      RECT 14.485 15.815 14.775 16.790 ;
      RECT 15.365 15.815 15.655 16.790 ;
      RECT 16.245 15.815 16.535 16.790 ;
      RECT 17.125 15.815 17.415 16.790 ;
      RECT 18.605 15.815 18.895 16.790 ;
      RECT 19.485 15.815 19.775 16.790 ;
      RECT 20.365 15.815 20.655 16.790 ;
      RECT 21.245 15.815 21.535 16.790 ;
      RECT 22.125 15.815 22.415 16.790 ;
      RECT 23.005 15.815 23.295 16.790 ;
      RECT 23.885 15.815 24.175 16.790 ;
      RECT 24.765 15.815 25.055 16.790 ;
      RECT 25.645 15.815 25.935 16.790 ;
      RECT 26.525 15.815 26.815 16.790 ;
      RECT 27.405 15.815 27.695 16.790 ;
      RECT 28.285 15.815 28.575 16.790 ;
      RECT 29.165 15.815 29.455 16.790 ;
      RECT 30.045 15.815 30.335 16.790 ;
      RECT 30.925 15.815 31.215 16.790 ;
      RECT 19.065 17.010 19.315 19.785 ;
      RECT 20.825 17.010 21.075 19.785 ;
      RECT 22.585 17.010 22.835 19.785 ;
      RECT 24.345 17.010 24.595 19.785 ;
      RECT 26.105 17.010 26.355 19.785 ;
      RECT 27.865 17.010 28.115 19.785 ;
      RECT 29.625 17.010 29.875 19.785 ;
      RECT 31.385 17.010 31.635 19.785 ;
      RECT 18.185 17.460 18.435 19.785 ;
      RECT 19.945 17.460 20.195 19.785 ;
      RECT 21.705 17.460 21.955 19.785 ;
      RECT 23.465 17.460 23.715 19.785 ;
      RECT 25.225 17.460 25.475 19.785 ;
      RECT 26.985 17.460 27.235 19.785 ;
      RECT 28.745 17.460 28.995 19.785 ;
      RECT 30.505 17.460 30.755 19.785 ;
      RECT 5.265 17.910 5.515 19.785 ;
      RECT 7.025 17.910 7.275 19.785 ;
      RECT 8.785 17.910 9.035 19.785 ;
      RECT 10.545 17.910 10.795 19.785 ;
      RECT 12.305 17.910 12.555 19.785 ;
      RECT 14.065 17.910 14.315 19.785 ;
      RECT 15.825 17.910 16.075 19.785 ;
      RECT 17.585 17.910 17.835 19.785 ;
      RECT 4.385 18.360 4.635 19.785 ;
      RECT 6.145 18.360 6.395 19.785 ;
      RECT 7.905 18.360 8.155 19.785 ;
      RECT 9.665 18.360 9.915 19.785 ;
      RECT 11.425 18.360 11.675 19.785 ;
      RECT 13.185 18.360 13.435 19.785 ;
      RECT 14.945 18.360 15.195 19.785 ;
      RECT 16.705 18.360 16.955 19.785 ;
      RECT 4.805 20.005 5.095 20.980 ;
      RECT 5.685 20.005 5.975 20.980 ;
      RECT 6.565 20.005 6.855 20.980 ;
      RECT 7.445 20.005 7.735 20.980 ;
      RECT 8.325 20.005 8.615 20.980 ;
      RECT 9.205 20.005 9.495 20.980 ;
      RECT 10.085 20.005 10.375 20.980 ;
      RECT 10.965 20.005 11.255 20.980 ;
      RECT 11.845 20.005 12.135 20.980 ;
      RECT 12.725 20.005 13.015 20.980 ;
      RECT 13.605 20.005 13.895 20.980 ;
      RECT 14.485 20.005 14.775 20.980 ;
      RECT 15.365 20.005 15.655 20.980 ;
      RECT 16.245 20.005 16.535 20.980 ;
      RECT 17.125 20.005 17.415 20.980 ;
      RECT 18.605 20.005 18.895 20.980 ;
      RECT 19.485 20.005 19.775 20.980 ;
      RECT 20.365 20.005 20.655 20.980 ;
      RECT 21.245 20.005 21.535 20.980 ;
      RECT 22.125 20.005 22.415 20.980 ;
      RECT 23.005 20.005 23.295 20.980 ;
      RECT 23.885 20.005 24.175 20.980 ;
      RECT 24.765 20.005 25.055 20.980 ;
      RECT 25.645 20.005 25.935 20.980 ;
      RECT 26.525 20.005 26.815 20.980 ;
      RECT 27.405 20.005 27.695 20.980 ;
      RECT 28.285 20.005 28.575 20.980 ;
      RECT 29.165 20.005 29.455 20.980 ;
      RECT 30.045 20.005 30.335 20.980 ;
      RECT 30.925 20.005 31.215 20.980 ;
    LAYER Metal2 ;
      RECT 0.005 0.725 35.315 0.965 ;
      RECT 0.005 2.155 34.875 2.395 ;
      RECT 19.045 2.665 37.415 2.905 ;
      RECT 18.165 3.115 36.965 3.355 ;
      RECT 5.245 3.565 36.515 3.805 ;
      RECT 4.365 4.015 36.065 4.255 ;
      RECT 0.005 4.465 33.135 4.705 ;
      RECT 0.005 5.895 32.695 6.135 ;
      RECT 4.805 6.345 37.865 6.585 ;
      RECT 20.525 6.855 36.065 7.095 ;
      RECT 19.645 7.305 36.515 7.545 ;
      RECT 19.045 7.755 39.665 7.995 ;
      RECT 18.165 8.205 39.215 8.445 ;
      RECT 17.565 8.655 38.765 8.895 ;
      RECT 16.685 9.105 38.315 9.345 ;
      RECT 3.765 9.555 36.965 9.795 ;
      RECT 2.885 10.005 37.415 10.245 ;
      RECT 0.005 10.455 34.615 10.695 ;
      RECT 0.005 11.885 34.175 12.125 ;
      RECT 3.325 12.335 37.865 12.575 ;
      RECT 19.045 12.845 37.415 13.085 ;
      RECT 18.165 13.295 36.965 13.535 ;
      RECT 5.245 13.745 36.515 13.985 ;
      RECT 4.365 14.195 36.065 14.435 ;
      RECT 0.005 14.645 33.135 14.885 ;
      RECT 0.005 16.075 32.695 16.315 ;
      RECT 4.805 16.525 37.865 16.765 ;
      RECT 19.045 17.035 36.065 17.275 ;
      RECT 18.165 17.485 36.515 17.725 ;
      RECT 5.245 17.935 36.965 18.175 ;
      RECT 4.365 18.385 37.415 18.625 ;
      RECT 0.005 18.835 33.135 19.075 ;
      RECT 0.005 20.265 32.695 20.505 ;
      RECT 4.805 20.715 37.865 20.955 ;
      RECT 0.005 21.225 35.315 21.465 ;
      RECT 0.005 22.655 34.875 22.895 ;
  END
END cascode_pair

END LIBRARY
