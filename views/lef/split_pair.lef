VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO split_pair
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN split_pair 0.000 0.000 ;
  SIZE 38.215 BY 24.580 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.290 6.770 36.530 24.520 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.840 6.320 36.080 24.520 ;
    END
  END INN
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.390 2.640 35.630 24.520 ;
    END
  END S1
  PIN S2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.040 3.990 34.280 24.520 ;
    END
  END S2
  PIN DA1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.740 8.630 36.980 24.520 ;
    END
  END DA1
  PIN DA2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.190 8.180 37.430 24.520 ;
    END
  END DA2
  PIN DB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.940 3.090 35.180 24.520 ;
    END
  END DB1
  PIN DB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.490 3.540 34.730 24.520 ;
    END
  END DB2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 38.155 0.300 ;
        RECT 0.000 0.300 0.300 24.220 ;
        RECT 37.855 0.300 38.155 24.520 ;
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
        RECT 2.025 4.440 2.275 5.415 ;
        RECT 2.905 4.440 3.155 5.415 ;
        RECT 31.105 4.440 31.355 5.415 ;
        RECT 31.985 4.440 32.235 5.415 ;
        RECT 2.445 5.635 2.735 6.160 ;
        RECT 31.525 5.635 31.815 6.160 ;
        RECT 1.145 9.980 1.395 10.955 ;
        RECT 2.025 9.980 2.275 10.955 ;
        RECT 31.985 9.980 32.235 10.955 ;
        RECT 32.865 9.980 33.115 10.955 ;
        RECT 1.565 11.175 1.855 11.700 ;
        RECT 32.405 11.175 32.695 11.700 ;
        RECT 2.025 14.620 2.275 15.595 ;
        RECT 2.905 14.620 3.155 15.595 ;
        RECT 31.105 14.620 31.355 15.595 ;
        RECT 31.985 14.620 32.235 15.595 ;
        RECT 2.445 15.815 2.735 16.340 ;
        RECT 31.525 15.815 31.815 16.340 ;
        RECT 2.025 19.260 2.275 20.235 ;
        RECT 2.905 19.260 3.155 20.235 ;
        RECT 31.105 19.260 31.355 20.235 ;
        RECT 31.985 19.260 32.235 20.235 ;
        RECT 2.445 20.455 2.735 20.980 ;
        RECT 31.525 20.455 31.815 20.980 ;
        RECT 0.725 22.100 0.975 23.075 ;
        RECT 1.605 22.100 1.855 23.075 ;
        RECT 2.485 22.100 2.735 23.075 ;
        RECT 3.365 22.100 3.615 23.075 ;
        RECT 4.245 22.100 4.495 23.075 ;
        RECT 5.125 22.100 5.375 23.075 ;
        RECT 6.005 22.100 6.255 23.075 ;
        RECT 6.885 22.100 7.135 23.075 ;
        RECT 7.765 22.100 8.015 23.075 ;
        RECT 8.645 22.100 8.895 23.075 ;
        RECT 9.525 22.100 9.775 23.075 ;
        RECT 10.405 22.100 10.655 23.075 ;
        RECT 11.285 22.100 11.535 23.075 ;
        RECT 12.165 22.100 12.415 23.075 ;
        RECT 13.045 22.100 13.295 23.075 ;
        RECT 13.925 22.100 14.175 23.075 ;
        RECT 14.805 22.100 15.055 23.075 ;
        RECT 15.685 22.100 15.935 23.075 ;
        RECT 16.565 22.100 16.815 23.075 ;
        RECT 17.445 22.100 17.695 23.075 ;
        RECT 18.325 22.100 18.575 23.075 ;
        RECT 19.205 22.100 19.455 23.075 ;
        RECT 20.085 22.100 20.335 23.075 ;
        RECT 20.965 22.100 21.215 23.075 ;
        RECT 21.845 22.100 22.095 23.075 ;
        RECT 22.725 22.100 22.975 23.075 ;
        RECT 23.605 22.100 23.855 23.075 ;
        RECT 24.485 22.100 24.735 23.075 ;
        RECT 25.365 22.100 25.615 23.075 ;
        RECT 26.245 22.100 26.495 23.075 ;
        RECT 27.125 22.100 27.375 23.075 ;
        RECT 28.005 22.100 28.255 23.075 ;
        RECT 28.885 22.100 29.135 23.075 ;
        RECT 29.765 22.100 30.015 23.075 ;
        RECT 30.645 22.100 30.895 23.075 ;
        RECT 31.525 22.100 31.775 23.075 ;
        RECT 32.405 22.100 32.655 23.075 ;
        RECT 33.285 22.100 33.535 23.075 ;
        RECT 1.145 23.295 1.435 23.820 ;
        RECT 2.025 23.295 2.315 23.820 ;
        RECT 2.905 23.295 3.195 23.820 ;
        RECT 3.785 23.295 4.075 23.820 ;
        RECT 4.665 23.295 4.955 23.820 ;
        RECT 5.545 23.295 5.835 23.820 ;
        RECT 6.425 23.295 6.715 23.820 ;
        RECT 7.305 23.295 7.595 23.820 ;
        RECT 8.185 23.295 8.475 23.820 ;
        RECT 9.065 23.295 9.355 23.820 ;
        RECT 9.945 23.295 10.235 23.820 ;
        RECT 10.825 23.295 11.115 23.820 ;
        RECT 11.705 23.295 11.995 23.820 ;
        RECT 12.585 23.295 12.875 23.820 ;
        RECT 13.465 23.295 13.755 23.820 ;
        RECT 14.345 23.295 14.635 23.820 ;
        RECT 15.225 23.295 15.515 23.820 ;
        RECT 16.105 23.295 16.395 23.820 ;
        RECT 16.985 23.295 17.275 23.820 ;
        RECT 17.865 23.295 18.155 23.820 ;
        RECT 18.745 23.295 19.035 23.820 ;
        RECT 19.625 23.295 19.915 23.820 ;
        RECT 20.505 23.295 20.795 23.820 ;
        RECT 21.385 23.295 21.675 23.820 ;
        RECT 22.265 23.295 22.555 23.820 ;
        RECT 23.145 23.295 23.435 23.820 ;
        RECT 24.025 23.295 24.315 23.820 ;
        RECT 24.905 23.295 25.195 23.820 ;
        RECT 25.785 23.295 26.075 23.820 ;
        RECT 26.665 23.295 26.955 23.820 ;
        RECT 27.545 23.295 27.835 23.820 ;
        RECT 28.425 23.295 28.715 23.820 ;
        RECT 29.305 23.295 29.595 23.820 ;
        RECT 30.185 23.295 30.475 23.820 ;
        RECT 31.065 23.295 31.355 23.820 ;
        RECT 31.945 23.295 32.235 23.820 ;
        RECT 32.825 23.295 33.115 23.820 ;
        RECT 0.000 24.220 37.855 24.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 18.185 2.640 18.435 5.415 ;
      RECT 19.945 2.640 20.195 5.415 ;
      RECT 21.705 2.640 21.955 5.415 ;
      RECT 23.465 2.640 23.715 5.415 ;
      RECT 25.225 2.640 25.475 5.415 ;
      RECT 26.985 2.640 27.235 5.415 ;
      RECT 28.745 2.640 28.995 5.415 ;
      RECT 30.505 2.640 30.755 5.415 ;
      RECT 17.305 3.090 17.555 5.415 ;
      RECT 19.065 3.090 19.315 5.415 ;
      RECT 20.825 3.090 21.075 5.415 ;
      RECT 22.585 3.090 22.835 5.415 ;
      RECT 24.345 3.090 24.595 5.415 ;
      RECT 26.105 3.090 26.355 5.415 ;
      RECT 27.865 3.090 28.115 5.415 ;
      RECT 29.625 3.090 29.875 5.415 ;
      RECT 4.385 3.540 4.635 5.415 ;
      RECT 6.145 3.540 6.395 5.415 ;
      RECT 7.905 3.540 8.155 5.415 ;
      RECT 9.665 3.540 9.915 5.415 ;
      RECT 11.425 3.540 11.675 5.415 ;
      RECT 13.185 3.540 13.435 5.415 ;
      RECT 14.945 3.540 15.195 5.415 ;
      RECT 16.705 3.540 16.955 5.415 ;
      RECT 3.505 3.990 3.755 5.415 ;
      RECT 5.265 3.990 5.515 5.415 ;
      RECT 7.025 3.990 7.275 5.415 ;
      RECT 8.785 3.990 9.035 5.415 ;
      RECT 10.545 3.990 10.795 5.415 ;
      RECT 12.305 3.990 12.555 5.415 ;
      RECT 14.065 3.990 14.315 5.415 ;
      RECT 15.825 3.990 16.075 5.415 ;
      RECT 3.925 5.635 4.215 6.610 ;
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
      RECT 17.725 5.635 18.015 7.060 ;
      RECT 18.605 5.635 18.895 7.060 ;
      RECT 19.485 5.635 19.775 7.060 ;
      RECT 20.365 5.635 20.655 7.060 ;
      RECT 21.245 5.635 21.535 7.060 ;
      RECT 22.125 5.635 22.415 7.060 ;
      RECT 23.005 5.635 23.295 7.060 ;
      RECT 23.885 5.635 24.175 7.060 ;
      RECT 24.765 5.635 25.055 7.060 ;
      RECT 25.645 5.635 25.935 7.060 ;
      RECT 26.525 5.635 26.815 7.060 ;
      RECT 27.405 5.635 27.695 7.060 ;
      RECT 28.285 5.635 28.575 7.060 ;
      RECT 29.165 5.635 29.455 7.060 ;
      RECT 30.045 5.635 30.335 7.060 ;
      RECT 19.065 7.280 19.315 10.955 ;
      RECT 20.825 7.280 21.075 10.955 ;
      RECT 22.585 7.280 22.835 10.955 ;
      RECT 24.345 7.280 24.595 10.955 ;
      RECT 26.105 7.280 26.355 10.955 ;
      RECT 27.865 7.280 28.115 10.955 ;
      RECT 29.625 7.280 29.875 10.955 ;
      RECT 31.385 7.280 31.635 10.955 ;
      RECT 18.185 7.730 18.435 10.955 ;
      RECT 19.945 7.730 20.195 10.955 ;
      RECT 21.705 7.730 21.955 10.955 ;
      RECT 23.465 7.730 23.715 10.955 ;
      RECT 25.225 7.730 25.475 10.955 ;
      RECT 26.985 7.730 27.235 10.955 ;
      RECT 28.745 7.730 28.995 10.955 ;
      RECT 30.505 7.730 30.755 10.955 ;
      RECT 17.305 8.180 17.555 10.955 ;
      RECT 16.705 8.630 16.955 10.955 ;
      RECT 3.505 9.080 3.755 10.955 ;
      RECT 5.265 9.080 5.515 10.955 ;
      RECT 7.025 9.080 7.275 10.955 ;
      RECT 8.785 9.080 9.035 10.955 ;
      RECT 10.545 9.080 10.795 10.955 ;
      RECT 12.305 9.080 12.555 10.955 ;
      RECT 14.065 9.080 14.315 10.955 ;
      RECT 15.825 9.080 16.075 10.955 ;
      RECT 2.625 9.530 2.875 10.955 ;
      RECT 4.385 9.530 4.635 10.955 ;
      RECT 6.145 9.530 6.395 10.955 ;
      RECT 7.905 9.530 8.155 10.955 ;
      RECT 9.665 9.530 9.915 10.955 ;
      RECT 11.425 9.530 11.675 10.955 ;
      RECT 13.185 9.530 13.435 10.955 ;
      RECT 14.945 9.530 15.195 10.955 ;
      RECT 3.045 11.175 3.335 12.150 ;
      RECT 3.925 11.175 4.215 12.150 ;
      RECT 4.805 11.175 5.095 12.150 ;
      RECT 5.685 11.175 5.975 12.150 ;
      RECT 6.565 11.175 6.855 12.150 ;
      RECT 7.445 11.175 7.735 12.150 ;
      RECT 8.325 11.175 8.615 12.150 ;
      RECT 9.205 11.175 9.495 12.150 ;
      RECT 10.085 11.175 10.375 12.150 ;
      RECT 10.965 11.175 11.255 12.150 ;
      RECT 11.845 11.175 12.135 12.150 ;
      RECT 12.725 11.175 13.015 12.150 ;
      RECT 13.605 11.175 13.895 12.150 ;
      RECT 14.485 11.175 14.775 12.150 ;
      RECT 15.365 11.175 15.655 12.150 ;
      RECT 16.245 11.175 16.535 12.150 ;
      RECT 17.725 11.175 18.015 12.600 ;
      RECT 18.605 11.175 18.895 12.600 ;
      RECT 19.485 11.175 19.775 12.600 ;
      RECT 20.365 11.175 20.655 12.600 ;
      RECT 21.245 11.175 21.535 12.600 ;
      RECT 22.125 11.175 22.415 12.600 ;
      RECT 23.005 11.175 23.295 12.600 ;
      RECT 23.885 11.175 24.175 12.600 ;
      RECT 24.765 11.175 25.055 12.600 ;
      RECT 25.645 11.175 25.935 12.600 ;
      RECT 26.525 11.175 26.815 12.600 ;
      RECT 27.405 11.175 27.695 12.600 ;
      RECT 28.285 11.175 28.575 12.600 ;
      RECT 29.165 11.175 29.455 12.600 ;
      RECT 30.045 11.175 30.335 12.600 ;
      RECT 30.925 11.175 31.215 12.600 ;
      RECT 18.185 12.820 18.435 15.595 ;
      RECT 19.945 12.820 20.195 15.595 ;
      RECT 21.705 12.820 21.955 15.595 ;
      RECT 23.465 12.820 23.715 15.595 ;
      RECT 25.225 12.820 25.475 15.595 ;
      RECT 26.985 12.820 27.235 15.595 ;
      RECT 28.745 12.820 28.995 15.595 ;
      RECT 30.505 12.820 30.755 15.595 ;
      RECT 17.305 13.270 17.555 15.595 ;
      RECT 19.065 13.270 19.315 15.595 ;
      RECT 20.825 13.270 21.075 15.595 ;
      RECT 22.585 13.270 22.835 15.595 ;
      RECT 24.345 13.270 24.595 15.595 ;
      RECT 26.105 13.270 26.355 15.595 ;
      RECT 27.865 13.270 28.115 15.595 ;
      RECT 29.625 13.270 29.875 15.595 ;
      RECT 4.385 13.720 4.635 15.595 ;
      RECT 6.145 13.720 6.395 15.595 ;
      RECT 7.905 13.720 8.155 15.595 ;
      RECT 9.665 13.720 9.915 15.595 ;
      RECT 11.425 13.720 11.675 15.595 ;
      RECT 13.185 13.720 13.435 15.595 ;
      RECT 14.945 13.720 15.195 15.595 ;
      RECT 16.705 13.720 16.955 15.595 ;
      RECT 3.505 14.170 3.755 15.595 ;
      RECT 5.265 14.170 5.515 15.595 ;
      RECT 7.025 14.170 7.275 15.595 ;
      RECT 8.785 14.170 9.035 15.595 ;
      RECT 10.545 14.170 10.795 15.595 ;
      RECT 12.305 14.170 12.555 15.595 ;
      RECT 14.065 14.170 14.315 15.595 ;
      RECT 15.825 14.170 16.075 15.595 ;
      RECT 3.925 15.815 4.215 16.790 ;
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
      RECT 17.725 15.815 18.015 17.240 ;
      RECT 18.605 15.815 18.895 17.240 ;
      RECT 19.485 15.815 19.775 17.240 ;
      RECT 20.365 15.815 20.655 17.240 ;
      RECT 21.245 15.815 21.535 17.240 ;
      RECT 22.125 15.815 22.415 17.240 ;
      RECT 23.005 15.815 23.295 17.240 ;
      RECT 23.885 15.815 24.175 17.240 ;
      RECT 24.765 15.815 25.055 17.240 ;
      RECT 25.645 15.815 25.935 17.240 ;
      RECT 26.525 15.815 26.815 17.240 ;
      RECT 27.405 15.815 27.695 17.240 ;
      RECT 28.285 15.815 28.575 17.240 ;
      RECT 29.165 15.815 29.455 17.240 ;
      RECT 30.045 15.815 30.335 17.240 ;
      RECT 18.185 17.460 18.435 20.235 ;
      RECT 19.945 17.460 20.195 20.235 ;
      RECT 21.705 17.460 21.955 20.235 ;
      RECT 23.465 17.460 23.715 20.235 ;
      RECT 25.225 17.460 25.475 20.235 ;
      RECT 26.985 17.460 27.235 20.235 ;
      RECT 28.745 17.460 28.995 20.235 ;
      RECT 30.505 17.460 30.755 20.235 ;
      RECT 17.305 17.910 17.555 20.235 ;
      RECT 19.065 17.910 19.315 20.235 ;
      RECT 20.825 17.910 21.075 20.235 ;
      RECT 22.585 17.910 22.835 20.235 ;
      RECT 24.345 17.910 24.595 20.235 ;
      RECT 26.105 17.910 26.355 20.235 ;
      RECT 27.865 17.910 28.115 20.235 ;
      RECT 29.625 17.910 29.875 20.235 ;
      RECT 4.385 18.360 4.635 20.235 ;
      RECT 6.145 18.360 6.395 20.235 ;
      RECT 7.905 18.360 8.155 20.235 ;
      RECT 9.665 18.360 9.915 20.235 ;
      RECT 11.425 18.360 11.675 20.235 ;
      RECT 13.185 18.360 13.435 20.235 ;
      RECT 14.945 18.360 15.195 20.235 ;
      RECT 16.705 18.360 16.955 20.235 ;
      RECT 3.505 18.810 3.755 20.235 ;
      RECT 5.265 18.810 5.515 20.235 ;
      RECT 7.025 18.810 7.275 20.235 ;
      RECT 8.785 18.810 9.035 20.235 ;
      RECT 10.545 18.810 10.795 20.235 ;
      RECT 12.305 18.810 12.555 20.235 ;
      RECT 14.065 18.810 14.315 20.235 ;
      RECT 15.825 18.810 16.075 20.235 ;
      RECT 3.925 20.455 4.215 21.430 ;
      RECT 4.805 20.455 5.095 21.430 ;
      RECT 5.685 20.455 5.975 21.430 ;
      RECT 6.565 20.455 6.855 21.430 ;
      RECT 7.445 20.455 7.735 21.430 ;
      RECT 8.325 20.455 8.615 21.430 ;
      RECT 9.205 20.455 9.495 21.430 ;
      RECT 10.085 20.455 10.375 21.430 ;
      RECT 10.965 20.455 11.255 21.430 ;
      RECT 11.845 20.455 12.135 21.430 ;
      RECT 12.725 20.455 13.015 21.430 ;
      RECT 13.605 20.455 13.895 21.430 ;
      RECT 14.485 20.455 14.775 21.430 ;
      RECT 15.365 20.455 15.655 21.430 ;
      RECT 16.245 20.455 16.535 21.430 ;
      RECT 17.725 20.455 18.015 21.880 ;
      RECT 18.605 20.455 18.895 21.880 ;
      RECT 19.485 20.455 19.775 21.880 ;
      RECT 20.365 20.455 20.655 21.880 ;
      RECT 21.245 20.455 21.535 21.880 ;
      RECT 22.125 20.455 22.415 21.880 ;
      RECT 23.005 20.455 23.295 21.880 ;
      RECT 23.885 20.455 24.175 21.880 ;
      RECT 24.765 20.455 25.055 21.880 ;
      RECT 25.645 20.455 25.935 21.880 ;
      RECT 26.525 20.455 26.815 21.880 ;
      RECT 27.405 20.455 27.695 21.880 ;
      RECT 28.285 20.455 28.575 21.880 ;
      RECT 29.165 20.455 29.455 21.880 ;
      RECT 30.045 20.455 30.335 21.880 ;
    LAYER Metal2 ;
      RECT 0.005 0.725 33.555 0.965 ;
      RECT 0.005 2.155 33.115 2.395 ;
      RECT 18.165 2.665 35.655 2.905 ;
      RECT 17.285 3.115 35.205 3.355 ;
      RECT 4.365 3.565 34.755 3.805 ;
      RECT 3.485 4.015 34.305 4.255 ;
      RECT 0.005 4.465 32.255 4.705 ;
      RECT 0.005 5.895 31.815 6.135 ;
      RECT 3.925 6.345 36.105 6.585 ;
      RECT 17.725 6.795 36.555 7.035 ;
      RECT 19.045 7.305 34.755 7.545 ;
      RECT 18.165 7.755 34.305 7.995 ;
      RECT 17.285 8.205 37.455 8.445 ;
      RECT 16.685 8.655 37.005 8.895 ;
      RECT 3.485 9.105 35.655 9.345 ;
      RECT 2.605 9.555 35.205 9.795 ;
      RECT 0.005 10.005 33.135 10.245 ;
      RECT 0.005 11.435 32.695 11.675 ;
      RECT 3.045 11.885 36.555 12.125 ;
      RECT 17.725 12.335 36.105 12.575 ;
      RECT 18.165 12.845 35.655 13.085 ;
      RECT 17.285 13.295 35.205 13.535 ;
      RECT 4.365 13.745 34.755 13.985 ;
      RECT 3.485 14.195 34.305 14.435 ;
      RECT 0.005 14.645 32.255 14.885 ;
      RECT 0.005 16.075 31.815 16.315 ;
      RECT 3.925 16.525 36.105 16.765 ;
      RECT 17.725 16.975 36.555 17.215 ;
      RECT 18.165 17.485 34.305 17.725 ;
      RECT 17.285 17.935 34.755 18.175 ;
      RECT 4.365 18.385 35.205 18.625 ;
      RECT 3.485 18.835 35.655 19.075 ;
      RECT 0.005 19.285 32.255 19.525 ;
      RECT 0.005 20.715 31.815 20.955 ;
      RECT 3.925 21.165 36.555 21.405 ;
      RECT 17.725 21.615 36.105 21.855 ;
      RECT 0.005 22.125 33.555 22.365 ;
      RECT 0.005 23.555 33.115 23.795 ;
  END
END split_pair

END LIBRARY
