* ==========================================================================
* fill2_standby.sp   Filler x2 standby currents
* ==========================================================================
* Rails at the corner's levels
vdd VDD 0 {vdd}
vss VSS 0 0
* BIAS at half the supply, as in char/ and study/
vbias BIAS 0 {vdd / 2}
* Cell under test
xdut VDD VSS BIAS fill2
.option gmin=1e-15
* One DC operating point
.control
op
* Keep the power's sign, -sum(V x I) over every source as in the Liberty's leakage: a
* negative power means a wrong sense, and fails the row's min.
let p = -(v(VDD) * i(vdd) + v(BIAS) * i(vbias))
* Current magnitudes in pA
let a_vdd = abs(i(vdd)) * 1e12
let a_vss = abs(i(vss)) * 1e12
let a_bias = abs(i(vbias)) * 1e12
* Power in pW
let a_p = p * 1e12
* Figures for signoff
echo "i_vdd_pa = $&a_vdd"
echo "i_vss_pa = $&a_vss"
echo "i_bias_pa = $&a_bias"
echo "standby_pw = $&a_p"
.endc
.end
