* Bias reference
.param bias_res_scale=1
.subckt bias VDD IBL IBP OK VSS

* set the current in a weak-inversion beta multiplier
* Every copy of the core is built from the same W=2 L=4 unit, because the narrow-width
* shift of Vt spoils ratios made from different widths. A branch carries n*VT*ln(8)/R,
* about 50 nA at tt.
XMN1A VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1B VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2A VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2E VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2F VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2G VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2H VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2I VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2J VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2K VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2L VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2M VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2N VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2O VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2P VP VN RS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ngspice drops the kit's temperature coefficient of res_xhigh_po, so a testbench can scale
* RS by hand through bias_res_scale (1 by default, see benches/tempco.toml).
XRS RS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l={190*bias_res_scale}

XMP3A VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3B VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3C VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3D VP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4A VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4B VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4C VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4D VN VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink twice the branch current at each output
XMNLA IBL VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNLB IBL VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNLC IBL VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNLD IBL VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPA IBP VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPB IBP VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPC IBP VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNPD IBP VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detect a core still climbing (CREEP high)
* While RS carries no drop MN2 draws eight times the MN1 current, and once the core runs
* the two are equal. MPX copies the MN2 side at 1/4 and MNX the MN1 side at 1/2, so
* CREEP sits high in the first case and low in the second, at any current and supply.
XMPX CREEP VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNX CREEP VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detect a dead core (DEAD high)
* CREEP cannot tell a core held up only by leakage, where every copy carries picoamps
* and the detector nodes keep whatever the supply ramp coupled onto them. The pull-up is
* a 100 um lvt PMOS stack gated by VN, which still gives about a nanoamp at 0.75 V,
* ss_cold, with the core off, and passes a few nanoamps once the core runs.
* Each L=20 device is drawn as four of L=5, so that no inner node carries a long channel's
* charge on a fast supply ramp.
XMPD1A DEADA_1 VN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD1B DEADA_2 VN DEADA_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD1C DEADA_3 VN DEADA_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD1D DEADA VN DEADA_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD2A DEADB_1 VN DEADA VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD2B DEADB_2 VN DEADB_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD2C DEADB_3 VN DEADB_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD2D DEADB VN DEADB_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD3A DEADC_1 VN DEADB VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD3B DEADC_2 VN DEADC_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD3C DEADC_3 VN DEADC_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD3D DEADC VN DEADC_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD4A DEADD_1 VN DEADC VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD4B DEADD_2 VN DEADD_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD4C DEADD_3 VN DEADD_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD4D DEADD VN DEADD_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD5A DEAD_1 VN DEADD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD5B DEAD_2 VN DEAD_1 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD5C DEAD_3 VN DEAD_2 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPD5D DEAD VN DEAD_3 VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMND DEAD VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* combine them, RUN low asks for a kick
XMPC1 RUNA CREEP VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMPC2 RUN DEAD RUNA VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNC1 RUN CREEP VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNC2 RUN DEAD VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick current into VN while RUN is low
* The kick is static, so it fires from any supply history. It must feed the MN1 side
* that MNX watches, because a kick into VP raises the very current that MPX copies and
* holds CREEP high with microamps flowing.
XMPK VN RUN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* detect supply headroom (T high)
* The lvt PMOS overtakes a tenth of the core current only about 0.1 V above the core's
* PMOS drop.
* Without it OK rises at 0.5 V at ss_cold, where a starved MN2 looks like a running core.
XMPH T VSS VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNH T VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* detect an idle core (IDLE high)
* A dead core at ss_cold carries femtoamps, and below about 1 V its detector nodes only follow
* the supply ramp through their capacitances, which leaves RUN at three quarters of VDD.
* IDLE compares a VN copy (two units, the branch current) with a VP copy (one unit, a quarter),
* so it falls as soon as the output sinks conduct. XCI (about 8 fF) outweighs the other couplings of
* the node and holds it near VDD while no real current flows. A creeping core, where MP3
* carries eight times the MN1 current, also reads idle.
XMPI IDLE VP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIA IDLE VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNIB IDLE VN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCI IDLE VDD sky130_fd_pr__cap_mim_m3_1 W=2 L=2

* flag OK when RUN and T are both high and IDLE is low
XMPO1 OKB RUN VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO2 OKB T VDD VDD sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO1 OKB RUN OKN VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNO2 OKN T VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPO3 OKP OKB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPO4 OK IDLE OKP VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNO3 OK OKB VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO4 OK IDLE VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* add estimated wire loads
CWIRE_DEADA_1 DEADA_1 VSS 1f
CWIRE_DEADA_2 DEADA_2 VSS 1f
CWIRE_DEADA_3 DEADA_3 VSS 1f
CWIRE_DEADB_1 DEADB_1 VSS 1f
CWIRE_DEADB_2 DEADB_2 VSS 1f
CWIRE_DEADB_3 DEADB_3 VSS 1f
CWIRE_DEADC_1 DEADC_1 VSS 1f
CWIRE_DEADC_2 DEADC_2 VSS 1f
CWIRE_DEADC_3 DEADC_3 VSS 1f
CWIRE_DEADD_1 DEADD_1 VSS 1f
CWIRE_DEADD_2 DEADD_2 VSS 1f
CWIRE_DEADD_3 DEADD_3 VSS 1f
CWIRE_DEAD_1 DEAD_1 VSS 1f
CWIRE_DEAD_2 DEAD_2 VSS 1f
CWIRE_DEAD_3 DEAD_3 VSS 1f
CWIRE_VN VN VSS 5f
CWIRE_VP VP VSS 5f
CWIRE_RS RS VSS 3f
CWIRE_CREEP CREEP VSS 2f
CWIRE_DEADA DEADA VSS 1f
CWIRE_DEADB DEADB VSS 1f
CWIRE_DEADC DEADC VSS 1f
CWIRE_DEADD DEADD VSS 1f
CWIRE_DEAD DEAD VSS 2f
CWIRE_RUNA RUNA VSS 1f
CWIRE_RUN RUN VSS 2f
CWIRE_T T VSS 2f
CWIRE_OKB OKB VSS 2f
CWIRE_OKN OKN VSS 1f
CWIRE_OKP OKP VSS 1f
CWIRE_IDLE IDLE VSS 2f
.ends bias
