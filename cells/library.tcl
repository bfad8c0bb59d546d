# ==========================================================================
# library.tcl   Row cells of the library
# ==========================================================================

set library_cells  {tap fill1 fill2 fill4 inv_1 tiehi tielo buf_2 decap4 decap8 biasdecap biasend}
set library_arrays {bias_array}

# Decoupling cells, each with the node whose capacitance to VSS the study measures
set library_decaps {decap4 VDD decap8 VDD biasdecap BIAS}
