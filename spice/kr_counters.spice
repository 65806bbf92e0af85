* kr_counters: TSPC program and swallow counters, prescaler select and div retiming

* Positive-edge TSPC flip-flop for the ck domain (up to 1.1 GHz)
.subckt kr_counters_tspcf d ck q qb VDD VSS
* input stage
XMP1 a d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two-high stack, x settles in half a ck period
XMP2 x ck a VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMP1
XMN1 x d VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2:1 against the stack
* precharged stage, stronger than the output stack to keep the qb dip small
XMP3 y ck VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ precharge in half a ck period
XMN2 y x n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ fast discharge of y
XMN3 n1 ck VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as XMN2
* output stage
XMP4 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the output inverter and a wire
XMN4 qb ck n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weaker than XMN2 and XMN3
XMN5 n2 y VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XMN4
* output inverter
XMP5 q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two gate loads and a wire
XMN6 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2:1 for equal edges
Cw_a a VSS 0.3f $ wire estimate
Cw_x x VSS 0.5f $ wire estimate
Cw_y y VSS 0.5f $ wire estimate
Cw_n1 n1 VSS 0.3f $ wire estimate
Cw_n2 n2 VSS 0.3f $ wire estimate
Cw_qb qb VSS 0.5f $ wire estimate
.ends kr_counters_tspcf

* Positive-edge TSPC flip-flop for the counters (prescaler rate, up to 275 MHz)
.subckt kr_counters_tspc d ck q qb VDD VSS
* input stage
XMP1 a d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two-high stack
XMP2 x ck a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XMP1
XMN1 x d VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ about half the stack strength
* precharged stage
XMP3 y ck VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ precharge has over a ns
XMN2 y x n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ stronger than the output stack, small qb dip
XMN3 n1 ck VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ as XMN2
* output stage
XMP4 qb y VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ one inverter and a wire
XMN4 qb ck n2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ weaker than XMN2 and XMN3
XMN5 n2 y VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ as XMN4
* output inverter
XMP5 q qb VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u $ up to three gate loads
XMN6 q qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ 2:1 for equal edges
Cw_a a VSS 0.3f $ wire estimate
Cw_x x VSS 0.5f $ wire estimate
Cw_y y VSS 0.5f $ wire estimate
Cw_n1 n1 VSS 0.3f $ wire estimate
Cw_n2 n2 VSS 0.3f $ wire estimate
Cw_qb qb VSS 0.5f $ wire estimate
.ends kr_counters_tspc

* Load multiplexer into a TSPC input, which is a gate load only
.subckt kr_counters_mux count preset load loadb out VDD VSS
XMN1 out loadb count VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ minimum-ish pass pair, gate load only
XMP1 out load count VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ as XMN1
XMN2 out load preset VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ as XMN1
XMP2 out loadb preset VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ as XMN1
.ends kr_counters_mux

.subckt kr_counters ck pn ps run_nor sel_nor m2 m1 m0 s2 s1 s0 rst div sel4 sel5 en_nor en_static nor_ok VDD VSS

Xrstb rstb rst VDD VSS sg13g2_inv_1

* counter clock from the selected prescaler
* The select changes only while both outputs are low. The pn-and-ps term keeps
* cc clean even if it changed while both were high.
* pn and ps reach the retiming path directly and everything else through a buffer
Xpnd pnd pn VDD VSS sg13g2_buf_1
Xpsd psd ps VDD VSS sg13g2_buf_1
Xcma cma pnd use_nor VDD VSS sg13g2_nand2_1
Xcmb cmb psd use_norb VDD VSS sg13g2_nand2_1
Xcmc cmc pnd psd VDD VSS sg13g2_nand2_1
Xcmx ccr cma cmb cmc VDD VSS sg13g2_nand3_1
Xccbuf cc ccr VDD VSS sg13g2_buf_2
Xccinv ccb cc VDD VSS sg13g2_inv_1

* program counter: counts down from M, terminal count at 1
Xp0 dp0 cc p0 p0b VDD VSS kr_counters_tspc
Xp1 dp1 cc p1 p1b VDD VSS kr_counters_tspc
Xp2 dp2 cc p2 p2b VDD VSS kr_counters_tspc
Xtc tc p0b p1 p2 VDD VSS sg13g2_nor3_1
Xloadb loadb tc rst VDD VSS sg13g2_nor2_1
Xload load loadb VDD VSS sg13g2_inv_1
Xpd1 pdec1 p1 p0 VDD VSS sg13g2_xnor2_1
Xpz pz10 p1 p0 VDD VSS sg13g2_nor2_1
Xpd2 pdec2 p2 pz10 VDD VSS sg13g2_xor2_1
Xpm0 p0b m0 load loadb dp0 VDD VSS kr_counters_mux
Xpm1 pdec1 m1 load loadb dp1 VDD VSS kr_counters_mux
Xpm2 pdec2 m2 load loadb dp2 VDD VSS kr_counters_mux

* swallow counter: counts down from S and rests at 0
Xs0 ds0 cc sw0 sw0b VDD VSS kr_counters_tspc
Xs1 ds1 cc sw1 sw1b VDD VSS kr_counters_tspc
Xs2 ds2 cc sw2 sw2b VDD VSS kr_counters_tspc
Xnz sel4i sw0 sw1 sw2 VDD VSS sg13g2_nor3_1
Xsel5 sel5 sel4i VDD VSS sg13g2_inv_1
Xsel4 sel4 sel4i VDD VSS sg13g2_buf_1
Xsa0 sdec0 sw0b sel5 VDD VSS sg13g2_and2_1
Xsx1 sx1 sw1 sw0 VDD VSS sg13g2_xnor2_1
Xsa1 sdec1 sx1 sel5 VDD VSS sg13g2_and2_1
Xsz sz10 sw1 sw0 VDD VSS sg13g2_nor2_1
Xsx2 sx2 sw2 sz10 VDD VSS sg13g2_xor2_1
Xsa2 sdec2 sx2 sel5 VDD VSS sg13g2_and2_1
Xsm0 sdec0 s0 load loadb ds0 VDD VSS kr_counters_mux
Xsm1 sdec1 s1 load loadb ds1 VDD VSS kr_counters_mux
Xsm2 sdec2 s2 load loadb ds2 VDD VSS kr_counters_mux

* div gates, set on the falling cc edge of the last prescaler cycle
Xdgn dgn tc use_nor rstb VDD VSS sg13g2_and3_1
Xdgs dgs tc use_norb rstb VDD VSS sg13g2_and3_1
Xgn dgn ccb gn gnb VDD VSS kr_counters_tspc
Xgs dgs ccb gs gsb VDD VSS kr_counters_tspc

* retiming: the gated prescaler output is sampled on ck
Xra dra pn gn VDD VSS sg13g2_nand2_1
Xrb drb ps gs VDD VSS sg13g2_nand2_1
Xrd dr dra drb VDD VSS sg13g2_nand2_1
Xrt dr ck t1 t1b VDD VSS kr_counters_tspcf
XMPD div t1b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ TDC input and wire
XMND div t1b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2:1 for equal edges
Xtick tick t1b VDD VSS sg13g2_buf_2
Xt2 t1 ck t2 t2b VDD VSS kr_counters_tspcf

* prescaler start windows, in the first prescaler cycle of a divider cycle
* The NOR counter's first out edge comes two ck edges after en rises, so en_nor
* rises on edge 2 of a divide-by-4 cycle or edge 3 of a divide-by-5 cycle. The
* static counter's comes one edge after, so en_static rises on edge 3 or 4.
Xckd ckd ck VDD VSS sg13g2_buf_2
Xstn stn t2 sel5 VDD VSS sg13g2_xnor2_1
Xsn start_n t1 stn VDD VSS sg13g2_and2_1
Xsts sts t1 sel5 VDD VSS sg13g2_xor2_1
Xss start_s t2 sts VDD VSS sg13g2_and2_1
Xwn wnr want_n rstb VDD VSS sg13g2_and2_1
Xenh enh en_nor start_n VDD VSS sg13g2_or2_1
Xend den wnr enh VDD VSS sg13g2_and2_1
Xen den ckd en_nor en_norb VDD VSS kr_counters_tspcf
Xesh esh en_static start_s VDD VSS sg13g2_or2_1
Xesk esk stop_sb esh VDD VSS sg13g2_and2_1
Xesd des esk rst VDD VSS sg13g2_or2_1
Xes des ckd en_static en_staticb VDD VSS kr_counters_tspcf

* prescaler agreement, checked on every ck edge while both run
* Both prescalers start and stop while both outputs are low, so the check needs
* no settling mask. c2 marks two edges of both running, a level that never moves
* near the edge that clocks the mode control.
Xxr xr pnd psd VDD VSS sg13g2_xor2_1
Xc0 c0 en_nor en_static VDD VSS sg13g2_and2_1
Xc1 c0 ckd c1 c1b VDD VSS kr_counters_tspcf
Xc2 c1 ckd c2 c2b VDD VSS kr_counters_tspcf
Xxd xd xr c0 VDD VSS sg13g2_and2_1
Xx xd ckd x xb VDD VSS kr_counters_tspcf
Xclr clr rstb run_nor VDD VSS sg13g2_nand2_1
Xerr err clr errb VDD VSS sg13g2_nor2_1
Xerrb errb x err VDD VSS sg13g2_nor2_1

* mode control, clocked once a divider cycle while both prescaler outputs are low
* run_nor and sel_nor come from the reference domain. One flop each is enough
* because the logic after it has a whole divider period to settle.
Xrunq runq runqb tick run_nor rstb VDD VSS sg13g2_dfrbp_1
Xselq selq selqb tick sel_nor rstb VDD VSS sg13g2_dfrbp_1
Xwant want_n runq use_nor VDD VSS sg13g2_or2_1
Xgood good c2 errb VDD VSS sg13g2_and2_1
Xuon uon selq good VDD VSS sg13g2_and2_1
Xukp ukeep selq c2b VDD VSS sg13g2_or2_1
Xum duse uon ukeep use_nor VDD VSS sg13g2_mux2_1
Xuse use_nor use_norb tick duse rstb VDD VSS sg13g2_dfrbp_1
* the static prescaler stops while the counters follow pn and sel_nor is high
Xstop stop_sb use_nor selq VDD VSS sg13g2_nand2_1
* nor_ok
Xnrh nrh c2 use_nor VDD VSS sg13g2_or2_1
Xnr nor_run en_nor nrh VDD VSS sg13g2_and2_1
Xok nor_ok nor_run errb run_nor VDD VSS sg13g2_and3_1

* wire estimates
Cw_cc cc VSS 4f $ wire estimate, six flip-flops
Cw_ccb ccb VSS 2f $ wire estimate
Cw_ccr ccr VSS 1f $ wire estimate
Cw_pnd pnd VSS 1f $ wire estimate
Cw_psd psd VSS 1f $ wire estimate
Cw_cma cma VSS 0.5f $ wire estimate
Cw_cmb cmb VSS 0.5f $ wire estimate
Cw_cmc cmc VSS 0.5f $ wire estimate
Cw_dr dr VSS 1f $ wire estimate
Cw_dra dra VSS 0.5f $ wire estimate
Cw_drb drb VSS 0.5f $ wire estimate
Cw_t1 t1 VSS 1f $ wire estimate
Cw_t2 t2 VSS 1f $ wire estimate
Cw_tick tick VSS 5f $ wire estimate, nine control flip-flops
Cw_ckd ckd VSS 3f $ wire estimate, five flip-flops
Cw_tc tc VSS 1f $ wire estimate
Cw_load load VSS 2f $ wire estimate, six muxes
Cw_loadb loadb VSS 2f $ wire estimate, six muxes
Cw_sel5 sel5 VSS 1.5f $ wire estimate
Cw_sel4i sel4i VSS 0.5f $ wire estimate
Cw_gn gn VSS 1f $ wire estimate
Cw_gs gs VSS 1f $ wire estimate
Cw_start_n start_n VSS 1f $ wire estimate
Cw_start_s start_s VSS 1f $ wire estimate
Cw_xr xr VSS 0.5f $ wire estimate
Cw_x x VSS 0.5f $ wire estimate
Cw_c0 c0 VSS 0.5f $ wire estimate
Cw_c2 c2 VSS 1f $ wire estimate
Cw_err err VSS 0.5f $ wire estimate
Cw_errb errb VSS 1f $ wire estimate
Cw_use use_nor VSS 2f $ wire estimate
Cw_useb use_norb VSS 1f $ wire estimate
Cw_p0 p0 VSS 1f $ wire estimate
Cw_p1 p1 VSS 1f $ wire estimate
Cw_p2 p2 VSS 1f $ wire estimate
Cw_sw0 sw0 VSS 1f $ wire estimate
Cw_sw1 sw1 VSS 1f $ wire estimate
Cw_sw2 sw2 VSS 1f $ wire estimate
Cw_rstb rstb VSS 2f $ wire estimate
.ends kr_counters
