VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ibdual_hybrid_site
  CLASS CORE ;
  SYMMETRY Y ;
  ROWPATTERN CoreSite N ibdual_site FS ;
  SIZE 0.48 BY 8.82 ;
END ibdual_hybrid_site

END LIBRARY
