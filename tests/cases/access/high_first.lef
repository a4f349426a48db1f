# Pin access case: two Metal1 strips on the track, the higher one listed first
VERSION 5.8 ;
MACRO hop_case
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 3 0.8 3.4 ;
        RECT 0.64 2 0.8 2.4 ;
    END
  END A
  OBS
    LAYER Metal2 ;
      RECT 0.62 1.2 0.82 1.4 ;
  END
END hop_case

END LIBRARY
