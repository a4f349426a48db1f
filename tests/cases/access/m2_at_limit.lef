# Pin access case: Metal2 exactly Mn.b from a wire on the track, over the cell's height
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
      RECT 1.03 0 1.23 5.04 ;
  END
END hop_case

END LIBRARY
