# ============================================================================
# lef_bank_outlines.lef     bank and slice outlines for the datasheet tests
# ============================================================================
# A hand-made test input: the bank as bank/tile_bank.py sizes it, nine
# rows of 43 sites, and slice_dfrff_x1 as its committed LEF gives it.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO regbank8_dfrff
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 20.64 BY 49.14 ;
END regbank8_dfrff

MACRO slice_dfrff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 20.64 BY 5.46 ;
  SITE hvslice_site ;
END slice_dfrff_x1

END LIBRARY
