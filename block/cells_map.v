// ============================================================================
// cells_map.v              Yosys techmap of inversions onto slice_inv_x1
// ============================================================================

module \$_NOT_ (input A, output Y);
    slice_inv_x1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
