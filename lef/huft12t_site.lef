# ----------------------------------------------------------------------------
# huft12t_site.lef  HUFT 12-track site, 0.46 x 4.08 um
# ----------------------------------------------------------------------------
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE huft12t
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 4.08 ;
END huft12t

END LIBRARY
