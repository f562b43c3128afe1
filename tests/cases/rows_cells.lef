# ----------------------------------------------------------------------------
# rows_cells.lef    Site and cell sizes for the row tests
# ----------------------------------------------------------------------------

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE aplv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 2.94 ;
END aplv_site

MACRO aplv_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 2.94 ;
  SITE aplv_site ;
END aplv_tap

MACRO aplv_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 2.94 ;
  SITE aplv_site ;
END aplv_fill_1

MACRO aplv_inv_s1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 2.94 ;
  SITE aplv_site ;
END aplv_inv_s1

MACRO aplv_celem
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 2.94 ;
  SITE aplv_site ;
END aplv_celem

MACRO tall_cell
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.88 ;
  SITE aplv_site ;
END tall_cell

END LIBRARY
