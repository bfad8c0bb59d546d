# ==========================================================================
# library.tcl   Row cells of the library
# ==========================================================================

set library_cells  {tap fill1 inv_1 tiehi tielo buf_2 biasend}
set library_arrays {bias_array}
