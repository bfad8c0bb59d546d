# ==========================================================================
# limits_no_vdd.toml   Corner whose supply is no number
# ==========================================================================
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = "high"
temp = 25
lib = ["lib/isotap_tt_1p20V_25C.lib"]
