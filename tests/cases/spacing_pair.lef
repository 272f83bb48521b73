VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CatenaDesignType STRING ;
END PROPERTYDEFINITIONS

SITE spacing_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END spacing_site

MACRO spacing_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN spacing_cell 0 0 ;
  SIZE 2.40 BY 5.04 ;
  SYMMETRY X Y ;
  SITE spacing_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 0.30 2.00 0.60 2.40 ;
    END
  END A
END spacing_cell

MACRO spacing_block
  CLASS CORE ;
  FOREIGN spacing_block ;
  SIZE 2.40 BY 5.04 ;
  SITE spacing_site ;
END spacing_block

MACRO spacing_empty
  CLASS CORE ;
  SIZE 2.40 BY 5.04 ;
  SITE spacing_site ;
END spacing_empty

MACRO spacing_slant
  CLASS CORE ;
  SIZE 2.40 BY 5.04 ;
  SITE spacing_site ;
END spacing_slant

MACRO spacing_orphan
  CLASS CORE ;
  SIZE 2.40 BY 5.04 ;
  SITE spacing_site ;
END spacing_orphan

END LIBRARY
