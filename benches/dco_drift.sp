krinor ring drift bench: frequency after bias and ring are enabled together, and after two band changes

.param vdd=1.2
* band near 1 GHz at this corner, from the corner parameters of the run
.param band=18 fine=64

* supplies: regulator, tap buffer and bias on vdut, the ring on the regulated vring,
* everything else on vlog
Vdut vdut 0 {vdd}
Vlog vlog 0 {vdd}
.func bit(code, k) {vdd*(floor(code/pow(2, k)) - 2*floor(code/pow(2, k+1)))}

* band and fine codes through kit buffers
* every band bit flips at 1.601 us and back at 1.801 us, so that every bit
* turns off once after a band change; the first 1.6 us hold the bias bypass
* pulse and the settling after it
.param tflip=1.601u tback=1.801u tstop=2.001u
.csparam tstop={tstop}
Vcb5 cb5 0 PWL(0 {bit(band, 5)} {tflip} {bit(band, 5)} {tflip+40p} {vdd-bit(band, 5)} {tback} {vdd-bit(band, 5)} {tback+40p} {bit(band, 5)})
Vcb4 cb4 0 PWL(0 {bit(band, 4)} {tflip} {bit(band, 4)} {tflip+40p} {vdd-bit(band, 4)} {tback} {vdd-bit(band, 4)} {tback+40p} {bit(band, 4)})
Vcb3 cb3 0 PWL(0 {bit(band, 3)} {tflip} {bit(band, 3)} {tflip+40p} {vdd-bit(band, 3)} {tback} {vdd-bit(band, 3)} {tback+40p} {bit(band, 3)})
Vcb2 cb2 0 PWL(0 {bit(band, 2)} {tflip} {bit(band, 2)} {tflip+40p} {vdd-bit(band, 2)} {tback} {vdd-bit(band, 2)} {tback+40p} {bit(band, 2)})
Vcb1 cb1 0 PWL(0 {bit(band, 1)} {tflip} {bit(band, 1)} {tflip+40p} {vdd-bit(band, 1)} {tback} {vdd-bit(band, 1)} {tback+40p} {bit(band, 1)})
Vcb0 cb0 0 PWL(0 {bit(band, 0)} {tflip} {bit(band, 0)} {tflip+40p} {vdd-bit(band, 0)} {tback} {vdd-bit(band, 0)} {tback+40p} {bit(band, 0)})
Vcf6 cf6 0 {bit(fine, 6)}
Vcf5 cf5 0 {bit(fine, 5)}
Vcf4 cf4 0 {bit(fine, 4)}
Vcf3 cf3 0 {bit(fine, 3)}
Vcf2 cf2 0 {bit(fine, 2)}
Vcf1 cf1 0 {bit(fine, 1)}
Vcf0 cf0 0 {bit(fine, 0)}
Xbb5 band5 cb5 vring 0 sg13g2_buf_1
Xbb4 band4 cb4 vring 0 sg13g2_buf_1
Xbb3 band3 cb3 vring 0 sg13g2_buf_1
Xbb2 band2 cb2 vring 0 sg13g2_buf_1
Xbb1 band1 cb1 vring 0 sg13g2_buf_1
Xbb0 band0 cb0 vring 0 sg13g2_buf_1
Xbf6 fine6 cf6 vring 0 sg13g2_buf_1
Xbf5 fine5 cf5 vring 0 sg13g2_buf_1
Xbf4 fine4 cf4 vring 0 sg13g2_buf_1
Xbf3 fine3 cf3 vring 0 sg13g2_buf_1
Xbf2 fine2 cf2 vring 0 sg13g2_buf_1
Xbf1 fine1 cf1 vring 0 sg13g2_buf_1
Xbf0 fine0 cf0 vring 0 sg13g2_buf_1

* bias, regulator and ring enabled on the same edge at 1 ns
Vcen cen 0 PWL(0 0 1n 0 1.04n {vdd})
Xbbias bias_en cen vlog 0 sg13g2_buf_1
Xben dco_en cen vlog 0 sg13g2_buf_1

Xbias bias_en vbn vbp vring vdut 0 kr_bias
Xldo bias_en vbn vring vdut vdut 0 kr_ldo
Xdco dco_en band5 band4 band3 band2 band1 band0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vbn vbp ck vdut vring 0 kr_dco

* ck load as in the dco bench
Vhold_hi hold_hi 0 {vdd}
Vhold_lo hold_lo 0 0
Vpre_en pre_en_src 0 PWL(0 0 2n 0 2.04n {vdd})
Xbhold_ref mux_ref hold_lo vlog 0 sg13g2_buf_1
Xbhold_sel sel_ring hold_lo vlog 0 sg13g2_buf_1
Xbhold_rst_n rst_n hold_hi vlog 0 sg13g2_buf_1
Xbhold_sel4 sel4 hold_hi vlog 0 sg13g2_buf_1
Xbhold_sel5 sel5 hold_lo vlog 0 sg13g2_buf_1
Xbpre_en pre_en pre_en_src vlog 0 sg13g2_buf_1
Xmux mux_ref ck sel_ring rst_n mux_out ack vlog 0 kr_outmux
Xnor ck sel4 pre_en pn vlog 0 kr_presc_nor
Xstatic ck sel5 pre_en ps vlog 0 kr_presc_static
Xld_cnt4 ld_cnt4 ck vlog 0 sg13g2_inv_4
Xld_cnt2 ld_cnt2 ck vlog 0 sg13g2_inv_2
Xld_pn ld_pn pn vlog 0 sg13g2_inv_1
Xld_ps ld_ps ps vlog 0 sg13g2_inv_1
Xld_mux ld_mux mux_out vlog 0 sg13g2_inv_1
Cw_ck ck 0 10f $ wire estimate
Cw_pn pn 0 3f $ wire estimate
Cw_ps ps 0 3f $ wire estimate

.control
* 20 ps is 50 steps a cycle at 1 GHz
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu
save v(ck) v(vbn) v(vbp) i(vdut) v(xbias.kick) v(xdco.bb1_5) v(xdco.bb1_0)
tran 20p $&tstop
wrdata drift_wave.txt v(ck) v(vbn) v(vbp) i(vdut) v(xbias.kick) v(xdco.bb1_5) v(xdco.bb1_0)
let points = length(time)
echo "points = $&points"
.endc

.end
