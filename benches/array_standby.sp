* bias_array standby: every row cell once, abutted, with the signal inputs low
* The array stands in for logic and arcs (it has no Liberty of its own: its cells have
* theirs). What it adds is the row: the support cells must take no DC current from the
* shared bias line, which a CML tail mirror drives. BIAS at half the supply, as in the
* characteriser and the leakage study. Currents in pA (magnitudes); power in pW, signed.
vdd VDD 0 {vdd}
vss VSS 0 0
vbias BIAS 0 {vdd / 2}
vinv inv_1_A 0 0
vbuf buf_2_A 0 0
xdut VDD VSS BIAS inv_1_A inv_1_Y tiehi_HI tielo_LO buf_2_A buf_2_X bias_array
.option gmin=1e-15
.control
op
let p = -(v(VDD) * i(vdd) + v(BIAS) * i(vbias) + v(inv_1_A) * i(vinv) + v(buf_2_A) * i(vbuf))
let a_bias = abs(i(vbias)) * 1e12
let a_p = p * 1e12
echo "i_bias_pa = $&a_bias"
echo "standby_pw = $&a_p"
.endc
.end
