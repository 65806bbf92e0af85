* kr_tdc: delay-line TDC, 32 taps sampled by TSPC flip-flops on the div edge

.subckt kr_tdc_stage in out VDD VSS
XMN out in VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ sets the step with the tap load
XMP out in VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ 1.5 ratio: equal rise and fall
.ends kr_tdc_stage

.subckt kr_tdc_ff d ck keep keepb q VDD VSS
* input stage, a = /d while ck is low
XMP1 a1 d VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ small: loads the tap
XMP2 a ck a1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as MP1
XMN1 a d VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ fast fall of a narrows the aperture
* precharged stage, b = d after the rising ck
XMP3 b ck VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ precharge
XMN2 b a b1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast evaluation of b
XMN3 b1 ck VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast evaluation of b
* output stage, x = /d while ck is high
XMP4 x b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast output stage
XMN4 x ck x1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ fast output stage
XMN5 x1 b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fast output stage
* output inverters and keeper
* Both keeper halves are off from before ck rises until at least 200 ps after, and the
* keeper then regenerates a flip-flop caught near its threshold. x floats while ck is low,
* and the keeper holds it.
XMN6 q x VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives a logic input
XMP6 q x VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ drives a logic input
* The clocked devices sit next to x, so with them off x sees the same load whatever q holds.
XMN7 x keep k1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ regenerates x
XMN8 k1 q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as MN7
XMP7 x keepb k2 VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ as MN7, 1.5 ratio
XMP8 k2 q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ as MP7
* reset of x
* x is pulled high while the keeper is off and ck is still low, so every decision starts
* from the same level. Left floating, x kept the old level and a tap within a few ps of
* the aperture repeated the last decision. q pulses low before each sample.
XMP9 r1 keep VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ 0.3u left the reset incomplete
XMP10 x ck r1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as MP9
Cw_a a VSS 0.3f $ wire estimate
Cw_a1 a1 VSS 0.3f $ wire estimate
Cw_b b VSS 0.3f $ wire estimate
Cw_b1 b1 VSS 0.3f $ wire estimate
Cw_x x VSS 0.3f $ wire estimate
Cw_x1 x1 VSS 0.3f $ wire estimate
Cw_k1 k1 VSS 0.3f $ wire estimate
Cw_k2 k2 VSS 0.3f $ wire estimate
Cw_r1 r1 VSS 0.3f $ wire estimate
.ends kr_tdc_ff

.subckt kr_tdc_inva in out VDD VSS
XMN out in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small input load
XMP out in VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ 1.5 ratio
.ends kr_tdc_inva

.subckt kr_tdc_invb in out VDD VSS
XMN out in VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fanout 2
XMP out in VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 1.5 ratio
.ends kr_tdc_invb

.subckt kr_tdc_invc in out VDD VSS
XMN out in VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ clock driver first stage
XMP out in VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ 1.5 ratio
.ends kr_tdc_invc

.subckt kr_tdc_invd in out VDD VSS
XMN out in VSS VSS sg13_lv_nmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ 32 flip-flop clocks, 1.4 times for the reset gates
XMP out in VDD VDD sg13_lv_pmos w=5.1u l=0.13u ng=1 ad=1.734p as=1.734p pd=10.88u ps=10.88u $ 1.5 ratio
.ends kr_tdc_invd

.subckt kr_tdc_invk in out VDD VSS
XMN out in VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u $ 32 keeper gates and 20 fF
XMP out in VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u $ 1.5 ratio
.ends kr_tdc_invk

.subckt kr_tdc_load in VDD VSS
XMP n in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as the flip-flop input
XMN n in VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ as the flip-flop input
Cw_n n VSS 0.3f $ wire estimate
.ends kr_tdc_load

.subckt kr_tdc_trim in VDD VSS
XMP n in VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, fine delay step
XMN n in VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, fine delay step
.ends kr_tdc_trim

.subckt kr_tdc ref div q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 VDD VSS

* reference buffer and launch
* Lines a and b carry the ref edge, c and d its complement, so that every sampled tap
* rises. b starts half a stage after a, c with a, and d half a stage after c. Dummy
* flip-flop inputs on the launch nodes set these lags, and c and d carry more because
* r1 is one inverter ahead of r2.
Xrb1 ref r1 VDD VSS kr_tdc_inva
Xrb2 r1 r2 VDD VSS kr_tdc_invb
Cw_r1 r1 VSS 1f $ wire estimate
Cw_r2 r2 VSS 1f $ wire estimate
Xla r2 a_in VDD VSS kr_tdc_stage
Xla_ld a_in VDD VSS kr_tdc_load
Xla_trim0 a_in VDD VSS kr_tdc_trim
Cw_a_in a_in VSS 1.5f $ wire estimate
Xlb r2 b_in VDD VSS kr_tdc_stage
Xlb_ld b_in VDD VSS kr_tdc_load
Xlb_dly0 b_in VDD VSS kr_tdc_load
Xlb_dly1 b_in VDD VSS kr_tdc_load
Xlb_dly2 b_in VDD VSS kr_tdc_load
Xlb_trim0 b_in VDD VSS kr_tdc_trim
Cw_b_in b_in VSS 1.5f $ wire estimate
Xlc r1 c_in VDD VSS kr_tdc_stage
Xlc_ld c_in VDD VSS kr_tdc_load
Xlc_dly0 c_in VDD VSS kr_tdc_load
Xlc_dly1 c_in VDD VSS kr_tdc_load
Xlc_dly2 c_in VDD VSS kr_tdc_load
Cw_c_in c_in VSS 1.5f $ wire estimate
Xld r1 d_in VDD VSS kr_tdc_stage
Xld_ld d_in VDD VSS kr_tdc_load
Xld_dly0 d_in VDD VSS kr_tdc_load
Xld_dly1 d_in VDD VSS kr_tdc_load
Xld_dly2 d_in VDD VSS kr_tdc_load
Xld_dly3 d_in VDD VSS kr_tdc_load
Xld_dly4 d_in VDD VSS kr_tdc_load
Xld_trim0 d_in VDD VSS kr_tdc_trim
Cw_d_in d_in VSS 1.5f $ wire estimate

* delay lines
Xsa0 a_in a0 VDD VSS kr_tdc_stage
Xsa1 a0 a1 VDD VSS kr_tdc_stage
Xsa2 a1 a2 VDD VSS kr_tdc_stage
Xsa3 a2 a3 VDD VSS kr_tdc_stage
Xsa4 a3 a4 VDD VSS kr_tdc_stage
Xsa5 a4 a5 VDD VSS kr_tdc_stage
Xsa6 a5 a6 VDD VSS kr_tdc_stage
Xsa7 a6 a7 VDD VSS kr_tdc_stage
Xsa8 a7 a8 VDD VSS kr_tdc_stage
Xsa9 a8 a9 VDD VSS kr_tdc_stage
Xsa10 a9 a10 VDD VSS kr_tdc_stage
Xsa11 a10 a11 VDD VSS kr_tdc_stage
Xsa12 a11 a12 VDD VSS kr_tdc_stage
Xsa13 a12 a13 VDD VSS kr_tdc_stage
Xsa14 a13 a14 VDD VSS kr_tdc_stage
Xsa15 a14 a15 VDD VSS kr_tdc_stage
Xsa16 a15 a_end VDD VSS kr_tdc_stage
Xa16_ld a_end VDD VSS kr_tdc_load
Cw_a0 a0 VSS 1.5f $ wire estimate
Cw_a1 a1 VSS 1.5f $ wire estimate
Cw_a2 a2 VSS 1.5f $ wire estimate
Cw_a3 a3 VSS 1.5f $ wire estimate
Cw_a4 a4 VSS 1.5f $ wire estimate
Cw_a5 a5 VSS 1.5f $ wire estimate
Cw_a6 a6 VSS 1.5f $ wire estimate
Cw_a7 a7 VSS 1.5f $ wire estimate
Cw_a8 a8 VSS 1.5f $ wire estimate
Cw_a9 a9 VSS 1.5f $ wire estimate
Cw_a10 a10 VSS 1.5f $ wire estimate
Cw_a11 a11 VSS 1.5f $ wire estimate
Cw_a12 a12 VSS 1.5f $ wire estimate
Cw_a13 a13 VSS 1.5f $ wire estimate
Cw_a14 a14 VSS 1.5f $ wire estimate
Cw_a15 a15 VSS 1.5f $ wire estimate
Cw_a_end a_end VSS 1.5f $ wire estimate
Xsb0 b_in b0 VDD VSS kr_tdc_stage
Xsb1 b0 b1 VDD VSS kr_tdc_stage
Xsb2 b1 b2 VDD VSS kr_tdc_stage
Xsb3 b2 b3 VDD VSS kr_tdc_stage
Xsb4 b3 b4 VDD VSS kr_tdc_stage
Xsb5 b4 b5 VDD VSS kr_tdc_stage
Xsb6 b5 b6 VDD VSS kr_tdc_stage
Xsb7 b6 b7 VDD VSS kr_tdc_stage
Xsb8 b7 b8 VDD VSS kr_tdc_stage
Xsb9 b8 b9 VDD VSS kr_tdc_stage
Xsb10 b9 b10 VDD VSS kr_tdc_stage
Xsb11 b10 b11 VDD VSS kr_tdc_stage
Xsb12 b11 b12 VDD VSS kr_tdc_stage
Xsb13 b12 b13 VDD VSS kr_tdc_stage
Xsb14 b13 b14 VDD VSS kr_tdc_stage
Xsb15 b14 b15 VDD VSS kr_tdc_stage
Xsb16 b15 b_end VDD VSS kr_tdc_stage
Xb16_ld b_end VDD VSS kr_tdc_load
Cw_b0 b0 VSS 1.5f $ wire estimate
Cw_b1 b1 VSS 1.5f $ wire estimate
Cw_b2 b2 VSS 1.5f $ wire estimate
Cw_b3 b3 VSS 1.5f $ wire estimate
Cw_b4 b4 VSS 1.5f $ wire estimate
Cw_b5 b5 VSS 1.5f $ wire estimate
Cw_b6 b6 VSS 1.5f $ wire estimate
Cw_b7 b7 VSS 1.5f $ wire estimate
Cw_b8 b8 VSS 1.5f $ wire estimate
Cw_b9 b9 VSS 1.5f $ wire estimate
Cw_b10 b10 VSS 1.5f $ wire estimate
Cw_b11 b11 VSS 1.5f $ wire estimate
Cw_b12 b12 VSS 1.5f $ wire estimate
Cw_b13 b13 VSS 1.5f $ wire estimate
Cw_b14 b14 VSS 1.5f $ wire estimate
Cw_b15 b15 VSS 1.5f $ wire estimate
Cw_b_end b_end VSS 1.5f $ wire estimate
Xsc0 c_in c0 VDD VSS kr_tdc_stage
Xsc1 c0 c1 VDD VSS kr_tdc_stage
Xsc2 c1 c2 VDD VSS kr_tdc_stage
Xsc3 c2 c3 VDD VSS kr_tdc_stage
Xsc4 c3 c4 VDD VSS kr_tdc_stage
Xsc5 c4 c5 VDD VSS kr_tdc_stage
Xsc6 c5 c6 VDD VSS kr_tdc_stage
Xsc7 c6 c7 VDD VSS kr_tdc_stage
Xsc8 c7 c8 VDD VSS kr_tdc_stage
Xsc9 c8 c9 VDD VSS kr_tdc_stage
Xsc10 c9 c10 VDD VSS kr_tdc_stage
Xsc11 c10 c11 VDD VSS kr_tdc_stage
Xsc12 c11 c12 VDD VSS kr_tdc_stage
Xsc13 c12 c13 VDD VSS kr_tdc_stage
Xsc14 c13 c14 VDD VSS kr_tdc_stage
Xsc15 c14 c15 VDD VSS kr_tdc_stage
Xsc16 c15 c_end VDD VSS kr_tdc_stage
Xc16_ld c_end VDD VSS kr_tdc_load
Cw_c0 c0 VSS 1.5f $ wire estimate
Cw_c1 c1 VSS 1.5f $ wire estimate
Cw_c2 c2 VSS 1.5f $ wire estimate
Cw_c3 c3 VSS 1.5f $ wire estimate
Cw_c4 c4 VSS 1.5f $ wire estimate
Cw_c5 c5 VSS 1.5f $ wire estimate
Cw_c6 c6 VSS 1.5f $ wire estimate
Cw_c7 c7 VSS 1.5f $ wire estimate
Cw_c8 c8 VSS 1.5f $ wire estimate
Cw_c9 c9 VSS 1.5f $ wire estimate
Cw_c10 c10 VSS 1.5f $ wire estimate
Cw_c11 c11 VSS 1.5f $ wire estimate
Cw_c12 c12 VSS 1.5f $ wire estimate
Cw_c13 c13 VSS 1.5f $ wire estimate
Cw_c14 c14 VSS 1.5f $ wire estimate
Cw_c15 c15 VSS 1.5f $ wire estimate
Cw_c_end c_end VSS 1.5f $ wire estimate
Xsd0 d_in d0 VDD VSS kr_tdc_stage
Xsd1 d0 d1 VDD VSS kr_tdc_stage
Xsd2 d1 d2 VDD VSS kr_tdc_stage
Xsd3 d2 d3 VDD VSS kr_tdc_stage
Xsd4 d3 d4 VDD VSS kr_tdc_stage
Xsd5 d4 d5 VDD VSS kr_tdc_stage
Xsd6 d5 d6 VDD VSS kr_tdc_stage
Xsd7 d6 d7 VDD VSS kr_tdc_stage
Xsd8 d7 d8 VDD VSS kr_tdc_stage
Xsd9 d8 d9 VDD VSS kr_tdc_stage
Xsd10 d9 d10 VDD VSS kr_tdc_stage
Xsd11 d10 d11 VDD VSS kr_tdc_stage
Xsd12 d11 d12 VDD VSS kr_tdc_stage
Xsd13 d12 d13 VDD VSS kr_tdc_stage
Xsd14 d13 d14 VDD VSS kr_tdc_stage
Xsd15 d14 d15 VDD VSS kr_tdc_stage
Xsd16 d15 d_end VDD VSS kr_tdc_stage
Xd16_ld d_end VDD VSS kr_tdc_load
Cw_d0 d0 VSS 1.5f $ wire estimate
Cw_d1 d1 VSS 1.5f $ wire estimate
Cw_d2 d2 VSS 1.5f $ wire estimate
Cw_d3 d3 VSS 1.5f $ wire estimate
Cw_d4 d4 VSS 1.5f $ wire estimate
Cw_d5 d5 VSS 1.5f $ wire estimate
Cw_d6 d6 VSS 1.5f $ wire estimate
Cw_d7 d7 VSS 1.5f $ wire estimate
Cw_d8 d8 VSS 1.5f $ wire estimate
Cw_d9 d9 VSS 1.5f $ wire estimate
Cw_d10 d10 VSS 1.5f $ wire estimate
Cw_d11 d11 VSS 1.5f $ wire estimate
Cw_d12 d12 VSS 1.5f $ wire estimate
Cw_d13 d13 VSS 1.5f $ wire estimate
Cw_d14 d14 VSS 1.5f $ wire estimate
Cw_d15 d15 VSS 1.5f $ wire estimate
Cw_d_end d_end VSS 1.5f $ wire estimate

* unsampled falling taps, loaded as the sampled ones
Xa1_ld a1 VDD VSS kr_tdc_load
Xa3_ld a3 VDD VSS kr_tdc_load
Xa5_ld a5 VDD VSS kr_tdc_load
Xa7_ld a7 VDD VSS kr_tdc_load
Xa9_ld a9 VDD VSS kr_tdc_load
Xa11_ld a11 VDD VSS kr_tdc_load
Xa13_ld a13 VDD VSS kr_tdc_load
Xa15_ld a15 VDD VSS kr_tdc_load
Xb1_ld b1 VDD VSS kr_tdc_load
Xb3_ld b3 VDD VSS kr_tdc_load
Xb5_ld b5 VDD VSS kr_tdc_load
Xb7_ld b7 VDD VSS kr_tdc_load
Xb9_ld b9 VDD VSS kr_tdc_load
Xb11_ld b11 VDD VSS kr_tdc_load
Xb13_ld b13 VDD VSS kr_tdc_load
Xb15_ld b15 VDD VSS kr_tdc_load
Xc0_ld c0 VDD VSS kr_tdc_load
Xc2_ld c2 VDD VSS kr_tdc_load
Xc4_ld c4 VDD VSS kr_tdc_load
Xc6_ld c6 VDD VSS kr_tdc_load
Xc8_ld c8 VDD VSS kr_tdc_load
Xc10_ld c10 VDD VSS kr_tdc_load
Xc12_ld c12 VDD VSS kr_tdc_load
Xc14_ld c14 VDD VSS kr_tdc_load
Xd0_ld d0 VDD VSS kr_tdc_load
Xd2_ld d2 VDD VSS kr_tdc_load
Xd4_ld d4 VDD VSS kr_tdc_load
Xd6_ld d6 VDD VSS kr_tdc_load
Xd8_ld d8 VDD VSS kr_tdc_load
Xd10_ld d10 VDD VSS kr_tdc_load
Xd12_ld d12 VDD VSS kr_tdc_load
Xd14_ld d14 VDD VSS kr_tdc_load

* offset delay and clock driver
* Line stages and dummy loads delay div so that it samples the middle of the lines when
* ref and div arrive together, and they follow the lines over the corners.
Xdb1 div divn VDD VSS kr_tdc_inva
Xdb2 divn o0 VDD VSS kr_tdc_invb
Cw_divn divn VSS 1f $ wire estimate
Cw_o0 o0 VSS 1f $ wire estimate
Xo1 o0 o1 VDD VSS kr_tdc_stage
Xo1_ld o1 VDD VSS kr_tdc_load
Cw_o1 o1 VSS 1.5f $ wire estimate
Xo2 o1 o2 VDD VSS kr_tdc_stage
Xo2_ld o2 VDD VSS kr_tdc_load
Cw_o2 o2 VSS 1.5f $ wire estimate
Xo3 o2 o3 VDD VSS kr_tdc_stage
Xo3_ld o3 VDD VSS kr_tdc_load
Cw_o3 o3 VSS 1.5f $ wire estimate
Xo4 o3 o4 VDD VSS kr_tdc_stage
Xo4_ld o4 VDD VSS kr_tdc_load
Cw_o4 o4 VSS 1.5f $ wire estimate
Xo_dly0 o4 VDD VSS kr_tdc_load $ five of these centre the line for the counters' drive
Xo_dly1 o4 VDD VSS kr_tdc_load $ as Xo_dly0
Xo_dly2 o4 VDD VSS kr_tdc_load $ as Xo_dly0
Xo_dly3 o4 VDD VSS kr_tdc_load $ as Xo_dly0
Xo_dly4 o4 VDD VSS kr_tdc_load $ as Xo_dly0
Xo_trim0 o4 VDD VSS kr_tdc_trim $ the last 5 ps, a trim more moves typical off centre
Xck1 o4 ckn VDD VSS kr_tdc_invc
Xck2 ckn ck VDD VSS kr_tdc_invd
Cw_ckn ckn VSS 1.0f $ wire estimate
Cw_ck ck VSS 20f $ wire estimate, runs past 32 flip-flops

* keeper disable
* Both keeper halves go off 100 to 250 ps before ck rises, from a buffer on the div pin,
* and come back on five loaded line stages after ck rises, so that the window tracks the
* line over the corners and ends at least 200 ps after the flip-flops decide.
Xks0 div ks0 VDD VSS kr_tdc_inva
Cw_ks0 ks0 VSS 1f $ wire estimate
Xks1 ks0 ks1 VDD VSS kr_tdc_invb
Cw_ks1 ks1 VSS 1f $ wire estimate
Xkd1 ck kd1 VDD VSS kr_tdc_stage
Xkd1_ld kd1 VDD VSS kr_tdc_load
Cw_kd1 kd1 VSS 1.5f $ wire estimate
Xkd2 kd1 kd2 VDD VSS kr_tdc_stage
Xkd2_ld kd2 VDD VSS kr_tdc_load
Cw_kd2 kd2 VSS 1.5f $ wire estimate
Xkd3 kd2 kd3 VDD VSS kr_tdc_stage
Xkd3_ld kd3 VDD VSS kr_tdc_load
Cw_kd3 kd3 VSS 1.5f $ wire estimate
Xkd4 kd3 kd4 VDD VSS kr_tdc_stage
Xkd4_ld kd4 VDD VSS kr_tdc_load
Cw_kd4 kd4 VSS 1.5f $ wire estimate
Xkd5 kd4 kd5 VDD VSS kr_tdc_stage
Xkd5_ld kd5 VDD VSS kr_tdc_load
Cw_kd5 kd5 VSS 1.5f $ wire estimate
Xkn kn ks1 kd5 VDD VSS sg13g2_nand2_2
Cw_kn kn VSS 1f $ wire estimate
Xkm kn km VDD VSS kr_tdc_invb
Cw_km km VSS 1f $ wire estimate
Xkk km keep VDD VSS kr_tdc_invk
Xkb kn keepb VDD VSS kr_tdc_invk
Cw_keep keep VSS 20f $ wire estimate, runs past 32 flip-flops
Cw_keepb keepb VSS 20f $ wire estimate, runs past 32 flip-flops

* sampling flip-flops, on rising taps only
* q0 to q31 take a0 b0 c1 d1 a2 b2 c3 d3 and so on.
Xff0 a0 ck keep keepb q0 VDD VSS kr_tdc_ff
Xff1 b0 ck keep keepb q1 VDD VSS kr_tdc_ff
Xff2 c1 ck keep keepb q2 VDD VSS kr_tdc_ff
Xff3 d1 ck keep keepb q3 VDD VSS kr_tdc_ff
Xff4 a2 ck keep keepb q4 VDD VSS kr_tdc_ff
Xff5 b2 ck keep keepb q5 VDD VSS kr_tdc_ff
Xff6 c3 ck keep keepb q6 VDD VSS kr_tdc_ff
Xff7 d3 ck keep keepb q7 VDD VSS kr_tdc_ff
Xff8 a4 ck keep keepb q8 VDD VSS kr_tdc_ff
Xff9 b4 ck keep keepb q9 VDD VSS kr_tdc_ff
Xff10 c5 ck keep keepb q10 VDD VSS kr_tdc_ff
Xff11 d5 ck keep keepb q11 VDD VSS kr_tdc_ff
Xff12 a6 ck keep keepb q12 VDD VSS kr_tdc_ff
Xff13 b6 ck keep keepb q13 VDD VSS kr_tdc_ff
Xff14 c7 ck keep keepb q14 VDD VSS kr_tdc_ff
Xff15 d7 ck keep keepb q15 VDD VSS kr_tdc_ff
Xff16 a8 ck keep keepb q16 VDD VSS kr_tdc_ff
Xff17 b8 ck keep keepb q17 VDD VSS kr_tdc_ff
Xff18 c9 ck keep keepb q18 VDD VSS kr_tdc_ff
Xff19 d9 ck keep keepb q19 VDD VSS kr_tdc_ff
Xff20 a10 ck keep keepb q20 VDD VSS kr_tdc_ff
Xff21 b10 ck keep keepb q21 VDD VSS kr_tdc_ff
Xff22 c11 ck keep keepb q22 VDD VSS kr_tdc_ff
Xff23 d11 ck keep keepb q23 VDD VSS kr_tdc_ff
Xff24 a12 ck keep keepb q24 VDD VSS kr_tdc_ff
Xff25 b12 ck keep keepb q25 VDD VSS kr_tdc_ff
Xff26 c13 ck keep keepb q26 VDD VSS kr_tdc_ff
Xff27 d13 ck keep keepb q27 VDD VSS kr_tdc_ff
Xff28 a14 ck keep keepb q28 VDD VSS kr_tdc_ff
Xff29 b14 ck keep keepb q29 VDD VSS kr_tdc_ff
Xff30 c15 ck keep keepb q30 VDD VSS kr_tdc_ff
Xff31 d15 ck keep keepb q31 VDD VSS kr_tdc_ff
Cw_q0 q0 VSS 1f $ wire estimate
Cw_q1 q1 VSS 1f $ wire estimate
Cw_q2 q2 VSS 1f $ wire estimate
Cw_q3 q3 VSS 1f $ wire estimate
Cw_q4 q4 VSS 1f $ wire estimate
Cw_q5 q5 VSS 1f $ wire estimate
Cw_q6 q6 VSS 1f $ wire estimate
Cw_q7 q7 VSS 1f $ wire estimate
Cw_q8 q8 VSS 1f $ wire estimate
Cw_q9 q9 VSS 1f $ wire estimate
Cw_q10 q10 VSS 1f $ wire estimate
Cw_q11 q11 VSS 1f $ wire estimate
Cw_q12 q12 VSS 1f $ wire estimate
Cw_q13 q13 VSS 1f $ wire estimate
Cw_q14 q14 VSS 1f $ wire estimate
Cw_q15 q15 VSS 1f $ wire estimate
Cw_q16 q16 VSS 1f $ wire estimate
Cw_q17 q17 VSS 1f $ wire estimate
Cw_q18 q18 VSS 1f $ wire estimate
Cw_q19 q19 VSS 1f $ wire estimate
Cw_q20 q20 VSS 1f $ wire estimate
Cw_q21 q21 VSS 1f $ wire estimate
Cw_q22 q22 VSS 1f $ wire estimate
Cw_q23 q23 VSS 1f $ wire estimate
Cw_q24 q24 VSS 1f $ wire estimate
Cw_q25 q25 VSS 1f $ wire estimate
Cw_q26 q26 VSS 1f $ wire estimate
Cw_q27 q27 VSS 1f $ wire estimate
Cw_q28 q28 VSS 1f $ wire estimate
Cw_q29 q29 VSS 1f $ wire estimate
Cw_q30 q30 VSS 1f $ wire estimate
Cw_q31 q31 VSS 1f $ wire estimate

.ends kr_tdc
