VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tail_bias
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN tail_bias 0.000 0.000 ;
  SIZE 105.525 BY 16.535 ;
  SYMMETRY X Y ;
  PIN IBIAS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 103.600 2.350 103.840 16.475 ;
    END
  END IBIAS
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 104.500 4.900 104.740 16.475 ;
    END
  END S1
  PIN S2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 104.050 5.350 104.290 16.475 ;
    END
  END S2
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 105.465 0.300 ;
        RECT 0.000 0.300 0.300 16.175 ;
        RECT 105.165 0.300 105.465 16.475 ;
        RECT 0.725 0.700 0.975 1.380 ;
        RECT 5.165 0.700 5.415 1.380 ;
        RECT 9.605 0.700 9.855 1.380 ;
        RECT 14.045 0.700 14.295 1.380 ;
        RECT 18.485 0.700 18.735 1.380 ;
        RECT 22.925 0.700 23.175 1.380 ;
        RECT 27.365 0.700 27.615 1.380 ;
        RECT 31.805 0.700 32.055 1.380 ;
        RECT 36.245 0.700 36.495 1.380 ;
        RECT 40.685 0.700 40.935 1.380 ;
        RECT 45.125 0.700 45.375 1.380 ;
        RECT 49.565 0.700 49.815 1.380 ;
        RECT 54.005 0.700 54.255 1.380 ;
        RECT 58.445 0.700 58.695 1.380 ;
        RECT 62.885 0.700 63.135 1.380 ;
        RECT 67.325 0.700 67.575 1.380 ;
        RECT 71.765 0.700 72.015 1.380 ;
        RECT 76.205 0.700 76.455 1.380 ;
        RECT 80.645 0.700 80.895 1.380 ;
        RECT 85.085 0.700 85.335 1.380 ;
        RECT 89.525 0.700 89.775 1.380 ;
        RECT 93.965 0.700 94.215 1.380 ;
        RECT 98.405 0.700 98.655 1.380 ;
        RECT 102.845 0.700 103.095 1.380 ;
        RECT 2.925 1.600 3.215 2.125 ;
        RECT 7.365 1.600 7.655 2.125 ;
        RECT 11.805 1.600 12.095 2.125 ;
        RECT 16.245 1.600 16.535 2.125 ;
        RECT 20.685 1.600 20.975 2.125 ;
        RECT 25.125 1.600 25.415 2.125 ;
        RECT 29.565 1.600 29.855 2.125 ;
        RECT 34.005 1.600 34.295 2.125 ;
        RECT 38.445 1.600 38.735 2.125 ;
        RECT 42.885 1.600 43.175 2.125 ;
        RECT 47.325 1.600 47.615 2.125 ;
        RECT 51.765 1.600 52.055 2.125 ;
        RECT 56.205 1.600 56.495 2.125 ;
        RECT 60.645 1.600 60.935 2.125 ;
        RECT 65.085 1.600 65.375 2.125 ;
        RECT 69.525 1.600 69.815 2.125 ;
        RECT 73.965 1.600 74.255 2.125 ;
        RECT 78.405 1.600 78.695 2.125 ;
        RECT 82.845 1.600 83.135 2.125 ;
        RECT 87.285 1.600 87.575 2.125 ;
        RECT 91.725 1.600 92.015 2.125 ;
        RECT 96.165 1.600 96.455 2.125 ;
        RECT 100.605 1.600 100.895 2.125 ;
        RECT 10.325 2.800 10.575 3.480 ;
        RECT 14.765 2.800 15.015 3.480 ;
        RECT 24.245 2.800 24.495 3.480 ;
        RECT 42.605 2.800 42.855 3.480 ;
        RECT 60.965 2.800 61.215 3.480 ;
        RECT 79.325 2.800 79.575 3.480 ;
        RECT 88.805 2.800 89.055 3.480 ;
        RECT 93.245 2.800 93.495 3.480 ;
        RECT 12.525 3.700 12.815 4.225 ;
        RECT 91.005 3.700 91.295 4.225 ;
        RECT 10.325 6.250 10.575 6.930 ;
        RECT 14.765 6.250 15.015 6.930 ;
        RECT 24.245 6.250 24.495 6.930 ;
        RECT 42.605 6.250 42.855 6.930 ;
        RECT 60.965 6.250 61.215 6.930 ;
        RECT 79.325 6.250 79.575 6.930 ;
        RECT 88.805 6.250 89.055 6.930 ;
        RECT 93.245 6.250 93.495 6.930 ;
        RECT 12.525 7.150 12.815 7.675 ;
        RECT 91.005 7.150 91.295 7.675 ;
        RECT 10.325 9.700 10.575 10.380 ;
        RECT 14.765 9.700 15.015 10.380 ;
        RECT 24.245 9.700 24.495 10.380 ;
        RECT 42.605 9.700 42.855 10.380 ;
        RECT 60.965 9.700 61.215 10.380 ;
        RECT 79.325 9.700 79.575 10.380 ;
        RECT 88.805 9.700 89.055 10.380 ;
        RECT 93.245 9.700 93.495 10.380 ;
        RECT 12.525 10.600 12.815 11.125 ;
        RECT 91.005 10.600 91.295 11.125 ;
        RECT 14.765 12.250 15.015 12.930 ;
        RECT 19.205 12.250 19.455 12.930 ;
        RECT 28.685 12.250 28.935 12.930 ;
        RECT 47.045 12.250 47.295 12.930 ;
        RECT 65.405 12.250 65.655 12.930 ;
        RECT 74.885 12.250 75.135 12.930 ;
        RECT 84.365 12.250 84.615 12.930 ;
        RECT 88.805 12.250 89.055 12.930 ;
        RECT 16.965 13.150 17.255 13.675 ;
        RECT 86.565 13.150 86.855 13.675 ;
        RECT 0.725 14.350 0.975 15.030 ;
        RECT 5.165 14.350 5.415 15.030 ;
        RECT 9.605 14.350 9.855 15.030 ;
        RECT 14.045 14.350 14.295 15.030 ;
        RECT 18.485 14.350 18.735 15.030 ;
        RECT 22.925 14.350 23.175 15.030 ;
        RECT 27.365 14.350 27.615 15.030 ;
        RECT 31.805 14.350 32.055 15.030 ;
        RECT 36.245 14.350 36.495 15.030 ;
        RECT 40.685 14.350 40.935 15.030 ;
        RECT 45.125 14.350 45.375 15.030 ;
        RECT 49.565 14.350 49.815 15.030 ;
        RECT 54.005 14.350 54.255 15.030 ;
        RECT 58.445 14.350 58.695 15.030 ;
        RECT 62.885 14.350 63.135 15.030 ;
        RECT 67.325 14.350 67.575 15.030 ;
        RECT 71.765 14.350 72.015 15.030 ;
        RECT 76.205 14.350 76.455 15.030 ;
        RECT 80.645 14.350 80.895 15.030 ;
        RECT 85.085 14.350 85.335 15.030 ;
        RECT 89.525 14.350 89.775 15.030 ;
        RECT 93.965 14.350 94.215 15.030 ;
        RECT 98.405 14.350 98.655 15.030 ;
        RECT 102.845 14.350 103.095 15.030 ;
        RECT 2.925 15.250 3.215 15.775 ;
        RECT 7.365 15.250 7.655 15.775 ;
        RECT 11.805 15.250 12.095 15.775 ;
        RECT 16.245 15.250 16.535 15.775 ;
        RECT 20.685 15.250 20.975 15.775 ;
        RECT 25.125 15.250 25.415 15.775 ;
        RECT 29.565 15.250 29.855 15.775 ;
        RECT 34.005 15.250 34.295 15.775 ;
        RECT 38.445 15.250 38.735 15.775 ;
        RECT 42.885 15.250 43.175 15.775 ;
        RECT 47.325 15.250 47.615 15.775 ;
        RECT 51.765 15.250 52.055 15.775 ;
        RECT 56.205 15.250 56.495 15.775 ;
        RECT 60.645 15.250 60.935 15.775 ;
        RECT 65.085 15.250 65.375 15.775 ;
        RECT 69.525 15.250 69.815 15.775 ;
        RECT 73.965 15.250 74.255 15.775 ;
        RECT 78.405 15.250 78.695 15.775 ;
        RECT 82.845 15.250 83.135 15.775 ;
        RECT 87.285 15.250 87.575 15.775 ;
        RECT 91.725 15.250 92.015 15.775 ;
        RECT 96.165 15.250 96.455 15.775 ;
        RECT 100.605 15.250 100.895 15.775 ;
        RECT 0.000 16.175 105.165 16.475 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 15.365 2.350 15.615 3.480 ;
      RECT 33.125 2.350 33.375 3.480 ;
      RECT 33.725 2.350 33.975 3.480 ;
      RECT 51.485 2.350 51.735 3.480 ;
      RECT 52.085 2.350 52.335 3.480 ;
      RECT 69.845 2.350 70.095 3.480 ;
      RECT 70.445 2.350 70.695 3.480 ;
      RECT 88.205 2.350 88.455 3.480 ;
      RECT 19.805 3.110 20.055 3.480 ;
      RECT 28.685 3.110 28.935 3.480 ;
      RECT 38.165 3.110 38.415 3.480 ;
      RECT 47.045 3.110 47.295 3.480 ;
      RECT 56.525 3.110 56.775 3.480 ;
      RECT 65.405 3.110 65.655 3.480 ;
      RECT 74.885 3.110 75.135 3.480 ;
      RECT 83.765 3.110 84.015 3.480 ;
      RECT 17.565 3.700 17.855 4.675 ;
      RECT 22.005 3.700 22.295 4.675 ;
      RECT 26.445 3.700 26.735 4.675 ;
      RECT 30.885 3.700 31.175 4.675 ;
      RECT 35.925 3.700 36.215 4.675 ;
      RECT 40.365 3.700 40.655 4.675 ;
      RECT 44.805 3.700 45.095 4.675 ;
      RECT 49.245 3.700 49.535 4.675 ;
      RECT 54.285 3.700 54.575 4.675 ;
      RECT 58.725 3.700 59.015 4.675 ;
      RECT 63.165 3.700 63.455 4.675 ;
      RECT 67.605 3.700 67.895 4.675 ;
      RECT 72.645 3.700 72.935 4.675 ;
      RECT 77.085 3.700 77.375 4.675 ;
      RECT 81.525 3.700 81.815 4.675 ;
      RECT 85.965 3.700 86.255 4.675 ;
      RECT 70.445 4.900 70.695 6.930 ;
      RECT 88.205 4.900 88.455 6.930 ;
      RECT 52.085 5.350 52.335 6.930 ;
      RECT 69.845 5.350 70.095 6.930 ;
      RECT 15.365 5.800 15.615 6.930 ;
      RECT 33.125 5.800 33.375 6.930 ;
      RECT 33.725 5.800 33.975 6.930 ;
      RECT 51.485 5.800 51.735 6.930 ;
      RECT 19.805 6.560 20.055 6.930 ;
      RECT 28.685 6.560 28.935 6.930 ;
      RECT 38.165 6.560 38.415 6.930 ;
      RECT 47.045 6.560 47.295 6.930 ;
      RECT 56.525 6.560 56.775 6.930 ;
      RECT 65.405 6.560 65.655 6.930 ;
      RECT 74.885 6.560 75.135 6.930 ;
      RECT 83.765 6.560 84.015 6.930 ;
      RECT 17.565 7.150 17.855 8.125 ;
      RECT 22.005 7.150 22.295 8.125 ;
      RECT 26.445 7.150 26.735 8.125 ;
      RECT 30.885 7.150 31.175 8.125 ;
      RECT 35.925 7.150 36.215 8.125 ;
      RECT 40.365 7.150 40.655 8.125 ;
      RECT 44.805 7.150 45.095 8.125 ;
      RECT 49.245 7.150 49.535 8.125 ;
      RECT 54.285 7.150 54.575 8.125 ;
      RECT 58.725 7.150 59.015 8.125 ;
      RECT 63.165 7.150 63.455 8.125 ;
      RECT 67.605 7.150 67.895 8.125 ;
      RECT 72.645 7.150 72.935 8.125 ;
      RECT 77.085 7.150 77.375 8.125 ;
      RECT 81.525 7.150 81.815 8.125 ;
      RECT 85.965 7.150 86.255 8.125 ;
      RECT 33.725 8.350 33.975 10.380 ;
      RECT 51.485 8.350 51.735 10.380 ;
      RECT 52.085 8.350 52.335 10.380 ;
      RECT 69.845 8.350 70.095 10.380 ;
      RECT 70.445 8.350 70.695 10.380 ;
      RECT 88.205 8.350 88.455 10.380 ;
      RECT 33.125 8.800 33.375 10.380 ;
      RECT 15.365 9.250 15.615 10.380 ;
      RECT 19.805 10.010 20.055 10.380 ;
      RECT 28.685 10.010 28.935 10.380 ;
      RECT 38.165 10.010 38.415 10.380 ;
      RECT 47.045 10.010 47.295 10.380 ;
      RECT 56.525 10.010 56.775 10.380 ;
      RECT 65.405 10.010 65.655 10.380 ;
      RECT 74.885 10.010 75.135 10.380 ;
      RECT 83.765 10.010 84.015 10.380 ;
      RECT 17.565 10.600 17.855 11.575 ;
      RECT 22.005 10.600 22.295 11.575 ;
      RECT 26.445 10.600 26.735 11.575 ;
      RECT 30.885 10.600 31.175 11.575 ;
      RECT 35.925 10.600 36.215 11.575 ;
      RECT 40.365 10.600 40.655 11.575 ;
      RECT 44.805 10.600 45.095 11.575 ;
      RECT 49.245 10.600 49.535 11.575 ;
      RECT 54.285 10.600 54.575 11.575 ;
      RECT 58.725 10.600 59.015 11.575 ;
      RECT 63.165 10.600 63.455 11.575 ;
      RECT 67.605 10.600 67.895 11.575 ;
      RECT 72.645 10.600 72.935 11.575 ;
      RECT 77.085 10.600 77.375 11.575 ;
      RECT 81.525 10.600 81.815 11.575 ;
      RECT 85.965 10.600 86.255 11.575 ;
      RECT 19.805 11.800 20.055 12.930 ;
      RECT 37.565 11.800 37.815 12.930 ;
      RECT 38.165 11.800 38.415 12.930 ;
      RECT 55.925 11.800 56.175 12.930 ;
      RECT 56.525 11.800 56.775 12.930 ;
      RECT 74.285 11.800 74.535 12.930 ;
      RECT 83.765 11.800 84.015 12.930 ;
      RECT 24.245 12.560 24.495 12.930 ;
      RECT 33.125 12.560 33.375 12.930 ;
      RECT 42.605 12.560 42.855 12.930 ;
      RECT 51.485 12.560 51.735 12.930 ;
      RECT 60.965 12.560 61.215 12.930 ;
      RECT 69.845 12.560 70.095 12.930 ;
      RECT 79.325 12.560 79.575 12.930 ;
      RECT 22.005 13.150 22.295 14.125 ;
      RECT 26.445 13.150 26.735 14.125 ;
      RECT 30.885 13.150 31.175 14.125 ;
      RECT 35.325 13.150 35.615 14.125 ;
      RECT 40.365 13.150 40.655 14.125 ;
      RECT 44.805 13.150 45.095 14.125 ;
      RECT 49.245 13.150 49.535 14.125 ;
      RECT 53.685 13.150 53.975 14.125 ;
      RECT 58.725 13.150 59.015 14.125 ;
      RECT 63.165 13.150 63.455 14.125 ;
      RECT 67.605 13.150 67.895 14.125 ;
      RECT 72.045 13.150 72.335 14.125 ;
      RECT 77.085 13.150 77.375 14.125 ;
      RECT 81.525 13.150 81.815 14.125 ;
    LAYER Metal2 ;
      RECT 0.005 0.725 103.115 0.965 ;
      RECT 0.005 1.860 100.895 2.100 ;
      RECT 15.345 2.375 103.865 2.615 ;
      RECT 0.005 2.825 93.515 3.065 ;
      RECT 0.005 3.960 91.295 4.200 ;
      RECT 17.565 4.410 103.865 4.650 ;
      RECT 70.425 4.925 104.765 5.165 ;
      RECT 52.065 5.375 104.315 5.615 ;
      RECT 15.345 5.825 103.865 6.065 ;
      RECT 0.005 6.275 93.515 6.515 ;
      RECT 0.005 7.410 91.295 7.650 ;
      RECT 17.565 7.860 103.865 8.100 ;
      RECT 33.705 8.375 103.865 8.615 ;
      RECT 33.105 8.825 104.315 9.065 ;
      RECT 15.345 9.275 104.765 9.515 ;
      RECT 0.005 9.725 93.515 9.965 ;
      RECT 0.005 10.860 91.295 11.100 ;
      RECT 17.565 11.310 103.865 11.550 ;
      RECT 19.785 11.825 103.865 12.065 ;
      RECT 0.005 12.275 89.075 12.515 ;
      RECT 0.005 13.410 86.855 13.650 ;
      RECT 22.005 13.860 103.865 14.100 ;
      RECT 0.005 14.375 103.115 14.615 ;
      RECT 0.005 15.510 100.895 15.750 ;
  END
END tail_bias

END LIBRARY
