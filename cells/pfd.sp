.subckt pfd refo fb up upb dn dnb vdd vss
* INPUT BUFFERS
* both clocks are squared up by the same two stages, so the flip-flops see equal edges whatever drives refo and fb
Xrb1 refo refn vdd vss pfd_drive
Xrb2 refn refc vdd vss pfd_drive
Xfb1 fb fbn vdd vss pfd_drive
Xfb2 fbn fbc vdd vss pfd_drive

* FLIP-FLOPS
Xref refc rst qup vdd vss pfd_flop
Xfb fbc rst qdn vdd vss pfd_flop

* OUTPUT PAIRS
Xupo qup up upb vdd vss pfd_pair
Xdno qdn dn dnb vdd vss pfd_pair

* RESET AND, DELAYED
N1 both qup vdd vdd pmos_rvt l=20n nfin=1  $ minimum, the reset path only needs to be slow and even
N2 both qdn vdd vdd pmos_rvt l=20n nfin=1
N3 both qup stack vss nmos_rvt l=20n nfin=2  $ 2 fins for the series stack
N4 stack qdn vss vss nmos_rvt l=20n nfin=2
Xd1 both d1 vdd vss pfd_inv
Xd2 d1 d2 vdd vss pfd_inv
Xd3 d2 rst vdd vss pfd_inv

* WIRE LOAD
Cw1 qup vss {0.15f*wload*cfac}
Cw2 qdn vss {0.15f*wload*cfac}
Cw3 rst vss {0.15f*wload*cfac}
Cw4 both vss {0.15f*wload*cfac}
Cw5 stack vss {0.15f*wload*cfac}
Cw6 d1 vss {0.15f*wload*cfac}
Cw7 d2 vss {0.15f*wload*cfac}
Cw8 refn vss {0.15f*wload*cfac}
Cw9 refc vss {0.15f*wload*cfac}
Cw10 fbn vss {0.15f*wload*cfac}
Cw11 fbc vss {0.15f*wload*cfac}
.ends pfd

.subckt pfd_flop clk rst q vdd vss
* ARM NODE
* arm charges only while clk and rst are both low, so a reset that ends during a long clock high cannot retrigger the flop
N1 armp rst vdd vdd pmos_rvt l=20n nfin=1  $ minimum, arm has a whole reference half cycle to charge
N2 arm clk armp vdd pmos_rvt l=20n nfin=1
N3 arm rst vss vss nmos_rvt l=20n nfin=1

* EVALUATE
N4 hold arm vdd vdd pmos_rvt l=20n nfin=2  $ pulls hold high on reset, sets the reset-to-output delay
N5 hold clk eval vss nmos_rvt l=20n nfin=2  $ clock edge to output path, 2 fins against the keeper
N6 eval arm vss vss nmos_rvt l=20n nfin=2

* OUTPUT AND KEEPER
N7 q hold vdd vdd pmos_rvt l=20n nfin=2  $ drives the output pair and the reset gate
N8 q hold vss vss nmos_rvt l=20n nfin=2
N9 hold q vdd vdd pmos_rvt l=60n nfin=1  $ weak keeper, holds hold static while the pfd idles at 110 C
N10 hold q vss vss nmos_rvt l=60n nfin=1  $ weak keeper, loses to N4 and to N5 with N6

* WIRE LOAD
Cw1 armp vss {0.15f*wload*cfac}
Cw2 arm vss {0.15f*wload*cfac}
Cw3 hold vss {0.15f*wload*cfac}
Cw4 eval vss {0.15f*wload*cfac}
.ends pfd_flop

.subckt pfd_pair q out outb vdd vss
* SPLIT
* the always-on pass gate stands in for the inverter of the other branch, so both branches reach their drivers together
N1 split q vdd vdd pmos_rvt l=20n nfin=2  $ as fast as the pass gate into the same driver
N2 split q vss vss nmos_rvt l=20n nfin=2
N3 pass vdd q vss nmos_rvt l=20n nfin=1  $ on, delay near that of N1 and N2
N4 pass vss q vdd pmos_rvt l=20n nfin=1

* DRIVERS
N5 out split vdd vdd pmos_rvt l=20n nfin=3  $ sharp edges on the 6-fin steering gates
N6 out split vss vss nmos_rvt l=20n nfin=3
N7 outb pass vdd vdd pmos_rvt l=20n nfin=3  $ same driver as N5 and N6
N8 outb pass vss vss nmos_rvt l=20n nfin=3

* WIRE LOAD
Cw1 split vss {0.15f*wload*cfac}
Cw2 pass vss {0.15f*wload*cfac}
.ends pfd_pair

.subckt pfd_inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=1  $ minimum, a reset delay stage
N2 y a vss vss nmos_rvt l=20n nfin=1
.ends pfd_inv

.subckt pfd_drive a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=2  $ sharp clock edge into a flip-flop
N2 y a vss vss nmos_rvt l=20n nfin=2
.ends pfd_drive
