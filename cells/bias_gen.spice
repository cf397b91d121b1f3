* Constant-gm bias reference
.subckt bias_gen VDD VSS EN I_DCO I_DIV I_MUX I_BUF

* beta multiplier core
XM1 NB NB VSS VSS sg13_lv_nmos w=2u l=1u ng=1  $ unit device, long for low channel-length error
XM2 PB NB RS VSS sg13_lv_nmos w=8u l=1u ng=4  $ four units, K = 4
XR1 RS VSS VSS rppd w=1u l=39u b=0  $ sets 10 uA a branch
XM3 PB PB VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1  $ reference of every output mirror
XM4 NB PB VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1  $ matched to XM3

* gate filter
XC1 PB VDD cap_cmim w=15u l=15u  $ about 0.3 pF, holds PB against supply steps

* start-up
XM5 KICK ENB VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1  $ long, under 1 uA once started
XM6 KICK NB VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ outruns XM5 once NB rises
XM7 PB KICK NB VSS sg13_lv_nmos w=1u l=0.5u ng=1  $ pulls PB down while the core is off
XM8 KICK ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ holds start-up off while disabled

* enable
XM9 ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  $ minimum inverter
XM10 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ minimum inverter
XM11 PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1  $ turns every mirror off
XM12 NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ empties the core

* output mirrors, ten units each
XM13 I_DCO PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10  $ 100 uA
XM14 I_DIV PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10  $ 100 uA
XM15 I_MUX PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10  $ 100 uA
XM16 I_BUF PB VDD VDD sg13_lv_pmos w=50u l=0.5u ng=10  $ 100 uA
.ends
