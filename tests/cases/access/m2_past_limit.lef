# Pin access case: Metal2 5 nm closer than Mn.b to a wire on the track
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
      RECT 1.025 0 1.225 5.04 ;
  END
END hop_case

END LIBRARY
