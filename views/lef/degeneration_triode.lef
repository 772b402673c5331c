VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO degeneration_triode
  CLASS BLOCK ;
  ORIGIN 0.030 0.030 ;
  FOREIGN degeneration_triode 0.000 0.000 ;
  SIZE 9.135 BY 8.860 ;
  SYMMETRY X Y ;
  PIN S1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.760 3.090 7.000 8.800 ;
    END
  END S1
  PIN S2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.210 2.640 7.450 8.800 ;
    END
  END S2
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.660 5.420 7.900 8.800 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 8.110 5.870 8.350 8.800 ;
    END
  END INN
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 9.075 0.300 ;
        RECT 0.000 0.300 0.300 8.500 ;
        RECT 8.775 0.300 9.075 8.800 ;
        RECT 0.725 0.700 0.975 1.675 ;
        RECT 1.605 0.700 1.855 1.675 ;
        RECT 2.485 0.700 2.735 1.675 ;
        RECT 3.365 0.700 3.615 1.675 ;
        RECT 4.245 0.700 4.495 1.675 ;
        RECT 5.125 0.700 5.375 1.675 ;
        RECT 6.005 0.700 6.255 1.675 ;
        RECT 1.145 1.895 1.435 2.420 ;
        RECT 2.025 1.895 2.315 2.420 ;
        RECT 2.905 1.895 3.195 2.420 ;
        RECT 3.785 1.895 4.075 2.420 ;
        RECT 4.665 1.895 4.955 2.420 ;
        RECT 5.545 1.895 5.835 2.420 ;
        RECT 1.005 3.540 1.255 4.515 ;
        RECT 1.885 3.540 2.135 4.515 ;
        RECT 4.845 3.540 5.095 4.515 ;
        RECT 5.725 3.540 5.975 4.515 ;
        RECT 1.425 4.735 1.715 5.260 ;
        RECT 5.265 4.735 5.555 5.260 ;
        RECT 0.725 6.380 0.975 7.355 ;
        RECT 1.605 6.380 1.855 7.355 ;
        RECT 2.485 6.380 2.735 7.355 ;
        RECT 3.365 6.380 3.615 7.355 ;
        RECT 4.245 6.380 4.495 7.355 ;
        RECT 5.125 6.380 5.375 7.355 ;
        RECT 6.005 6.380 6.255 7.355 ;
        RECT 1.145 7.575 1.435 8.100 ;
        RECT 2.025 7.575 2.315 8.100 ;
        RECT 2.905 7.575 3.195 8.100 ;
        RECT 3.785 7.575 4.075 8.100 ;
        RECT 4.665 7.575 4.955 8.100 ;
        RECT 5.545 7.575 5.835 8.100 ;
        RECT 0.000 8.500 8.775 8.800 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.365 2.640 3.615 4.515 ;
      RECT 2.485 3.090 2.735 4.515 ;
      RECT 4.245 3.090 4.495 4.515 ;
      RECT 2.905 4.735 3.195 5.710 ;
      RECT 3.785 4.735 4.075 6.160 ;
    LAYER Metal2 ;
      RECT 0.005 0.725 6.275 0.965 ;
      RECT 0.005 2.155 5.835 2.395 ;
      RECT 3.345 2.665 7.475 2.905 ;
      RECT 2.465 3.115 7.025 3.355 ;
      RECT 0.005 3.565 5.995 3.805 ;
      RECT 0.005 4.995 5.555 5.235 ;
      RECT 2.905 5.445 7.925 5.685 ;
      RECT 3.785 5.895 8.375 6.135 ;
      RECT 0.005 6.405 6.275 6.645 ;
      RECT 0.005 7.835 5.835 8.075 ;
  END
END degeneration_triode

END LIBRARY
