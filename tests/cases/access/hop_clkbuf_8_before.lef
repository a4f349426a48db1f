# hop_clkbuf_8 as committed at 88e9c39, before its input pin was redrawn (written by hoplib/lef.py then)
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO hop_clkbuf_8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN hop_clkbuf_8 0 0 ;
  SIZE 6.24 BY 5.04 ;
  SYMMETRY X Y ;
  SITE HopSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 2.86 0.32 3.32 ;
        RECT 0.32 3.16 0.86 3.32 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.275 1.77 2.435 2.375 ;
        RECT 3.295 1.77 3.455 2.375 ;
        RECT 4.315 1.77 4.475 2.375 ;
        RECT 5.335 1.77 5.495 2.375 ;
        RECT 2.25 2.375 2.46 2.665 ;
        RECT 3.27 2.375 3.48 2.665 ;
        RECT 4.29 2.375 4.5 2.665 ;
        RECT 5.31 2.375 5.52 2.665 ;
        RECT 2.275 3.57 2.435 3.635 ;
        RECT 3.295 3.57 3.455 3.635 ;
        RECT 4.315 3.57 4.475 3.635 ;
        RECT 5.335 3.57 5.495 3.635 ;
        RECT 2.25 3.635 2.46 3.925 ;
        RECT 3.27 3.635 3.48 3.925 ;
        RECT 4.29 3.635 4.5 3.925 ;
        RECT 5.31 3.635 5.52 3.925 ;
        RECT 2.275 3.925 2.435 4.64 ;
        RECT 3.295 3.925 3.455 4.64 ;
        RECT 4.315 3.925 4.475 4.64 ;
        RECT 5.335 3.925 5.495 4.64 ;
      LAYER Metal2 ;
        RECT 2.255 2.375 2.455 2.42 ;
        RECT 3.275 2.375 3.475 2.42 ;
        RECT 4.295 2.375 4.495 2.42 ;
        RECT 5.315 2.375 5.515 2.665 ;
        RECT 2.255 2.42 5.315 2.62 ;
        RECT 2.255 2.62 2.455 2.665 ;
        RECT 3.275 2.62 3.475 3.68 ;
        RECT 4.295 2.62 4.495 2.665 ;
        RECT 2.255 3.635 2.455 3.68 ;
        RECT 4.295 3.635 4.495 3.68 ;
        RECT 5.315 3.635 5.515 3.925 ;
        RECT 2.255 3.68 5.315 3.88 ;
        RECT 2.255 3.88 2.455 3.925 ;
        RECT 3.275 3.88 3.475 3.925 ;
        RECT 4.295 3.88 4.495 3.925 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.745 3.55 0.905 4.82 ;
        RECT 1.765 3.55 1.925 4.82 ;
        RECT 2.785 3.55 2.945 4.82 ;
        RECT 3.805 3.55 3.965 4.82 ;
        RECT 4.825 3.55 4.985 4.82 ;
        RECT 5.845 3.55 6.005 4.82 ;
        RECT 0 4.82 6.24 5.26 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 6.24 0.94 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 0.745 0.22 0.905 2.35 ;
        RECT 1.765 0.22 1.925 2.4 ;
        RECT 2.785 0.22 2.945 2.4 ;
        RECT 3.805 0.22 3.965 2.4 ;
        RECT 4.825 0.22 4.985 2.4 ;
        RECT 5.845 0.22 6.005 2.4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 1.92 0.395 1.995 ;
      RECT 1.255 1.92 1.305 2.245 ;
      RECT 1.305 1.92 1.415 2.18 ;
      RECT 1.095 1.955 1.255 2.245 ;
      RECT 0.16 1.995 0.46 2.205 ;
      RECT 0.16 2.205 0.445 2.375 ;
      RECT 0.135 2.375 0.345 2.665 ;
      RECT 1.095 3.095 1.305 3.385 ;
      RECT 1.305 3.16 2.39 3.32 ;
      RECT 0.235 3.57 0.395 3.635 ;
      RECT 1.255 3.57 1.415 4.64 ;
      RECT 0.21 3.635 0.42 3.925 ;
      RECT 1.095 3.635 1.255 3.925 ;
      RECT 0.235 3.925 0.395 4.64 ;
    LAYER Metal2 ;
      RECT 1.1 1.955 1.3 2.185 ;
      RECT 0.17 2 1.1 2.185 ;
      RECT 0.14 2.185 1.1 2.2 ;
      RECT 1.1 2.185 1.3 2.245 ;
      RECT 0.14 2.2 0.46 2.39 ;
      RECT 0.14 2.39 0.34 3.635 ;
      RECT 1.1 3.095 1.3 3.925 ;
      RECT 0.14 3.635 0.415 3.68 ;
      RECT 0.14 3.68 1.1 3.88 ;
      RECT 0.215 3.88 0.415 3.925 ;
  END
END hop_clkbuf_8

END LIBRARY
