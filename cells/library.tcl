# ==========================================================================
# library.tcl   Row cells of the library
# ==========================================================================

set library_cells  {tap fill1 fill2 fill4 inv_1 tiehi tielo buf_2 nand2_1 nor2_1 spare_1 ant_1f ant_2f
                    ant_3f decap4 decap8 biasdecap biasend}
set library_arrays {bias_array}

# Decoupling cells, each with the node whose capacitance to VSS the study measures
set library_decaps {decap4 VDD decap8 VDD biasdecap BIAS}

# The kit's cell of the same function and drive, for the study's comparison
set library_kit {inv_1 sg13g2_inv_1 buf_2 sg13g2_buf_2 tiehi sg13g2_tiehi tielo sg13g2_tielo
                 nand2_1 sg13g2_nand2_1 nor2_1 sg13g2_nor2_1}
