* tap standby: the supply current of a cell with no logic (design review R7)
* VDD, VSS and BIAS held at the corner's levels (BIAS at half the supply, as in the
* characteriser and the leakage study); one DC operating point. Currents are magnitudes in
* pA; power in pW is -sum(V x I) over every source, as the Liberty's leakage, and keeps its
* sign: a negative power would mean a wrong sense, and fails the row's min.
vdd VDD 0 {vdd}
vss VSS 0 0
vbias BIAS 0 {vdd / 2}
xdut VDD VSS BIAS tap
.option gmin=1e-15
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
