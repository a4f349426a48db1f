# Pin access case: Metal2 on the track above the pin, none below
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
    LAYER Metal2 ;
      RECT 0.62 3.3 0.82 3.5 ;
  END
END hop_case

END LIBRARY
