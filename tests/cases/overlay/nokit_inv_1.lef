VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rodivo_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rodivo_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE rodivo_site ;
END rodivo_inv_1

END LIBRARY
