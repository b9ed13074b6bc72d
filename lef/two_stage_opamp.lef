VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_stage_opamp
  CLASS BLOCK ;
  FOREIGN two_stage_opamp 0 0 ;
  ORIGIN 0 0 ;
  SIZE 92.640 BY 73.670 ;
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 50.730 1.030 51.030 ;
    END
  END INN
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 34.620 1.030 34.920 ;
    END
  END INP
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 91.610 11.030 92.640 11.330 ;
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
      RECT 0.000 0.000 92.640 73.670 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 92.640 73.670 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 92.640 9.540 ;
      RECT 1.280 9.540 92.640 10.340 ;
      RECT 0.000 10.340 92.640 10.780 ;
      RECT 0.000 10.780 91.360 11.580 ;
      RECT 0.000 11.580 92.640 13.880 ;
      RECT 1.280 13.880 92.640 15.380 ;
      RECT 0.000 15.380 92.640 31.190 ;
      RECT 1.280 31.190 92.640 32.690 ;
      RECT 0.000 32.690 92.640 34.370 ;
      RECT 1.280 34.370 92.640 35.170 ;
      RECT 0.000 35.170 92.640 50.480 ;
      RECT 1.280 50.480 92.640 51.280 ;
      RECT 0.000 51.280 92.640 73.670 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 92.640 73.670 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 92.640 73.670 ;
    LAYER TopMetal1 ;
      RECT 0.000 0.000 92.640 73.670 ;
  END
END two_stage_opamp

END LIBRARY
