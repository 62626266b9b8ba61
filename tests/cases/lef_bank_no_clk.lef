# ============================================================================
# lef_bank_no_clk.lef       flip-flop macro with no CLK pin
# ============================================================================

VERSION 5.8 ;

MACRO slice_dfrff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 21.6 BY 5.46 ;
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
        RECT 21.26 0.36 21.46 5.1 ;
    END
  END Q
END slice_dfrff_x1

END LIBRARY
