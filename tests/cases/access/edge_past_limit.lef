# Pin access case: the narrow Via1 pad 5 nm closer than half an M1.b to the right edge
VERSION 5.8 ;
MACRO hop_case
  CLASS CORE ;
  SIZE 0.91 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 2.4 0.8 2.8 ;
    END
  END A
  OBS

  END
END hop_case

END LIBRARY
