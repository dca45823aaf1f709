.subckt lpf vctrl vdd vss
* LOOP FILTER
R1 vctrl zero {3.0k*rfac}
C1 zero vss {70p*cfac}
C2 vctrl vss {1.5p*cfac}

* WIRE LOAD
Cw1 zero vss {0.15f*wload*cfac}
.ends lpf
