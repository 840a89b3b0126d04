# ============================================================================
# jotile_site.lef  Jotile row sites
# ============================================================================
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE JotileSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END JotileSite

SITE JotileRows
  CLASS CORE ;
  SYMMETRY Y ;
  ROWPATTERN JotileSite N JotileSite FS JotileSite N CoreSite FS ;
  SIZE 0.48 BY 18.9 ;
END JotileRows

END LIBRARY
