.subckt preset sel1 sel0 ib vset vdd vss
* LADDER
* taps at 7/14, 8.04/14 and 9.08/14 of vdd, the upper two 4 % wider apart than equal
* segments would put them, so that the buffer's level-to-level gain of 0.93 to 0.97
* still leaves about 100 mV between the two Kv levels
Rbot vss tlo {70k*rfac}
Rlo tlo tmid {10.4k*rfac}  $ 4 % over 10k, makes up the buffer's gain between levels
Rhi tmid thi {10.4k*rfac}  $ as Rlo
Rtop thi vdd {49.2k*rfac}  $ keeps the ladder at 140k, about 5 uA

* SELECT INVERTERS
N1 sel1b sel1 vdd vdd pmos_rvt l=20n nfin=1  $ static select, minimum size
N2 sel1b sel1 vss vss nmos_rvt l=20n nfin=1
N3 sel0b sel0 vdd vdd pmos_rvt l=20n nfin=1
N4 sel0b sel0 vss vss nmos_rvt l=20n nfin=1

* TAP MUX
* sel0 low takes the middle tap whatever sel1 is, so codes 00 and 10 both give vmid
N5 tpick sel1b tlo vss nmos_rvt l=20n nfin=1  $ pass gate into a gate load, no dc current
N6 tpick sel1 tlo vdd pmos_rvt l=20n nfin=1
N7 tpick sel1 thi vss nmos_rvt l=20n nfin=1
N8 tpick sel1b thi vdd pmos_rvt l=20n nfin=1
N9 target sel0 tpick vss nmos_rvt l=20n nfin=1
N10 target sel0b tpick vdd pmos_rvt l=20n nfin=1
N11 target sel0b tmid vss nmos_rvt l=20n nfin=1
N12 target sel0 tmid vdd pmos_rvt l=20n nfin=1

* TAIL BIAS
N13 ib ib vdd vdd pmos_rvt l=40n nfin=10  $ takes the 20 uA reference, 2 x min length for matching
N14 nb ib vdd vdd pmos_rvt l=40n nfin=5  $ half of N13, 10 uA
N15 nb nb vss vss nmos_rvt l=40n nfin=10  $ 1 uA a fin
N16 tail nb vss vss nmos_rvt l=40n nfin=10  $ 10 uA tail

* AMPLIFIER
* slvt input pair so that the tail keeps headroom at the lowest level, 0.33 V at ss
N17 load target tail vss nmos_slvt l=40n nfin=4  $ 1.25 uA a fin, weak inversion for gain
N18 gate vset tail vss nmos_slvt l=40n nfin=4  $ matched to N17, vset fed back from the follower
N19 load load vdd vdd pmos_slvt l=40n nfin=4  $ slvt keeps the input drain above its source at 0.47 V
N20 gate load vdd vdd pmos_slvt l=40n nfin=4  $ matched to N19
Cc gate vss {2p*cfac}  $ dominant pole, gm/Cc near 12 MHz by hand, below the follower's pole on C2 and the switch

* FOLLOWER
* The amplifier alone slewed C1 at its 10 uA tail and took about 6 us to reach vmid
* from 0 V. The follower inside its loop sources what R1 and C1 draw, about 100 uA
* at the start, and the level then settles with the filter's own R1 C1.
N21 vdd gate vset vss nmos_slvt l=20n nfin=96  $ wide and lightly run, so its gate stays low enough for the amplifier at the top level
N22 vset nb vss vss nmos_rvt l=40n nfin=10  $ 10 uA sink, about what a 50 mV step down draws through R1

* WIRE LOAD
Cw1 tlo vss {0.15f*wload*cfac}
Cw2 tmid vss {0.15f*wload*cfac}
Cw3 thi vss {0.15f*wload*cfac}
Cw4 sel1b vss {0.15f*wload*cfac}
Cw5 sel0b vss {0.15f*wload*cfac}
Cw6 tpick vss {0.15f*wload*cfac}
Cw7 target vss {0.15f*wload*cfac}
Cw8 nb vss {0.15f*wload*cfac}
Cw9 tail vss {0.15f*wload*cfac}
Cw10 load vss {0.15f*wload*cfac}
Cw11 gate vss {0.15f*wload*cfac}
.ends preset
