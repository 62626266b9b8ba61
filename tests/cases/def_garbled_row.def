# ============================================================================
# def_garbled_row.def       a row of unknown orientation
# ============================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN inv_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 5460 ) ;

ROW ROW_0 hvslice_site 0 0 Q DO 6 BY 1 STEP 480 0 ;

COMPONENTS 1 ;
- inv0 slice_inv_x1 + PLACED ( 960 0 ) N ;
END COMPONENTS

END DESIGN
