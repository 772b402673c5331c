VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bias_diode
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN bias_diode 0.000 0.000 ;
  SIZE 25.155 BY 7.535 ;
  SYMMETRY X Y ;
  PIN VCAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.130 2.350 24.370 7.475 ;
    END
  END VCAS
  PIN NB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.680 2.800 23.920 7.475 ;
    END
  END NB
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 25.095 0.300 ;
        RECT 0.000 0.300 0.300 7.175 ;
        RECT 24.795 0.300 25.095 7.475 ;
        RECT 0.725 0.700 0.975 1.380 ;
        RECT 5.165 0.700 5.415 1.380 ;
        RECT 9.605 0.700 9.855 1.380 ;
        RECT 14.045 0.700 14.295 1.380 ;
        RECT 18.485 0.700 18.735 1.380 ;
        RECT 22.925 0.700 23.175 1.380 ;
        RECT 2.925 1.600 3.215 2.125 ;
        RECT 7.365 1.600 7.655 2.125 ;
        RECT 11.805 1.600 12.095 2.125 ;
        RECT 16.245 1.600 16.535 2.125 ;
        RECT 20.685 1.600 20.975 2.125 ;
        RECT 4.565 3.250 4.815 3.930 ;
        RECT 9.005 3.250 9.255 3.930 ;
        RECT 14.645 3.250 14.895 3.930 ;
        RECT 19.085 3.250 19.335 3.930 ;
        RECT 6.765 4.150 7.055 4.675 ;
        RECT 16.845 4.150 17.135 4.675 ;
        RECT 0.725 5.350 0.975 6.030 ;
        RECT 5.165 5.350 5.415 6.030 ;
        RECT 9.605 5.350 9.855 6.030 ;
        RECT 14.045 5.350 14.295 6.030 ;
        RECT 18.485 5.350 18.735 6.030 ;
        RECT 22.925 5.350 23.175 6.030 ;
        RECT 2.925 6.250 3.215 6.775 ;
        RECT 7.365 6.250 7.655 6.775 ;
        RECT 11.805 6.250 12.095 6.775 ;
        RECT 16.245 6.250 16.535 6.775 ;
        RECT 20.685 6.250 20.975 6.775 ;
        RECT 0.000 7.175 24.795 7.475 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 14.045 2.350 14.295 3.930 ;
      RECT 9.605 2.800 9.855 3.930 ;
      RECT 11.805 4.150 12.095 5.125 ;
    LAYER Metal2 ;
      RECT 0.005 0.725 23.195 0.965 ;
      RECT 0.005 1.860 20.975 2.100 ;
      RECT 14.025 2.375 24.395 2.615 ;
      RECT 9.585 2.825 23.945 3.065 ;
      RECT 0.005 3.275 19.355 3.515 ;
      RECT 0.005 4.410 17.135 4.650 ;
      RECT 11.805 4.860 24.395 5.100 ;
      RECT 0.005 5.375 23.195 5.615 ;
      RECT 0.005 6.510 20.975 6.750 ;
  END
END bias_diode

END LIBRARY
