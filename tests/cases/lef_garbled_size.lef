# ============================================================================
# lef_garbled_size.lef      macro whose height is not a number
# ============================================================================

VERSION 5.8 ;

MACRO slice_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY x ;
  SITE hvslice_site ;
END slice_inv_x1

END LIBRARY
