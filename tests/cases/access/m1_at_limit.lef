# Pin access case: Metal1 exactly M1.b from the narrow Via1 pad
VERSION 5.8 ;
MACRO hop_case
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 2.4 0.8 2.8 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 1.005 0 1.165 5.04 ;
  END
END hop_case

END LIBRARY
