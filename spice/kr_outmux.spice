* krinor output multiplexer: glitch-free 2:1 between the reference bypass and the ring
.subckt kr_outmux ref ck sel_ring rst_n out ack VDD VSS

* ring clock phases for the ck-domain flip-flops
XMCKN_P ckn ck VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ clock gates of two flip-flops, fast at slow corner
XMCKN_N ckn ck VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ clock gates of two flip-flops, fast at slow corner
XMCKP_P ckp ckn VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ clock gates of two flip-flops, fast at slow corner
XMCKP_N ckp ckn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clock gates of two flip-flops, fast at slow corner
Cw_ckn ckn VSS 1.5f $ wire estimate
Cw_ckp ckp VSS 1.5f $ wire estimate

* reference clock phases
XMRFN_P rfn ref VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ 62.5 MHz only: small
XMRFN_N rfn ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ 62.5 MHz only: small
XMRFP_P rfp rfn VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ 62.5 MHz only: small
XMRFP_N rfp rfn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 62.5 MHz only: small
Cw_rfn rfn VSS 1f $ wire estimate
Cw_rfp rfp VSS 1f $ wire estimate

* select and reset inputs
XMSELN_P seln sel_ring VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ logic only
XMSELN_N seln sel_ring VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMSEL_P sel seln VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ logic only
XMSEL_N sel seln VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMRSTB_P rstb rst_n VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ logic only
XMRSTB_N rstb rst_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMRST_P rst_i rstb VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 ad=0.306p as=0.306p pd=2.48u ps=2.48u $ fans out to eight reset NANDs
XMRST_N rst_i rstb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fans out to eight reset NANDs
Cw_seln seln VSS 1f $ wire estimate
Cw_sel sel VSS 1f $ wire estimate
Cw_rstb rstb VSS 1f $ wire estimate
Cw_rst_i rst_i VSS 1f $ wire estimate

* ring enable request: selected and the reference path disabled
XMDK_PA dkn sel VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMDK_PB dkn dis_ref VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMDK_NA dkn sel dk_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMDK_NB dk_x dis_ref VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMDK_P dk dkn VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ logic only
XMDK_N dk dkn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
Cw_dkn dkn VSS 1f $ wire estimate
Cw_dk dk VSS 1f $ wire estimate
Cw_dk_x dk_x VSS 1f $ wire estimate

* ring enable synchroniser, both stages on the falling edge of ck
Xsync_k1 dk ckp ckn rst_i k1 k1b VDD VSS kr_outmux_dff
Xsync_k2 k1 ckp ckn rst_i en_ck en_ckb VDD VSS kr_outmux_dff
Cw_k1 k1 VSS 1f $ wire estimate
Cw_k1b k1b VSS 1f $ wire estimate
Cw_en_ck en_ck VSS 1f $ wire estimate
Cw_en_ckb en_ckb VSS 1f $ wire estimate

* The reference path stores its disable, so that reset leaves the reference on.
XMDR_PA drn sel dr_x VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
XMDR_PB dr_x en_ck VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ logic only
XMDR_NA drn sel VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMDR_NB drn en_ck VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
XMDR_P dr drn VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ logic only
XMDR_N dr drn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
Cw_drn drn VSS 1f $ wire estimate
Cw_dr dr VSS 1f $ wire estimate
Cw_dr_x dr_x VSS 1f $ wire estimate

* reference disable synchroniser, on the falling edge of ref
Xsync_r1 dr rfp rfn rst_i r1 r1b VDD VSS kr_outmux_dff
Xsync_r2 r1 rfp rfn rst_i dis_ref en_ref VDD VSS kr_outmux_dff
Cw_r1 r1 VSS 1f $ wire estimate
Cw_r1b r1b VSS 1f $ wire estimate
Cw_dis_ref dis_ref VSS 1f $ wire estimate
Cw_en_ref en_ref VSS 1f $ wire estimate

* clock gates, clock input next to the output
XMGK_PA gkn ck VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the output NAND
XMGK_PB gkn en_ck VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the output NAND
XMGK_NA gkn ck gk_x VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the output NAND
XMGK_NB gk_x en_ck VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the output NAND
XMGR_PA grn ref VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ matches the ring gate
XMGR_PB grn en_ref VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ matches the ring gate
XMGR_NA grn ref gr_x VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ matches the ring gate
XMGR_NB gr_x en_ref VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ matches the ring gate
Cw_gkn gkn VSS 1f $ wire estimate
Cw_grn grn VSS 1f $ wire estimate
Cw_gk_x gk_x VSS 1f $ wire estimate
Cw_gr_x gr_x VSS 1f $ wire estimate

* output OR as a NAND of the gated clocks
XMOUT_PA out gkn VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ P/N 1.3 sets equal edges through the path (duty)
XMOUT_PB out grn VDD VDD sg13_lv_pmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u $ P/N 1.3 sets equal edges through the path (duty)
XMOUT_NA out gkn out_x VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ P/N 1.3 sets equal edges through the path (duty)
XMOUT_NB out_x grn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ P/N 1.3 sets equal edges through the path (duty)
Cw_out_x out_x VSS 1f $ wire estimate

* handshake flag for the logic
XMACK_P ack en_ckb VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ one logic input and a short route
XMACK_N ack en_ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ one logic input and a short route
.ends kr_outmux

* static master-slave flip-flop, captures on the falling edge of cp, rst_n low clears q at the next low cp
.subckt kr_outmux_dff d cp cn rst_n q qb VDD VSS

* master, transparent while cp is high
XMM_TN d cp m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ input gate: small load on d
XMM_TP d cn m VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ input gate: small load on d
XMM_PA mb m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the slave gate
XMM_PB mb rst_n VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the slave gate
XMM_NA mb m m_x VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the slave gate
XMM_NB m_x rst_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the slave gate
XMM_FP mf mb VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u $ keeper: weak
XMM_FN mf mb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper: weak
XMM_KN mf cn m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper: weak
XMM_KP mf cp m VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u $ keeper: weak
Cw_m m VSS 0.5f $ wire estimate
Cw_mb mb VSS 0.5f $ wire estimate
Cw_mf mf VSS 0.5f $ wire estimate
Cw_m_x m_x VSS 0.5f $ wire estimate

* slave, transparent while cp is low
XMS_TN mb cn s VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ wide: clock-to-q at the slow corner
XMS_TP mb cp s VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u $ wide: clock-to-q at the slow corner
XMS_QP q s VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the clock gate and the handshake
XMS_QN q s VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the clock gate and the handshake
* The clear reaches the slave only through its input gate, while cp is low.
* A clear on the keeper acted part-way through a high phase and cut the
* last ring pulse at reset (doc/notes/outmux-reset-cut.md). The ring holds
* ck low when it is off, so the ring side still clears; a reference stopped
* high leaves the reference side uncleared until it falls (not simulated).
XMS_PA sf q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper: weak
XMS_NA sf q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper: weak
XMS_KN sf cp s VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ keeper: weak
XMS_KP sf cn s VDD sg13_lv_pmos w=0.22u l=0.13u ng=1 ad=0.0748p as=0.0748p pd=1.12u ps=1.12u $ keeper: weak
XMQB_P qb q VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ logic only
XMQB_N qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ logic only
Cw_s s VSS 0.5f $ wire estimate
Cw_sf sf VSS 0.5f $ wire estimate
.ends kr_outmux_dff
