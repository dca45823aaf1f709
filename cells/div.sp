* TSPC FLOP WITH ASYNCHRONOUS RESET
.subckt div_tspc d ck rst q vdd vss
N1 s1 d vdd vdd pmos_rvt l=20n nfin=2      $ two fins in series still raise x within a quarter cycle
N2 x ck s1 vdd pmos_rvt l=20n nfin=2      $ matches N1
N3 x d vss vss nmos_rvt l=20n nfin=1      $ x only has to fall before the clock rises
N4 s2 rst vdd vdd pmos_rvt l=20n nfin=2    $ cuts the precharge while reset holds y low
N5 y ck s2 vdd pmos_rvt l=20n nfin=2      $ precharge within the low phase at 4.5 GHz
N6 y x s3 vss nmos_rvt l=20n nfin=2        $ strong discharge of y keeps the qb glitch short
N7 s3 ck vss vss nmos_rvt l=20n nfin=2    $ matches N6
N8 y rst vss vss nmos_rvt l=20n nfin=1    $ static reset, no timing
N9 qb y vdd vdd pmos_rvt l=20n nfin=2     $ fast qb rise when y is discharged
N10 qb ck s4 vss nmos_rvt l=20n nfin=1     $ single-fin stack, weaker than stage two on purpose
N11 s4 y vss vss nmos_rvt l=20n nfin=1    $ matches N10
N12 q qb vdd vdd pmos_rvt l=20n nfin=2     $ static output so the next stage never sees a floating qb
N13 q qb vss vss nmos_rvt l=20n nfin=1    $ drives one or two flop inputs
C1 s1 vss {0.15f*wload*cfac}
C2 x vss {0.15f*wload*cfac}
C3 s2 vss {0.15f*wload*cfac}
C4 y vss {0.15f*wload*cfac}
C5 s3 vss {0.15f*wload*cfac}
C6 qb vss {0.15f*wload*cfac}
C7 s4 vss {0.15f*wload*cfac}
.ends

* INPUT CLOCK BUFFER
.subckt div_ckbuf ph ckb ck vdd vss
N1 ckb ph vdd vdd pmos_rvt l=20n nfin=2    $ small first stage keeps the load on the phase low
N2 ckb ph vss vss nmos_rvt l=20n nfin=2    $ small first stage keeps the load on the phase low
N3 ck ckb vdd vdd pmos_rvt l=20n nfin=6    $ drives the clock gates of eight flops, about 3 fF
N4 ck ckb vss vss nmos_rvt l=20n nfin=5    $ drives the clock gates of eight flops, about 3 fF
.ends

.subckt div_inv a y vdd vss
N1 y a vdd vdd pmos_rvt l=20n nfin=1       $ static signals, minimum size
N2 y a vss vss nmos_rvt l=20n nfin=1       $ static signals, minimum size
.ends

* FEEDBACK GATE, NOR OF THREE ENABLED TAPS
.subckt div_aoi222 a1 b1 a2 b2 a3 b3 y vdd vss
N1 t1 a1 vdd vdd pmos_rvt l=20n nfin=2     $ three-high pull-up stack, doubled
N2 t1 b1 vdd vdd pmos_rvt l=20n nfin=2     $ three-high pull-up stack, doubled
N3 t2 a2 t1 vdd pmos_rvt l=20n nfin=2     $ three-high pull-up stack, doubled
N4 t2 b2 t1 vdd pmos_rvt l=20n nfin=2     $ three-high pull-up stack, doubled
N5 y a3 t2 vdd pmos_rvt l=20n nfin=2     $ three-high pull-up stack, doubled
N6 y b3 t2 vdd pmos_rvt l=20n nfin=2     $ three-high pull-up stack, doubled
N7 y a1 u1 vss nmos_rvt l=20n nfin=1     $ single-fin pull-down pairs, the gate drives one flop
N8 u1 b1 vss vss nmos_rvt l=20n nfin=1     $ single-fin pull-down pairs, the gate drives one flop
N9 y a2 u2 vss nmos_rvt l=20n nfin=1     $ single-fin pull-down pairs, the gate drives one flop
N10 u2 b2 vss vss nmos_rvt l=20n nfin=1     $ single-fin pull-down pairs, the gate drives one flop
N11 y a3 u3 vss nmos_rvt l=20n nfin=1     $ single-fin pull-down pairs, the gate drives one flop
N12 u3 b3 vss vss nmos_rvt l=20n nfin=1     $ single-fin pull-down pairs, the gate drives one flop
C1 t1 vss {0.15f*wload*cfac}
C2 t2 vss {0.15f*wload*cfac}
C3 u1 vss {0.15f*wload*cfac}
C4 u2 vss {0.15f*wload*cfac}
C5 u3 vss {0.15f*wload*cfac}
.ends

* STATIC TAP DECODE
* Legal codes are N = 10 to 14, so n3 is always 1 and is not decoded.
.subckt div_decode n2 n1 n0 en5 en6 en7 vdd vss
Xn2 n2 en5 vdd vss div_inv
Xn1 n1 n1b vdd vss div_inv
* en6 = n2 & ~n1 | ~n2 & n0
N1 a1 en5 vdd vdd pmos_rvt l=20n nfin=1       $ static decode, minimum size
N2 a1 n0 vdd vdd pmos_rvt l=20n nfin=1       $ static decode, minimum size
N3 e6b n2 a1 vdd pmos_rvt l=20n nfin=1       $ static decode, minimum size
N4 e6b n1b a1 vdd pmos_rvt l=20n nfin=1       $ static decode, minimum size
N5 e6b en5 b1 vss nmos_rvt l=20n nfin=1       $ static decode, minimum size
N6 b1 n0 vss vss nmos_rvt l=20n nfin=1       $ static decode, minimum size
N7 e6b n2 b2 vss nmos_rvt l=20n nfin=1       $ static decode, minimum size
N8 b2 n1b vss vss nmos_rvt l=20n nfin=1       $ static decode, minimum size
Xe6 e6b en6 vdd vss div_inv
* en7 = n2 & (n1 | n0)
N9 e7b n2 vdd vdd pmos_rvt l=20n nfin=1       $ static decode, minimum size
N10 a2 n1 vdd vdd pmos_rvt l=20n nfin=1       $ static decode, minimum size
N11 e7b n0 a2 vdd pmos_rvt l=20n nfin=1       $ static decode, minimum size
N12 e7b n2 b3 vss nmos_rvt l=20n nfin=1       $ static decode, minimum size
N13 b3 n1 vss vss nmos_rvt l=20n nfin=1       $ static decode, minimum size
N14 b3 n0 vss vss nmos_rvt l=20n nfin=1       $ static decode, minimum size
Xe7 e7b en7 vdd vss div_inv
C1 n1b vss {0.15f*wload*cfac}
C2 a1 vss {0.15f*wload*cfac}
C3 b1 vss {0.15f*wload*cfac}
C4 b2 vss {0.15f*wload*cfac}
C5 e6b vss {0.15f*wload*cfac}
C6 a2 vss {0.15f*wload*cfac}
C7 b3 vss {0.15f*wload*cfac}
C8 e7b vss {0.15f*wload*cfac}
.ends

* DIVIDER
* A twisted ring of seven flops. The first flop loads the NOR of the enabled
* taps: q5 alone gives N = 10, q6 alone 12, q7 alone 14, and a pair of
* neighbouring taps drops one state, giving 11 and 13. Every state reached
* from reset, and every state left by a change of N, is a run of ones and
* zeros, so the ring never locks into a second cycle.
.subckt div ph0 n3 n2 n1 n0 rstb fb vdd vss
Xck ph0 ckb ck vdd vss div_ckbuf
Xrst rstb rst vdd vss div_inv
Xdec n2 n1 n0 en5 en6 en7 vdd vss div_decode

Xtap en5 q5 en6 q6 en7 q7 d1 vdd vss div_aoi222
X1 d1 ck rst q1 vdd vss div_tspc
X2 q1 ck rst q2 vdd vss div_tspc
X3 q2 ck rst q3 vdd vss div_tspc
X4 q3 ck rst q4 vdd vss div_tspc
X5 q4 ck rst q5 vdd vss div_tspc
X6 q5 ck rst q6 vdd vss div_tspc
X7 q6 ck rst q7 vdd vss div_tspc

* OUTPUT RETIMING
X8 q1 ck rst fbq vdd vss div_tspc
N1 fbb fbq vdd vdd pmos_rvt l=20n nfin=2   $ taper of two into the output stage
N2 fbb fbq vss vss nmos_rvt l=20n nfin=1   $ taper of two into the output stage
N3 fb fbb vdd vdd pmos_rvt l=20n nfin=4     $ drives the detector and the lock counter
N4 fb fbb vss vss nmos_rvt l=20n nfin=3    $ drives the detector and the lock counter

C1 ckb vss {0.15f*wload*cfac}
C2 ck vss {0.15f*wload*cfac}
C3 rst vss {0.15f*wload*cfac}
C4 en5 vss {0.15f*wload*cfac}
C5 en6 vss {0.15f*wload*cfac}
C6 en7 vss {0.15f*wload*cfac}
C7 d1 vss {0.15f*wload*cfac}
C8 q1 vss {0.15f*wload*cfac}
C9 q2 vss {0.15f*wload*cfac}
C10 q3 vss {0.15f*wload*cfac}
C11 q4 vss {0.15f*wload*cfac}
C12 q5 vss {0.15f*wload*cfac}
C13 q6 vss {0.15f*wload*cfac}
C14 q7 vss {0.15f*wload*cfac}
C15 fbq vss {0.15f*wload*cfac}
C16 fbb vss {0.15f*wload*cfac}
.ends
