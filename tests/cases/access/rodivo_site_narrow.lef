VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE rodivo_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.24 BY 5.04 ;
END rodivo_site

END LIBRARY
