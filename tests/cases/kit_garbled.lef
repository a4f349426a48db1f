# LEF cases for the kit comparison bench's area reader
VERSION 5.8 ;

MACRO hop_good
  CLASS CORE ;
  SIZE 1.92 BY 5.04 ;
END hop_good

MACRO hop_garbled
  CLASS CORE ;
  SIZE 1.92 5.04 ;
END hop_garbled

MACRO hop_nosize
  CLASS CORE ;
END hop_nosize

MACRO hop_zero
  SIZE 0 BY 5.04 ;
END hop_zero

END LIBRARY
