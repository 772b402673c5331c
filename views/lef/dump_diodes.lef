VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dump_diodes
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN dump_diodes 0.000 0.000 ;
  SIZE 21.775 BY 10.080 ;
  SYMMETRY X Y ;
  PIN DB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 19.690 3.700 19.930 10.020 ;
    END
  END DB1
  PIN DB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 20.140 3.250 20.380 10.020 ;
    END
  END DB2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.780 20.935 1.080 ;
        RECT 0.780 1.080 1.080 8.940 ;
        RECT 20.635 1.080 20.935 9.240 ;
        RECT 1.335 1.310 1.585 2.285 ;
        RECT 2.215 1.310 2.465 2.285 ;
        RECT 3.095 1.310 3.345 2.285 ;
        RECT 3.975 1.310 4.225 2.285 ;
        RECT 4.855 1.310 5.105 2.285 ;
        RECT 5.735 1.310 5.985 2.285 ;
        RECT 6.615 1.310 6.865 2.285 ;
        RECT 7.495 1.310 7.745 2.285 ;
        RECT 8.375 1.310 8.625 2.285 ;
        RECT 9.255 1.310 9.505 2.285 ;
        RECT 10.135 1.310 10.385 2.285 ;
        RECT 11.015 1.310 11.265 2.285 ;
        RECT 11.895 1.310 12.145 2.285 ;
        RECT 12.775 1.310 13.025 2.285 ;
        RECT 13.655 1.310 13.905 2.285 ;
        RECT 14.535 1.310 14.785 2.285 ;
        RECT 15.415 1.310 15.665 2.285 ;
        RECT 16.295 1.310 16.545 2.285 ;
        RECT 17.175 1.310 17.425 2.285 ;
        RECT 18.055 1.310 18.305 2.285 ;
        RECT 18.935 1.310 19.185 2.285 ;
        RECT 1.755 2.505 2.045 3.030 ;
        RECT 2.635 2.505 2.925 3.030 ;
        RECT 3.515 2.505 3.805 3.030 ;
        RECT 4.395 2.505 4.685 3.030 ;
        RECT 5.275 2.505 5.565 3.030 ;
        RECT 6.155 2.505 6.445 3.030 ;
        RECT 7.035 2.505 7.325 3.030 ;
        RECT 7.915 2.505 8.205 3.030 ;
        RECT 8.795 2.505 9.085 3.030 ;
        RECT 9.675 2.505 9.965 3.030 ;
        RECT 10.555 2.505 10.845 3.030 ;
        RECT 11.435 2.505 11.725 3.030 ;
        RECT 12.315 2.505 12.605 3.030 ;
        RECT 13.195 2.505 13.485 3.030 ;
        RECT 14.075 2.505 14.365 3.030 ;
        RECT 14.955 2.505 15.245 3.030 ;
        RECT 15.835 2.505 16.125 3.030 ;
        RECT 16.715 2.505 17.005 3.030 ;
        RECT 17.595 2.505 17.885 3.030 ;
        RECT 18.475 2.505 18.765 3.030 ;
        RECT 1.615 4.150 1.865 5.125 ;
        RECT 2.495 4.150 2.745 5.125 ;
        RECT 10.135 4.150 10.385 5.125 ;
        RECT 17.775 4.150 18.025 5.125 ;
        RECT 18.655 4.150 18.905 5.125 ;
        RECT 2.035 5.345 2.325 5.870 ;
        RECT 18.195 5.345 18.485 5.870 ;
        RECT 1.335 6.990 1.585 7.965 ;
        RECT 2.215 6.990 2.465 7.965 ;
        RECT 3.095 6.990 3.345 7.965 ;
        RECT 3.975 6.990 4.225 7.965 ;
        RECT 4.855 6.990 5.105 7.965 ;
        RECT 5.735 6.990 5.985 7.965 ;
        RECT 6.615 6.990 6.865 7.965 ;
        RECT 7.495 6.990 7.745 7.965 ;
        RECT 8.375 6.990 8.625 7.965 ;
        RECT 9.255 6.990 9.505 7.965 ;
        RECT 10.135 6.990 10.385 7.965 ;
        RECT 11.015 6.990 11.265 7.965 ;
        RECT 11.895 6.990 12.145 7.965 ;
        RECT 12.775 6.990 13.025 7.965 ;
        RECT 13.655 6.990 13.905 7.965 ;
        RECT 14.535 6.990 14.785 7.965 ;
        RECT 15.415 6.990 15.665 7.965 ;
        RECT 16.295 6.990 16.545 7.965 ;
        RECT 17.175 6.990 17.425 7.965 ;
        RECT 18.055 6.990 18.305 7.965 ;
        RECT 18.935 6.990 19.185 7.965 ;
        RECT 1.755 8.185 2.045 8.710 ;
        RECT 2.635 8.185 2.925 8.710 ;
        RECT 3.515 8.185 3.805 8.710 ;
        RECT 4.395 8.185 4.685 8.710 ;
        RECT 5.275 8.185 5.565 8.710 ;
        RECT 6.155 8.185 6.445 8.710 ;
        RECT 7.035 8.185 7.325 8.710 ;
        RECT 7.915 8.185 8.205 8.710 ;
        RECT 8.795 8.185 9.085 8.710 ;
        RECT 9.675 8.185 9.965 8.710 ;
        RECT 10.555 8.185 10.845 8.710 ;
        RECT 11.435 8.185 11.725 8.710 ;
        RECT 12.315 8.185 12.605 8.710 ;
        RECT 13.195 8.185 13.485 8.710 ;
        RECT 14.075 8.185 14.365 8.710 ;
        RECT 14.955 8.185 15.245 8.710 ;
        RECT 15.835 8.185 16.125 8.710 ;
        RECT 16.715 8.185 17.005 8.710 ;
        RECT 17.595 8.185 17.885 8.710 ;
        RECT 18.475 8.185 18.765 8.710 ;
        RECT 0.780 8.940 20.635 9.240 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 21.715 0.300 ;
        RECT 0.000 0.300 0.300 9.720 ;
        RECT 21.415 0.300 21.715 10.020 ;
        RECT 0.000 9.720 21.415 10.020 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 17.175 3.250 17.425 5.125 ;
      RECT 3.095 3.700 3.345 5.125 ;
      RECT 3.975 4.625 4.225 5.125 ;
      RECT 4.855 4.625 5.105 5.125 ;
      RECT 5.735 4.625 5.985 5.125 ;
      RECT 6.615 4.625 6.865 5.125 ;
      RECT 7.495 4.625 7.745 5.125 ;
      RECT 8.375 4.625 8.625 5.125 ;
      RECT 9.255 4.625 9.505 5.125 ;
      RECT 11.015 4.625 11.265 5.125 ;
      RECT 11.895 4.625 12.145 5.125 ;
      RECT 12.775 4.625 13.025 5.125 ;
      RECT 13.655 4.625 13.905 5.125 ;
      RECT 14.535 4.625 14.785 5.125 ;
      RECT 15.415 4.625 15.665 5.125 ;
      RECT 16.295 4.625 16.545 5.125 ;
      RECT 3.515 5.345 3.805 6.320 ;
      RECT 4.395 5.345 4.685 6.320 ;
      RECT 5.275 5.345 5.565 6.320 ;
      RECT 6.155 5.345 6.445 6.320 ;
      RECT 7.035 5.345 7.325 6.320 ;
      RECT 7.915 5.345 8.205 6.320 ;
      RECT 8.795 5.345 9.085 6.320 ;
      RECT 9.675 5.345 9.965 6.320 ;
      RECT 10.555 5.345 10.845 6.770 ;
      RECT 11.435 5.345 11.725 6.770 ;
      RECT 12.315 5.345 12.605 6.770 ;
      RECT 13.195 5.345 13.485 6.770 ;
      RECT 14.075 5.345 14.365 6.770 ;
      RECT 14.955 5.345 15.245 6.770 ;
      RECT 15.835 5.345 16.125 6.770 ;
      RECT 16.715 5.345 17.005 6.770 ;
    LAYER Metal2 ;
      RECT 0.785 1.335 19.205 1.575 ;
      RECT 0.785 2.765 18.765 3.005 ;
      RECT 17.155 3.275 20.405 3.515 ;
      RECT 3.075 3.725 19.955 3.965 ;
      RECT 0.785 4.175 18.925 4.415 ;
      RECT 0.785 5.605 18.485 5.845 ;
      RECT 3.515 6.055 19.955 6.295 ;
      RECT 10.555 6.505 20.405 6.745 ;
      RECT 0.785 7.015 19.205 7.255 ;
      RECT 0.785 8.445 18.765 8.685 ;
  END
END dump_diodes

END LIBRARY
