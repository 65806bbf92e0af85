krinor power-up bench: the ring's supply from a supply ramp, with bias_en written early and after the stated wait

.param vdd=1.2
.param tramp=10n ten=2.01u

* every supply from 0 in 10 ns, as at power-up
Vbias vdd_bias 0 PWL(0 0 {tramp} {vdd})
Vdco vdd_dco 0 PWL(0 0 {tramp} {vdd})
Vdig vdd_dig 0 PWL(0 0 {tramp} {vdd})

* bias_en through its kr_pll buffer, first 2 us after the ramp
Ven en_src 0 PWL(0 0 {ten} 0 {ten+40p} {vdd})
Xben en en_src vdd_dig 0 sg13g2_buf_1

Xbias en vbn vbp vdd_ring vdd_bias 0 kr_bias
Xldo en vbn vdd_ring vdd_bias vdd_dco 0 kr_ldo
* 1.8 kOhm draws the ring's current at its settled level; the reference's filter, not the load, sets the wait
Rring vdd_ring 0 1.8k

.option rshunt=1e12

.control
set num_threads=1

* bias_en 2 us after the ramp; the level is the mean of the last 50 us
tran 2n 0.6m 0 50n
meas tran vring_v avg v(vdd_ring) from=0.55m to=0.6m
meas tran va avg v(vdd_ring) from=0.50m to=0.51m
meas tran vb avg v(vdd_ring) from=0.59m to=0.6m
let vring_drift_uv = 1e6*(vb - va)
let lim1 = vring_v - 1m
let lim03 = vring_v - 0.3m
meas tran t1 when v(vdd_ring)=$&lim1 cross=last
meas tran t03 when v(vdd_ring)=$&lim03 cross=last
let t_1mv_us = 1e6*(t1 - 10n)
let t_03mv_us = 1e6*(t03 - 10n)
meas tran v20 find v(vdd_ring) at=20u
meas tran v100 find v(vdd_ring) at=100u
let low_20us_mv = 1e3*(vring_v - v20)
let low_100us_mv = 1e3*(vring_v - v100)
echo "vring_v = $&vring_v"
echo "vring_drift_uv = $&vring_drift_uv"
echo "t_1mv_us = $&t_1mv_us"
echo "t_03mv_us = $&t_03mv_us"
echo "low_20us_mv = $&low_20us_mv"
echo "low_100us_mv = $&low_100us_mv"
wrdata powerup_early.txt v(vdd_ring) v(xldo.ref)

* bias_en 0.3 ms after the ramp: the deficit at the band search, 1.8 us after EN, and 25 us after EN
alterparam ten = 300.01u
reset
tran 2n 0.6m 0 50n
meas tran vs avg v(vdd_ring) from=0.55m to=0.6m
meas tran v_search find v(vdd_ring) at=301.81u
meas tran v_25us find v(vdd_ring) at=325.01u
let wait_search_low_mv = 1e3*(vs - v_search)
let wait_25us_low_mv = 1e3*(vs - v_25us)
echo "wait_search_low_mv = $&wait_search_low_mv"
echo "wait_25us_low_mv = $&wait_25us_low_mv"
wrdata powerup_wait.txt v(vdd_ring) v(xldo.ref)
.endc

.end
