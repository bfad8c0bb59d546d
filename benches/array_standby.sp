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
* Array under test
xdut VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X bias_array
.option gmin=1e-15
* One DC operating point
.control
op
* Power over every source, signed
let p = -(v(VDD) * i(vdd) + v(BIAS) * i(vbias) + v(inv_1_A) * i(vinv) + v(buf_2_A) * i(vbuf))
* Bias current magnitude in pA
let a_bias = abs(i(vbias)) * 1e12
* Power in pW
let a_p = p * 1e12
* Figures for signoff
echo "i_bias_pa = $&a_bias"
echo "standby_pw = $&a_p"
.endc
.end
