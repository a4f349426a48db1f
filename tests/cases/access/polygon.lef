# Pin access case: an obstruction drawn as a polygon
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
      POLYGON 0.62 0 0.82 0 0.82 5.04 0.62 5.04 ;

  END
END hop_case

END LIBRARY
