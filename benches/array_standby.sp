* ==========================================================================
* array_standby.sp   Bias array standby currents
* ==========================================================================
* Design: the array has no Liberty of its own (its cells have theirs); it adds the row,
* whose support cells must take no DC current from the shared bias line, which a CML
* tail mirror drives.
* Rails at the corner's levels
vdd VDD 0 {vdd}
vss VSS 0 0
* BIAS at half the supply, as in char/ and study/
vbias BIAS 0 {vdd / 2}
* Signal inputs low
vinv inv_1_A 0 0
vbuf buf_2_A 0 0
vnanda nand2_1_A 0 0
vnandb nand2_1_B 0 0
vnora nor2_1_A 0 0
vnorb nor2_1_B 0 0
* Antenna inputs low: each dantenna then sits at 0 V, and only the dpantenna, reversed from
* VDD, leaks into its A source; that current counts in the power, not in BIAS.
vant1 ant_1f_A 0 0
vant2 ant_2f_A 0 0
vant3 ant_3f_A 0 0
* Array under test
xdut VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X nand2_1_A nand2_1_B nand2_1_Y
+ nor2_1_A nor2_1_B nor2_1_Y spare_1_LO ant_1f_A ant_2f_A ant_3f_A bias_array
* biasdecap's gate leaks into BIAS by design. Run one lone biasdecap on sources of its own
* at the same levels, and subtract its BIAS current from the array's: the remainder is
* every other cell's, which the fill's bound holds. Its own rails keep its supply current
* out of the array's power.
vlone_vdd LONE_VDD 0 {vdd}
vlone_vss LONE_VSS 0 0
vlone_bias LONE_BIAS 0 {vdd / 2}
xlone LONE_VDD LONE_VSS LONE_BIAS biasdecap
.option gmin=1e-15
* One DC operating point
.control
op
* Power over every source of the array, signed
let p = -(v(VDD) * i(vdd) + v(BIAS) * i(vbias) + v(inv_1_A) * i(vinv) + v(buf_2_A) * i(vbuf))
let p = p - (v(nand2_1_A) * i(vnanda) + v(nand2_1_B) * i(vnandb) + v(nor2_1_A) * i(vnora) + v(nor2_1_B) * i(vnorb))
let p = p - (v(ant_1f_A) * i(vant1) + v(ant_2f_A) * i(vant2) + v(ant_3f_A) * i(vant3))
* Currents taken from BIAS in pA, signed: a cell that feeds the line gives a negative figure
let a_raw = -i(vbias) * 1e12
let a_lone = -i(vlone_bias) * 1e12
let a_bias = a_raw - a_lone
* Power in pW
let a_p = p * 1e12
* Figures for signoff
echo "i_bias_pa = $&a_bias"
echo "i_bias_array_pa = $&a_raw"
echo "i_bias_biasdecap_pa = $&a_lone"
echo "standby_pw = $&a_p"
.endc
.end
