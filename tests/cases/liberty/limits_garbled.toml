# ==========================================================================
# limits_garbled.toml   Corner table cut short
# ==========================================================================
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
lib = ["lib/isotap_tt_1p20V_25C.lib"
