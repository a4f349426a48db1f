# Pin access case: a macro with no END line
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

  END

END LIBRARY
