* Reference buffers, detector and retiming flop
* The detector's buffer drives nothing else, because its static error moves by
* about 0.18 ps per fF on CLK. A second buffer clocks the latches and the logic.

.subckt pll_detector VDD VSS REF DIV DIVB RSTB REFL EARLY

* reference buffers, routes 20 um to the detector and 100 um to the latches and the logic
XREFBUF REFB REF VDD VSS sg13g2_buf_4
XREFINV REFN REFB VDD VSS sg13g2_inv_1
CW_REFB REFB VSS 6f
XREFBUFL REFL REF VDD VSS sg13g2_buf_4
CW_REFL REFL VSS 22f

* detector and retiming flop
XPD VDD VSS REFB DIV DIVB PDP PDN strongarm
XRETIME EARLY EARLYN REFN PDP RSTB VDD VSS sg13g2_dfrbp_1
CW_PDP PDP VSS 4f
CW_PDN PDN VSS 4f
.ends pll_detector
