# ============================================================================
# lef_two_macros.lef        two macros in one abstract
# ============================================================================

VERSION 5.8 ;

MACRO slice_fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.46 ;
  SITE hvslice_site ;
END slice_fill

MACRO slice_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 5.46 ;
  SITE hvslice_site ;
END slice_inv_x1

END LIBRARY
