# written by zipfa.lef from zipfa.template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE zipfa_DoubleSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END zipfa_DoubleSite

END LIBRARY
