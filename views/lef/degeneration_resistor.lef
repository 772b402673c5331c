VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO degeneration_resistor
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN degeneration_resistor 0.000 0.000 ;
  SIZE 98.715 BY 16.535 ;
  SYMMETRY X Y ;
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 95.440 2.800 95.680 16.475 ;
    END
  END S1
  PIN S2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 97.690 11.800 97.930 16.475 ;
    END
  END S2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 96.340 4.835 96.580 16.475 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 98.655 0.300 ;
        RECT 0.000 0.300 0.300 16.175 ;
        RECT 98.355 0.300 98.655 16.475 ;
        RECT 0.725 0.700 0.975 1.380 ;
        RECT 11.165 0.700 11.415 1.380 ;
        RECT 21.605 0.700 21.855 1.380 ;
        RECT 32.045 0.700 32.295 1.380 ;
        RECT 42.485 0.700 42.735 1.380 ;
        RECT 52.925 0.700 53.175 1.380 ;
        RECT 63.365 0.700 63.615 1.380 ;
        RECT 73.805 0.700 74.055 1.380 ;
        RECT 84.245 0.700 84.495 1.380 ;
        RECT 94.685 0.700 94.935 1.380 ;
        RECT 5.925 1.600 6.215 2.125 ;
        RECT 16.365 1.600 16.655 2.125 ;
        RECT 26.805 1.600 27.095 2.125 ;
        RECT 37.245 1.600 37.535 2.125 ;
        RECT 47.685 1.600 47.975 2.125 ;
        RECT 58.125 1.600 58.415 2.125 ;
        RECT 68.565 1.600 68.855 2.125 ;
        RECT 79.005 1.600 79.295 2.125 ;
        RECT 89.445 1.600 89.735 2.125 ;
        RECT 10.565 3.250 10.815 3.930 ;
        RECT 21.005 3.250 21.255 3.930 ;
        RECT 74.405 3.250 74.655 3.930 ;
        RECT 84.845 3.250 85.095 3.930 ;
        RECT 15.765 4.150 16.055 4.675 ;
        RECT 79.605 4.150 79.895 4.675 ;
        RECT 10.565 6.250 10.815 6.930 ;
        RECT 21.005 6.250 21.255 6.930 ;
        RECT 74.405 6.250 74.655 6.930 ;
        RECT 84.845 6.250 85.095 6.930 ;
        RECT 15.765 7.150 16.055 7.675 ;
        RECT 79.605 7.150 79.895 7.675 ;
        RECT 10.565 9.250 10.815 9.930 ;
        RECT 21.005 9.250 21.255 9.930 ;
        RECT 74.405 9.250 74.655 9.930 ;
        RECT 84.845 9.250 85.095 9.930 ;
        RECT 15.765 10.150 16.055 10.675 ;
        RECT 79.605 10.150 79.895 10.675 ;
        RECT 15.785 12.250 16.035 12.930 ;
        RECT 26.225 12.250 26.475 12.930 ;
        RECT 69.185 12.250 69.435 12.930 ;
        RECT 79.625 12.250 79.875 12.930 ;
        RECT 20.985 13.150 21.275 13.675 ;
        RECT 74.385 13.150 74.675 13.675 ;
        RECT 0.725 14.350 0.975 15.030 ;
        RECT 11.165 14.350 11.415 15.030 ;
        RECT 21.605 14.350 21.855 15.030 ;
        RECT 32.045 14.350 32.295 15.030 ;
        RECT 42.485 14.350 42.735 15.030 ;
        RECT 52.925 14.350 53.175 15.030 ;
        RECT 63.365 14.350 63.615 15.030 ;
        RECT 73.805 14.350 74.055 15.030 ;
        RECT 84.245 14.350 84.495 15.030 ;
        RECT 94.685 14.350 94.935 15.030 ;
        RECT 5.925 15.250 6.215 15.775 ;
        RECT 16.365 15.250 16.655 15.775 ;
        RECT 26.805 15.250 27.095 15.775 ;
        RECT 37.245 15.250 37.535 15.775 ;
        RECT 47.685 15.250 47.975 15.775 ;
        RECT 58.125 15.250 58.415 15.775 ;
        RECT 68.565 15.250 68.855 15.775 ;
        RECT 79.005 15.250 79.295 15.775 ;
        RECT 89.445 15.250 89.735 15.775 ;
        RECT 0.000 16.175 98.355 16.475 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 73.805 2.350 74.055 3.930 ;
      RECT 21.605 2.800 21.855 3.930 ;
      RECT 32.045 3.560 32.295 3.930 ;
      RECT 42.485 3.560 42.735 3.930 ;
      RECT 52.925 3.560 53.175 3.930 ;
      RECT 63.365 3.560 63.615 3.930 ;
      RECT 26.805 4.150 27.095 5.125 ;
      RECT 37.245 4.150 37.535 5.125 ;
      RECT 47.685 4.150 47.975 5.125 ;
      RECT 58.125 4.150 58.415 5.125 ;
      RECT 68.565 4.150 68.855 5.125 ;
      RECT 73.805 5.350 74.055 6.930 ;
      RECT 21.605 5.800 21.855 6.930 ;
      RECT 32.045 6.560 32.295 6.930 ;
      RECT 42.485 6.560 42.735 6.930 ;
      RECT 52.925 6.560 53.175 6.930 ;
      RECT 63.365 6.560 63.615 6.930 ;
      RECT 26.805 7.150 27.095 8.125 ;
      RECT 37.245 7.150 37.535 8.125 ;
      RECT 47.685 7.150 47.975 8.125 ;
      RECT 58.125 7.150 58.415 8.125 ;
      RECT 68.565 7.150 68.855 8.125 ;
      RECT 73.805 8.350 74.055 9.930 ;
      RECT 21.605 8.800 21.855 9.930 ;
      RECT 32.045 9.560 32.295 9.930 ;
      RECT 42.485 9.560 42.735 9.930 ;
      RECT 52.925 9.560 53.175 9.930 ;
      RECT 63.365 9.560 63.615 9.930 ;
      RECT 26.805 10.150 27.095 11.125 ;
      RECT 37.245 10.150 37.535 11.125 ;
      RECT 47.685 10.150 47.975 11.125 ;
      RECT 58.125 10.150 58.415 11.125 ;
      RECT 68.565 10.150 68.855 11.125 ;
      RECT 68.585 11.350 68.835 12.930 ;
      RECT 26.825 11.800 27.075 12.930 ;
      RECT 37.265 12.560 37.515 12.930 ;
      RECT 47.705 12.560 47.955 12.930 ;
      RECT 58.145 12.560 58.395 12.930 ;
      RECT 32.025 13.150 32.315 14.125 ;
      RECT 42.465 13.150 42.755 14.125 ;
      RECT 52.905 13.150 53.195 14.125 ;
      RECT 63.345 13.150 63.635 14.125 ;
    LAYER Metal2 ;
      RECT 0.005 0.725 94.955 0.965 ;
      RECT 0.005 1.860 89.735 2.100 ;
      RECT 73.785 2.375 96.155 2.615 ;
      RECT 21.585 2.825 95.705 3.065 ;
      RECT 0.005 3.275 85.115 3.515 ;
      RECT 0.005 4.410 79.895 4.650 ;
      RECT 26.805 4.860 96.605 5.100 ;
      RECT 73.785 5.375 96.155 5.615 ;
      RECT 21.585 5.825 97.055 6.065 ;
      RECT 0.005 6.275 85.115 6.515 ;
      RECT 0.005 7.410 79.895 7.650 ;
      RECT 26.805 7.860 96.605 8.100 ;
      RECT 73.785 8.375 97.505 8.615 ;
      RECT 21.585 8.825 97.055 9.065 ;
      RECT 0.005 9.275 85.115 9.515 ;
      RECT 0.005 10.410 79.895 10.650 ;
      RECT 26.805 10.860 96.605 11.100 ;
      RECT 68.565 11.375 97.505 11.615 ;
      RECT 26.805 11.825 97.955 12.065 ;
      RECT 0.005 12.275 79.895 12.515 ;
      RECT 0.005 13.410 74.675 13.650 ;
      RECT 32.025 13.860 96.605 14.100 ;
      RECT 0.005 14.375 94.955 14.615 ;
      RECT 0.005 15.510 89.735 15.750 ;
    LAYER Metal3 ;
      RECT 95.890 2.350 96.130 5.640 ;
      RECT 96.790 5.800 97.030 9.090 ;
      RECT 97.240 8.350 97.480 11.640 ;
  END
END degeneration_resistor

END LIBRARY
