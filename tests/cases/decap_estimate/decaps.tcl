# ==========================================================================
# decaps.tcl   Stand-in decaps of the leakage study tests
# ==========================================================================

set library_decaps {capvdd VDD capbias BIAS}
