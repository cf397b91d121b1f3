* CML clock selector with retimed enable
.subckt clk_mux VDD VSS AP AN BP BN SEL EN OUTP OUTN IBIAS

* bias mirror input
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2    ; unit of the tail mirrors, 100 uA

* AC coupling of the inputs
XCAP AP AC_AP cap_cmim w=8u l=8u                         ; about 100 fF, keeps 95 % of the tap swing
XCAN AN AC_AN cap_cmim w=8u l=8u
XRAP AC_AP VBI VSS rppd w=0.5u l=19u b=0                 ; 10 kohm, corner near 160 MHz
XRAN AC_AN VBI VSS rppd w=0.5u l=19u b=0
XCBP BP AC_BP cap_cmim w=8u l=8u
XCBN BN AC_BN cap_cmim w=8u l=8u
XRBP AC_BP VBI VSS rppd w=0.5u l=19u b=0
XRBN AC_BN VBI VSS rppd w=0.5u l=19u b=0

* Bias both input pairs at all times. Pulling the unused pair's gates low would save
* nothing, because its tail is off, and would leave the pair nanoseconds from its bias
* when SEL returns to it.
XRV1 VDD VBI VSS rppd w=0.5u l=26u b=0                   ; 13 kohm, input pairs and latch clocks at about 0.75 VDD
XRV2 VBI VSS VSS rppd w=0.5u l=78u b=0                   ; 22 uA through the divider
XCVI VBI VSS cap_cmim w=8u l=8u                          ; holds the bias against input common-mode ripple

* select decode
XMSI1 SELB SEL VSS VSS sg13_lv_nmos w=0.3u l=0.13u       ; static, minimum size
XMSI2 SELB SEL VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* tail gates switched by SEL, the unused pair has its gate grounded
XMGA1 IBIAS SELB GA VSS sg13_lv_nmos w=0.5u l=0.13u      ; pass switch to tail A
XMGA2 GA SEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; clamps tail A off
XMGB1 IBIAS SEL GB VSS sg13_lv_nmos w=0.5u l=0.13u
XMGB2 GB SELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* selector stage
XRM1 VDD MN VSS rppd w=1u l=4.8u b=0                     ; 1.3 kohm, 0.4 V swing at 300 uA
XRM2 VDD MP VSS rppd w=1u l=4.8u b=0
XMA1 MN AC_AP SA VSS sg13_lv_nmos w=3u l=0.13u ng=2       ; steers 300 uA with the tap swing
XMA2 MP AC_AN SA VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMTA SA GA VSS VSS sg13_lv_nmos w=12u l=0.26u ng=6       ; 3 x mirror, 300 uA
XMB1 MN AC_BP SB VSS sg13_lv_nmos w=3u l=0.13u ng=2      ; steers 300 uA with 0.4 V CML swing
XMB2 MP AC_BN SB VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMTB SB GB VSS VSS sg13_lv_nmos w=12u l=0.26u ng=6

* Cross-coupled dummies without tail current. They cancel the feedthrough of the
* unused clock through the gate-drain capacitance and its floating common source.
XMAD1 MP AC_AP SAD VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMAD2 MN AC_AN SAD VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMBD1 MP AC_BP SBD VSS sg13_lv_nmos w=3u l=0.13u ng=2
XMBD2 MN AC_BN SBD VSS sg13_lv_nmos w=3u l=0.13u ng=2

* Clock the enable latches from a level-shifted copy of the selector output. Driven at
* the selector's own levels, their clock pairs sat in triode under the data pairs, and
* the latches stayed partly transparent while holding.
XCKP MP CKP cap_cmim w=8u l=8u                           ; about 100 fF against some 8 fF of clock-pair gates
XCKN MN CKN cap_cmim w=8u l=8u
XRKP CKP VBI VSS rppd w=0.5u l=77u b=0                   ; 40 kohm, under 7 % droop in a 2 GHz half period
XRKN CKN VBI VSS rppd w=0.5u l=77u b=0

* enable master latch, transparent while MP is high
XRL1 VDD LMN VSS rppd w=0.5u l=8.4u b=0                  ; 4.5 kohm, 0.45 V swing at 100 uA
XRL2 VDD LMP VSS rppd w=0.5u l=8.4u b=0
XML1 LMN EN LA VSS sg13_lv_nmos w=1u l=0.13u             ; CMOS levels from the logic
XML2 LMP ENB LA VSS sg13_lv_nmos w=1u l=0.13u
XML3 LMN LMP LB VSS sg13_lv_nmos w=3u l=0.13u            ; regenerates the held state
XML4 LMP LMN LB VSS sg13_lv_nmos w=3u l=0.13u
XML5 LA CKP LT VSS sg13_lv_nmos w=4u l=0.13u ng=2       ; wide, so the tail keeps its headroom
XML6 LB CKN LT VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMLT LT IBIAS VSS VSS sg13_lv_nmos w=4u l=0.26u ng=2     ; 1 x mirror, 100 uA
XMEN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMEP ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* enable slave latch, transparent while MP is low
XRS1 VDD ENRB VSS rppd w=0.5u l=3.6u b=0                 ; 2 kohm, 0.6 V swing at 300 uA
XRS2 VDD ENR VSS rppd w=0.5u l=3.6u b=0
XMS1 ENRB LMP SA2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMS2 ENR LMN SA2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMS3 ENRB ENR SB2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMS4 ENR ENRB SB2 VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMS5 SA2 CKN ST2 VSS sg13_lv_nmos w=8u l=0.13u ng=4      ; wide, so the tail keeps its headroom
XMS6 SB2 CKP ST2 VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMST ST2 IBIAS VSS VSS sg13_lv_nmos w=12u l=0.26u ng=6    ; 3 x mirror, 300 uA for a fast enable edge

* gate stage, OUTP held low while the clock is low or the enable is off
XRO1 VDD OUTN VSS rppd w=1u l=3.7u b=0                   ; 1 kohm, 0.45 V swing at 450 uA and a pole near 6 GHz
XRO2 VDD OUTP VSS rppd w=1u l=3.7u b=0
XMO1 OUTN MP NA VSS sg13_lv_nmos w=6u l=0.13u ng=4        ; low overdrive for full steering
XMO2 OUTP MN NA VSS sg13_lv_nmos w=6u l=0.13u ng=4
XMO3 NA ENR ST VSS sg13_lv_nmos w=8u l=0.13u ng=4        ; wide switch, keeps ST high enough that XMO4 is off at 125 C
XMO4 OUTP ENRB ST VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMTO ST IBIAS VSS VSS sg13_lv_nmos w=18u l=0.26u ng=9    ; 4.5 x mirror, 450 uA

.ends clk_mux
