# Pin access case: a rectangle with three numbers
VERSION 5.8 ;
MACRO hop_case
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 2.4 0.8 ;
    END
  END A
  OBS

  END
END hop_case

END LIBRARY
