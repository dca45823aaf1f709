* HELPER GATES
.subckt fa_inv a y vdd vss nf=2
N1 y a vdd vdd pmos_rvt l=20n nfin={nf}  $ equal fins, p and n are about as strong in this kit
N2 y a vss vss nmos_rvt l=20n nfin={nf}
.ends

.subckt fa_slow a y vdd vss
N1 y a vdd vdd pmos_rvt l=40n nfin=1  $ delay cell: 2 x min length, one fin
N2 y a vss vss nmos_rvt l=40n nfin=1
.ends

.subckt fa_nand2 a b y vdd vss
* a is the late input and sits next to the output
N1 y a vdd vdd pmos_rvt l=20n nfin=2  $ one p against a two-high n stack
N2 y b vdd vdd pmos_rvt l=20n nfin=2
N3 y a m vss nmos_rvt l=20n nfin=3  $ stack of two, one fin more to keep the fall near the rise
N4 m b vss vss nmos_rvt l=20n nfin=3
Cw_m m vss {0.15f*wload*cfac}
.ends

.subckt fa_nor2 a b y vdd vss
N1 m b vdd vdd pmos_rvt l=20n nfin=3  $ stack of two, one fin more to keep the rise near the fall
N2 y a m vdd pmos_rvt l=20n nfin=3
N3 y a vss vss nmos_rvt l=20n nfin=2
N4 y b vss vss nmos_rvt l=20n nfin=2
Cw_m m vss {0.15f*wload*cfac}
.ends

.subckt fa_nand2s a b y vdd vss
* both inputs see the same stack, so every phase has the same delay through the mux
N1 y a vdd vdd pmos_rvt l=20n nfin=2  $ one p pulls up on the rising s path
N2 y b vdd vdd pmos_rvt l=20n nfin=2
N3 y a m1 vss nmos_rvt l=20n nfin=2  $ two mirrored stacks of two, as strong as one 4-fin stack
N4 m1 b vss vss nmos_rvt l=20n nfin=2
N5 y b m2 vss nmos_rvt l=20n nfin=2
N6 m2 a vss vss nmos_rvt l=20n nfin=2
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
.ends

.subckt fa_nor2s a b y vdd vss
* both inputs see the same stack
N1 m1 b vdd vdd pmos_rvt l=20n nfin=2  $ two mirrored stacks
N2 y a m1 vdd pmos_rvt l=20n nfin=2
N3 m2 a vdd vdd pmos_rvt l=20n nfin=2
N4 y b m2 vdd pmos_rvt l=20n nfin=2
N5 y a vss vss nmos_rvt l=20n nfin=2  $ one n pulls down on the rising s path
N6 y b vss vss nmos_rvt l=20n nfin=2
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
.ends

.subckt fa_nor3 a b c y vdd vss
N1 m1 c vdd vdd pmos_rvt l=20n nfin=3  $ three-high stack, slow rise is wanted on this enable
N2 m2 b m1 vdd pmos_rvt l=20n nfin=3
N3 y a m2 vdd pmos_rvt l=20n nfin=3
N4 y a vss vss nmos_rvt l=20n nfin=2
N5 y b vss vss nmos_rvt l=20n nfin=2
N6 y c vss vss nmos_rvt l=20n nfin=2
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
.ends

.subckt fa_oai21 a1 a2 b y vdd vss
* y = not((a1 or a2) and b)
N1 m1 a2 vdd vdd pmos_rvt l=20n nfin=3  $ stack of two against the single b device
N2 y a1 m1 vdd pmos_rvt l=20n nfin=3
N3 y b vdd vdd pmos_rvt l=20n nfin=2
N4 y a1 m2 vss nmos_rvt l=20n nfin=3  $ stack of two
N5 y a2 m2 vss nmos_rvt l=20n nfin=3
N6 m2 b vss vss nmos_rvt l=20n nfin=3
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
.ends

.subckt fa_tg a b en enb vdd vss
N1 a en b vss nmos_rvt l=20n nfin=2  $ passes a level to a single gate input
N2 a enb b vdd pmos_rvt l=20n nfin=2
.ends

.subckt fa_carry2 a1 b1 a0 b0 y vdd vss
* y = not maj(a1, b1, a0 and b0), the carry into bit 2 in one gate; b1 and b0 are static
N1 y a0 m1 vss nmos_rvt l=20n nfin=3  $ stack of three, one fin more than a stack of two
N2 m1 b0 m2 vss nmos_rvt l=20n nfin=3
N3 m2 a1 vss vss nmos_rvt l=20n nfin=3
N4 m2 b1 vss vss nmos_rvt l=20n nfin=3
N5 y a1 m3 vss nmos_rvt l=20n nfin=3
N6 m3 b1 vss vss nmos_rvt l=20n nfin=3
N7 y a0 m4 vdd pmos_rvt l=20n nfin=3  $ stacks of two, as the nand2 and nor2
N8 y b0 m4 vdd pmos_rvt l=20n nfin=3
N9 m4 a1 vdd vdd pmos_rvt l=20n nfin=3
N10 m4 b1 vdd vdd pmos_rvt l=20n nfin=3
N11 y b1 m5 vdd pmos_rvt l=20n nfin=3
N12 m5 a1 vdd vdd pmos_rvt l=20n nfin=3
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
Cw_m3 m3 vss {0.15f*wload*cfac}
Cw_m4 m4 vss {0.15f*wload*cfac}
Cw_m5 m5 vss {0.15f*wload*cfac}
.ends

.subckt fa_xoren a ab b bb en y vdd vss
* y = not(en and (a xor b)); b is the late input and sits next to the output, en is static while running
N1 y bb m1 vss nmos_rvt l=20n nfin=3  $ stack of three, one fin more than a stack of two
N2 m1 a m0 vss nmos_rvt l=20n nfin=3
N3 y b m2 vss nmos_rvt l=20n nfin=3
N4 m2 ab m0 vss nmos_rvt l=20n nfin=3
N5 m0 en vss vss nmos_rvt l=20n nfin=3
N6 y b m3 vdd pmos_rvt l=20n nfin=3  $ stack of two
N7 y ab m3 vdd pmos_rvt l=20n nfin=3
N8 m3 bb vdd vdd pmos_rvt l=20n nfin=3
N9 m3 a vdd vdd pmos_rvt l=20n nfin=3
N10 y en vdd vdd pmos_rvt l=20n nfin=1  $ pulls up in reset only, so the least drain load on y
Cw_m0 m0 vss {0.15f*wload*cfac}
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
Cw_m3 m3 vss {0.15f*wload*cfac}
.ends

.subckt fa_majen a b c en y vdd vss
* y = not(en and maj(a, b, c)), a mirror carry with an enable; c is the late input
N1 y c m1 vss nmos_rvt l=20n nfin=3  $ stack of three, one fin more than a stack of two
N2 m1 a m0 vss nmos_rvt l=20n nfin=3
N3 m1 b m0 vss nmos_rvt l=20n nfin=3
N4 y b m2 vss nmos_rvt l=20n nfin=3
N5 m2 a m0 vss nmos_rvt l=20n nfin=3
N6 m0 en vss vss nmos_rvt l=20n nfin=3
N7 y c m3 vdd pmos_rvt l=20n nfin=3  $ stack of two
N8 m3 a vdd vdd pmos_rvt l=20n nfin=3
N9 m3 b vdd vdd pmos_rvt l=20n nfin=3
N10 y b m4 vdd pmos_rvt l=20n nfin=3
N11 m4 a vdd vdd pmos_rvt l=20n nfin=3
N12 y en vdd vdd pmos_rvt l=20n nfin=1  $ pulls up in reset only, so the least drain load on y
Cw_m0 m0 vss {0.15f*wload*cfac}
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
Cw_m3 m3 vss {0.15f*wload*cfac}
Cw_m4 m4 vss {0.15f*wload*cfac}
.ends

.subckt fa_tspc d clk qb vdd vss
* positive-edge TSPC, qb = not d
N1 m1 d vdd vdd pmos_rvt l=20n nfin=2  $ input stage, two p in series
N2 x clk m1 vdd pmos_rvt l=20n nfin=2
N3 x d vss vss nmos_rvt l=20n nfin=1  $ one fin keeps the d load small
N4 y clk vdd vdd pmos_rvt l=20n nfin=1  $ precharge has the whole low time of s
N5 y x m2 vss nmos_rvt l=20n nfin=2  $ evaluation sets the rising qb delay
N6 m2 clk vss vss nmos_rvt l=20n nfin=2
N7 qb y vdd vdd pmos_rvt l=20n nfin=2
N8 qb clk m3 vss nmos_rvt l=20n nfin=2
N9 m3 y vss vss nmos_rvt l=20n nfin=2
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
Cw_m3 m3 vss {0.15f*wload*cfac}
Cw_x x vss {0.15f*wload*cfac}
Cw_y y vss {0.15f*wload*cfac}
.ends

.subckt fa_tspc_out d clk qb vdd vss
* the TSPC above with a weak output pull-down, so that qb falls as late as it rises
N1 m1 d vdd vdd pmos_rvt l=20n nfin=2  $ input stage, two p in series
N2 x clk m1 vdd pmos_rvt l=20n nfin=2
N3 x d vss vss nmos_rvt l=20n nfin=1  $ one fin keeps the d load small
N4 y clk vdd vdd pmos_rvt l=20n nfin=1  $ precharge has the whole low time of s
N5 y x m2 vss nmos_rvt l=20n nfin=2  $ evaluation sets the rising qb delay
N6 m2 clk vss vss nmos_rvt l=20n nfin=2
N7 qb y vdd vdd pmos_rvt l=20n nfin=2
N8 qb clk m3 vss nmos_rvt l=20n nfin=1  $ one fin each delays the fall by the y discharge that the rise waits for
N9 m3 y vss vss nmos_rvt l=20n nfin=1
Cw_m1 m1 vss {0.15f*wload*cfac}
Cw_m2 m2 vss {0.15f*wload*cfac}
Cw_m3 m3 vss {0.15f*wload*cfac}
Cw_x x vss {0.15f*wload*cfac}
Cw_y y vss {0.15f*wload*cfac}
.ends

* FLYING ADDER
.subckt fa ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 w5 w4 w3 w2 w1 w0 rstb fa_out vdd vss

* STEP DECODE
* only turns by 5, 6 and 7 are built, because every legal w (40 to 63) has w[5:3] of 5 to 7
Xw4b w4 w4b vdd vss fa_inv nf=1
Xw3b w3 w3b vdd vss fa_inv nf=1
Xa5 w4 w3b a5 vdd vss fa_nor2
Xa6 w4b w3 a6 vdd vss fa_nor2
Xa7 w4b w3b a7 vdd vss fa_nor2
Xa5b a5 a5b vdd vss fa_inv nf=2
Xa6b a6 a6b vdd vss fa_inv nf=2
Xa7b a7 a7b vdd vss fa_inv nf=2

* RESET SYNCHRONIZER
* asserted at once through the nand, released two edges of s later
Xrsync1 rstb sck rsync1 vdd vss fa_tspc
Xrsync2 rsync1 sck rsync2 vdd vss fa_tspc
Xrunb ok okd rsync2 runb vdd vss fa_oai21  $ helper size, the restore's release waits on it only once a fault is found
Xrun runb run vdd vss fa_inv nf=2  $ one gate load, off the pick path
Xrsb rstb run rsb vdd vss fa_nand2
Xrs rsb rs vdd vss fa_inv nf=4  $ fans out to 19 gates

* LOW ACCUMULATOR
* x[2:0] runs one pick ahead of the select, so the carry of the next pick is already registered.
* w is static while the adder runs, so w[2:0] selects each bit's propagate and enters the
* carries as a static switch: every flop input settles at most three gates after the flops.
Xf0 df0 sck f0 vdd vss fa_tspc
Xf1 df1 sck f1 vdd vss fa_tspc
Xf2 df2 sck f2 vdd vss fa_tspc
Xcy dcy sck cy vdd vss fa_tspc
Xw0b w0 w0b vdd vss fa_inv nf=1
Xw1b w1 w1b vdd vss fa_inv nf=1
Xw2b w2 w2b vdd vss fa_inv nf=1
Xx0b f0 x0b vdd vss fa_inv nf=1  $ one fin keeps the flop's load small, it drives one gate
Xx1b f1 x1b vdd vss fa_inv nf=1  $ as x0b, through the propagate switches
Xx2b f2 x2b vdd vss fa_inv nf=1
* propagate t = x xor w, passed by switches that w holds
Xt1a t1 f1 w1b w1 vdd vss fa_tg
Xt1b t1 x1b w1 w1b vdd vss fa_tg
Xt1ba t1b x1b w1b w1 vdd vss fa_tg
Xt1bb t1b f1 w1 w1b vdd vss fa_tg
Xt2a t2 f2 w2b w2 vdd vss fa_tg
Xt2b t2 x2b w2 w2b vdd vss fa_tg
Xt2ba t2b x2b w2b w2 vdd vss fa_tg
Xt2bb t2b f2 w2 w2b vdd vss fa_tg
* carries: c1 = x0 w0, c2 = maj(x1, w1, c1) from the flops in one gate, c3 = maj(x2, w2, c2)
Xc1b f0 w0 c1b vdd vss fa_nand2
Xc1 c1b c1 vdd vss fa_inv nf=2
Xc2b f1 w1 f0 w0 c2b vdd vss fa_carry2
Xc2 c2b c2 vdd vss fa_inv nf=2
* sums, each with the reset in the same gate
Xdf0 w0 w0b f0 x0b rs df0 vdd vss fa_xoren
Xdf1 t1 t1b c1 c1b rs df1 vdd vss fa_xoren
Xdf2 t2 t2b c2 c2b rs df2 vdd vss fa_xoren
Xdcy f2 w2 c2 rs dcy vdd vss fa_majen
Xcyb cy cyb vdd vss fa_inv nf=3  $ drives 16 pass gates
Xcyt cyb cyt vdd vss fa_inv nf=3

* SELECT REGISTER
* each flop stores the inverse of its line, so qb is the select itself. The TSPC output
* dip at the clock edge then falls only on a line that stays selected, and the enable hold covers it.
Xsel0 dsel0 sck sel0 vdd vss fa_tspc
Xsel1 dsel1 sck sel1 vdd vss fa_tspc
Xsel2 dsel2 sck sel2 vdd vss fa_tspc
Xsel3 dsel3 sck sel3 vdd vss fa_tspc
Xsel4 dsel4 sck sel4 vdd vss fa_tspc
Xsel5 dsel5 sck sel5 vdd vss fa_tspc
Xsel6 dsel6 sck sel6 vdd vss fa_tspc
Xsel7 dsel7 sck sel7 vdd vss fa_tspc

* NEXT PICK
* one-hot x[5:3] + w[5:3] + carry, as a static turn by w[5:3] and one more step when the carry is set
Xturn0_5 sel3 turn0 a5 a5b vdd vss fa_tg
Xturn0_6 sel2 turn0 a6 a6b vdd vss fa_tg
Xturn0_7 sel1 turn0 a7 a7b vdd vss fa_tg
Xturn1_5 sel4 turn1 a5 a5b vdd vss fa_tg
Xturn1_6 sel3 turn1 a6 a6b vdd vss fa_tg
Xturn1_7 sel2 turn1 a7 a7b vdd vss fa_tg
Xturn2_5 sel5 turn2 a5 a5b vdd vss fa_tg
Xturn2_6 sel4 turn2 a6 a6b vdd vss fa_tg
Xturn2_7 sel3 turn2 a7 a7b vdd vss fa_tg
Xturn3_5 sel6 turn3 a5 a5b vdd vss fa_tg
Xturn3_6 sel5 turn3 a6 a6b vdd vss fa_tg
Xturn3_7 sel4 turn3 a7 a7b vdd vss fa_tg
Xturn4_5 sel7 turn4 a5 a5b vdd vss fa_tg
Xturn4_6 sel6 turn4 a6 a6b vdd vss fa_tg
Xturn4_7 sel5 turn4 a7 a7b vdd vss fa_tg
Xturn5_5 sel0 turn5 a5 a5b vdd vss fa_tg
Xturn5_6 sel7 turn5 a6 a6b vdd vss fa_tg
Xturn5_7 sel6 turn5 a7 a7b vdd vss fa_tg
Xturn6_5 sel1 turn6 a5 a5b vdd vss fa_tg
Xturn6_6 sel0 turn6 a6 a6b vdd vss fa_tg
Xturn6_7 sel7 turn6 a7 a7b vdd vss fa_tg
Xturn7_5 sel2 turn7 a5 a5b vdd vss fa_tg
Xturn7_6 sel1 turn7 a6 a6b vdd vss fa_tg
Xturn7_7 sel0 turn7 a7 a7b vdd vss fa_tg
Xnext0a turn0 next0 cyb cyt vdd vss fa_tg
Xnext0b turn7 next0 cyt cyb vdd vss fa_tg
Xnext1a turn1 next1 cyb cyt vdd vss fa_tg
Xnext1b turn0 next1 cyt cyb vdd vss fa_tg
Xnext2a turn2 next2 cyb cyt vdd vss fa_tg
Xnext2b turn1 next2 cyt cyb vdd vss fa_tg
Xnext3a turn3 next3 cyb cyt vdd vss fa_tg
Xnext3b turn2 next3 cyt cyb vdd vss fa_tg
Xnext4a turn4 next4 cyb cyt vdd vss fa_tg
Xnext4b turn3 next4 cyt cyb vdd vss fa_tg
Xnext5a turn5 next5 cyb cyt vdd vss fa_tg
Xnext5b turn4 next5 cyt cyb vdd vss fa_tg
Xnext6a turn6 next6 cyb cyt vdd vss fa_tg
Xnext6b turn5 next6 cyt cyb vdd vss fa_tg
Xnext7a turn7 next7 cyb cyt vdd vss fa_tg
Xnext7b turn6 next7 cyt cyb vdd vss fa_tg
Xdsel0 next0 rsb dsel0 vdd vss fa_nor2  $ reset loads ph0
Xdsel1 next1 rs dsel1 vdd vss fa_nand2
Xdsel2 next2 rs dsel2 vdd vss fa_nand2
Xdsel3 next3 rs dsel3 vdd vss fa_nand2
Xdsel4 next4 rs dsel4 vdd vss fa_nand2
Xdsel5 next5 rs dsel5 vdd vss fa_nand2
Xdsel6 next6 rs dsel6 vdd vss fa_nand2
Xdsel7 next7 rs dsel7 vdd vss fa_nand2

* ONE-HOT CHECK
* A select with no line on stops s, and one with two lines four steps apart holds it high, so
* the check is static and does not wait for an edge of s. ok is high with exactly one line on.
Xckb0 sel0 ckb0 vdd vss fa_inv nf=1  $ one fin a side adds the least load to the select line
Xckb1 sel1 ckb1 vdd vss fa_inv nf=1  $ as ckb0
Xckb2 sel2 ckb2 vdd vss fa_inv nf=1  $ as ckb0
Xckb3 sel3 ckb3 vdd vss fa_inv nf=1  $ as ckb0
Xckb4 sel4 ckb4 vdd vss fa_inv nf=1  $ as ckb0
Xckb5 sel5 ckb5 vdd vss fa_inv nf=1  $ as ckb0
Xckb6 sel6 ckb6 vdd vss fa_inv nf=1  $ as ckb0
Xckb7 sel7 ckb7 vdd vss fa_inv nf=1  $ as ckb0
* helper gates at their own sizes, because nothing on the pick path waits for the check
Xany0 ckb0 ckb1 any0 vdd vss fa_nand2
Xany1 ckb2 ckb3 any1 vdd vss fa_nand2
Xany2 ckb4 ckb5 any2 vdd vss fa_nand2
Xany3 ckb6 ckb7 any3 vdd vss fa_nand2
Xtwo0 ckb0 ckb1 two0 vdd vss fa_nor2
Xtwo1 ckb2 ckb3 two1 vdd vss fa_nor2
Xtwo2 ckb4 ckb5 two2 vdd vss fa_nor2
Xtwo3 ckb6 ckb7 two3 vdd vss fa_nor2
* each half of the lines: none on, or two or more on
Xnone0 any0 any1 none0 vdd vss fa_nor2
Xnone1 any2 any3 none1 vdd vss fa_nor2
Xbothb0 any0 any1 bothb0 vdd vss fa_nand2
Xbothb1 any2 any3 bothb1 vdd vss fa_nand2
Xtwosb0 two0 two1 twosb0 vdd vss fa_nor2
Xtwosb1 two2 two3 twosb1 vdd vss fa_nor2
Xmany0 bothb0 twosb0 many0 vdd vss fa_nand2
Xmany1 bothb1 twosb1 many1 vdd vss fa_nand2
* the halves must differ: lines on in both, or in neither, is an error
Xnoneb none0 none1 noneb vdd vss fa_nand2
Xsame none0 none1 noneb same vdd vss fa_oai21
Xok same many0 many1 ok vdd vss fa_nor3

* ONE-HOT RESTORE
* runb forces the reset state once ok has been low for the whole slow chain, and holds it
* until the next edge of s, which comes from ph0 and loads one line. The chain rejects the
* zero- and two-line overlap of a normal pick. ok alone releases runb, so the release follows
* that edge as the synchronizer's would, 190 ps after it at ss, before the next edge from ph0
* even at 3.5 GHz.
Xfilt1 ok filt1 vdd vss fa_slow  $ four slow gates: 36, 54 and 82 ps to runb at ff, tt and ss, under a third of a 3.5 GHz period
Xfilt2 filt1 filt2 vdd vss fa_slow
Xfilt3 filt2 filt3 vdd vss fa_slow
Xfilt4 filt3 okd vdd vss fa_slow

* MAKE BEFORE BREAK
* an enable rises two gates after its select and falls two slow gates later than that, so the old
* and new phase overlap at the mux. Reset forces the ph0 enable on, so s keeps running.
Xhold0a sel0 hold0a vdd vss fa_slow
Xhold0b hold0a hold0b vdd vss fa_slow
Xhold1a sel1 hold1a vdd vss fa_slow
Xhold1b hold1a hold1b vdd vss fa_slow
Xhold2a sel2 hold2a vdd vss fa_slow
Xhold2b hold2a hold2b vdd vss fa_slow
Xhold3a sel3 hold3a vdd vss fa_slow
Xhold3b hold3a hold3b vdd vss fa_slow
Xhold4a sel4 hold4a vdd vss fa_slow
Xhold4b hold4a hold4b vdd vss fa_slow
Xhold5a sel5 hold5a vdd vss fa_slow
Xhold5b hold5a hold5b vdd vss fa_slow
Xhold6a sel6 hold6a vdd vss fa_slow
Xhold6b hold6a hold6b vdd vss fa_slow
Xhold7a sel7 hold7a vdd vss fa_slow
Xhold7b hold7a hold7b vdd vss fa_slow
Xenb0 sel0 hold0b rsb enb0 vdd vss fa_nor3
Xenb1 sel1 hold1b rs enb1 vdd vss fa_oai21
Xenb2 sel2 hold2b rs enb2 vdd vss fa_oai21
Xenb3 sel3 hold3b rs enb3 vdd vss fa_oai21
Xenb4 sel4 hold4b rs enb4 vdd vss fa_oai21
Xenb5 sel5 hold5b rs enb5 vdd vss fa_oai21
Xenb6 sel6 hold6b rs enb6 vdd vss fa_oai21
Xenb7 sel7 hold7b rs enb7 vdd vss fa_oai21
Xen0 enb0 en0 vdd vss fa_inv nf=2
Xen1 enb1 en1 vdd vss fa_inv nf=2
Xen2 enb2 en2 vdd vss fa_inv nf=2
Xen3 enb3 en3 vdd vss fa_inv nf=2
Xen4 enb4 en4 vdd vss fa_inv nf=2
Xen5 enb5 en5 vdd vss fa_inv nf=2
Xen6 enb6 en6 vdd vss fa_inv nf=2
Xen7 enb7 en7 vdd vss fa_inv nf=2

* PHASE MUX
Xgate0 ph0 en0 gate0 vdd vss fa_nand2
Xgate1 ph1 en1 gate1 vdd vss fa_nand2
Xgate2 ph2 en2 gate2 vdd vss fa_nand2
Xgate3 ph3 en3 gate3 vdd vss fa_nand2
Xgate4 ph4 en4 gate4 vdd vss fa_nand2
Xgate5 ph5 en5 gate5 vdd vss fa_nand2
Xgate6 ph6 en6 gate6 vdd vss fa_nand2
Xgate7 ph7 en7 gate7 vdd vss fa_nand2
* mirrored two-input gates give every phase the same path
Xpair0 gate0 gate1 pair0 vdd vss fa_nand2s
Xpair1 gate2 gate3 pair1 vdd vss fa_nand2s
Xpair2 gate4 gate5 pair2 vdd vss fa_nand2s
Xpair3 gate6 gate7 pair3 vdd vss fa_nand2s
Xquad0 pair0 pair1 quadb0 vdd vss fa_nor2s
Xquad1 pair2 pair3 quadb1 vdd vss fa_nor2s
Xs quadb0 quadb1 s vdd vss fa_nand2s
Xsckb s sckb vdd vss fa_inv nf=3
Xsck sckb sck vdd vss fa_inv nf=8  $ 15 flops, about 100 fins of clock gate

* OUTPUT TOGGLE
Xtog dtog sck tog vdd vss fa_tspc_out
Xtogb tog togb vdd vss fa_inv nf=2
Xdtog togb rs dtog vdd vss fa_nand2
Nout1 fa_out togb vdd vdd pmos_rvt l=20n nfin=4  $ drives the INVx4 of the next block, n one fin up to even out the rise and fall
Nout2 fa_out togb vss vss nmos_rvt l=20n nfin=5

* WIRE LOAD
Cw_a5 a5 vss {0.15f*wload*cfac}
Cw_a5b a5b vss {0.15f*wload*cfac}
Cw_a6 a6 vss {0.15f*wload*cfac}
Cw_a6b a6b vss {0.15f*wload*cfac}
Cw_a7 a7 vss {0.15f*wload*cfac}
Cw_a7b a7b vss {0.15f*wload*cfac}
Cw_any0 any0 vss {0.15f*wload*cfac}
Cw_any1 any1 vss {0.15f*wload*cfac}
Cw_any2 any2 vss {0.15f*wload*cfac}
Cw_any3 any3 vss {0.15f*wload*cfac}
Cw_bothb0 bothb0 vss {0.15f*wload*cfac}
Cw_bothb1 bothb1 vss {0.15f*wload*cfac}
Cw_c1 c1 vss {0.15f*wload*cfac}
Cw_c1b c1b vss {0.15f*wload*cfac}
Cw_c2 c2 vss {0.15f*wload*cfac}
Cw_c2b c2b vss {0.15f*wload*cfac}
Cw_ckb0 ckb0 vss {0.15f*wload*cfac}
Cw_ckb1 ckb1 vss {0.15f*wload*cfac}
Cw_ckb2 ckb2 vss {0.15f*wload*cfac}
Cw_ckb3 ckb3 vss {0.15f*wload*cfac}
Cw_ckb4 ckb4 vss {0.15f*wload*cfac}
Cw_ckb5 ckb5 vss {0.15f*wload*cfac}
Cw_ckb6 ckb6 vss {0.15f*wload*cfac}
Cw_ckb7 ckb7 vss {0.15f*wload*cfac}
Cw_cy cy vss {0.15f*wload*cfac}
Cw_cyb cyb vss {0.15f*wload*cfac}
Cw_cyt cyt vss {0.15f*wload*cfac}
Cw_dcy dcy vss {0.15f*wload*cfac}
Cw_df0 df0 vss {0.15f*wload*cfac}
Cw_df1 df1 vss {0.15f*wload*cfac}
Cw_df2 df2 vss {0.15f*wload*cfac}
Cw_dsel0 dsel0 vss {0.15f*wload*cfac}
Cw_dsel1 dsel1 vss {0.15f*wload*cfac}
Cw_dsel2 dsel2 vss {0.15f*wload*cfac}
Cw_dsel3 dsel3 vss {0.15f*wload*cfac}
Cw_dsel4 dsel4 vss {0.15f*wload*cfac}
Cw_dsel5 dsel5 vss {0.15f*wload*cfac}
Cw_dsel6 dsel6 vss {0.15f*wload*cfac}
Cw_dsel7 dsel7 vss {0.15f*wload*cfac}
Cw_dtog dtog vss {0.15f*wload*cfac}
Cw_en0 en0 vss {0.15f*wload*cfac}
Cw_en1 en1 vss {0.15f*wload*cfac}
Cw_en2 en2 vss {0.15f*wload*cfac}
Cw_en3 en3 vss {0.15f*wload*cfac}
Cw_en4 en4 vss {0.15f*wload*cfac}
Cw_en5 en5 vss {0.15f*wload*cfac}
Cw_en6 en6 vss {0.15f*wload*cfac}
Cw_en7 en7 vss {0.15f*wload*cfac}
Cw_enb0 enb0 vss {0.15f*wload*cfac}
Cw_enb1 enb1 vss {0.15f*wload*cfac}
Cw_enb2 enb2 vss {0.15f*wload*cfac}
Cw_enb3 enb3 vss {0.15f*wload*cfac}
Cw_enb4 enb4 vss {0.15f*wload*cfac}
Cw_enb5 enb5 vss {0.15f*wload*cfac}
Cw_enb6 enb6 vss {0.15f*wload*cfac}
Cw_enb7 enb7 vss {0.15f*wload*cfac}
Cw_f0 f0 vss {0.15f*wload*cfac}
Cw_f1 f1 vss {0.15f*wload*cfac}
Cw_f2 f2 vss {0.15f*wload*cfac}
Cw_filt1 filt1 vss {0.15f*wload*cfac}
Cw_filt2 filt2 vss {0.15f*wload*cfac}
Cw_filt3 filt3 vss {0.15f*wload*cfac}
Cw_gate0 gate0 vss {0.15f*wload*cfac}
Cw_gate1 gate1 vss {0.15f*wload*cfac}
Cw_gate2 gate2 vss {0.15f*wload*cfac}
Cw_gate3 gate3 vss {0.15f*wload*cfac}
Cw_gate4 gate4 vss {0.15f*wload*cfac}
Cw_gate5 gate5 vss {0.15f*wload*cfac}
Cw_gate6 gate6 vss {0.15f*wload*cfac}
Cw_gate7 gate7 vss {0.15f*wload*cfac}
Cw_hold0a hold0a vss {0.15f*wload*cfac}
Cw_hold0b hold0b vss {0.15f*wload*cfac}
Cw_hold1a hold1a vss {0.15f*wload*cfac}
Cw_hold1b hold1b vss {0.15f*wload*cfac}
Cw_hold2a hold2a vss {0.15f*wload*cfac}
Cw_hold2b hold2b vss {0.15f*wload*cfac}
Cw_hold3a hold3a vss {0.15f*wload*cfac}
Cw_hold3b hold3b vss {0.15f*wload*cfac}
Cw_hold4a hold4a vss {0.15f*wload*cfac}
Cw_hold4b hold4b vss {0.15f*wload*cfac}
Cw_hold5a hold5a vss {0.15f*wload*cfac}
Cw_hold5b hold5b vss {0.15f*wload*cfac}
Cw_hold6a hold6a vss {0.15f*wload*cfac}
Cw_hold6b hold6b vss {0.15f*wload*cfac}
Cw_hold7a hold7a vss {0.15f*wload*cfac}
Cw_hold7b hold7b vss {0.15f*wload*cfac}
Cw_many0 many0 vss {0.15f*wload*cfac}
Cw_many1 many1 vss {0.15f*wload*cfac}
Cw_next0 next0 vss {0.15f*wload*cfac}
Cw_next1 next1 vss {0.15f*wload*cfac}
Cw_next2 next2 vss {0.15f*wload*cfac}
Cw_next3 next3 vss {0.15f*wload*cfac}
Cw_next4 next4 vss {0.15f*wload*cfac}
Cw_next5 next5 vss {0.15f*wload*cfac}
Cw_next6 next6 vss {0.15f*wload*cfac}
Cw_next7 next7 vss {0.15f*wload*cfac}
Cw_none0 none0 vss {0.15f*wload*cfac}
Cw_none1 none1 vss {0.15f*wload*cfac}
Cw_noneb noneb vss {0.15f*wload*cfac}
Cw_ok ok vss {0.15f*wload*cfac}
Cw_okd okd vss {0.15f*wload*cfac}
Cw_pair0 pair0 vss {0.15f*wload*cfac}
Cw_pair1 pair1 vss {0.15f*wload*cfac}
Cw_pair2 pair2 vss {0.15f*wload*cfac}
Cw_pair3 pair3 vss {0.15f*wload*cfac}
Cw_quadb0 quadb0 vss {0.15f*wload*cfac}
Cw_quadb1 quadb1 vss {0.15f*wload*cfac}
Cw_rs rs vss {0.15f*wload*cfac}
Cw_rsb rsb vss {0.15f*wload*cfac}
Cw_rsync1 rsync1 vss {0.15f*wload*cfac}
Cw_rsync2 rsync2 vss {0.15f*wload*cfac}
Cw_run run vss {0.15f*wload*cfac}
Cw_runb runb vss {0.15f*wload*cfac}
Cw_s s vss {0.15f*wload*cfac}
Cw_same same vss {0.15f*wload*cfac}
Cw_sck sck vss {0.15f*wload*cfac}
Cw_sckb sckb vss {0.15f*wload*cfac}
Cw_sel0 sel0 vss {0.15f*wload*cfac}
Cw_sel1 sel1 vss {0.15f*wload*cfac}
Cw_sel2 sel2 vss {0.15f*wload*cfac}
Cw_sel3 sel3 vss {0.15f*wload*cfac}
Cw_sel4 sel4 vss {0.15f*wload*cfac}
Cw_sel5 sel5 vss {0.15f*wload*cfac}
Cw_sel6 sel6 vss {0.15f*wload*cfac}
Cw_sel7 sel7 vss {0.15f*wload*cfac}
Cw_t1 t1 vss {0.15f*wload*cfac}
Cw_t1b t1b vss {0.15f*wload*cfac}
Cw_t2 t2 vss {0.15f*wload*cfac}
Cw_t2b t2b vss {0.15f*wload*cfac}
Cw_tog tog vss {0.15f*wload*cfac}
Cw_togb togb vss {0.15f*wload*cfac}
Cw_turn0 turn0 vss {0.15f*wload*cfac}
Cw_turn1 turn1 vss {0.15f*wload*cfac}
Cw_turn2 turn2 vss {0.15f*wload*cfac}
Cw_turn3 turn3 vss {0.15f*wload*cfac}
Cw_turn4 turn4 vss {0.15f*wload*cfac}
Cw_turn5 turn5 vss {0.15f*wload*cfac}
Cw_turn6 turn6 vss {0.15f*wload*cfac}
Cw_turn7 turn7 vss {0.15f*wload*cfac}
Cw_two0 two0 vss {0.15f*wload*cfac}
Cw_two1 two1 vss {0.15f*wload*cfac}
Cw_two2 two2 vss {0.15f*wload*cfac}
Cw_two3 two3 vss {0.15f*wload*cfac}
Cw_twosb0 twosb0 vss {0.15f*wload*cfac}
Cw_twosb1 twosb1 vss {0.15f*wload*cfac}
Cw_w0b w0b vss {0.15f*wload*cfac}
Cw_w1b w1b vss {0.15f*wload*cfac}
Cw_w2b w2b vss {0.15f*wload*cfac}
Cw_w3b w3b vss {0.15f*wload*cfac}
Cw_w4b w4b vss {0.15f*wload*cfac}
Cw_x0b x0b vss {0.15f*wload*cfac}
Cw_x1b x1b vss {0.15f*wload*cfac}
Cw_x2b x2b vss {0.15f*wload*cfac}
.ends
