* LEVEL RESTORER
* y rises through the mirror and falls through the direct pull-down of x, so
* the weak inputs never fight a full-swing pull-up. The inverters are skewed
* for the rising edge, which sets the phase spacing. x floats while both
* inputs are low (ring stopped).
.subckt phbuf_restorer a ab y vdd vss
N1 m a vss vss nmos_slvt l=20n nfin=24     $ its offset sets the phase spacing: with the 8:6 ring 8 fins gave 1.1 ps rms of adjacent spacing at tt,
* 24 gave 0.57, and the 16 extra fins on every p node slowed that ring's band 0 by 22 % at vmid
N3 m m vdd vdd pmos_slvt l=20n nfin=3      $ 8:1 to N1 lets m fall to 0.3 V, which the mirror needs at -40 C; one fin gave 0.65 ps rms of spacing
N4 x m vdd vdd pmos_slvt l=20n nfin=4      $ 4:3 to the diode gives the current that N1 8 and N3 1 gave, more slows the fall through N2
N2 x ab vss vss nmos_slvt l=20n nfin=6     $ wins over the mirror tail after a falls
N5 xb x vdd vdd pmos_slvt l=20n nfin=2     $ skewed 2:3 so xb falls early
N6 xb x vss vss nmos_slvt l=20n nfin=3     $ skewed 2:3 so xb falls early
N7 y xb vdd vdd pmos_slvt l=20n nfin=8     $ drives INVx2, the mux input and the divider input, about 2.5 fF
N8 y xb vss vss nmos_slvt l=20n nfin=4     $ half the pull-up, the falling edge is not timed
C1 m vss {0.15f*wload*cfac}
C2 x vss {0.15f*wload*cfac}
C3 xb vss {0.15f*wload*cfac}
.ends

* PHASE BUFFERS
* Each ring node drives N1 of one restorer and N2 of the opposite one, so
* every p node carries the same 30 fins.
.subckt phbuf p7 p6 p5 p4 p3 p2 p1 p0 ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 vdd vss
X0 p0 p4 ph0 vdd vss phbuf_restorer
X1 p1 p5 ph1 vdd vss phbuf_restorer
X2 p2 p6 ph2 vdd vss phbuf_restorer
X3 p3 p7 ph3 vdd vss phbuf_restorer
X4 p4 p0 ph4 vdd vss phbuf_restorer
X5 p5 p1 ph5 vdd vss phbuf_restorer
X6 p6 p2 ph6 vdd vss phbuf_restorer
X7 p7 p3 ph7 vdd vss phbuf_restorer
.ends
