VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cascode_splitter
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN cascode_splitter 0.000 0.000 ;
  SIZE 37.765 BY 22.780 ;
  SYMMETRY X Y ;
  PIN X1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.390 2.640 35.630 22.720 ;
    END
  END X1
  PIN X2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.040 3.990 34.280 22.720 ;
    END
  END X2
  PIN DA1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.290 8.180 36.530 22.720 ;
    END
  END DA1
  PIN DA2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.740 7.730 36.980 22.720 ;
    END
  END DA2
  PIN DB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.940 3.090 35.180 22.720 ;
    END
  END DB1
  PIN DB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 34.490 3.540 34.730 22.720 ;
    END
  END DB2
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.840 6.320 36.080 22.720 ;
    END
  END VCAS
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 37.705 0.300 ;
        RECT 0.000 0.300 0.300 22.420 ;
        RECT 37.405 0.300 37.705 22.720 ;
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
        RECT 1.145 9.530 1.395 10.505 ;
        RECT 2.025 9.530 2.275 10.505 ;
        RECT 31.985 9.530 32.235 10.505 ;
        RECT 32.865 9.530 33.115 10.505 ;
        RECT 1.565 10.725 1.855 11.250 ;
        RECT 32.405 10.725 32.695 11.250 ;
        RECT 2.025 13.720 2.275 14.695 ;
        RECT 2.905 13.720 3.155 14.695 ;
        RECT 31.105 13.720 31.355 14.695 ;
        RECT 31.985 13.720 32.235 14.695 ;
        RECT 2.445 14.915 2.735 15.440 ;
        RECT 31.525 14.915 31.815 15.440 ;
        RECT 2.025 17.910 2.275 18.885 ;
        RECT 2.905 17.910 3.155 18.885 ;
        RECT 31.105 17.910 31.355 18.885 ;
        RECT 31.985 17.910 32.235 18.885 ;
        RECT 2.445 19.105 2.735 19.630 ;
        RECT 31.525 19.105 31.815 19.630 ;
        RECT 0.725 20.300 0.975 21.275 ;
        RECT 1.605 20.300 1.855 21.275 ;
        RECT 2.485 20.300 2.735 21.275 ;
        RECT 3.365 20.300 3.615 21.275 ;
        RECT 4.245 20.300 4.495 21.275 ;
        RECT 5.125 20.300 5.375 21.275 ;
        RECT 6.005 20.300 6.255 21.275 ;
        RECT 6.885 20.300 7.135 21.275 ;
        RECT 7.765 20.300 8.015 21.275 ;
        RECT 8.645 20.300 8.895 21.275 ;
        RECT 9.525 20.300 9.775 21.275 ;
        RECT 10.405 20.300 10.655 21.275 ;
        RECT 11.285 20.300 11.535 21.275 ;
        RECT 12.165 20.300 12.415 21.275 ;
        RECT 13.045 20.300 13.295 21.275 ;
        RECT 13.925 20.300 14.175 21.275 ;
        RECT 14.805 20.300 15.055 21.275 ;
        RECT 15.685 20.300 15.935 21.275 ;
        RECT 16.565 20.300 16.815 21.275 ;
        RECT 17.445 20.300 17.695 21.275 ;
        RECT 18.325 20.300 18.575 21.275 ;
        RECT 19.205 20.300 19.455 21.275 ;
        RECT 20.085 20.300 20.335 21.275 ;
        RECT 20.965 20.300 21.215 21.275 ;
        RECT 21.845 20.300 22.095 21.275 ;
        RECT 22.725 20.300 22.975 21.275 ;
        RECT 23.605 20.300 23.855 21.275 ;
        RECT 24.485 20.300 24.735 21.275 ;
        RECT 25.365 20.300 25.615 21.275 ;
        RECT 26.245 20.300 26.495 21.275 ;
        RECT 27.125 20.300 27.375 21.275 ;
        RECT 28.005 20.300 28.255 21.275 ;
        RECT 28.885 20.300 29.135 21.275 ;
        RECT 29.765 20.300 30.015 21.275 ;
        RECT 30.645 20.300 30.895 21.275 ;
        RECT 31.525 20.300 31.775 21.275 ;
        RECT 32.405 20.300 32.655 21.275 ;
        RECT 33.285 20.300 33.535 21.275 ;
        RECT 1.145 21.495 1.435 22.020 ;
        RECT 2.025 21.495 2.315 22.020 ;
        RECT 2.905 21.495 3.195 22.020 ;
        RECT 3.785 21.495 4.075 22.020 ;
        RECT 4.665 21.495 4.955 22.020 ;
        RECT 5.545 21.495 5.835 22.020 ;
        RECT 6.425 21.495 6.715 22.020 ;
        RECT 7.305 21.495 7.595 22.020 ;
        RECT 8.185 21.495 8.475 22.020 ;
        RECT 9.065 21.495 9.355 22.020 ;
        RECT 9.945 21.495 10.235 22.020 ;
        RECT 10.825 21.495 11.115 22.020 ;
        RECT 11.705 21.495 11.995 22.020 ;
        RECT 12.585 21.495 12.875 22.020 ;
        RECT 13.465 21.495 13.755 22.020 ;
        RECT 14.345 21.495 14.635 22.020 ;
        RECT 15.225 21.495 15.515 22.020 ;
        RECT 16.105 21.495 16.395 22.020 ;
        RECT 16.985 21.495 17.275 22.020 ;
        RECT 17.865 21.495 18.155 22.020 ;
        RECT 18.745 21.495 19.035 22.020 ;
        RECT 19.625 21.495 19.915 22.020 ;
        RECT 20.505 21.495 20.795 22.020 ;
        RECT 21.385 21.495 21.675 22.020 ;
        RECT 22.265 21.495 22.555 22.020 ;
        RECT 23.145 21.495 23.435 22.020 ;
        RECT 24.025 21.495 24.315 22.020 ;
        RECT 24.905 21.495 25.195 22.020 ;
        RECT 25.785 21.495 26.075 22.020 ;
        RECT 26.665 21.495 26.955 22.020 ;
        RECT 27.545 21.495 27.835 22.020 ;
        RECT 28.425 21.495 28.715 22.020 ;
        RECT 29.305 21.495 29.595 22.020 ;
        RECT 30.185 21.495 30.475 22.020 ;
        RECT 31.065 21.495 31.355 22.020 ;
        RECT 31.945 21.495 32.235 22.020 ;
        RECT 32.825 21.495 33.115 22.020 ;
        RECT 0.000 22.420 37.405 22.720 ;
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
      RECT 17.725 5.635 18.015 6.610 ;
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
      RECT 19.065 6.830 19.315 10.505 ;
      RECT 20.825 6.830 21.075 10.505 ;
      RECT 22.585 6.830 22.835 10.505 ;
      RECT 24.345 6.830 24.595 10.505 ;
      RECT 26.105 6.830 26.355 10.505 ;
      RECT 27.865 6.830 28.115 10.505 ;
      RECT 29.625 6.830 29.875 10.505 ;
      RECT 31.385 6.830 31.635 10.505 ;
      RECT 18.185 7.280 18.435 10.505 ;
      RECT 19.945 7.280 20.195 10.505 ;
      RECT 21.705 7.280 21.955 10.505 ;
      RECT 23.465 7.280 23.715 10.505 ;
      RECT 25.225 7.280 25.475 10.505 ;
      RECT 26.985 7.280 27.235 10.505 ;
      RECT 28.745 7.280 28.995 10.505 ;
      RECT 30.505 7.280 30.755 10.505 ;
      RECT 17.305 7.730 17.555 10.505 ;
      RECT 16.705 8.180 16.955 10.505 ;
      RECT 3.505 8.630 3.755 10.505 ;
      RECT 5.265 8.630 5.515 10.505 ;
      RECT 7.025 8.630 7.275 10.505 ;
      RECT 8.785 8.630 9.035 10.505 ;
      RECT 10.545 8.630 10.795 10.505 ;
      RECT 12.305 8.630 12.555 10.505 ;
      RECT 14.065 8.630 14.315 10.505 ;
      RECT 15.825 8.630 16.075 10.505 ;
      RECT 2.625 9.080 2.875 10.505 ;
      RECT 4.385 9.080 4.635 10.505 ;
      RECT 6.145 9.080 6.395 10.505 ;
      RECT 7.905 9.080 8.155 10.505 ;
      RECT 9.665 9.080 9.915 10.505 ;
      RECT 11.425 9.080 11.675 10.505 ;
      RECT 13.185 9.080 13.435 10.505 ;
      RECT 14.945 9.080 15.195 10.505 ;
      RECT 3.045 10.725 3.335 11.700 ;
      RECT 3.925 10.725 4.215 11.700 ;
      RECT 4.805 10.725 5.095 11.700 ;
      RECT 5.685 10.725 5.975 11.700 ;
      RECT 6.565 10.725 6.855 11.700 ;
      RECT 7.445 10.725 7.735 11.700 ;
      RECT 8.325 10.725 8.615 11.700 ;
      RECT 9.205 10.725 9.495 11.700 ;
      RECT 10.085 10.725 10.375 11.700 ;
      RECT 10.965 10.725 11.255 11.700 ;
      RECT 11.845 10.725 12.135 11.700 ;
      RECT 12.725 10.725 13.015 11.700 ;
      RECT 13.605 10.725 13.895 11.700 ;
      RECT 14.485 10.725 14.775 11.700 ;
      RECT 15.365 10.725 15.655 11.700 ;
      RECT 16.245 10.725 16.535 11.700 ;
      RECT 17.725 10.725 18.015 11.700 ;
      RECT 18.605 10.725 18.895 11.700 ;
      RECT 19.485 10.725 19.775 11.700 ;
      RECT 20.365 10.725 20.655 11.700 ;
      RECT 21.245 10.725 21.535 11.700 ;
      RECT 22.125 10.725 22.415 11.700 ;
      RECT 23.005 10.725 23.295 11.700 ;
      RECT 23.885 10.725 24.175 11.700 ;
      RECT 24.765 10.725 25.055 11.700 ;
      RECT 25.645 10.725 25.935 11.700 ;
      RECT 26.525 10.725 26.815 11.700 ;
      RECT 27.405 10.725 27.695 11.700 ;
      RECT 28.285 10.725 28.575 11.700 ;
      RECT 29.165 10.725 29.455 11.700 ;
      RECT 30.045 10.725 30.335 11.700 ;
      RECT 30.925 10.725 31.215 11.700 ;
      RECT 18.185 11.920 18.435 14.695 ;
      RECT 19.945 11.920 20.195 14.695 ;
      RECT 21.705 11.920 21.955 14.695 ;
      RECT 23.465 11.920 23.715 14.695 ;
      RECT 25.225 11.920 25.475 14.695 ;
      RECT 26.985 11.920 27.235 14.695 ;
      RECT 28.745 11.920 28.995 14.695 ;
      RECT 30.505 11.920 30.755 14.695 ;
      RECT 17.305 12.370 17.555 14.695 ;
      RECT 19.065 12.370 19.315 14.695 ;
      RECT 20.825 12.370 21.075 14.695 ;
      RECT 22.585 12.370 22.835 14.695 ;
      RECT 24.345 12.370 24.595 14.695 ;
      RECT 26.105 12.370 26.355 14.695 ;
      RECT 27.865 12.370 28.115 14.695 ;
      RECT 29.625 12.370 29.875 14.695 ;
      RECT 4.385 12.820 4.635 14.695 ;
      RECT 6.145 12.820 6.395 14.695 ;
      RECT 7.905 12.820 8.155 14.695 ;
      RECT 9.665 12.820 9.915 14.695 ;
      RECT 11.425 12.820 11.675 14.695 ;
      RECT 13.185 12.820 13.435 14.695 ;
      RECT 14.945 12.820 15.195 14.695 ;
      RECT 16.705 12.820 16.955 14.695 ;
      RECT 3.505 13.270 3.755 14.695 ;
      RECT 5.265 13.270 5.515 14.695 ;
      RECT 7.025 13.270 7.275 14.695 ;
      RECT 8.785 13.270 9.035 14.695 ;
      RECT 10.545 13.270 10.795 14.695 ;
      RECT 12.305 13.270 12.555 14.695 ;
      RECT 14.065 13.270 14.315 14.695 ;
      RECT 15.825 13.270 16.075 14.695 ;
      RECT 3.925 14.915 4.215 15.890 ;
      RECT 4.805 14.915 5.095 15.890 ;
      RECT 5.685 14.915 5.975 15.890 ;
      RECT 6.565 14.915 6.855 15.890 ;
      RECT 7.445 14.915 7.735 15.890 ;
      RECT 8.325 14.915 8.615 15.890 ;
      RECT 9.205 14.915 9.495 15.890 ;
      RECT 10.085 14.915 10.375 15.890 ;
      RECT 10.965 14.915 11.255 15.890 ;
      RECT 11.845 14.915 12.135 15.890 ;
      RECT 12.725 14.915 13.015 15.890 ;
      RECT 13.605 14.915 13.895 15.890 ;
      RECT 14.485 14.915 14.775 15.890 ;
      RECT 15.365 14.915 15.655 15.890 ;
      RECT 16.245 14.915 16.535 15.890 ;
      RECT 17.725 14.915 18.015 15.890 ;
      RECT 18.605 14.915 18.895 15.890 ;
      RECT 19.485 14.915 19.775 15.890 ;
      RECT 20.365 14.915 20.655 15.890 ;
      RECT 21.245 14.915 21.535 15.890 ;
      RECT 22.125 14.915 22.415 15.890 ;
      RECT 23.005 14.915 23.295 15.890 ;
      RECT 23.885 14.915 24.175 15.890 ;
      RECT 24.765 14.915 25.055 15.890 ;
      RECT 25.645 14.915 25.935 15.890 ;
      RECT 26.525 14.915 26.815 15.890 ;
      RECT 27.405 14.915 27.695 15.890 ;
      RECT 28.285 14.915 28.575 15.890 ;
      RECT 29.165 14.915 29.455 15.890 ;
      RECT 30.045 14.915 30.335 15.890 ;
      RECT 18.185 16.110 18.435 18.885 ;
      RECT 19.945 16.110 20.195 18.885 ;
      RECT 21.705 16.110 21.955 18.885 ;
      RECT 23.465 16.110 23.715 18.885 ;
      RECT 25.225 16.110 25.475 18.885 ;
      RECT 26.985 16.110 27.235 18.885 ;
      RECT 28.745 16.110 28.995 18.885 ;
      RECT 30.505 16.110 30.755 18.885 ;
      RECT 17.305 16.560 17.555 18.885 ;
      RECT 19.065 16.560 19.315 18.885 ;
      RECT 20.825 16.560 21.075 18.885 ;
      RECT 22.585 16.560 22.835 18.885 ;
      RECT 24.345 16.560 24.595 18.885 ;
      RECT 26.105 16.560 26.355 18.885 ;
      RECT 27.865 16.560 28.115 18.885 ;
      RECT 29.625 16.560 29.875 18.885 ;
      RECT 4.385 17.010 4.635 18.885 ;
      RECT 6.145 17.010 6.395 18.885 ;
      RECT 7.905 17.010 8.155 18.885 ;
      RECT 9.665 17.010 9.915 18.885 ;
      RECT 11.425 17.010 11.675 18.885 ;
      RECT 13.185 17.010 13.435 18.885 ;
      RECT 14.945 17.010 15.195 18.885 ;
      RECT 16.705 17.010 16.955 18.885 ;
      RECT 3.505 17.460 3.755 18.885 ;
      RECT 5.265 17.460 5.515 18.885 ;
      RECT 7.025 17.460 7.275 18.885 ;
      RECT 8.785 17.460 9.035 18.885 ;
      RECT 10.545 17.460 10.795 18.885 ;
      RECT 12.305 17.460 12.555 18.885 ;
      RECT 14.065 17.460 14.315 18.885 ;
      RECT 15.825 17.460 16.075 18.885 ;
      RECT 3.925 19.105 4.215 20.080 ;
      RECT 4.805 19.105 5.095 20.080 ;
      RECT 5.685 19.105 5.975 20.080 ;
      RECT 6.565 19.105 6.855 20.080 ;
      RECT 7.445 19.105 7.735 20.080 ;
      RECT 8.325 19.105 8.615 20.080 ;
      RECT 9.205 19.105 9.495 20.080 ;
      RECT 10.085 19.105 10.375 20.080 ;
      RECT 10.965 19.105 11.255 20.080 ;
      RECT 11.845 19.105 12.135 20.080 ;
      RECT 12.725 19.105 13.015 20.080 ;
      RECT 13.605 19.105 13.895 20.080 ;
      RECT 14.485 19.105 14.775 20.080 ;
      RECT 15.365 19.105 15.655 20.080 ;
      RECT 16.245 19.105 16.535 20.080 ;
      RECT 17.725 19.105 18.015 20.080 ;
      RECT 18.605 19.105 18.895 20.080 ;
      RECT 19.485 19.105 19.775 20.080 ;
      RECT 20.365 19.105 20.655 20.080 ;
      RECT 21.245 19.105 21.535 20.080 ;
      RECT 22.125 19.105 22.415 20.080 ;
      RECT 23.005 19.105 23.295 20.080 ;
      RECT 23.885 19.105 24.175 20.080 ;
      RECT 24.765 19.105 25.055 20.080 ;
      RECT 25.645 19.105 25.935 20.080 ;
      RECT 26.525 19.105 26.815 20.080 ;
      RECT 27.405 19.105 27.695 20.080 ;
      RECT 28.285 19.105 28.575 20.080 ;
      RECT 29.165 19.105 29.455 20.080 ;
      RECT 30.045 19.105 30.335 20.080 ;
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
      RECT 19.045 6.855 34.755 7.095 ;
      RECT 18.165 7.305 34.305 7.545 ;
      RECT 17.285 7.755 37.005 7.995 ;
      RECT 16.685 8.205 36.555 8.445 ;
      RECT 3.485 8.655 35.655 8.895 ;
      RECT 2.605 9.105 35.205 9.345 ;
      RECT 0.005 9.555 33.135 9.795 ;
      RECT 0.005 10.985 32.695 11.225 ;
      RECT 3.045 11.435 36.105 11.675 ;
      RECT 18.165 11.945 35.655 12.185 ;
      RECT 17.285 12.395 35.205 12.635 ;
      RECT 4.365 12.845 34.755 13.085 ;
      RECT 3.485 13.295 34.305 13.535 ;
      RECT 0.005 13.745 32.255 13.985 ;
      RECT 0.005 15.175 31.815 15.415 ;
      RECT 3.925 15.625 36.105 15.865 ;
      RECT 18.165 16.135 34.305 16.375 ;
      RECT 17.285 16.585 34.755 16.825 ;
      RECT 4.365 17.035 35.205 17.275 ;
      RECT 3.485 17.485 35.655 17.725 ;
      RECT 0.005 17.935 32.255 18.175 ;
      RECT 0.005 19.365 31.815 19.605 ;
      RECT 3.925 19.815 36.105 20.055 ;
      RECT 0.005 20.325 33.555 20.565 ;
      RECT 0.005 21.755 33.115 21.995 ;
  END
END cascode_splitter

END LIBRARY
