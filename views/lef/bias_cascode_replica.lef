VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_cascode_replica
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN bias_cascode_replica 0.000 0.000 ;
  SIZE 30.045 BY 22.350 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.120 3.090 28.360 22.290 ;
    END
  END VCAS
  PIN DBR
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.570 2.640 28.810 22.290 ;
    END
  END DBR
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.020 14.550 29.260 22.290 ;
    END
  END NB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 29.985 0.300 ;
        RECT 0.000 0.300 0.300 21.990 ;
        RECT 29.685 0.300 29.985 22.290 ;
        RECT 8.765 0.700 9.015 1.675 ;
        RECT 9.645 0.700 9.895 1.675 ;
        RECT 10.525 0.700 10.775 1.675 ;
        RECT 11.405 0.700 11.655 1.675 ;
        RECT 12.285 0.700 12.535 1.675 ;
        RECT 13.165 0.700 13.415 1.675 ;
        RECT 14.045 0.700 14.295 1.675 ;
        RECT 14.925 0.700 15.175 1.675 ;
        RECT 15.805 0.700 16.055 1.675 ;
        RECT 16.685 0.700 16.935 1.675 ;
        RECT 17.565 0.700 17.815 1.675 ;
        RECT 18.445 0.700 18.695 1.675 ;
        RECT 19.325 0.700 19.575 1.675 ;
        RECT 9.185 1.895 9.475 2.420 ;
        RECT 10.065 1.895 10.355 2.420 ;
        RECT 10.945 1.895 11.235 2.420 ;
        RECT 11.825 1.895 12.115 2.420 ;
        RECT 12.705 1.895 12.995 2.420 ;
        RECT 13.585 1.895 13.875 2.420 ;
        RECT 14.465 1.895 14.755 2.420 ;
        RECT 15.345 1.895 15.635 2.420 ;
        RECT 16.225 1.895 16.515 2.420 ;
        RECT 17.105 1.895 17.395 2.420 ;
        RECT 17.985 1.895 18.275 2.420 ;
        RECT 18.865 1.895 19.155 2.420 ;
        RECT 9.045 3.540 9.295 4.515 ;
        RECT 9.925 3.540 10.175 4.515 ;
        RECT 18.165 3.540 18.415 4.515 ;
        RECT 19.045 3.540 19.295 4.515 ;
        RECT 9.465 4.735 9.755 5.260 ;
        RECT 18.585 4.735 18.875 5.260 ;
        RECT 9.045 6.830 9.295 7.805 ;
        RECT 9.925 6.830 10.175 7.805 ;
        RECT 18.165 6.830 18.415 7.805 ;
        RECT 19.045 6.830 19.295 7.805 ;
        RECT 9.465 8.025 9.755 8.550 ;
        RECT 18.585 8.025 18.875 8.550 ;
        RECT 9.045 10.120 9.295 11.095 ;
        RECT 9.925 10.120 10.175 11.095 ;
        RECT 18.165 10.120 18.415 11.095 ;
        RECT 19.045 10.120 19.295 11.095 ;
        RECT 9.465 11.315 9.755 11.840 ;
        RECT 18.585 11.315 18.875 11.840 ;
        RECT 4.565 12.965 4.815 13.645 ;
        RECT 9.005 12.965 9.255 13.645 ;
        RECT 9.605 12.965 9.855 13.645 ;
        RECT 19.085 12.965 19.335 13.645 ;
        RECT 23.525 12.965 23.775 13.645 ;
        RECT 6.765 13.865 7.055 14.390 ;
        RECT 21.285 13.865 21.575 14.390 ;
        RECT 4.565 15.515 4.815 16.195 ;
        RECT 9.005 15.515 9.255 16.195 ;
        RECT 9.605 15.515 9.855 16.195 ;
        RECT 19.085 15.515 19.335 16.195 ;
        RECT 23.525 15.515 23.775 16.195 ;
        RECT 6.765 16.415 7.055 16.940 ;
        RECT 21.285 16.415 21.575 16.940 ;
        RECT 4.565 18.065 4.815 18.745 ;
        RECT 9.005 18.065 9.255 18.745 ;
        RECT 9.605 18.065 9.855 18.745 ;
        RECT 19.085 18.065 19.335 18.745 ;
        RECT 23.525 18.065 23.775 18.745 ;
        RECT 6.765 18.965 7.055 19.490 ;
        RECT 21.285 18.965 21.575 19.490 ;
        RECT 0.725 20.165 0.975 20.845 ;
        RECT 5.165 20.165 5.415 20.845 ;
        RECT 9.605 20.165 9.855 20.845 ;
        RECT 14.045 20.165 14.295 20.845 ;
        RECT 18.485 20.165 18.735 20.845 ;
        RECT 22.925 20.165 23.175 20.845 ;
        RECT 27.365 20.165 27.615 20.845 ;
        RECT 2.925 21.065 3.215 21.590 ;
        RECT 7.365 21.065 7.655 21.590 ;
        RECT 11.805 21.065 12.095 21.590 ;
        RECT 16.245 21.065 16.535 21.590 ;
        RECT 20.685 21.065 20.975 21.590 ;
        RECT 25.125 21.065 25.415 21.590 ;
        RECT 0.000 21.990 29.685 22.290 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 11.405 2.640 11.655 4.515 ;
      RECT 13.165 2.640 13.415 4.515 ;
      RECT 14.925 2.640 15.175 4.515 ;
      RECT 16.685 2.640 16.935 4.515 ;
      RECT 10.525 3.090 10.775 4.515 ;
      RECT 12.285 3.090 12.535 4.515 ;
      RECT 14.045 3.090 14.295 4.515 ;
      RECT 15.805 3.090 16.055 4.515 ;
      RECT 17.565 3.090 17.815 4.515 ;
      RECT 10.945 4.735 11.235 5.710 ;
      RECT 11.825 4.735 12.115 5.710 ;
      RECT 12.705 4.735 12.995 5.710 ;
      RECT 13.585 4.735 13.875 5.710 ;
      RECT 14.465 4.735 14.755 5.710 ;
      RECT 15.345 4.735 15.635 5.710 ;
      RECT 16.225 4.735 16.515 5.710 ;
      RECT 17.105 4.735 17.395 5.710 ;
      RECT 11.405 5.930 11.655 7.805 ;
      RECT 13.165 5.930 13.415 7.805 ;
      RECT 14.925 5.930 15.175 7.805 ;
      RECT 16.685 5.930 16.935 7.805 ;
      RECT 10.525 6.380 10.775 7.805 ;
      RECT 12.285 6.380 12.535 7.805 ;
      RECT 14.045 6.380 14.295 7.805 ;
      RECT 15.805 6.380 16.055 7.805 ;
      RECT 17.565 6.380 17.815 7.805 ;
      RECT 10.945 8.025 11.235 9.000 ;
      RECT 11.825 8.025 12.115 9.000 ;
      RECT 12.705 8.025 12.995 9.000 ;
      RECT 13.585 8.025 13.875 9.000 ;
      RECT 14.465 8.025 14.755 9.000 ;
      RECT 15.345 8.025 15.635 9.000 ;
      RECT 16.225 8.025 16.515 9.000 ;
      RECT 17.105 8.025 17.395 9.000 ;
      RECT 11.405 9.220 11.655 11.095 ;
      RECT 13.165 9.220 13.415 11.095 ;
      RECT 14.925 9.220 15.175 11.095 ;
      RECT 16.685 9.220 16.935 11.095 ;
      RECT 10.525 9.670 10.775 11.095 ;
      RECT 12.285 9.670 12.535 11.095 ;
      RECT 14.045 9.670 14.295 11.095 ;
      RECT 15.805 9.670 16.055 11.095 ;
      RECT 17.565 9.670 17.815 11.095 ;
      RECT 10.945 11.315 11.235 12.290 ;
      RECT 11.825 11.315 12.115 12.290 ;
      RECT 12.705 11.315 12.995 12.290 ;
      RECT 13.585 11.315 13.875 12.290 ;
      RECT 14.465 11.315 14.755 12.290 ;
      RECT 15.345 11.315 15.635 12.290 ;
      RECT 16.225 11.315 16.515 12.290 ;
      RECT 17.105 11.315 17.395 12.290 ;
      RECT 18.485 12.515 18.735 13.645 ;
      RECT 14.045 13.275 14.295 13.645 ;
      RECT 11.805 13.865 12.095 14.840 ;
      RECT 16.245 13.865 16.535 14.840 ;
      RECT 18.485 15.065 18.735 16.195 ;
      RECT 14.045 15.825 14.295 16.195 ;
      RECT 11.805 16.415 12.095 17.390 ;
      RECT 16.245 16.415 16.535 17.390 ;
      RECT 18.485 17.615 18.735 18.745 ;
      RECT 14.045 18.375 14.295 18.745 ;
      RECT 11.805 18.965 12.095 19.940 ;
      RECT 16.245 18.965 16.535 19.940 ;
    LAYER Metal2 ;
      RECT 0.005 0.725 19.595 0.965 ;
      RECT 0.005 2.155 19.155 2.395 ;
      RECT 11.385 2.665 28.835 2.905 ;
      RECT 10.505 3.115 28.385 3.355 ;
      RECT 0.005 3.565 19.315 3.805 ;
      RECT 0.005 4.995 18.875 5.235 ;
      RECT 10.945 5.445 28.385 5.685 ;
      RECT 11.385 5.955 28.835 6.195 ;
      RECT 10.505 6.405 28.385 6.645 ;
      RECT 0.005 6.855 19.315 7.095 ;
      RECT 0.005 8.285 18.875 8.525 ;
      RECT 10.945 8.735 28.385 8.975 ;
      RECT 11.385 9.245 28.835 9.485 ;
      RECT 10.505 9.695 28.385 9.935 ;
      RECT 0.005 10.145 19.315 10.385 ;
      RECT 0.005 11.575 18.875 11.815 ;
      RECT 10.945 12.025 28.385 12.265 ;
      RECT 18.465 12.540 28.835 12.780 ;
      RECT 0.005 12.990 23.795 13.230 ;
      RECT 0.005 14.125 21.575 14.365 ;
      RECT 11.805 14.575 29.285 14.815 ;
      RECT 18.465 15.090 28.835 15.330 ;
      RECT 0.005 15.540 23.795 15.780 ;
      RECT 0.005 16.675 21.575 16.915 ;
      RECT 11.805 17.125 29.285 17.365 ;
      RECT 18.465 17.640 28.835 17.880 ;
      RECT 0.005 18.090 23.795 18.330 ;
      RECT 0.005 19.225 21.575 19.465 ;
      RECT 11.805 19.675 29.285 19.915 ;
      RECT 0.005 20.190 27.635 20.430 ;
      RECT 0.005 21.325 25.415 21.565 ;
  END
END bias_cascode_replica

END LIBRARY
