* fixture: extracted by signoff extract from build/gds/fill1.gds (no MOS; Magic's Rfloat lines kept)
* fill1, extracted by Magic
.subckt fill1 VDD VSS BIAS
Cw0 BIAS VSS 7.66e-18
Cw1 BIAS untied_substrate 4.975e-17
Cw2 BIAS well_n0_24_2_52 4.82e-18
Cw3 VDD VSS 3.06e-18
Cw4 VDD untied_substrate 5.481e-17
Cw5 VDD well_n0_24_2_52 2.559e-17
Cw6 VSS untied_substrate 7.73e-17
Cw7 VSS well_n0_24_2_52 3.1e-18
Rfloat0 untied_substrate 0 1e15
Rfloat1 well_n0_24_2_52 0 1e15
Rsubstrate untied_substrate 0 1m
.ends fill1
