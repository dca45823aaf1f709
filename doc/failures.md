# Design failures

Each entry gives the cause and the fix. Figures name the bench and corner that showed them.

## Ring

- A bare inverter ring had Kv/f of 4.5 to 4.8 /V at 0.4 V because it runs near threshold. A 4 k resistor in series with each stage output makes part of the stage delay independent of vring and brings Kv/f to 2.3 to 2.7 /V at tt (vco bench).
- With a 0.2 fF band unit, band 31 ran at 3.18 GHz at vmid at ff and 110 C, so the bands did not reach below 2.5 GHz. The unit is now 0.3 fF (2.41 GHz).
- Kv/f is still 3.2 /V at tt and 4.1 /V at ss at -40 C, because the ring runs near threshold when cold. A 5 k resistor that also fed the cross-coupling gained only 10 % at ss and -40 C and flattened the top of the tuning at ff, so it was not kept. The supply-ripple row reads 0.6 to 1.5 ps against 6 with it (model bench), so it is left as it is.
- The first-cut ring drew 71 uA from vring at 3.0 GHz (28 uW). The model's noise estimate put its free-running phase noise at -81 dBc/Hz at 1 MHz (tt), near the thermal limit for that power, and the ring alone at 4.5 ps of the loop's random jitter against the 2.2 ps of its budget. Every device, resistor and band capacitor of the ring is now eight times the first cut, with the regulator's pass gate and decoupling in step. The same Kv/f and band law result, the phase noise reads -89.9 dBc/Hz and the ring's share 1.6 ps at tt (model bench). The offsets of the larger devices also move the phase spacing less.
- The step from band 15 to band 16 is about 9 % against 3 % for its neighbours. The cause is thought to be the off-state residue of the small plates with their wire load, and it has not been simulated on its own. Overlap is not affected.

## Regulator

- A diode-only replica left vring 20 to 28 mV low at ss and 110 C and up to 19 mV high at tt and -40 C, because the ring's current rises with temperature. A self-biased inverter and a resistor in parallel with the replica diode (120 k on the first cut, 7.5 k since the replica is sixteen times larger) hold the error to 14.8 mV on the first cut (vco bench, every corner). With the present replica and amplifier, vring stays within 9.7 mV of vctrl over the whole window at tt (model bench, `signoff sim signoff/ringphase.toml model --corner tt`, schematic).
- The regulator's own noise at vring was the largest source of random jitter: about 250 uV rms from 1 to 125 MHz (24 nV/rtHz at 10 MHz), mostly from the replica pass gate and its diode and from the amplifier's pair, which set 7.5 to 7.9 ps of jitter at tt against a 4 ps row (model bench). Scaling the ring alone does not help, because the replica's noise reaches vring through the ratio of the pass gates times the ring's resistance, which stays the same. The amplifier, its tail and the replica are now sixteen times the first cut (320 uA tail, 7.5 k in the replica), which leaves every pole of the replica loop where it was and brings the regulator's share to 2.1 ps at tt. Eight times gave 2.7 ps in the same noise deck.
- 300 fF of decoupling left vring about 1 mV short of settled after 2.5 ns, which showed up as an even and odd pattern in Kv/f between bands. 150 fF put the vring pole at 423 MHz at tt (1.2 pF with the ring eight times larger, 430 MHz, and 494 MHz with the pass gates three times wider, model bench at tt).

## Pump

- The first model used the pump's dc current as its gain and corrected an 80 ps reference step about 20 % faster than the settling run (model_agreement 19.9 % at tt). With the edges of a real detector the pump delivers only 0.57 to 0.79 of its dc current per second of phase error (pulsed gain, N = 12, every corner), because the current takes part of each pulse to build up. With that gain the model follows the same tt run within 1.5 to 4 %, and the bandwidth fell to 3.5 to 3.9 MHz at tt and ff, under the specification's 4 MHz. The model now takes the pulsed gain from the pump at every corner, and the trim law holds the dc unit x Kv at 2.75 uA x 5 GHz/V instead of 2 uA x 5 GHz/V, which gives 4.4 to 10.3 MHz over N and the corners (model bench). The efficiency itself is left as it is: at ff it is the lowest and the bandwidth margin is 9 %.

## Preset

- The preset's follower was a 10 uA amplifier driving vset straight, so it slewed C1 at its tail current and took about 6 us from 0 V to vmid, and a Kv count started 1 us after a level change read 28 to 34 % low. The amplifier now drives an NMOS follower inside its loop, which sources what R1 and C1 draw, and the preset switch is lvt with 16 fins (a few hundred ohm) instead of about 10 k. vctrl settles within 2 mV in 0.21 to 1.31 us a step and C1 in 0.39 to 1.94 us (model bench, every corner), and the sequencer's counts follow those figures.
- The buffer's gain between levels is 0.93 to 0.97, so equal ladder segments put the two Kv levels only 91 to 94 mV apart. The upper two segments are 4 % wider (levels 98.6 mV apart at tt and 91.6 mV at ss).

## Phase buffers and divider

- The restorer was first sized without the 0.15 fF wire load on its internal nodes, which read 3 ps fast. The sizes were kept, which leaves 0.5 ps of margin on the 25 ps delay at ss.
- A 2-fin mirror diode let the mirror node fall only to 0.30 V at ss and -40 C, and the rise took 26 ps. A 1-fin diode with a mirror gain of 4 fixed it.
- A reset device on the mirror node sped up the fall but slowed the rise at -40 C, so it was removed.
- The restorer at vring = 0.25 V, ss and -40 C rises in 29 ps, past the 25 ps budget. A larger input pair gave 28.3 ps and added 0.2 fF to every ring node, so it was not kept. Open.
- The divider's dummy load was first a second subcircuit in the divider's file, and the netlister drops subcircuits that the cell does not use. It is now its own cell, `div_load`.

- The phase buffer's input device (8 fins) and its one-fin mirror diode set most of the phase spacing error under mismatch (1.03 and 0.61 ps of 1.64 ps rms a pair at tt, phases bench, one device at a time). At 24 and 3 fins the worst of 20 seeds still read 4.0 to 4.4 ps with the first-cut ring, whose cross-coupling and main inverters made up the rest. A smaller stage resistor made the ring more sensitive, and larger or longer cross-coupling devices either traded one share for another or pulled band 0 under 3.5 GHz. The ring at eight times its first cut brought the worst seed to 2.6 to 2.9 ps.
- The larger phase-buffer input doubled the supply-ripple figure of the first-cut ring (2.2 to 4.2 ps at tt, 5.1 ps at ss), because that load moves with VDD and modulates the ring directly. With the ring eight times larger it is a smaller part of each node, and the figure fell to 0.6 to 1.5 ps.
- Every phase was high for 54.6 to 54.9 % of its period at tt, 56.5 to 57.0 % at ss and 56.9 to 57.3 % at ss with wload = 2 (phases bench, nominal run), so on the adder's smallest turn s stayed low for one phase step less 15 to 24 ps at 3.0 GHz, too short for the select register to precharge. Probing one restorer at tt showed where the excess high time came from: x rose 6.5 ps after its input pair crossed but fell 16.9 ps after, because N2's gate swings only to vring while N4 is still on, and the two inverters, skewed for the rising edge, added 5.4 ps more (15.1 and 7.4 ps at ss). Matched inverters alone gave 53.4 %, a 6-fin mirror diode 53.5 % and N2 of 12 fins 53.0 % with the ring 1 % slower, so resizing could not reach 50 %. The restorer now takes its falling edge from the opposite restorer's rising one. The opposite x pulls x down and the opposite m pulls xb up, each through a stack armed only around the fall by the phases a quarter period after and before, and the output inverter is matched (10:8 fins). The phases read 50.0 to 51.0 % at tt, ss, ff, ss at -40 C and ss with wload = 2 (phases bench). The rising edge comes 2.0 to 2.9 ps later after the input crossing (17.0 against 14.1 ps at ss), because the stacks' drains and the opposite N12 load x, xb and m, and the spacing under mismatch grew by about a tenth: with the same device offsets the old restorer read 3.45 ps worst of 20 seeds at ss and the new one 3.72 ps, against 4.
- The cross-armed restorers oscillated on their own (design review DR-30). With the eight ring nodes held at one level through 500 ohm and the next stages on the phases, the phases ran at 3.5 to 10.4 GHz for levels of 0.16 to 0.22 V at ss and -40 C and at 4.3 to 15.7 GHz for 0.13 to 0.22 V at ff and -40 C. At power-on at ss and -40 C, on band 31 with vctrl at the window's bottom and a 20 ns ramp, they gave about seven edges out of order before the ring's first full rise. Each stack is armed by phases a quarter period away and driven by the opposite restorer, so the eight stacks close a loop that needs no ring edge. Gating each stack by its own restorer's input was not kept, because an slvt device is partly on at 0.13 to 0.22 V and the pull-up stack has no own-side node of the right polarity. Each stack now reaches its rail through an enable device, and the sequencer holds en low until it has seen fb move after the divider's release. With en low the common-level deck reads no edge, and with en high the same deck reads 3329 edges between 0.05 and 0.26 V (vco bench deck, ss and -40 C, schematic). With en low the phases run at 64 % duty at 3.0 GHz at ss and 58 % at the lowest preset level at ss and -40 C, and the divider still counts every N at 4.5 GHz at ss with a 0.25 V ring swing, where the phases fall 87 ps after the ring's nodes (div_check, ss). Enable devices of 8 and 16 fins raised the duty with en high by 0.7 % at ss, and 16 and 32 fins by 0.4 % (51.40 against 51.04 %, phases bench, nominal run).

## Flying adder

- A NAND4 mux gave up to 5.7 ps of phase-dependent delay from stack position at ff. A tree of mirrored two-input gates brings it under 0.5 ps with ideal phases.
- The TSPC output falls one stage earlier than it rises, which skewed fa_out by 6.7 ps at tt and 9.3 ps at ss. A 1-fin output pull-down in the toggle flop and a larger n device in the output inverter bring it to -2 to +1.3 ps.
- A single w = 40 pattern still reads up to 350 ppm at ss, because the runs start the ring with vring at vctrl while it settles about 30 mV lower, and at ss it is still slowing 10 ns in. Four patterns are kept at w = 40.
- The frequency error over one short pattern just after start-up read 147 to 230 ppm. The bench now compares against the same number of ph0 periods and measures w = 40 over four patterns.
- The select register's TSPC flops precharge only while s is low, and on the smallest turn s is low for one phase step less the phases' high time beyond half a period. With the ring at 3.5 GHz at ss that left 16 to 19 ps where a select flop needs about 20 ps (design review, DR-17). A flop kept its old line, two lines stayed on, and nothing brought the select back to one-hot, so fa_out stopped until fa_rstb. The main fix is the phase buffers' duty. As a safety net, a static check now reads whether exactly one select line is on, and an error that outlasts four slow inverters forces the reset state through rs and rsb until the next edge of s, which comes from ph0 and loads one line again. ok releases the reset at once, so the release follows that edge as the synchronizer's does. The chain delays the forced reset by 54 ps at tt, 82 ps at ss and 36 ps at ff (fa bench, restore case). A case that starts with two lines four steps apart, which holds s high, read one-hot 251 to 303 ps after the fault at every corner and picked every phase right from the second accumulator pattern on. At 3.0 GHz no restore fired at any corner. At 3.5 GHz at ss s was still low for only 17.7 ps, and w = 40 and 41 picked 31 phases wrong, but the restore brought the adder back 16 times, with two or three right picks after each, where it had stopped before. With the phase buffers at 50 % duty, s stays low for at least 39.2 ps at 3.5 GHz at ss, and every pick of w = 40 and 41 there is right (fa bench, ss, whole run).
- The restore catches a select with no line or two lines on, and nothing else. With the wire loads doubled at ss (fa bench, ss, wload = 2) every turn of five at 3.0 GHz left s low for 20.5 to 24 ps, and the whole select register and accumulator held their state at the next edge, so the same phase came again one ring period later. That state is one-hot and legal, so no restore fired, and w = 40 to 47 picked wrong (145,000 to 615,000 ppm) while w = 63 met its row. The restore case at that corner forced the reset 120 ps after the fault and read one-hot after 662 ps, and its later picks failed in the same way. Only a longer low pulse of s, or a select register clocked by a pulse, mends this. With the phase buffers at 50 % duty the same corner (fa bench, ss, wload = 2) left s low for at least 41.1 ps and picked every 3.0 GHz code and w = 40 at 3.5 GHz right, but w = 41 at 3.5 GHz picked 57 of 73 phases wrong, a whole ring period late, with no restore. The select register captured every pick its inputs asked for. The low accumulator's third bit never set: df2, at the end of the ripple carry from f0 and f1 through two mirror adders, fell only 12 and 15 ps before the edge of sck (53 ps with wload = 1), so f2 missed its setup, x[2:0] counted 0 to 3 and never carried, and every turn was five steps. Mended in the next entry.
- The low accumulator's ripple carry was too long for the smallest turn at 3.5 GHz with doubled wire loads. From the edge of sck the path ran through the flop f0, the carry of the first mirror adder and its inverter, the carry of the second and its inverter, the third adder's carry, sum and inverter, and the nand with rs: eight gates after the flop, so df2 fell 163 to 166 ps after an edge that came 178 ps after it (five steps of 35.6 ps), and the TSPC flop f2, whose input stage charges only while sck is low, kept its old state. The accumulator's own nodes, now written by the fa bench, read the same: df2 settled 12.0 ps before the edge of sck, 62 of 78 picks wrong and 24,942 ppm (adder deck of w = 41 at 3.5 GHz, ss, wload = 2, band 6 and vctrl 0.4010 V from the bench's tuning run, schematic). w is static while the adder runs, so the add is now built for w held. The carry into bit 2, maj(x1, w1, x0 w0), is one gate of the flops' outputs with w1 and w0 as static switches, and bit 1's carry is a nand and an inverter. Each propagate x xor w is passed by switches that w holds, off the carry path. Each sum is one xor gate with rs in its stack, and the carry out one majority gate with rs in its stack, so every flop input settles at most three gates after the flops and the reset still clears x[2:0] and the carry. The same deck then picked every phase right at 75.3 ppm, with the accumulator's inputs settled at least 71.4 ps before the edge of sck (dcy, the carry out, is the latest), and the fa bench at ss with wload = 2 read no wrong pick, 120.7 ppm at its worst (w = 40 at 3.5 GHz, which read 123.1 ppm with the ripple adder too) and acc_setup_min_ps 71.4. At wload = 1 the least setup reads 149.3, 94.8 (at 3.5 GHz) and 166.2 ps at tt, ss and ff (fa bench). The first input to move after an edge moves 24.7 ps after it at ff, 33.2 ps at tt and 57.0 ps at ss with wload = 2, where the ripple adder's first moved 108.9 ps after it, and every pick was right. The adder has 90 devices in place of 100 in this part.
- The TIE passes one phase step at w = 41 with the ring at 3.5 GHz at ss: 36.5 ps against the 35.7 ps step (1.023 D, own share 5.3 ps; fa bench, ss, mismatch seed 20, on ef4d312 and again on 15682a8). The grid gives 7/8 of D, 31.2 ps, and the phases' mean lateness at s brings the model to 33.8 ps, so the rest, 2.7 ps, is the toggle flop, the ring's period within the window and the spread of each phase's lateness. At 3.0 GHz the odd codes read 0.93 to 0.98 D (`make fa-sweep` on 6f4c833). Not mended: the property needs the adder's own share under D/8 (4.5 ps at 3.5 GHz), and the fa_tie row at w = 44 is met (design review, DR-33).
- Dither on the model moves each pick by up to a step either way, so at some codes the turns between picks reach 4 or 9 steps (three bits reach 4 at w = 41 to 43 and 45 and 9 at w = 59 and 61 to 63, and two bits reach them at w = 41 and 63). The mux makes turns of 5 to 8 steps alone: at 4 the new phase rises as the old one falls, so s has no low time for the select register, and a turn of 9 reads as a turn of 1. No dithered mode is built, and one would refuse those codes (model, `make fa-dither`).

## Simulation

- With the one-hot check added, the adder deck at w = 63 at ff stalled 0.28 ns into its run at 3 ps and ran at 2 ps, which cost about 3 CPU-minutes. The nodes that moved most in the last steps were the inner stack nodes of the check's gates (none0, none1, ok), which switch together as the select register leaves reset. The same deck with the adder of the last commit held 3 ps over that stretch. Not mended.
- With the low accumulator built for w held, the adder deck at w = 41 at ff stalled at 3 ps 1.80 ns into its run, just after the first picks, and ran at 2 ps, which cost about 100 CPU-seconds (fa bench, ff). In the last step before the stall the nodes that moved most were the inner stack node of df1's xor gate (0.26 V) and c1b (0.23 V). The decks at w = 40, 44, 47 and 63 and the restore case held 3 ps, w = 63 among them, which had stalled at 3 ps with the ripple adder and the one-hot check. Not mended.
- At ff and -40 C every flying-adder deck stalled at 3 and 2.5 ps and ran at 2 ps, and its tuning deck at 1 ps, with trapezoidal ringing on the mux node s just before the stall. KLU takes about 30 % less CPU on the adder deck with the same waveforms.
- The whole loop deck stalled in its first nanosecond at 3 ps at ff and at 4 ps at tt, so it ran at 2 ps. Writing every node of a stalled run showed where: the kit INVx2 that stands for the PHY's first stage drove nothing, and its extracted output overshot to 0.85 V and switched within one 3 ps step; once it was loaded, the output of the divider's load copy, an inverter of 32 and 24 fins that stands for eight flops' clock gates, fell 0.5 V within one step on a single wire load. The PHY's first stage now drives 2 fF and the controller's clock inverter 4 fF, less than two inputs of their own size (1.19 and 2.34 fF in the kit's Liberty), and the load copy's output about 8 fF (an estimate of the eight flops' clocked nodes). The whole deck then ran 46 ns at 4.5 ps at tt and ss and at 3 ps at ff, and the adder decks at 4.5 ps at tt and ss with the same picks and a TIE within 0.2 ps. At ff the adder decks still stall at 3 ps, on the divider's output, which the fa bench leaves without the detector's input, and on the load copy's node, and run at 2 ps.
- The fa bench left the divider's output fb and the first mux gate on each phase of its tuning deck driving nothing, so at ff its adder decks stalled at 3 ps and ran at 2 ps, and its tuning deck ran at 1 ps. fb now drives the detector's two input stages and its flip-flop, held in reset, and each tuning mux gate drives a pair gate as the enabled gate does in the adder, which drives a quad gate held low. Both decks then hold 3 ps at ff. Against 2 ps runs at ff the TIE at w = 44 moved 0.2 ps and the frequency error at w = 40 moved 12 ppm. A tuning run at 4.5 ps at tt and ss set vctrl 0.3 to 0.4 mV higher and moved fa_range at tt from 30 to 54 ppm, so tuning stays at 2 ps there. The ff call fell from 33.1 to 23.3 CPU-minutes on the first-cut ring.
- The vco bench lost its time step at ff and -40 C, and ngspice named node ibias. The named node is only the first node of the netlist once every node is NaN. The runaway starts in a phase buffer's output stage when the maximum step (6 to 9 ps) is longer than that stage's output edge (4.7 ps, 10-90 %, at ff and -40 C): the Newton iteration of the BSIM-CMG devices, which have no voltage limiting, reaches tens of volts and ends in NaN, and every shorter retry starts from that NaN. Decks with phase buffers now run at 4.5 ps or less.

- With the PHY's first stages loaded, the ring's fitted supply current moved a little, and the model bench's regulator deck stopped on "out of range for pwr": a Newton iterate of the operating point took vring to about 1e197 V inside the fitted polynomial. The fitted ring and load expressions now hold the voltage to 0 to 1 V, which changes nothing inside that range.
- The kit's cell netlists give devices a width, which the OSDI BSIM-CMG model rejects. The netlist copy strips it.
- The operating point of nodes between two off devices comes out as NaN at -40 C, and the TSPC dynamic nodes float at DC. The benches that need it set a shunt on every node (`rshunt`).
- The detector's flip-flops come out half way at the operating point. Resolving that with a long first step stalled the time step, so the loop decks start them cleared.
- At a switching event after a long quiet stretch, ngspice can stall the time step on a BSIM-CMG deck at maximum steps of 10 ps or more. The benches run at the longest step that holds (5 ps for the settling run) and retry once at a shorter step when the step stalls.
- Once the phase buffers armed each other's falling edge, the phases bench's operating point failed at ss with seed 14 (singular matrix on the divider's nodes, then every node NaN). The bench's initial condition now sets the phases to the levels that the ring's initial nodes give them, and its tt run read the same figures as without it. The run at ss and -40 C, which had stopped on the same failure at seed 5 with the old restorer, now ends.
- With the phase buffers' assisted falling edge, the vco bench's probe run stalled on band 0 at 4.5 ps at ss and -40 C (about 9 GHz, where x falls at 110 V/ns) and at 4.5 and 3 ps at ff and -40 C (10 to 11 GHz), and held at 3 and 2 ps. The run of the top control level at ff and -40 C stalled within its first 20 ps at 4.5, 3 and 2 ps and held at 1 ps, while the old restorer held that deck at 4.5 ps. The power-on case of band 0 with a 1 ns ramp at ff and -40 C stalled at 4.5 ps and held at 3 ps, with the phases in order at 50 % duty. The vco bench and its power-on cases now run a stalled deck again whole at 3, 2 and then 1 ps, so the CPU grows only on the decks that stall.

- With the phases bench's next stages on every phase (divider and detector input on ph0, load copies, mux gates with their pair and quad gates, PHY stages), the vco bench's call at tt and -40 C took 930.9 CPU-seconds against 282.2 with 2.5 fF a phase, and its ranges moved by under 0.02 % (`signoff sim signoff/ringphase.toml vco --corner tt --at temp=-40`). Two things cost the time. The next stages more than doubled the cost of a nanosecond, and every level run stalled at 4.5 ps within its first 30 ps on band 0 (8.9 to 10.6 GHz) and ran again whole at 3 or 2 ps. With the fast bands split off, decks still stalled at 4.5 ps on bands from 4 GHz up and at 3 ps near 5.5 GHz, early or late in the deck. Initial conditions with p0 and p4 half way, gear integration, and breakpoints that hold the step short for the first 60 ps each moved the stall on band 0 by a few picoseconds, so the band's speed and not the start sets it. The bench now puts ph0 on the divider's load copy and gives each mux gate a 0.6 fF stand-in for its pair gate (112 devices of next stages in place of 364). Bands over 4 GHz run in decks of their own from 3 ps, each deck runs from its slowest band, a stalled deck keeps the windows it finished and runs only the rest at the next step, and the bottom, vmid and Kv levels run only on the bands that a row or the calibration needs. The six calls (tt, ss and ff, each at -40 and 110 C) then took 28.4 CPU-minutes against 25.3 with 2.5 fF, both measured on the same loaded machine, with the largest call 6.9 CPU-minutes (ff, -40 C). range_low, range_high and band_overlap moved by at most 1.1, 0.6 and 2.8 %, the first and last at ss and -40 C, where the bottom of band 31 is read in a window of 1.25 periods and the overlap lies at 170 % against its 5 % row.
- The probe walks each end band through the five levels with 1.1 to 1.4 ns after each step. Its readings came out up to 4 % slow at ss and -40 C, because vctrl and vring had not settled: band 0 at vmid - 50 mV read 5.50 GHz, where the level run of the bench with 2.5 fF loads, held at that level, read 5.75 GHz (the loads alone move the readings by under 0.02 %). With the first drift deck, which walked the own band the same way, the two calls at ss disagreed by 4.6 mV on the same warming move. Figures now come only from decks held at one level, the probe sizes windows only, and the drift deck waits 1.5 ns + 30 ns/V after a level step.
- In the crossing study at ff and -40 C with rfac = cfac = 1.2 (ff-rc-high), the vco call failed in its drift deck with "the frequency does not rise with the control level", and its range rows went unmeasured with it. The ring's frequency there stops rising toward the window's top (the same flattening that misleads the logic's Kv count at that crossing), and the drift's interpolation asked for a rise across every level. It now reads a band that stops rising on its rising part below that, where a loop can hold it, fails when the target lies above that part or when the curve rises again after a dip, and fails when the own band does not rise across the Kv levels at the other temperature. A curve that rises across every level reads as before. The call then read the ranges and a drift of 13.1 mV with 158 mV inside the window (crossings, vco at ff-rc-high, commit 422855f).

- In the crossing study at ss and -40 C (ss-cold), the phases bench lost the operating point of mismatch seed 13 under KLU at every step and the call failed after twelve seeds. The same deck held its operating point on ngspice's default sparse solver (and failed with KLU and noopiter together). A phases deck whose operating point fails now runs again on the sparse solver, and a deck that stalls after its operating point is not retried that way.

## Loop bench

- With the pump's fifth trim leg, the loop bench's pulsed-gain deck at ff (trim 8, N = 12) lost every other operating point to NaN in the whole run of 9c18b82, under the bias nodeset, plain and under KLU, so the call failed. A nodeset on the off leg's source node held it, but a nodeset on all five leg nodes failed again, so nodesets only move the luck. Skipping the plain Newton solve for gmin stepping (`.option noopiter`) held the deck at trims 0, 8, 15, 16 and 31, gave the same charges to six digits, and took 28 CPU-seconds against 34. Every pump deck now tries it first, with the three older tries behind it. In the wire-load study (wload = 2) the same deck at ff failed under all four tries, and also with the fifth leg taken out of the pump, so there it was not the leg. It held with the shunts at 1e11 in place of 1e10 (70 pA a node is not small against the bias chain's currents at -40 C), which is now the last try.
- The settling run stalled at 5 ps at ff and ran again at 2 ps (7.3 s a cycle, 36 CPU-minutes for 300 cycles). It now runs with a 10 ps cap and tight charge control (`trtol=1 chgtol=1e-16`), within 0.11 ps of a 1 ps run on a 20-cycle tt run, at about 2 s a cycle. A 100 ps cap was as accurate but stalled at random feedback edges during pull-in.
- Tried to make the settling run cheaper, none kept: a 20 ps cap read the ss trajectory within 0.5 ps of 10 ps for 24 % less CPU, but stalled part way at tt and ff, and the retry at 10 ps cost more than the saving; 40 ps, 20 ps with the default truncation control, the default charge tolerance, and 20 ps with a sharper behavioural feedback edge all stalled; 20 ps with trtol=2 held over 250 cycles at ss but took 12 % more CPU than trtol=1; KLU took 10 % more CPU on this small deck; a 40 ps cap with a breakpoint every 10 ps around each clock edge had used more CPU than the whole plain 10 ps run before it was stopped; a 15 ps cap was not run to its end.
- One pre-run with the frequency error carried into vctrl, vring and the predicted first feedback edge was tried to save the second pre-run. The ring starts from its operating point, so its start, and the first feedback edge with it, moved by 43 ps at ss and 147 ps at tt when the start values changed, far beyond the prediction. The pre-runs are kept, now to within 100 ppm: with one pre-run and 150 to 200 ppm left, the main run drifted 0.8 ps a cycle at tt and the step's correction read 0.41.

- With the ring eight times larger, band search at ss landed 1,400 ppm from 3.0 GHz at vmid, and the model, started at vmid, asked for 195 settling cycles. The regulator leaves vring 8.8 mV below the model's gain times vctrl, so the real run started 1.7 % slow, peaked at 410 ps of phase error and was still 50 ps from lock at the end (static_phase_error read 51.7 ps at ss, loop bench). The model now starts from the vring that the regulator bench reads at vmid, and the settling run's starting frequency is read there too.
- In one whole run the whole-deck main run at ff stalled 7 ns in at 3 ps ("timestep too small"), where a check run of the same tree from a settling state a few cycles shorter had held. The main run must take its pre-runs' step, so a stalled main run now takes its pre-runs and itself again at the next shorter step; the loop and power benches share this and the pre-runs' secant (model/ringphase/whole.py). The stalled attempt cost about 8 CPU-minutes at ff.
- With the wire loads doubled, the pre-runs at ss read -977, -110, -177 and -267 ppm and never came within the bench's 100 ppm, so the loop bench stopped. The pre-run reads the frequency over the 2.5 ns before the first feedback edge, which scatters by about 150 ppm. The scatter is not mended. The lock bench, which now runs the whole deck from its own fitted ring, allows six pre-runs, because at tt it took all of four from that start (lock bench, tt, wload = 1).
- A metastable operating point in the detector's flip-flops stalled the first steps of the settling run. The decks now start both flip-flops cleared with `.ic`.
- The first transistor run held the reference low for a pre-run and then placed the reference on the second feedback edge. The first feedback edge had already set DN, which pulled vctrl down through R1 for a whole cycle, so the ring lost a cycle (874 ps of phase error at tt). The reference is now placed on the first feedback edge after the divider's reset.
- The same DN pulse made the pre-run read the ring 3 % slow. The frequency is now measured before the first feedback edge, and the whole deck's own frequency sets vctrl (within 100 ppm).
- The scatter of the pre-run's reading was traced at tt on the wire-load study's last pre-run at wload = 2, run again to 12 ns with the divider held (and once with wload = 1), and on the last whole run's transistor run. Two things move the reading. First, vring is still settling from its start value: it rises 0.09 mV between 2 and 3 ns and then falls 0.02 mV by 12 ns, about 240 and 50 ppm of the ring's frequency, so a window from 2 ns to the first feedback edge reads the ring low by an amount that depends on where that edge falls (4.43 to 4.75 ns over six pre-runs whose vctrl stayed within 0.3 mV, so 7 or 8 periods). Second, the period wobbles by 0.15 ps (450 ppm) from cycle to cycle, because the adder's picks at w = 44 repeat only every 11 ring periods. Windows of 11 periods started anywhere from 1.5 to 8 ns still spread over 127 ppm at wload = 2 and 270 ppm at wload = 1, so whole patterns alone do not bring the reading within the bench's 100 ppm. Starting the ring nearer its running state (vring and the regulator's gate from the previous pre-run's end) and reading whole patterns after about 3 ns would, but it lengthens every pre-run and the main run by about 3 ns (about 6 CPU-minutes over the three calls). Not built, because the whole run is already over its CPU budget.
- The fitted ring decks lacked the top's 0.15 fF wire load on the ring and phase nets. They carry it now.
- The correction after the 10 ps step read 0.05 at tt, because the transistor run starts 5 to 10 ps from the whole deck's own lock point and the pump's baseline charge hid the step. The charge of the three cycles before the step is now subtracted, which reads 0.83 at tt and 1.18 at ss on the same waveforms.
- With the pre-runs read before the first feedback edge, the lock bench's main run at tt ran 200 to 240 ppm slow over its first cycles (error slope 1.15 ps a cycle before the step), and the ss run gave 0.60 ps a cycle. We ran the whole deck at tt from the bench's start with the reference and the divider held, to 14 ns, then 0.18 mV higher to 13 ns, and once with the adder held in reset too, and ran ff the same way to 13 ns. Two things set the reading apart from the main run:
  - The ring keeps slowing while the start settles. Over windows of 16 periods it reads -666 ppm from 3.1 ns and -756 ppm from 8.4 ns at tt, so a reading that ends at the first feedback edge (about 4.5 ns) reads 200 ppm faster than the ring runs over the main run's first two cycles. By 12 ns vctrl sinks 5.5 uV below the C1 node (about 2 nA leaves vctrl through R1), and from 3 to 12 ns vring falls 18 uV, which accounts for about half of the slowing. The rest is not traced. At ff the ring moves by less than 25 ppm from 1 ns on.
  - The period wobbles by up to 0.35 ps and repeats every 7.7 periods at tt and every 3 at ff (0.15 ps there). It stays the same with the adder held in reset, so it does not come from the adder's picks, and the 11-period pattern of w = 44 named in the note above is not its cause. From 3 to 13 ns windows of 11 periods spread over 258 ppm at tt, more than windows of 8, so whole adder patterns do not help.
- The pre-runs now hold the divider in reset as well as the reference, so no feedback edge sets DN, and run to 12.5 ns. The frequency is read from 4.5 to 12.5 ns, the span of the main run's first two reference cycles, with a line fitted together with a sine of the period that fits the wobble best. Each reading's error is taken off through the slope, and the ring is read again only while that error times 3 % (the fitted slope read 1.2 % above the whole deck's at tt) exceeds 30 ppm, or while vring moves more than 100 ppm across the reading. A last run with the divider released, up to 5 ns, gives the first feedback edge. Over the main run's first two cycles the ring now reads -15, -45 and -5 ppm at tt, ss and ff (fitted the same way to the bench's own waveforms), and the error slope before the step reads 0.06, 0.20 and 0.01 ps a cycle (lock bench, schematic, wload = 1). At wload = 2 the bench gives every figure at every corner. The three calls at wload = 1 took 35.3 CPU-minutes against 34.2 before on the same machine, 8.6 and 8.4 of them in the pre-runs, with ff now started at 2 ps.
- Most of what is left of the main run's slope comes from the pump in lock. Over the first two cycles vctrl sits 9 and 25 uV below the C1 node at tt and ss, against 5 uV in the tt pre-run, and the extra 4 and 20 uV are worth 10 and 48 ppm. The pre-runs hold the pump idle and cannot see it.

## Logic flow

- The platform's KLayout DRC deck, run once outside the bench (`make drc` of the stock flow) on the routed block of the flow bench at a place density of 0.45, reported 89 items against the detailed router's 0. Of them, 29 lie inside the kit's own cells (LIG to LISD and LIG to SDT spacing, V0 and V1 spacing in TIEHIx1, TIELOx1, DFFASRHQNx1 and AO211x2), 5 inside the power grid's via masters (V2.M3, V4.M5 and V5.M6 AUX.2) and 55 at the top (29 in a category without a name, 16 of M1.S.6, 6 of M4.S.5, 4 of V1.S.4). They have not been sorted into real errors and deck or kit artefacts, and nothing is mended. The deck took 9.3 CPU-minutes, so the flow bench does not run it (README, Logic flow).

## Crossings

These came from `make crossings` (see `doc/crossings.md`). None of them is a block that stopped working; each is a bench that could not measure a block at a crossing.

- The model bench stopped at ss and -40 C (0.665 V, rfac = cfac = 1.2) in its band survey: band 8 at the window's low end (0.25 V) runs near 1.04 GHz there (vco bench at the same case), so the 1.4 ns window held one rising edge of ph0 where two are needed. The survey now runs again with a 2.8 ns window when a segment gives fewer than two edges. A survey that has its edges runs exactly as before.
- The model bench stopped at ff and -40 C with rfac = cfac = 1.2 in its preset transient, which stalled 0.64 ns into the run at a maximum step of 2 ns and again at 1 ns, with ngspice naming node ibias. The same deck at 0.25 ns ran through and vctrl settled at 366.7, 419.7 and 471.9 mV, the levels that the cp bench reads at that case, so the preset itself works. The preset deck now falls back to 0.25 ns after 1 ns.
- With both model-bench mends the model bench at ss and -40 C read 7.06 to 7.56 MHz and 68.2 deg, and at ff and -40 C with rfac = cfac = 1.2 5.06 to 9.81 MHz and 66.2 deg. At tt, ss and ff it read bandwidth 5.27 to 6.09, 8.83 to 9.95 and 4.31 to 4.60 MHz and phase margin 69.5, 65.6 and 63.2 deg, the figures of the last whole run, and neither fallback fired (model, `signoff sim signoff/ringphase.toml model --corner tt` and `--corner ss,ff`).
- The fa bench stopped at ff and -40 C with rfac = cfac = 1.2 before its first adder deck. Its tuning ladder starts on bands 21 to 25 at ff, and with the capacitors 20 % up band 25 runs at 1.65 GHz at vmid (vco bench at that case), which leaves two rising edges of ph0 in the 1.3 ns window where three are needed. The bench stops on that segment before the ladder can move toward band 11 (3.03 GHz at vmid). The ring and the adder were not reached, so the adder's rows have no figure at that case. Not mended: a segment too slow to count should steer the ladder toward faster bands, and showing that nothing else moved needs the fa bench again at tt, ss and ff (about 40 CPU-minutes) while the adder's netlist is being changed. Listed in `signoff/pending`.

## Control logic

- An N write went to the divider and the pump on the next edge in every state. Written in lock, N = 13 at N = 12 moved the ring up to 8.6 % from 3.0 GHz while the loop pulled in without tripping the lock detector, and fa_rstb stayed high and the sequencer locked over the 5 us that followed (the case `n_write_in_lock` run on the earlier RTL with its checks replaced by a record of every edge, plant model at tt; the case itself stops at the first STATUS read, 0x0a02, locked). A new N while the sequencer calibrates or runs now restarts the calibration, and n loads only with the adder held and the divider held or the sequencer stopped (doc/control.md, Registers).
- w loaded whenever fa_rstb was low, and fa_rstb rises on the edge after lock is declared, so a W written on the lock edge reached w on the same edge as the release (case `w_write_on_lock_cycle` on the earlier RTL: w 50 to 61 on the edge fa_rstb rose). w now loads only while fa_rstb is low and the sequencer is not locked, so it is settled at least one cycle before the release, and a W written on the lock edge waits as W pending.
- Every part that could flag a loss ran on the reference, so with the reference stopped for 1 us in lock the logic froze with STATUS locked and fa_rstb high while the ring fell to 0.92 GHz (design review, DR-27). A watch in the fb domain now samples a reference toggle, sets a flag after 6 fb edges with no change seen, clears fa_rstb asynchronously and sets STATUS bit 6, and the sequencer relocks or holds when the reference returns. It is armed only in lock, because fb near f_ref / 2 during the preset would make the toggle look still. The toggle changes on every second reference edge, because in lock fb samples it on its edge. With a toggle that changed on every edge the case fb_on_reference_edge flagged 9.9 us into the run (a copy of the tree with that one change, run by hand). The bench measured the adder held 35.1 and 39.6 ns after the last reference edge, against a stated bound of 60 ns.
- No input of the logic saw vctrl. A 30 % drift after lock ended at 0.600 V unflagged, and an end band that reached the target only outside the window locked there with the adder released (design review, DR-28). vlo and vhi from the window comparator now pass two flops each. Lock needs vctrl inside for the last 128 cycles, and in lock an up and down count (three up for a cycle outside, one down for a cycle inside) sets STATUS bit 7 and, with auto-relock, searches the bands again. With lock declared without the inside count, band 31 locked at 0.204 V (end_band_under_window, cal_fail never set), and with a count of consecutive cycles outside, vctrl chattering across a trip point never set bit 7 in 4000 cycles (chatter_at_trip_point, longest stretch 14 cycles). Both ran on copies of the tree with that one change, by hand.
- fa_rstb was loaded from the state before the edge, so an N write taken on the release edge let the adder run for one cycle (design review, DR-29). fa_rstb now rises only on an edge that keeps the state LOCKED, one edge after the lock edge as DR-20 needs, and a CTRL write that clears enable or sets start holds the adder from the edge that takes it. With the old line, n_write_near_lock_edge failed with the adder running in the cycle where the state went from LOCKED to bias (a copy of the tree, run by hand).


## Regulator headroom

- At ss (0.665 V, 110 C) the regulator's 2-fin rvt PMOS diode needed more of VDD than the bias mirror could leave it. The bias output sat at 0.10 V and delivered 15.5 uA, so the amplifier's tail carried 202 uA at vmid in place of 320 uA. At vctrl = 0.25 V the tail had 53 mV across it at ss and 110 C and 22 mV at ss and -40 C, deep in triode (its gds above its gm), and at ff at the top of the window the input device N5 had 80 mV across it and the gain fell to 0.86 (operating point and .ac of bias and regulator with the ring as its fitted current, schematic, in a deck kept outside the tree).
- The diode is now 20 rvt fins at 1 uA a fin, the current density of the pump's and the preset's diodes, and the bias delivers 19.7, 19.2 and 19.7 uA at the least over the window at tt, ss and ff. An 8-fin slvt diode gave the same currents, but the pump's pulsed-gain deck at ff and -40 C then found no operating point, so it was not kept.
- The tail sits at vctrl less the pair's vgs, and at 0.25 V that leaves less than the tail's vdsat (about 3.5 kT/q in weak inversion) unless the pair's vgs is below about 0.15 V. The pair is now 1536 fins at 20 nm (0.1 uA a fin, where DIBL lowers its threshold) and the tail 512 fins, so the tail holds 41, 56 and 34 mV of vds over its vdsat at tt, ss and ff over the whole window. The pass gates are three times wider, so the gate stays higher at the top of the window and N5 keeps its drain above the tail.
- With the fix the vring pole reads 493, 327 and 810 MHz at vmid, vring stays within 9.6, 9.6 and 19.5 mV of vctrl over the window and the dropout is 88, 79 and 94 mV at tt, ss and ff. The gain is 0.74, 0.77 and 0.67 at the bottom of the window, 1.03, 0.98 and 1.04 at vmid and 1.09, 1.59 and 0.95 at the top. All of these come from the model bench on the schematic (`signoff sim signoff/ringphase.toml model --corner tt`, then `ss` and `ff`), with the ring as its fitted current. That fit spans the preset levels, so the window's ends read it extrapolated. The regulator and ring take 0.90 mW at tt against 0.84 mW before, and the whole IP 1.64 mW (power bench, `signoff sim signoff/ringphase.toml power --corner tt`, schematic).
- With the fix the vco bench reads 0.93 and 0.62 GHz for range_low, 9.95 and 8.75 GHz for range_high and 80.6 and 82.7 % of overlap at tt and ss, and the noise bench 3.24 and 3.00 ps of random jitter (the regulator's share 1.93 and 1.66 ps) and 0.35 and 2.17 ps of ripple jitter (`signoff sim signoff/ringphase.toml vco --corner tt`, then `ss`, and the same for `noise`, schematic, model estimate for the jitter). Neither bench was run at ff.
- The other temperature end of each corner was read only in an operating-point deck of bias, pump, preset and regulator kept outside the tree, with ring currents fitted in earlier model-bench runs (the tt fit stood in at tt and -40 C and at tt and 110 C, and a fit at ff, 110 C and 0.665 V at ff and 110 C). It gave the tail at least 7 mV over its vdsat, the least at ss and -40 C, and 18.6 to 20.4 uA from the bias. The model bench has not been run at those temperatures.
- Not mended: at 110 C the mirror device N8 leaves saturation at the bottom of the window (up to 81 mV short at ss in the same deck), because the wide pass gates need little gate drive at the ring's lowest current. At the top of the window the pair still sits up to 63 mV short of saturation (N6 at ss and 110 C), and the gain there reads 1.59 at ss against 1.02 for the earlier regulator in the same deck. Its cause has not been isolated.


## Noise bench

- The ripple figure's frequency was read two ways: four functions of the ripple module took it as a default argument fixed when the module loaded, and four read the module's constant. A run at another frequency wrote its deck at that frequency and fitted it at 100 MHz, and at 200 MHz one ripple period holds 15 ph0 edges where the fit needs 20, so that run could not be fitted at all. The frequency is now an argument of every function on the path, and the window holds as many whole ripple periods as 20 edges need (one at 100 MHz, two at 200 MHz). The 100 MHz figures did not move (noise bench, tt: 1.0348 ps before and after).
- The ring's noise estimate took its kick period from one cycle of a 1 ns probe run, before the ring had settled, so the planned kick phases drifted over the run, and 12 kicks a node are too few for the narrowest lobe, which holds 7 of 36 kicks at tt. The kicks also ran with vring held by an ideal source, which hides the ring's return path through the pass gate and Cdec. With the regulator in the deck, a kick on vring moves ph0 by -0.70 ps/fC at every phase of the cycle and takes four to five periods to settle, and the drive and output nodes carry about the same flat part (schematic, kick runs of the noise bench at tt). The period now comes from the mean of the settled cycles of a 6 ns probe, the kicks run four periods apart with the regulator in the deck, vring takes kicks of its own, and every device whose source sits on vring is taken against vring's sensitivity. The bench stops when a lobe has fewer than four kicks. At tt with 36 kicks a node the ring read -90.24 dBc/Hz at 1 MHz against -89.83 before, and 1.55 ps of the loop's random jitter against 1.62. With 32 kicks a node it read -88.02 against -88.57 dBc/Hz and 1.80 against 1.68 ps at ss, and -92.58 against -91.93 dBc/Hz and 1.32 against 1.42 ps at ff (`signoff sim signoff/ringphase.toml noise --corner tt`, then `ss` and `ff`, model estimate from schematic runs). The call now costs 8.1, 7.7 and 10.0 CPU-minutes at tt, ss and ff against 4.2, 3.7 and 4.3 before, most of it in the four kick runs.
- At tt that estimate gives the ring a white phase noise of 5.44 kT/P at 218.8 uW (6.01 kT/P at 185.5 uW at ss, 5.58 at 301.9 uW at ff), below the 6.98 kT/P (6.32 at ss, 7.59 at ff) that an ideal inverter ring of the same devices reaches at that power (the bound of "Phase noise and jitter in CMOS ring oscillators", with each main device's gamma V / (V - Vt) taken from its own white noise and current at full drive). The bench prints both. The cause of the gap has not been found. The bound is written for an inverter ring on an ideal supply, while this ring is fed through the pass gate, and it has not been checked whether that accounts for the gap.
- That figure is no bound for this ring. It is the white phase noise of a ring whose nodes charge through a saturated device at full drive, while this ring charges its nodes through 500 ohm with its devices near triode at the crossing, and a node charged through a resistor gives 2 / ln(2)^2 = 4.16 kT/P. Only kT/C, 2 kT/P, bounds every ring. The bench now prints the ideal saturated-inverter figure under that name beside the kT/C bound. The same estimator (probe, kick plan, kick response and coverage, `.noise` at 48 bias points, the same cycle sums) was run on a plain ring of five slvt inverters (8 and 6 fins, 16.5 fF a node, on VDD, every node loaded by an inverter of its own size) at tt. It reads 5.81 kT/P at 141.6 uW and 2.99 GHz against the 6.95 kT/P of the ideal formula for its devices at 0.7 V, 0.78 dB under it (model estimate, the plain-ring case of `tests/test_ring_noise.py` on commit bfa8c91, about 12 CPU-seconds). The IP's ring reads 1.1 dB under its own ideal figure at tt, about as far as the plain ring, so reading under that figure is no sign of a fault of its own. Whether the plain ring's 0.78 dB comes from the estimator or from how far the kit's devices depart from the ideal inverter has not been separated.

## Loop gain

- With the trim law holding the dc unit x Kv at 2.75 uA x 5 GHz/V, the model bench read a lowest bandwidth of 4.31 MHz at ff (N = 10, 7.8 % over the 4 MHz limit) and a highest of 9.95 MHz at ss (N = 14, 17.1 % under 12 MHz). The trim follows Kv alone, while the pump's pulsed gain (0.58 at ff, 0.78 at ss) and R1 (-20 % at ff, +20 % at ss) move the loop gain with the corner, so the ff end lay nearest its limit. The product is now 2.9 uA x 5 GHz/V, and the logic's limits are 742.4 / (0.86 + 0.12 t). The model bench reads 4.47 to 4.80 MHz at ff (11.7 % over 4 MHz), 9.54 to 10.59 MHz at ss (11.8 % under 12 MHz) and 5.73 to 6.34 MHz at tt, with phase margins of 63.7, 64.9 and 69.5 deg (model, `signoff sim signoff/ringphase.toml model --corner ff`, then `--corner ss` and `--corner tt`).
- At the passive crossings it reads 5.71 to 6.24 MHz and 66.1 deg at ss with rfac = cfac = 0.8, and 5.06 to 9.81 MHz and 66.2 deg at ff with rfac = cfac = 1.2 (model, `signoff sim signoff/ringphase.toml model --corner ss --at rfac=0.8 --at cfac=0.8` and `--corner ff --at rfac=1.2 --at cfac=1.2`). At the second crossing the logic's Kv count reads 3.0 to 3.9 GHz/V against 4.4 to 7.7 GHz/V at the lock point, so every N takes trim 15 with either product and the figures did not move. The cause of the low count there was not examined.
- The margins move in steps of one trim code, about 6 % of bandwidth. At ss, N = 14 needs 8.49 codes and takes 8. With code 9 the model gives 10.98 MHz there, 8.5 % under the limit (model, the ss run above with that one code changed).
- With the new product the lock bench at ss takes trim 10 and reads a peak phase error of 19.2 ps and lock_correction 1.03, against 20.0 ps and 1.05 with trim 9 under the old product on the same tree (schematic, `signoff sim signoff/ringphase.toml lock --corner ss`). The noise bench reads random jitter of 3.21, 3.03 and 3.03 ps rms and ripple jitter of 1.04, 1.47 and 0.59 ps pp at tt, ss and ff (model estimate, `signoff sim signoff/ringphase.toml noise --corner tt`, then ss and ff). The loop bench, the lock bench at tt and ff, and the flow were not run again with the new product.

## Logic flow, Gray bus and DRC deck

- `flow/ctrl.sdc` declared clk and fb asynchronous with set_clock_groups, so the Gray count's bus into the first synchroniser stage (gray_meta) had no bound. OpenSTA drops a set_max_delay between clocks of asynchronous groups: with both on the synthesised netlist, report_checks to gray_meta listed only its reset recovery checks. The SDC now cuts the paths from clk to fb with a false path and those from fb to clk for hold only, and holds the bus to one fb period (2857 ps) with `-ignore_clock_latency`, OpenSTA's form of a data-path-only delay. One bit of the count changes on each fb edge, so the first stage reads either the old or the new count while the bits arrive within one fb period of each other. The final step lists all ten bus paths at each corner, and the flow bench prints the worst as gray_slack_ns: 2.693 ns at the slow corner and 2.785 ns at the fast corner (routed logic, `signoff sim signoff/ringphase.toml flow`).
- The 89 deck items above came from an earlier block. On the block of the current logic, before the mends below, the platform's KLayout deck reported 82 items, and after them 37. Both runs were `make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow drc` after the flow, held to two cores with `taskset -c 0,1`. The router reported 0 violations both times. Each item was sorted by reading its place in the deck's report against the shapes of the final GDS and the nets of the final DEF there. The deck took 7.7 and 8.6 CPU-minutes, so the flow bench still does not run it. LVS was not run.

| rule | before | after | where | sorted as |
|---|---|---|---|---|
| M1.S.2 (category named "  " by the deck) | 24 | 0 | 22 V1 pads half off the Y pin of OR3x1 and AND3x1, leaving a 20 nm M1 notch on the same net, and 2 pairs of pads of different nets on AOI21x1, 23 nm apart | our block, mended |
| M1.S.6 | 8 | 0 | V1 pad on the foot of the Y pin of AOI21x1 and OAI21x1, 19 nm corner to corner from pin B | our block, mended |
| M4.S.5 | 8 | 0 | 6 where wires from neighbouring pwdata pins turn onto adjacent M4 tracks at the bottom edge, 2 between signal VIA34 pads in the core | our block, mended |
| M4.S.3 and M4.S.4 | 2 and 0 | 1 and 1 | end of a signal M4 wire 15 to 21 nm from the M4 pad of a power via stack, which sits on its M2 rail off the M4 track grid | our block, not mended |
| V1.S.4 at the top | 7 | 7 | two V1 of different nets on diagonal neighbouring grid points, 25.5 nm corner to corner against 27 nm | our block, not mended |
| V1.S.4, V0.S.1, LIG.LISD.S.7 and LIG.SDT.S.8 in cells | 28 | 23 | inside DFFASRHQNx1, TIEHIx1 and TIELOx1 | kit cells |
| V2.M3.AUX.2, V4.M5.AUX.2 and V5.M6.AUX.2 | 5 | 5 | in the power grid's via masters | deck and kit |

- The mends are settings of `flow/config.mk`. V1 pads are kept inside M1 pins (VIA_IN_PIN_MIN_LAYER and VIA_IN_PIN_MAX_LAYER = M1), which cleared M1.S.2. AOI21x1 and OAI21x1 are added to the cells not used, which cleared M1.S.6. Pins are placed at least 0.5 um apart, which cleared the six M4.S.5 items at the edge. The two in the core did not come back after the routing changed, although no setting was aimed at them.
- The deck counts an item in a cell once for each orientation the cell is placed in (r0 and m0), not once an instance. TIELOx1 is placed in one orientation only in the new block, which is why the cell items fell from 28 to 23.
- V1.S.4 and the M4 place are real spacing errors between different nets. The kit's tech LEF has no rule for diagonal V1 pairs or for M4 line ends on adjacent tracks, so the router does not see them. Four of the seven V1 pairs are each the B and CON pins of one HAxp5, which the platform's adder map for synthesis places although its list of cells not used covers *xp* cells. Among the settings of the flow we found none that reaches these pairs. Without the adder map the half adders are gone, but a flow run outside the bench then gave 6 V1.S.4 and 12 M4 items at the top, 2,718 cells and 706 CPU-seconds, so it was not kept (the deck's M1, V1 and M4 rules run alone on that block). A routing blockage around the power stacks could clear the M4 place, but it was not tried. The rules given to the router on the grown block (below) cleared both kinds.
- The cell items lie in the cells' own coordinates and are the same in every instance, so they come from the kit's layout and not from placement or routing. DFFASRHQNx1 is the kit's only flop with asynchronous set and reset, which every register of the logic uses, and the tie cells hold the unused set or reset input of each flop high and drive the constant bits of prdata. A missing comma in the deck runs the names of the two LIG categories into their descriptions.
- AUX.2 asks for a via exactly as wide as its line, which is the rule for a via on a minimum-width line. The platform's grid places arrays of minimum cuts in 120 nm M5 and 288 nm M6 stripes, made by OpenROAD's grid generator from the kit's via rules, and the deck checks each master on its own, where the metal is only the via's enclosure. For V5 the deck tests the vertical edges of M6, a horizontal layer, as it does for the vertical M5. We count these as artefacts of the deck and the kit. A grid of minimum-width stripes would meet the wording of the rule, but it was not tried, because no bench checks the grid's drop.
- With the mends the block holds 2,236 cells against 2,184, the worst slacks are 0.0530 and 0.0235 ns against 0.0568 and 0.0259 ns, and the flow bench took 489.4 and 492.3 CPU-seconds against 450.1 before (the detailed router took 295 s against 267 s). All from the flow bench on the routed logic, `signoff sim signoff/ringphase.toml flow`.
- The flow takes ABC's delay target for synthesis from `set clk_period` or the first `-period` in the SDC, as text. Ours read `$ref_period`, so clock_period.txt was empty and ABC mapped without a target. The variable is now named `clk_period`, and the flow bench read the same figures and the same block afterwards (`signoff sim signoff/ringphase.toml flow`).
- On the grown block (2,266 cells, five-bit trim) the deck first reported 37 items: 7 at the top, 25 in kit cells and 5 in via masters. The top items were 5 diagonal V1 pairs of different nets, 25.5 nm corner to corner (V1.S.4), 3 of them each on the pins of one HAxp5 and 2 between signal vias beside NAND2x1, INVx1 and DFFASRHQNx1 cells, and one signal M4 wire (net _1003_) whose end lies 15 nm from the 104 nm M4 pad of a VDD stack, counted as two M4.S.3 edges. The stack's pad sits on its M2 rail, 18 nm off the nearest M4 track.
- We gave the router the two missing rules through a copy of the kit's tech LEF, which `flow/tech_lef.awk` writes into the work folder and `flow/config.mk` names as TECH_LEF. V1 gets a cut spacing table of 18 nm for cuts side by side and 27 nm for cuts without parallel run, which covers the diagonal pairs. The M4 spacing table gets a column that asks 48 nm below 44 nm of parallel run (M4.S.5), and 48 nm corner to corner also keeps line ends on adjacent tracks about 42 nm apart (M4.S.3). The platform's power grid is kept in `flow/pdn.tcl`, with the M3 and M4 pads of the rail-to-M5 stacks put on the routing tracks (`-ongrid {M3 M4}`), so that the router sees them where its own rules apply. The adder map and its half adders are kept.
- Each try was the flow bench, then the deck, with both held to two cores, and each top item was sorted by reading its place in the deck's report against the nets and vias of the final DEF there.

| try | change | V1 at the top | M4 at the top | kit cells | via masters | flow bench (CPU-s) | deck (CPU-min) |
|---|---|---|---|---|---|---|---|
| before | none | 5 (V1.S.4) | 2 (M4.S.3, one place) | 25 | 5 | 421.9 | 6.5 |
| 1 | V1 table, stack pads on tracks | 0 | 8 (M4.S.5, four places) | 25 | 5 | 415.0 | 7.1 |
| 2 | try 1 with the M4 column | 0 | 0 | 25 | 5 | 527.6 | 9.0 |

- The four M4.S.5 places of try 1 lie away from the stacks, between signal M4 pads of VIA34 and VIA45 on adjacent tracks that overlap by 1 to 16 nm. They came with the new routing, as the two in the core of the earlier block did. The M4 column of try 2 cleared them.
- The router reported 0 violations in every try, and the flow rows stayed met. With try 2 the slacks read 0.0533 ns (slow) and 0.0240 ns (fast), the Gray bus 2.694 ns and the derate 5 %, against 0.0532, 0.0239, 2.694 and 5 before. Two later runs of the committed configuration (`signoff sim signoff/ringphase.toml flow`) wrote the same DEF as try 2, and a GDS that differs from it only in the timestamps of its structures. The deck run again on the last of them gave the same 30 items with none at the top, in 6.3 CPU-minutes.
- The CPU time of the flow bench depends on the load of the machine more than on the rules. The committed configuration took 527.6, 430.3 and 390.5 CPU-seconds in three runs, and the one before it 421.9 and 396.9. Try 2 ran beside other work at a load of about 6 on 8 cores, and the detailed router took 268 CPU-seconds there against 196 and 200 in the later runs and 209 before the change. We see no growth above this spread.
- The 25 items in kit cells are those listed above plus 2 GATE.ACTIVE.S.4 in AO211x2, which the grown block places in two orientations: V1.S.4 (4), V0.S.1 (2) and LIG.SDT.S.8 (2) in DFFASRHQNx1, V0.S.1 (2) and LIG.LISD.S.7 (8) in TIEHIx1, and V0.S.1 (1) and LIG.LISD.S.7 (4) in TIELOx1. The 5 in via masters are V2.M3.AUX.2 (1), V4.M5.AUX.2 (2) and V5.M6.AUX.2 (2), now in the on-track masters VIA23_1_3_36_36_M3_M4 and VIA45_1_2_58_58_M3_M4 and in via5_6_120_288_1_2_58_322. They are the deck and kit artefacts sorted above. LVS was not run.
- The logic with both watches and ph_en (2,628 cells) went through the flow bench and the deck once more on the merge of the two changes (283163b): the flow rows met (slacks 0.0548 and 0.0243 ns, Gray bus 2.697 ns, 452.7 CPU-seconds), and the deck reported the same 30 items, all in the kit cells and via masters above and none at the top, in 7.2 CPU-minutes (`make ... drc` after `signoff sim signoff/ringphase.toml flow`, two cores).

- The detailed route takes about 300 of the flow bench's 530 CPU-seconds, and the derate fault runs it again. Its first two passes take 130 to 146 CPU-seconds each (about 400 violations after the first, under 40 after the second), and neither a lower placement density (0.35 against 0.45) nor a larger die (34 um square at 0.40) brought the first pass nearer zero (399 and 450 violations, flow bench at tt 566 and 573 CPU-seconds against 532), so the floorplan was kept.

## Pump trim range

- At ff and 110 C with rfac = cfac = 0.8 the model bench read bandwidth_low 3.85 MHz at N = 11 and 3.94 MHz at N = 10, under the 4 MHz of the row, with the trim at its top code 15 for every N (model, `signoff sim signoff/ringphase.toml model --corner ff --at temp=110 --at rfac=0.8 --at cfac=0.8` on the four-bit tree). The hot ff ring's Kv at its lock point is 3.8 to 4.7 GHz/V, and the logic's count reads 4.1 to 5.5 GHz/V, so the law asks for codes 15 to 22. The cause was a unit range too narrow for the hot ff ring's low Kv. The top code was also taken at tt and 110 C.
- The trim now has a fifth bit with the same base and step, unit = 0.8 uA + 0.12 uA x trim for trim 0 to 31. The pump gains a 48-fin mirror leg of N1 (19.2 uA into idac) with its switch, and the logic's limit table has 31 entries. Codes 0 to 15 and their limits did not change, so every sign-off corner keeps its codes. The reset trim is 8, the code tt at 25 C takes at N = 12.
- The model bench prints trim_headroom_min, the least over N of the codes between the chosen trim and the nearer end of the range. The results below are from the model bench on the five-bit tree (`signoff sim signoff/ringphase.toml model --corner C --at temp=T --at rfac=R --at cfac=R`, and `--corner tt` alone for the first line).

| corner | temp (C) | rfac = cfac | trim at N = 10 to 14 | headroom | bandwidth (MHz) | phase margin (deg) |
|---|---|---|---|---|---|---|
| tt | 25 | 1.0 | 11, 10, 8, 8, 6 | 6 | 5.63 to 6.05 | 69.6 |
| tt | -40 | 0.8 | 8, 6, 5, 4, 4 | 4 | 4.49 to 4.84 | 63.8 |
| tt | -40 | 1.2 | 10, 8, 7, 7, 6 | 6 | 7.03 to 7.90 | 68.1 |
| tt | 110 | 0.8 | 16, 14, 12, 11, 10 | 10 | 5.39 to 5.57 | 65.8 |
| tt | 110 | 1.2 | 23, 20, 19, 17, 16 | 8 | 7.43 to 10.54 | 65.3 |
| ss | -40 | 0.8 | 6, 5, 4, 3, 2 | 2 | 4.96 to 5.28 | 64.9 |
| ss | -40 | 1.2 | 6, 5, 4, 3, 3 | 3 | 7.32 to 8.49 | 67.4 |
| ss | 110 | 0.8 | 12, 11, 10, 8, 7 | 7 | 5.95 to 6.22 | 66.5 |
| ss | 110 | 1.2 | 15, 12, 11, 10, 9 | 9 | 9.30 to 10.70 | 65.0 |
| ff | -40 | 0.8 | 11, 9, 8, 7, 6 | 6 | 4.38 to 4.69 | 63.5 |
| ff | -40 | 1.2 | 31, 29, 28, 25, 24 | 0 | 10.66 to 18.06 | 56.8 |
| ff | 110 | 0.8 | 22, 21, 18, 17, 15 | 9 | 4.74 to 5.38 | 64.5 |
| ff | 110 | 1.2 | 31, 31, 31, 31, 31 | 0 | no figure | no figure |

- At ff and -40 C with rfac = cfac = 1.2 (the crossing ff-rc-high) the wider range made the loop worse. The logic's count reads 3.1 to 4.0 GHz/V there against 4.4 to 7.7 GHz/V at the lock point, because the ring's frequency flattens above vmid (band 9 of that run's plant file: 3.295 GHz at vmid and 3.304 GHz at the window's top). The law then asks for codes 24 to 32, N = 10 takes the top code, and bandwidth_high reads 18.06 MHz against 12 MHz at N = 13. On the four-bit tree the same case took trim 15 for every N and read 5.07 to 9.83 MHz and 66.2 deg (same command on the parent commit). Interpolated between the two runs, this case meets 12 MHz at N = 13 only up to about code 17, while the hot ff ring needs about code 16 at N = 10 to meet 4 MHz, so a range ending there would meet both rows only with both cases on its top code. The count itself has to follow the lock point, which is not built, so the case is not mended.
- At ff and 110 C with rfac = cfac = 1.2 the model bench stops before any loop figure, as the tuned band for N = 13 does not reach 3.25 GHz between the preset levels widened by half their span. The parent commit stops in the same place (same command), so the trim does not bear on it. The trims in the table's last line were read with the model's own calibration at that case, with the lock point set to the window's middle where it was not found (a script outside the tree, 2.7 CPU-minutes). The logic's count reads 1.9 to 2.4 GHz/V there, so every N takes the top code, as at ff-rc-high but further out. No bandwidth or margin was computed there.
- The logic bench's cold start on the model bench's plant at ff and 110 C (rfac = cfac = 0.8) locks in 9.72 us, but fails its check that the trim lies within one code of the best code for the plant's measured unit: the logic takes 20, where the pump of that corner (0.892 uA + 0.1235 uA x trim, model bench) is best served by 18. Unit x Kv is then 1.059 of the target. The logic holds the nominal law and cannot see the corner's unit, and at the top of the range one code is only 3.5 % of the unit, so the check is tighter there than at low codes. The check was left as it is. The model bench therefore prints cold_start_us 60 at that case, as for a loop that did not lock. The stretch row cold_start_stretch is missed at every corner in any case.
- The pump's unit at code 31 reads 4.22 uA at tt (cp bench, `signoff sim signoff/ringphase.toml cp --corner tt`) against 4.52 uA of the law and 4.30 uA on the line through codes 0 and 15. The model's unit law keeps its step from codes 0 and 15. The chord to code 31 gave a step 2 to 3 % smaller at tt and ss and moved the cold start's trim check at tt by one code, to a failure. Leakage, matching, reset pulse and dead zone at tt did not move (cp bench, against the parent commit).
- With the fifth leg the cp bench's static current decks at ff and -40 C lose their operating point to NaN more often: in the crossing study at ff-rc-high the deck for N = 14 with the pump idle failed under gmin stepping, the bias nodeset, plain and KLU, and in the wire-load study at ff the deck for N = 10 failed the same way, where both calls passed on the four-bit pump. On the failing decks a nodeset on the new leg's node, rshunt of 1e11, gear integration and noopiter with KLU did not cure it. No row reads the cp bench, and the loop, model, noise, lock and power benches held at every corner in the whole run, so this stands open in `signoff/pending`.

## Window monitor

- The first cut switched each comparator's reference between two ladder taps with nothing else on the reference node. The operating point of the high comparator ran away to NaN, because the node floats while both switches turn over. A 10 M resistor from each reference node to its trip tap holds it, and moves the released trip by under 0.1 mV.
- At 0.6 uA a tail the comparators took about 1.2 ns more to decide, and a 20 mV/ns ramp read the low trip at tt, -40 C and 0.665 V 21 mV late (0.258 V against 0.279 V). The tails now run at 3 uA, from a 136 k resistor into a diode, and a 10 mV step is decided in 0.75 to 1.45 ns at tt, ss and ff, both temperature ends and both supply ends (vmon bench).
- A ramp reads every trip late by its slope times the comparator's lag, about 2.2 ns below 1 mV/ns at tt and 25 C. At 1 mV/ns alone the hysteresis read 19.8 mV, at 0.5 mV/ns 17.5 mV and at 0.25 mV/ns 16.5 mV. The bench now takes each trip from 1 and 0.5 mV/ns as 2 r(0.5) - r(1), which read 15.25 mV against 15.4 mV from the two slower ramps.
- With the monitor in the top, the whole deck's operating point at ss and 110 C failed under KLU, with its synchroniser flops on vlo and vhi (a lock deck from tt with the ss header and a 30 ps run). Without the monitor's high comparator it held, and it held with the monitor once the deck set vlo and vhi low and their complements high, as they are while vctrl lies in the window. The lock and power decks set them so (monitor_idle), as they set the detector's flip-flops.
- With the synchroniser's flops on vlo and vhi, the power deck at tt stalled at 4.5 ps and ran at 3 ps (231.8 CPU-s against 182.9 without the flops, which held 4.5 ps). The operating point leaves each flop's slave latch half way, as it does the detector's flip-flops, so the decks now start the flops' QN outputs high, and the power deck holds 4.5 ps (215.4 CPU-s, `signoff sim signoff/ringphase.toml power --corner tt`).
- Each toggle of a comparator kicks 0.08 to 0.14 fC into vctrl through its input pair (vmon bench, every corner, both temperature and supply ends, vctrl driven through 10 k). On C2 alone that is a step of at most 0.12 mV, and it equals about 17 ps of the least Icp. Counted as a current repeated every reference cycle it would be 0.44 % of Icp against the pump's 0.1 %, but a comparator toggles only once vctrl has left the band that the loop holds in lock, so the kick is printed (kick_fc_max, kick_mv_max, kick_ps_max) and not judged. An 8-fin pair halved the kick at the cost of more offset, and was not kept.

## Lock bench step at tt

- With the window monitor and phen in the top, the lock bench's read deck at tt (12.5 ns, reference held low, divider in reset) loses its time step 0.307 ns into the run at 4.5 ps, so the call runs at 3 ps and took 13.6 CPU-minutes in the whole run of aee7d88, where the tree before took 4.5 ps. The same deck held 4.5 ps without the monitor, with phen driven through 1 ohm, and with rstb driven through 100 or 1 ohm, but failed again with phen tied to vdd, and the node ngspice names moves (rstb, ibias). The event is numerical and its cause is not found, so no change was kept, and the call keeps the bench's own fall-back to 3 ps.
- At ff every pump deck of the loop bench lost its operating point under gmin stepping, the bias nodeset, plain and KLU, and held only under the ten times weaker shunts, which cost about 3 CPU-minutes of failed tries a call (loop bench in the whole run of aee7d88: 226 s of block runs at ff against 31 at tt). The pump decks at ff now try the weaker shunts first. The loop bench at ff then read the same figures to the last printed digit in 484.6 CPU-seconds against 705.6, and the model bench at ff, whose decks had held under gmin stepping, read its figures within the fourth significant digit in 169.8 against 206.9 CPU-seconds (`signoff sim signoff/ringphase.toml loop --corner ff` and `model --corner ff`, run alone).
- The whole run of de3b7ac ended SIGNOFF FAIL: the R1 fault's model run at ff lost the operating point of the regulator deck, whose ring-load fit had moved in its sixth digit with the fault. The same deck held under gmin stepping with the gain of the run without the fault to six digits. The regulator deck now tries gmin stepping when its operating point fails, and the fault's model bench at ff on a patched copy then ran to phase_margin 7.27 degrees against 55, while the model bench at ff without the fault still met its rows (`signoff sim signoff/ringphase.toml model --corner ff`). No whole run was made after the change.

## Time-step handoff

- A stall ends in the same way in every deck we looked at: ngspice cuts the step by a factor of eight after each failed Newton solve and keeps failing, down to 5.6e-24 s. In the lock bench's read deck at tt the last 4.5 ps step before the stall (0.302 to 0.307 ns) took the adder's two-input mux gates (two1 to two3) down by 0.39 to 0.42 V and the clock inverter's output up by 0.24 V, all of which were moving fast. A Newton solve that fails at a step that long is normal, but ngspice's OSDI interface starts every retry from the last Newton iterate, where its own device models predict the next point from their stored state, so a diverged iterate is never left behind. We read this in ngspice's OSDI load routine and did not change ngspice. It fits what was seen: the same deck stalled at 0.320 ns with the default sparse solver in place of KLU, and at the same point with itl4 = 100. On copies of that deck, xmu = 0.45 and 0.48 held 4.5 ps but moved the read frequency by +134 and -415 ppm against trap at 3 ps, and gear at 4.5 ps by -4300 ppm, so no integration change was kept.
- A stalled run now keeps what it finished and hands the rest on (`ringphase.handoff`). The run is replayed up to a point three accepted steps before the stall with every node saved. The replay must match the stalled run there to 1 uV on every saved wave, or the bench fails. A window of the next shorter step then starts from those node voltages through `.ic`, and the run goes back to its own step from the window's last point. The devices' internal nodes cannot take an initial condition, so they come from the operating point with every other node held. A run with no stall is the deck's own run to the bit, which we checked on 0.25 ns of the read deck.
- A restart moves the waveforms a little. The read deck at tt at 3 ps, split at 6 ns into two runs, gave the same ph0 edges to the femtosecond up to 6 ns and within 77 fs after it, with the ring's wobble shifted, and the fitted frequency moved by +4.9 ppm (3.0001195 against 3.0001048 GHz). A handoff inside the reading's window can move it by about that much, against its 30 ppm tolerance.
- A replay costs the run's own time up to the stall. At ff the lock bench's main run stalled at 3 ps 36.4 ns into 46.7 ns, and the fa bench at ff spent 1005.0 CPU-seconds with replays against 940.7 for the bench at 2 ps, so those decks were not kept that way. A run can instead go in windows that each save every node (`window_s`), and a stall then restarts from the window's own points with no replay. This costs a restart at every window edge and the memory of every node over a window.
- The lock bench at tt now keeps 4.5 ps through one handoff in its read deck (3 ps from 0.293 to 0.543 ns). The ring reads 740 ppm slower at 4.5 ps than at 3 ps, which the secant takes up in its one reading, as at ss. Against the bench at 3 ps, both beside other work on one machine: tr_pe_ps 10.07 against 10.47, tr_correction 0.787 against 0.816, tr_start_ps -0.57 against -0.31, tr_slope_ps 0.003 against 0.030, tr_count_err 0 in both, in 558.5 and 634.9 CPU-seconds (two runs) against 864.6, the main run 349.0 against 536.7 (`signoff sim signoff/ringphase.toml lock --corner tt`, schematic).
- The lock bench at ff now runs at 3 ps in windows of 8 ns, where it started at 2 ps. Its main run stalled once, 36.44 ns in, and took 2 ps from 36.43 to 36.68 ns. Against the bench at 2 ps: tr_pe_ps 9.30 against 10.09, tr_correction 0.798 against 0.803, tr_start_ps -0.005 against 0.040, tr_slope_ps -0.076 against 0.002, tr_pre_ppm 107 against 481, tr_count_err 0 in both, in 788.7 against 1193.3 CPU-seconds, the pre-runs 191.9 against 323.7 and the main run 530.2 against 761.7 (`signoff sim signoff/ringphase.toml lock --corner ff`, schematic). The lock bench at ss holds 4.5 ps with no stall and read the same figures to the last digit through the handoff (506.9 CPU-seconds).
- The fa bench at ff now runs its adder decks at 3 ps in windows of 8 ns, where the decks at w = 47 and 41 had stalled at 3 ps and run again whole at 2 ps. With replays in place of windows the call took 1005.0 CPU-seconds against 940.7, as w = 41 stalled three times, the last 15.5 ns in, so replays were not kept there. In windows w = 41 stalled twice (1.80 and 6.05 ns in) and took 206.5 CPU-seconds against 199.7 at 2 ps, and w = 47 held 3 ps and took 154.6 against 289.7. Against the bench at 2 ps: tie_pp_ps 23.60 in both, f_err_max_ppm 14.11 against 8.27 (w = 40 read 14.1 against 0.1 ppm and w = 63 1.2 against 8.3, both at 3 ps before and after, so a window edge moved these short readings by up to 14 ppm, about 0.13 ps of phase), s_high_min_ps 72.63 against 72.37, s_low_min_ps 129.00 against 129.10, fa_out_high_min_ps 208.00 against 208.22, fa_out_low_min_ps 206.15 against 206.09, acc_setup_min_ps, the restore case and the pick and restore counts the same, in 851.6 against 940.7 CPU-seconds (`signoff sim signoff/ringphase.toml fa --corner ff`, schematic). At tt and ss the adder decks hold 4.5 ps, so the handoff runs them as before, which was not run again.
- The loop bench's settling run at tt and ss now goes at 20 ps in windows of 100 ns, and a stall hands one reference cycle to 10 ps. At tt it stalled three times (169, 273 and 277 ns in) and at ss not at all. Against the run at 10 ps: settle_pe_ps 6.710 against 6.718 and 3.364 against 3.477, spe_ps 6.187 against 6.179 and 3.049 against 3.051, settle_slope_ps 0.0281 against 0.0285 and -0.0221 against -0.0246, model_err_pct 4.354 against 4.228 and 5.748 against 5.649, model_offset_na 21.12 against 21.09 and 13.44 against 13.45, at tt and ss. The calls took 406.9 against 525.4 and 563.5 against 750.4 CPU-seconds, the settling runs 322.7 against 433.8 and 469.4 against 649.7 (`signoff sim signoff/ringphase.toml loop --corner tt`, then `ss`, schematic). With replays in place of windows a run at tt replayed 257 and 190 ns, about a third of its own length.
- At ff the run at 20 ps stalled thirteen times in its first 100 ns, every one to four reference cycles during pull-in, and with a window of 40 ns at 10 ps after each stall it still stalled 0.07 to 14 ns after going back to 20 ps, six times by 229 ns. The settling run at ff keeps 10 ps, where it holds, and read the same figures to the last digit through the handoff (480.5 against 517.3 CPU-seconds).
- The lock bench's main run simulated again the first 4 ns of its last pre-run, whose deck it shares up to the divider's release. It now starts from that pre-run's nodes 50 ps before the release (3.95 ns), with the pre-run's waves ahead of its own. The main run's accepted time points fell by 8.4 % at every corner (10492 to 9609 at tt, 10508 to 9625 at ss, 15827 to 14505 at ff). The machine's load moved the calls' CPU time by more than that (fit runs, which did not change, read 18 to 35 % more than in the runs before), so the saving was not seen in CPU time: the main runs took 361.2, 335.9 and 516.8 CPU-seconds against 349.0, 331.7 and 530.2. Against the main run from 0: tr_pe_ps 10.070 against 10.072, 14.697 against 14.697 and 9.198 against 9.300, tr_correction 0.787 against 0.787, 0.929 against 0.929 and 0.806 against 0.798, tr_start_ps -0.576 against -0.573, -0.080 against -0.077 and -0.008 against -0.005, tr_slope_ps 0.003 against 0.003, 0.199 against 0.198 and -0.103 against -0.076, at tt, ss and ff (`signoff sim signoff/ringphase.toml lock --corner C`, schematic). At ff the restart moved the main run's one stall from 36.44 to 4.82 ns.

## Loop gain over temperature

- The logic counts Kv and sets the pump trim once, at start, and nothing redoes it in lock. At a fixed output frequency the ring's Kv on the held band fell from 8.41 to 5.53 GHz/V at ff (N = 12, band 23) from -40 to 110 C, while the pump's unit on the 20 uA input rose by about 10 % and its pulsed gain moved with the trim rather than with temperature. With the codes of a calibration at -40 C the loop at 110 C read 3.32 to 3.68 MHz at ff, and with those of 110 C run at -40 C it read 11.08 to 12.72 MHz at ss (held bench on the tree before the PTAT core, `PYTHONPATH=model build/venv/bin/python benches/held.py --corner ff`, then ss, model fitted to schematic block runs). tt read 4.23 to 9.10 MHz. Phase margin stayed at 58.7 deg or more.
- A plan with a PTAT reference for the pump and Kv count levels made from the same current in the preset's ladder was read by one fresh reviewer, who got the specification, the architecture and the plan and checked it with a loop model and kit decks of its own. Its findings: the core's offset sets the slope of its current against temperature (a 16 to 128 fin core with 8-fin mirrors spread the slope by 12.5 % over 30 seeds); the pump's own rise of about 10 % stays on top of the core's; a check of the core against its law must judge the slope, not the absolute current; the count levels would leave the trim no code at its low end; 1/rfac widens the pump's current range to about 13 to 32 uA; the held rows cost CPU that the budget does not have; and one drift figure of the plan was mis-multiplied.
- The count levels were not built. Block data of the held bench (captured from its runs by a script outside the tree) put through the model with the unit scaled by T / rfac on top of its own rise and the trim law unchanged gave 4.91 to 7.71 MHz over both moves and every corner, because the sign-off corners pair ss with 110 C and rfac 1.2 and ff with -40 C and rfac 0.8, so a reference in proportion to T / rfac moves their in-place loop gain by only +7 and -2 %.
- The first core (64 and 512 fins, four-high PMOS stacks of 16 fins) spread its current's rise from -40 to 110 C by 7.2 % and its current at 25 C by 15 % over 20 mismatch seeds at tt (a standalone deck of the bias cell, outside the benches). The core now has 128 and 1024 fins and eight-high lvt stacks of 8 fins: 2.9 % and 5.2 %.
- With the whole pump reference from the core the model bench read 10.13 to 11.65 MHz at ss, 3 % under 12 MHz, and 4.29 to 4.69 MHz at ff (`signoff sim signoff/ringphase.toml model --corner ss`, then ff), and the held bench 5.34 to 7.70 MHz over the three corners. With half from the core the model bench read 9.72 to 11.18 MHz at ss and 4.33 to 4.74 MHz at ff, but the held bench only 4.25 MHz at ff (warming). With 60 % from the core the model bench reads 9.80 to 11.27 MHz at ss and 4.32 to 4.73 MHz at ff, and the held bench 5.09 to 7.37 MHz at tt, 6.45 to 8.84 MHz at ss and 4.46 to 6.68 MHz at ff, with phase margins of 63.7 deg or more (the same commands, model fitted to schematic block runs, nine benches beside one another).
- With 60 % of the reference from the core, the pump's current over 20 seeds at tt (the standalone deck) rises by 1.35 times from -40 to 110 C without mismatch, with the rise spread by 5.7 % and the current at 25 C by 8.5 % (lowest seed 0.77 of nominal), mostly from the 4-fin mirror of the input. No row judges it, so it stands open in `signoff/pending`.
- The logic bench's cold-start and Kv cases checked the trim against the plant's own unit at its corner and the ring's slope at vmid. With the reference following temperature, the model bench's cold start at ss failed that check (trim 12 against 10), though the logic did what its law says. The cases now take the Kv that the logic counts between the plant's two preset levels and the unit at 25 C, and accept the codes from one fb count under to one count over, because one count moves the code by two near the top of the range (kv_trim_flat: 21 against 23 for 4.11 GHz/V).
- The cp bench at ff loses the operating point of its N = 10 static deck under every try, on the tree before the PTAT core as well (`signoff sim signoff/ringphase.toml cp --corner ff`). The whole run does not call it.
- The whole run of 5ca243f on a clean clone ended SIGNOFF FAIL: the noise bench at ff had not finished within its 20 minutes of wall time, in its ripple decks, with every core busy (its ring kicks alone took 915.3 CPU-seconds). Every other row met at every corner and all four faults were caught. The noise bench now has 40 minutes, and the whole run of 5792423 ended SIGNOFF PASS, 33 of 33 rows, in 3,217 s.
- In that run the model bench's cold start at tt read 60 us (cold_start_stretch): the logic took trim 8 where its law, for the Kv that it counts, gives 9, and the case's check allowed one fb count either side. The delta is the difference of two counts that each carry one count of sampling noise, so the check now allows two, and the cold start at tt, ss and ff passes on that run's plant files (9.72 us, `tb/run.py --case cold_start --n 12` on each corner's plant file). The whole run of 2706311 reads 9.72 us at every corner.
- The phases and fa benches draw each device's offset in netlist order from one seeded stream, and the bias block's new devices come first, so every later device draws another offset. In the run of 5792423 phase_spacing reads 2.70, 3.04 and 2.33 ps against 3.15, 3.73 and 2.70, and fa_tie 25.4, 27.1 and 24.6 ps against 24.1, 25.3 and 23.6 ps in the run of e9e8861, at tt, ss and ff. These are other mismatch draws, not a change of the ring or the adder.
- The core starts from every node at 0 V on a 1 us supply and reference ramp, with the pump's diode as its load, at ss and -40 C (0.665 V, rfac 1.2), ss and 110 C, tt, and ff at -40 and 110 C (0.735 V, rfac 0.8), and the pump's reference has settled by 2 us: 15.1, 20.2, 19.7, 19.6 and 27.7 uA (a deck of the bias cell outside the benches, `.tran` with `uic`). `make startup` was not run with the new bias block.
