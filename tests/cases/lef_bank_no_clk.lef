# ============================================================================
# lef_bank_no_clk.lef       flip-flop macro with no CLK pin
# ============================================================================

VERSION 5.8 ;

MACRO slice_dfrff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 23.04 BY 5.46 ;
  SITE hvslice_site ;
  PIN D
    PORT
      LAYER Metal2 ;
        RECT 0.14 0.36 0.34 5.1 ;
    END
  END D
  PIN Q
    PORT
      LAYER Metal2 ;
        RECT 22.7 0.36 22.9 5.1 ;
    END
  END Q
END slice_dfrff_x1

END LIBRARY
