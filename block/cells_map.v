// ============================================================================
// cells_map.v              Yosys techmap of gates onto the slices
// ============================================================================

module \$_NOT_ (input A, output Y);
    slice_inv_x1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
    slice_nand2 _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule
