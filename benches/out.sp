Output path testbench
* clk_mux and cml2cmos into the 50 fF spine, through a sequence of output-select writes.
* out.py writes the two included files into the run folder: out_models.spice holds the
* corner's model header, the leaf cells and the kit's standard cells, and out_stimulus.spice
* holds the tap levels, the run length and the logic clock and flop data of the writes.

.include out_models.spice
.include out_stimulus.spice
.option method=trap

* wire loads, 2 fF plus 0.2 fF per um of route
.param wire_tap=8f wire_div2=8f wire_logic=12f wire_bias=12f wire_mux=6f wire_spine=6f

* spine, a cap_cmim of about 50 fF
.param spine_side=5.77u

* supplies, one for each block
VDDM vddm 0 {vdd}
VDDB vddb 0 {vdd}
VDD2 vdd2 0 {vdd}
VDDL vddl 0 {vdd}

* bias generator, enabled as in the PLL, its DCO output into a tail diode
XTIE biasen vddl 0 sg13g2_tiehi
XBIAS vddl 0 biasen idco idiv imux ibuf fast bias_gen
XLDCO idco idco 0 0 sg13_lv_nmos w=4u l=0.26u ng=2
CWDCO idco 0 {wire_bias}
CWDIV idiv 0 {wire_bias}
CWMUX imux 0 {wire_bias}
CWBUF ibuf 0 {wire_bias}
XCWFAST fast 0 cparasitic C={wire_bias}

* DCO source taps through their output impedance
VAP sap 0 SIN({tap_dc} {tap_peak} {tap_freq} 0 0 0)
VAN san 0 SIN({tap_dc} {tap_peak} {tap_freq} 0 0 180)
XRAP sap ap 0 rppd w=2u l=1.5u b=0
XRAN san an 0 rppd w=2u l=1.5u b=0
CWAP ap 0 {wire_tap}
CWAN an 0 {wire_tap}

* divide-by-2 with the Johnson counter as its other load
XDIV2 vdd2 0 ap an d2p d2n idiv cml_div2
CWDP d2p 0 {wire_div2}
CWDN d2n 0 {wire_div2}
X16 vdd2 0 d2p d2n restart div divb s0 s1 s2 s3 s4 s5 s6 s7 tspc_div16
VRS srs 0 0
XBRS restart srs vddl 0 sg13g2_buf_4
CWDV div 0 {wire_div2}
CWDB divb 0 {wire_div2}

* Start the divider off balance
* A matched latch pair has a metastable DC solution that a noiseless transient never leaves.
.ic v(d2p)={vdd} v(d2n)={vdd - 0.4}

* logic clock and the select and enable flops
* The power-on reset clears both flops, so the run starts with the output disabled in
* 4 GHz mode. VCK, VDEN and VDSEL are in out_stimulus.spice.
VRST rsts 0 PWL(0 0 0.5n 0 0.53n {vdd})
XBRST rstb rsts vddl 0 sg13g2_buf_4
XBCK lck sck vddl 0 sg13g2_buf_4
XBEN denb den vddl 0 sg13g2_buf_4
XBSEL dselb dsel vddl 0 sg13g2_buf_4
XFEN en en_n lck denb rstb vddl 0 sg13g2_dfrbp_1
XFSEL sel sel_n lck dselb rstb vddl 0 sg13g2_dfrbp_1
CWEN en 0 {wire_logic}
CWSEL sel 0 {wire_logic}

* output path into the spine
XMUX vddm 0 ap an d2p d2n sel en mp mn imux eno clk_mux
CWMP mp 0 {wire_mux}
CWMN mn 0 {wire_mux}
CWENO eno 0 {wire_mux}
XBUF vddb 0 mp mn ibuf eno out cml2cmos
XSPINE out 0 cap_cmim w={spine_side} l={spine_side}
CWOUT out 0 {wire_spine}

.tran {step} {stop} 0 {step}
.control
run
wrdata out.dat v(out) i(VDDM) i(VDDB) v(en) v(sel) v(eno) v(xbuf.gate)
.endc
.end
