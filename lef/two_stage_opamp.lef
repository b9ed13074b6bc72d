VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_stage_opamp
  CLASS BLOCK ;
  FOREIGN two_stage_opamp 0 0 ;
  ORIGIN 0 0 ;
  SIZE 103.020 BY 73.050 ;
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.110 1.030 50.410 ;
    END
  END INN
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.000 1.030 34.300 ;
    END
  END INP
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.990 11.030 103.020 11.330 ;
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
        RECT 0.000 31.440 1.030 32.440 ;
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
      RECT 0.000 0.000 103.020 73.050 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 103.020 73.050 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 103.020 9.540 ;
      RECT 1.280 9.540 103.020 10.340 ;
      RECT 0.000 10.340 103.020 10.780 ;
      RECT 0.000 10.780 101.740 11.580 ;
      RECT 0.000 11.580 103.020 13.880 ;
      RECT 1.280 13.880 103.020 15.380 ;
      RECT 0.000 15.380 103.020 31.190 ;
      RECT 1.280 31.190 103.020 32.690 ;
      RECT 0.000 32.690 103.020 33.750 ;
      RECT 1.280 33.750 103.020 34.550 ;
      RECT 0.000 34.550 103.020 49.860 ;
      RECT 1.280 49.860 103.020 50.660 ;
      RECT 0.000 50.660 103.020 73.050 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 103.020 73.050 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 103.020 73.050 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 103.020 73.050 ;
  END
END two_stage_opamp

END LIBRARY
