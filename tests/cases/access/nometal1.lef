# Pin access case: a pin with no Metal1
VERSION 5.8 ;
MACRO hop_case
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.64 2.4 0.8 2.8 ;
    END
  END A
  OBS

  END
END hop_case

END LIBRARY
