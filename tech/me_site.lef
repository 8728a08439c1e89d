# merit-carry double-height site: two kit CoreSite rows (0.48 x 3.78), VSS on both outer
# rails and VDD in the middle.  See tech/params.tcl.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE me_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END me_site

END LIBRARY
