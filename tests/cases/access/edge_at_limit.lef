# Pin access case: the narrow Via1 pad exactly half an M1.b from the right edge
VERSION 5.8 ;
MACRO hop_case
  CLASS CORE ;
  SIZE 0.915 BY 5.04 ;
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
