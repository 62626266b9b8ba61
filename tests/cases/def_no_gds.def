# ============================================================================
# def_no_gds.def            block placing a cell that has no GDS
# ============================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN none_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 2880 5460 ) ;

ROW ROW_0 hvslice_site 0 0 N DO 6 BY 1 STEP 480 0 ;

COMPONENTS 2 ;
- inv0 slice_inv_x1 + PLACED ( 0 0 ) N ;
- none0 slice_none_x1 + PLACED ( 1440 0 ) N ;
END COMPONENTS

END DESIGN
