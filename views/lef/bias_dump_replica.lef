VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_dump_replica
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN bias_dump_replica 0.000 0.000 ;
  SIZE 14.735 BY 12.020 ;
  SYMMETRY X Y ;
  PIN DBR
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.650 3.250 12.890 11.960 ;
    END
  END DBR
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 13.100 6.090 13.340 11.960 ;
    END
  END VCAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.780 0.780 13.895 1.080 ;
        RECT 0.780 1.080 1.080 10.880 ;
        RECT 13.595 1.080 13.895 11.180 ;
        RECT 3.165 1.310 3.415 2.285 ;
        RECT 4.545 1.310 4.795 2.285 ;
        RECT 5.925 1.310 6.175 2.285 ;
        RECT 7.305 1.310 7.555 2.285 ;
        RECT 8.685 1.310 8.935 2.285 ;
        RECT 10.065 1.310 10.315 2.285 ;
        RECT 3.835 2.505 4.125 3.030 ;
        RECT 5.215 2.505 5.505 3.030 ;
        RECT 6.595 2.505 6.885 3.030 ;
        RECT 7.975 2.505 8.265 3.030 ;
        RECT 9.355 2.505 9.645 3.030 ;
        RECT 3.945 3.700 4.195 4.675 ;
        RECT 5.325 3.700 5.575 4.675 ;
        RECT 5.925 3.700 6.175 4.675 ;
        RECT 7.905 3.700 8.155 4.675 ;
        RECT 9.285 3.700 9.535 4.675 ;
        RECT 4.615 4.895 4.905 5.420 ;
        RECT 8.575 4.895 8.865 5.420 ;
        RECT 1.615 6.540 1.865 7.515 ;
        RECT 2.495 6.540 2.745 7.515 ;
        RECT 3.095 6.540 3.345 7.515 ;
        RECT 10.735 6.540 10.985 7.515 ;
        RECT 11.615 6.540 11.865 7.515 ;
        RECT 2.035 7.735 2.325 8.260 ;
        RECT 11.155 7.735 11.445 8.260 ;
        RECT 1.335 8.930 1.585 9.905 ;
        RECT 2.215 8.930 2.465 9.905 ;
        RECT 3.095 8.930 3.345 9.905 ;
        RECT 3.975 8.930 4.225 9.905 ;
        RECT 4.855 8.930 5.105 9.905 ;
        RECT 5.735 8.930 5.985 9.905 ;
        RECT 6.615 8.930 6.865 9.905 ;
        RECT 7.495 8.930 7.745 9.905 ;
        RECT 8.375 8.930 8.625 9.905 ;
        RECT 9.255 8.930 9.505 9.905 ;
        RECT 10.135 8.930 10.385 9.905 ;
        RECT 11.015 8.930 11.265 9.905 ;
        RECT 11.895 8.930 12.145 9.905 ;
        RECT 1.755 10.125 2.045 10.650 ;
        RECT 2.635 10.125 2.925 10.650 ;
        RECT 3.515 10.125 3.805 10.650 ;
        RECT 4.395 10.125 4.685 10.650 ;
        RECT 5.275 10.125 5.565 10.650 ;
        RECT 6.155 10.125 6.445 10.650 ;
        RECT 7.035 10.125 7.325 10.650 ;
        RECT 7.915 10.125 8.205 10.650 ;
        RECT 8.795 10.125 9.085 10.650 ;
        RECT 9.675 10.125 9.965 10.650 ;
        RECT 10.555 10.125 10.845 10.650 ;
        RECT 11.435 10.125 11.725 10.650 ;
        RECT 0.780 10.880 13.595 11.180 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 14.675 0.300 ;
        RECT 0.000 0.300 0.300 11.660 ;
        RECT 14.375 0.300 14.675 11.960 ;
        RECT 0.000 11.660 14.375 11.960 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 7.305 3.250 7.555 4.675 ;
      RECT 6.595 4.895 6.885 5.870 ;
      RECT 10.135 6.090 10.385 7.515 ;
      RECT 3.975 7.015 4.225 7.515 ;
      RECT 4.855 7.015 5.105 7.515 ;
      RECT 5.735 7.015 5.985 7.515 ;
      RECT 6.615 7.015 6.865 7.515 ;
      RECT 7.495 7.015 7.745 7.515 ;
      RECT 8.375 7.015 8.625 7.515 ;
      RECT 9.255 7.015 9.505 7.515 ;
      RECT 3.515 7.735 3.805 8.710 ;
      RECT 4.395 7.735 4.685 8.710 ;
      RECT 5.275 7.735 5.565 8.710 ;
      RECT 6.155 7.735 6.445 8.710 ;
      RECT 7.035 7.735 7.325 8.710 ;
      RECT 7.915 7.735 8.205 8.710 ;
      RECT 8.795 7.735 9.085 8.710 ;
      RECT 9.675 7.735 9.965 8.710 ;
    LAYER Metal2 ;
      RECT 0.785 1.335 10.335 1.575 ;
      RECT 0.785 2.765 9.645 3.005 ;
      RECT 7.285 3.275 12.915 3.515 ;
      RECT 0.785 3.725 9.555 3.965 ;
      RECT 0.785 5.155 8.865 5.395 ;
      RECT 6.595 5.605 12.915 5.845 ;
      RECT 10.115 6.115 13.365 6.355 ;
      RECT 0.785 6.565 11.885 6.805 ;
      RECT 0.785 7.995 11.445 8.235 ;
      RECT 3.515 8.445 12.915 8.685 ;
      RECT 0.785 8.955 12.165 9.195 ;
      RECT 0.785 10.385 11.725 10.625 ;
  END
END bias_dump_replica

END LIBRARY
