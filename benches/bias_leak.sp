krinor bias leakage bench: DC drop across each bias filter resistor with the parked ring as load

.param vdd=1.2

* bias on vdd, ring parked on the same supply as in the noise budget
Vdd vdd 0 {vdd}
Vlo lo 0 0
Xbias vdd vbn vbp vdd vdd 0 kr_bias
Xdco lo lo lo lo lo lo lo lo lo lo lo lo lo lo vbn vbp ck vdd vdd 0 kr_dco
Cck ck 0 10f

.control
set num_threads=1
op
* vbp's drop is taken so that a positive figure slows the ring, as vbn's does
let drop_n_mv = 1e3*(v(xbias.vbn_core) - v(vbn))
let drop_p_mv = 1e3*(v(vbp) - v(xbias.vbp_core))
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let supply_ua = -1e6*i(vdd)
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "drop_n_mv = $&drop_n_mv"
echo "drop_p_mv = $&drop_p_mv"
echo "supply_ua = $&supply_ua"
.endc

.end
