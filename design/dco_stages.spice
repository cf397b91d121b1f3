* DCO neighbours for block benches
* bias_gen and the taps' next stages as the PLL's analog level has them: 50 um of bias
* route, 30 um from the divider and 20 um from the mux, which selects the 4 GHz taps with
* its output enabled, as in operation.

.subckt dco_stages VDD VSS SP SN I_DCO FAST

* bias generator, enabled
XBIAS VDD VSS VDD I_DCO I_DIV I_MUX I_BUF FAST bias_gen
CW_IDCO I_DCO VSS 12f
CW_IDIV I_DIV VSS 12f
CW_IMUX I_MUX VSS 12f
CW_IBUF I_BUF VSS 12f
XCW_FAST FAST VSS cparasitic C=12f

* cml2cmos bias input
XLBUF I_BUF I_BUF VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2

* divider and mux on the taps
XDIV2 VDD VSS SP SN D2P D2N I_DIV cml_div2
CW_D2P D2P VSS 8f
CW_D2N D2N VSS 8f
XMUX VDD VSS SP SN D2P D2N VSS VDD MXP MXN I_MUX MXE clk_mux
CW_MXP MXP VSS 6f
CW_MXN MXN VSS 6f
CW_MXE MXE VSS 6f
.ends dco_stages
