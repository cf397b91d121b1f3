* CML divide-by-2
.subckt cml_div2 VDD VSS INP INN OUTP OUTN IBIAS

* clock coupling from the DCO taps
XC1 INP CKP cap_cmim w=10u l=10u                          $ about 150 fF, many times the clock pair gate
XC2 INN CKN cap_cmim w=10u l=10u                          $ matches XC1

* clock pair bias with a static offset
XR1 VDD VBP VSS rppd w=0.5u l=12u b=0                     $ top of a divider of about 40 uA
XR2 VBP VBN VSS rppd w=0.5u l=8u b=0                      $ CKP rests about 160 mV above CKN, enough to stop the latches free-running with the taps at rest
XR3 VBN VSS VSS rppd w=0.5u l=40u b=0                     $ sets the clock gate bias near 0.8 V
XR4 VBP CKP VSS rppd w=0.5u l=40u b=0                     $ about 20 kOhm, corner near 80 MHz with XC1
XR5 VBN CKN VSS rppd w=0.5u l=40u b=0                     $ matches XR4

* tail mirror
XM1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.3u ng=2     $ takes 100 uA from the bias mirror, low overdrive for tail headroom
XM2 TM IBIAS VSS VSS sg13_lv_nmos w=32u l=0.3u ng=16      $ 0.8 mA master tail, eight times XM1
XM3 TS IBIAS VSS VSS sg13_lv_nmos w=32u l=0.3u ng=16      $ 0.8 mA slave tail

* master latch, tracks while CKP is high
XM4 SMT CKP TM VSS sg13_lv_nmos w=12u l=0.13u ng=6         $ clock pair, switches the tail with a 0.3 V peak clock
XM5 SMH CKN TM VSS sg13_lv_nmos w=12u l=0.13u ng=6        $ matches XM4
XM6 QMP OUTP SMT VSS sg13_lv_nmos w=16u l=0.13u ng=8       $ track pair, fed back inverted from the slave, low overdrive for headroom
XM7 QMN OUTN SMT VSS sg13_lv_nmos w=16u l=0.13u ng=8       $ matches XM6
XM8 QMP QMN SMH VSS sg13_lv_nmos w=16u l=0.13u ng=8        $ hold pair, wide for a loop gain near 3 at 0.4 mA a side
XM9 QMN QMP SMH VSS sg13_lv_nmos w=16u l=0.13u ng=8        $ matches XM8
XR6 VDD QMN VSS rppd w=2u l=4.2u b=0                      $ about 600 Ohm, 0.48 V swing at 0.8 mA
XR7 VDD QMP VSS rppd w=2u l=4.2u b=0                      $ matches XR6

* slave latch, tracks while CKN is high
XM10 SST CKN TS VSS sg13_lv_nmos w=12u l=0.13u ng=6       $ as XM4
XM11 SSH CKP TS VSS sg13_lv_nmos w=12u l=0.13u ng=6       $ as XM4
XM12 OUTN QMP SST VSS sg13_lv_nmos w=16u l=0.13u ng=8      $ as XM6
XM13 OUTP QMN SST VSS sg13_lv_nmos w=16u l=0.13u ng=8      $ as XM6
XM14 OUTN OUTP SSH VSS sg13_lv_nmos w=16u l=0.13u ng=8     $ as XM8
XM15 OUTP OUTN SSH VSS sg13_lv_nmos w=16u l=0.13u ng=8     $ as XM8
XR8 VDD OUTP VSS rppd w=2u l=4.2u b=0                      $ as XR6, also drives the next stage's coupling
XR9 VDD OUTN VSS rppd w=2u l=4.2u b=0                      $ as XR6
.ends
