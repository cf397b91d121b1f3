* TSPC divide-by-16 Johnson counter
.subckt tspc_div16 VDD VSS INP INN RESTART DIV DIVB S0 S1 S2 S3 S4 S5 S6 S7

* input coupling and self-biased inverters
XC1 INP AP cap_cmim w=8u l=8u                 $ about 100 fF against some 20 fF of inverter input
XC2 INN AN cap_cmim w=8u l=8u                 $ matches XC1
XR1 BP AP VSS rppd w=0.5u l=90u b=0           $ about 50 kOhm, holds the inverter at its trip point with a corner well below 2 GHz
XR2 BN AN VSS rppd w=0.5u l=90u b=0           $ matches XR1
XM1N BP AP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ first gain stage, sized for full swing at 2.3 GHz at ss
XM1P BP AP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM2N BN AN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ matches XM1
XM2P BN AN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM1BN BQP BP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ second gain stage, biased by XM1 through the shared trip point
XM1BP BQP BP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM2BN BQN BN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ matches XM1B
XM2BP BQN BN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1   $ twice the NMOS for balanced edges

* skewed stage and keeper
* The two paths trip on opposite sides of the gain stages' bias, so with the inputs at rest CP
* settles low, the clock rests low and every flop holds its state statically.
XM3N CP BQP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ trips low
XM3P CP BQP VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1   $ trips low
XM4N CN BQN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ trips high
XM4P CN BQN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1   $ trips high
XM5N CN CP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ weak keeper, squares the pair up
XM5P CN CP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM6N CP CN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ weak keeper
XM6P CP CN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   $ twice the NMOS for balanced edges

* clock driver
XM7N CKI CP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ first of two
XM7P CKI CP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM8N CK CKI VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1   $ drives about 70 fF of clocked gates
XM8P CK CKI VDD VDD sg13_lv_pmos w=12u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM9N CND CN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   $ dummy, balances the load on CN
XM9P CND CN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1   $ twice the NMOS for balanced edges

* restart polarities
XM10N RB RESTART VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ drives four NAND-type first stages
XM10P RB RESTART VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM11N R RB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ drives four NOR-type first stages
XM11P R RB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ twice the NMOS for balanced edges

* feedback and correction
* Stage 4 takes the majority of S3, S4 and not S7 instead of S3 alone. The legal loop is
* unchanged and every illegal state reaches it within 13 clocks.
XM12N D0 N7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ feedback inversion of the Johnson loop
XM12P D0 N7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM13N S3I N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ S3 for the majority gate
XM13P S3I N3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM14 D4 S3I M1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ mirror majority gate, output is not MAJ(S3, S4, N7)
XM15 M1 N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ two in series, 0.5 um is enough off the critical edge
XM16 D4 N7 M2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ carry term
XM17 M2 S3I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ parallel pair under XM16
XM18 M2 N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      $ parallel pair under XM16
XM19 D4 S3I M3 VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ two in series, twice the NMOS width
XM20 M3 N4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ series with XM19
XM21 D4 N7 M4 VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ mirror of XM16
XM22 M4 S3I VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ parallel pair over XM21
XM23 M4 N4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ parallel pair over XM21

* stage 0, first stage NOR with restart
XMF0A F0P1 R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ restart, three in series, wide for setup at 2.3 GHz
XMF0B F0P2 D0 F0P1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ data pull-up
XMF0C F0X CK F0P2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ clock gate of the first stage
XMF0D F0X D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ data pull-down, one device to ground
XMF0E F0X R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ restart pull-down
XMF0F F0Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF0G F0Y F0X F0N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF0H F0N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF0I N0 F0Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF0J N0 F0Y F0N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF0K F0N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF0L N0 S0I VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF0M N0 S0I VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* stage 1, first stage NAND with restart
XMF1A F1P1 N0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ data pull-up, in parallel with restart
XMF1B F1P1 RB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ restart pull-up
XMF1C F1X CK F1P1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ clock gate of the first stage
XMF1D F1X N0 F1N1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ data pull-down, two in series
XMF1E F1N1 RB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ restart pull-down
XMF1F F1Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF1G F1Y F1X F1N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF1H F1N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF1I N1 F1Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF1J N1 F1Y F1N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF1K F1N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF1L N1 S1 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF1M N1 S1 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* stage 2, first stage NOR with restart
XMF2A F2P1 R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ restart, three in series, wide for setup at 2.3 GHz
XMF2B F2P2 N1 F2P1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ data pull-up
XMF2C F2X CK F2P2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ clock gate of the first stage
XMF2D F2X N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ data pull-down, one device to ground
XMF2E F2X R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ restart pull-down
XMF2F F2Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF2G F2Y F2X F2N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF2H F2N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF2I N2 F2Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF2J N2 F2Y F2N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF2K F2N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF2L N2 S2I VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF2M N2 S2I VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* stage 3, first stage NAND with restart
XMF3A F3P1 N2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ data pull-up, in parallel with restart
XMF3B F3P1 RB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ restart pull-up
XMF3C F3X CK F3P1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ clock gate of the first stage
XMF3D F3X N2 F3N1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ data pull-down, two in series
XMF3E F3N1 RB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ restart pull-down
XMF3F F3Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF3G F3Y F3X F3N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF3H F3N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF3I N3 F3Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF3J N3 F3Y F3N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF3K F3N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF3L N3 S3 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF3M N3 S3 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* stage 4, first stage NOR with restart
XMF4A F4P1 R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ restart, three in series, wide for setup at 2.3 GHz
XMF4B F4P2 D4 F4P1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ data pull-up
XMF4C F4X CK F4P2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ clock gate of the first stage
XMF4D F4X D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ data pull-down, one device to ground
XMF4E F4X R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ restart pull-down
XMF4F F4Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF4G F4Y F4X F4N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF4H F4N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF4I N4 F4Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF4J N4 F4Y F4N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF4K F4N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF4L N4 S4I VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF4M N4 S4I VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* stage 5, first stage NAND with restart
XMF5A F5P1 N4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ data pull-up, in parallel with restart
XMF5B F5P1 RB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ restart pull-up
XMF5C F5X CK F5P1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ clock gate of the first stage
XMF5D F5X N4 F5N1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ data pull-down, two in series
XMF5E F5N1 RB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ restart pull-down
XMF5F F5Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF5G F5Y F5X F5N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF5H F5N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF5I N5 F5Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF5J N5 F5Y F5N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF5K F5N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF5L N5 S5 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF5M N5 S5 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* stage 6, first stage NOR with restart
XMF6A F6P1 R VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ restart, three in series, wide for setup at 2.3 GHz
XMF6B F6P2 N5 F6P1 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ data pull-up
XMF6C F6X CK F6P2 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ clock gate of the first stage
XMF6D F6X N5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ data pull-down, one device to ground
XMF6E F6X R VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ restart pull-down
XMF6F F6Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF6G F6Y F6X F6N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF6H F6N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF6I N6 F6Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF6J N6 F6Y F6N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF6K F6N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF6L N6 S6I VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF6M N6 S6I VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* stage 7, first stage NAND with restart
XMF7A F7P1 N6 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ data pull-up, in parallel with restart
XMF7B F7P1 RB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ restart pull-up
XMF7C F7X CK F7P1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   $ clock gate of the first stage
XMF7D F7X N6 F7N1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ data pull-down, two in series
XMF7E F7N1 RB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   $ restart pull-down
XMF7F F7Y CK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1   $ precharge of Y
XMF7G F7Y F7X F7N2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ evaluates Y faster than the output stage falls, against the TSPC glitch
XMF7H F7N2 CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ clocked foot of the second stage
XMF7I N7 F7Y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   $ output pull-up, drives about 8 fF
XMF7J N7 F7Y F7N3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ output pull-down, two in series
XMF7K F7N3 CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   $ clocked foot of the output stage
XMF7L N7 S7 VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1   $ weak staticizer, holds N while the clock is low
XMF7M N7 S7 VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1   $ weak staticizer

* state outputs
XMS0AN S0I N0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ light load on N
XMS0AP S0I N0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS0BN S0 S0I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives a kit flop input and its route
XMS0BP S0 S0I VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS1AN S1 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ odd bits are the inverse of N, one stage
XMS1AP S1 N1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS2AN S2I N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ light load on N
XMS2AP S2I N2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS2BN S2 S2I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives a kit flop input and its route
XMS2BP S2 S2I VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS3AN S3 N3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ odd bits are the inverse of N, one stage
XMS3AP S3 N3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS4AN S4I N4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ light load on N
XMS4AP S4I N4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS4BN S4 S4I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives a kit flop input and its route
XMS4BP S4 S4I VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS5AN S5 N5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ odd bits are the inverse of N, one stage
XMS5AP S5 N5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS6AN S6I N6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ light load on N
XMS6AP S6I N6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS6BN S6 S6I VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ drives a kit flop input and its route
XMS6BP S6 S6I VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XMS7AN S7 N7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ odd bits are the inverse of N, one stage
XMS7AP S7 N7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges

* output pair
* The pair is taken from a buffered copy of N0 to keep load off the counter. DIVB passes a
* transmission gate in place of the first inverter of DIV, so the two stay aligned.
XM30N DI N0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ light load on N0
XM30P DI N0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM31N DX DI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ drives both output paths
XM31P DX DI VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM32N DJ DX VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1   $ first of two for DIV
XM32P DJ DX VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM33N DIV DJ VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ drives the detector input and its route
XM33P DIV DJ VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1   $ twice the NMOS for balanced edges
XM34 DX VDD DK VSS sg13_lv_nmos w=1u l=0.13u ng=1      $ always-on transmission gate, one inverter delay
XM35 DX VSS DK VDD sg13_lv_pmos w=2u l=0.13u ng=1      $ PMOS half of the gate
XM36N DIVB DK VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ matches XM33
XM36P DIVB DK VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1   $ twice the NMOS for balanced edges
.ends
