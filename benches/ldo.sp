krinor ldo bench: the ring's regulator with the ring as its load, start-up, rejection, dropout, noise and the level's response to vdd_bias

.param vdd=1.2
.param tone=5m
.param ton=20n tones=1u tramp=2u ttop=2.2u tend=3.2u

* vdd_dco: the corner's supply, two tones from tones to tramp, then a rise to
* 60 mV above it and a ramp down to 0.85 V for the dropout
Vin vin_base 0 DC {vdd} AC 1
Btone vin_tone vin_base V = u(time-tones)*u(tramp-time)*(tone*sin(2*pi*1e6*(time-tones)) + tone*sin(2*pi*3e6*(time-tones)))
Vramp vin vin_tone PWL(0 0 {tramp} 0 {ttop} 0.06 {tend} {0.85-vdd})
Vbsup vbsup 0 DC {vdd} AC 0
Vlog vlog 0 {vdd}

* bias and regulator on bias_en at ton, the ring released with them
* A DC value on a PWL source would set the transient's operating point too, so
* Ven has none and the noise run below sets its DC value by alter.
Ven en_src 0 PWL(0 0 {ton} 0 {ton+40p} {vdd})
Xben en en_src vlog 0 sg13g2_buf_1
Vdco dco_en_src 0 DC 0 PWL(0 0 {ton} 0 {ton+40p} {vdd})
Xbdco dco_en dco_en_src vlog 0 sg13g2_buf_1

Xbias en vbn vbp vreg vbsup 0 kr_bias
Xldo en vbn vreg vbsup vin 0 kr_ldo
* the ring through a meter, at band 0, fine 0, its largest load
Vmeter vreg vring 0
Xdco dco_en 0 0 0 0 0 0 0 0 0 0 0 0 0 vbn vbp ck vin vring 0 kr_dco
Xld nc_ck ck vlog 0 sg13g2_inv_4
Cw_ck ck 0 10f $ wire estimate
* stands in for the ring in the noise run, open in the transient
Rstand vreg 0 1e12

.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save v(vin) v(vreg) v(vbn) i(vmeter) v(vlog)
tran 10p 3.2u 0 20p
wrdata ldo_tran.txt v(vin) v(vreg) v(vbn) i(vmeter)

* noise with the ring parked and a resistor drawing its mean current over the tones
meas tran iring avg i(vmeter) from=1u to=2u
meas tran vring avg v(vreg) from=1u to=2u
let rvalue = vring/iring
alter rstand = $&rvalue
meas tran vlogic avg v(vlog) from=1u to=2u
alter ven dc = $&vlogic
* the save list above would leave the noise run empty, and KLU breaks .noise
delete all
option sparse
op
print v(vreg) > ldo_op.txt
noise v(vreg) Vin dec 20 1e3 1e9 1
setplot noise1
wrdata ldo_noise.txt onoise_spectrum

* the level's response to vdd_bias, through the reference divider and its filter
alter vin acmag=0
alter vbsup acmag=1
ac dec 20 10 1e6
let bias_gain = mag(v(vreg))
wrdata ldo_bias.txt bias_gain
.endc

.end
