* ==========================================================================
* biasend_standby.sp   Row end standby currents
* ==========================================================================
* Rails at the corner's levels; BIAS at half the supply, as in char/ and study/
vdd VDD 0 {vdd}
vss VSS 0 0
vbias BIAS 0 {vdd / 2}
xdut VDD VSS BIAS biasend
.option gmin=1e-15
* One DC operating point
* Currents: magnitudes in pA
* Power in pW: -sum(V x I) over every source, as the Liberty's leakage
* Keep the power's sign: a negative power means a wrong sense, and fails the row's min.
.control
op
let p = -(v(VDD) * i(vdd) + v(BIAS) * i(vbias))
let a_vdd = abs(i(vdd)) * 1e12
let a_vss = abs(i(vss)) * 1e12
let a_bias = abs(i(vbias)) * 1e12
let a_p = p * 1e12
echo "i_vdd_pa = $&a_vdd"
echo "i_vss_pa = $&a_vss"
echo "i_bias_pa = $&a_bias"
echo "standby_pw = $&a_p"
.endc
.end
