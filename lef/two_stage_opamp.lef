VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_stage_opamp
  CLASS BLOCK ;
  FOREIGN two_stage_opamp 0 0 ;
  ORIGIN 0 0 ;
  SIZE 92.080 BY 73.590 ;
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.650 1.030 50.950 ;
    END
  END INN
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.540 1.030 34.840 ;
    END
  END INP
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 91.050 11.030 92.080 11.330 ;
    END
  END OUT
  PIN IBIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 9.790 1.030 10.090 ;
    END
  END IBIAS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 31.360 1.030 32.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 14.130 1.030 15.130 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 92.080 73.590 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 92.080 73.590 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 92.080 9.540 ;
      RECT 1.280 9.540 92.080 10.340 ;
      RECT 0.000 10.340 92.080 10.780 ;
      RECT 0.000 10.780 90.800 11.580 ;
      RECT 0.000 11.580 92.080 13.880 ;
      RECT 1.280 13.880 92.080 15.380 ;
      RECT 0.000 15.380 92.080 31.110 ;
      RECT 1.280 31.110 92.080 32.610 ;
      RECT 0.000 32.610 92.080 34.290 ;
      RECT 1.280 34.290 92.080 35.090 ;
      RECT 0.000 35.090 92.080 50.400 ;
      RECT 1.280 50.400 92.080 51.200 ;
      RECT 0.000 51.200 92.080 73.590 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 92.080 73.590 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 92.080 73.590 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 92.080 73.590 ;
  END
END two_stage_opamp

END LIBRARY
