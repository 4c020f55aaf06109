# PIN OUT without its END
VERSION 5.7 ;
BUSBITCHARS "[]" ;
MACRO fantrace
  CLASS BLOCK ;
  FOREIGN fantrace ;
  ORIGIN 0.000 0.000 ;
  SIZE 715.780 BY 732.750 ;
  PIN VDD
    DIRECTION INOUT ;
    PORT
      LAYER met4 ;
        RECT 11.000 11.000 705.780 19.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    PORT
      LAYER met4 ;
        RECT 1.000 1.000 715.780 9.000 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 354.890 0.000 355.890 2.000 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 360.890 0.000 361.890 2.000 ;
    END
  END INN
  PIN REF
    DIRECTION INPUT ;
    PORT
      LAYER met3 ;
        RECT 661.000 712.250 662.000 732.750 ;
    END
  END REF
  PIN OUT
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 673.000 712.250 674.000 732.750 ;
    END
  PIN TRIM6
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 240.325 2.000 240.725 ;
    END
  END TRIM6
  PIN TRIM5
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 241.325 2.000 241.725 ;
    END
  END TRIM5
  PIN TRIM4
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 242.325 2.000 242.725 ;
    END
  END TRIM4
  PIN TRIM3
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 243.325 2.000 243.725 ;
    END
  END TRIM3
  PIN TRIM2
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 244.325 2.000 244.725 ;
    END
  END TRIM2
  PIN TRIM1
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 245.325 2.000 245.725 ;
    END
  END TRIM1
  PIN TRIM0
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 246.325 2.000 246.725 ;
    END
  END TRIM0
  PIN EN
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 247.325 2.000 247.725 ;
    END
  END EN
  PIN LOEN
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 248.325 2.000 248.725 ;
    END
  END LOEN
  PIN LOFFP
    DIRECTION OUTPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 249.325 2.000 249.725 ;
    END
  END LOFFP
  PIN LOFFN
    DIRECTION OUTPUT ;
    PORT
      LAYER met2 ;
        RECT 0.000 250.325 2.000 250.725 ;
    END
  END LOFFN
  OBS
      LAYER met1 ;
        RECT 0.000 0.000 715.780 732.750 ;
  END
END fantrace
END LIBRARY
