# ringphase

ringphase is clock IP for the PHY of a wide stacked-memory interface. A
supply-regulated ring PLL runs at 3.0 GHz (2.5 to 3.5 GHz) from a 250 MHz
reference and gives eight equally spaced phases. A flying adder built from
transistors derives the controller clocks (1.52 to 2.40 GHz) from those phases.
A small control block in SystemVerilog starts, calibrates and watches the loop.
It is a pre-layout design on the ASAP7 predictive FinFET models at 0.70 V
+-5 %, from -40 to 110 C.

```
ref 250M -> refbuf -> pfd -> cp -> lpf (vctrl) -> reg (vring) -> ring -> phbuf -> ph[7:0] -> PHY
                       ^      ^ Icp = N x unit(trim)  ^ ib         ^ band[4:0]       |
                       |      |  preset (vset) -> cp  |                              +-> fa -> fa_out
                       +- fb -+--------------- div (N = 10..14, from ph0) <-----------+    ^ w[5:0]
bias: 20 uA in, 20 uA to cp, reg and preset
ctrl (ref clock): registers, sequencer, band search, Kv trim, lock detector, FA release
```

The ring has four pseudo-differential stages with 32 binary-weighted capacitor
bands on all eight nodes, and its supply comes from a replica-biased
regulator that follows the loop filter. Ring and regulator are sized for
noise: the ring runs at about 0.6 mA and the regulator's amplifier and
replica at about 0.7 mA, which is what the random-jitter row needs. The pump current is N times a unit
that is trimmed from the measured oscillator gain, so the loop gain stays
the same for every N. The phase buffers restore the ring's nodes to full
swing at 50 % duty. The flying adder uses m = 3 and n = 6, a one-hot
registered phase select decoded one pick ahead, a mux that makes before it
breaks, and a check that returns a corrupted select to one-hot.

The control logic presets vctrl, searches the bands, counts Kv at two preset
levels, sets the pump trim, closes the loop and releases the flying adder on
lock. Its registers, sequence and lock rules are in `doc/control.md`.

## Results

Every figure below is from the schematic (nothing is drawn on ASAP7) or from
the model fitted to schematic block runs, and names its bench. All of them
come from the last whole `make check` on a clean clone (`.ci/run` on commit
09311dc, 8 cores), whose spec check ended OPEN with 21 of 25 items met,
the four flow rows, which were not built then, in `signoff/pending`, and all three
faults caught. The commits after it changed only documents, `signoff/pending`'s
project rows and the plots, which are drawn from that run, until the logic's
flow was added. The four flow rows come from `signoff sim signoff/ringphase.toml flow`
on the flow's own commit, and the whole run has not been repeated since.
Each bench runs once a corner, and the vco bench at -40 and 110 C at each
corner. Corners are tt (0.700 V, 25 C), ss (0.665 V, 110 C, passives +20 %)
and ff (0.735 V, -40 C, passives -20 %).

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 2.5 | 0.92 | 0.61 | 1.40 | vco, schematic, worse of -40 and 110 C |
| range_high (GHz) | at least 3.5 | 9.85 | 8.71 | 11.25 | vco, schematic, worse of -40 and 110 C |
| band_overlap (%) | at least 5 | 82 | 85 | 83 | vco, schematic, worse of -40 and 110 C |
| lock_tt, lock: peak phase error (ps) | at most 25 | 10.7 | 15.9 | 9.9 | lock, transistor run, schematic |
| lock_count: cycles between feedback edges - N | 0 | 0 | 0 | 0 | lock, transistor run, schematic |
| lock_correction: charge after the 10 ps step / (Icp x 10 ps x 3) | 0.5 to 2 | 0.89 | 0.98 | 0.80 | lock, transistor run, schematic |
| settling: peak phase error, last 32 cycles (ps) | at most 25 | 6.8 | 3.5 | 4.5 | loop, settling run, schematic with behavioural ring and divider |
| static_phase_error (ps) | at most 15 | 6.3 | 3.2 | 4.3 | loop, settling run, as above |
| model_agreement (%) | at most 20 | 3.4 | 5.6 | 2.1 | loop, settling run against the model |
| bandwidth_low (MHz) | at least 4 | 5.27 | 8.83 | 4.31 | model, fitted at the corner, N = 10 to 14 |
| bandwidth_high (MHz) | at most 12 | 6.09 | 9.95 | 4.60 | model, as above |
| phase_margin (deg) | at least 55 | 69.5 | 65.6 | 63.2 | model, as above, after the 2 ns sampling delay and the vring pole |
| cold_start_stretch (us) | at most 5 (stretch) | 9.72 | 9.72 | 9.72 | model, the logic in Icarus around the corner's fitted plant, N = 12; missed |
| logic_bench: failed cases | 0 | 0 | | | logic, 15 cases in Icarus |
| logic_cases | at least 8 | 15 | | | logic |
| fa_tie (ps) | at most 30 | 22.0 | 22.7 | 22.5 | fa, schematic, w = 44, mismatch seed 20 |
| fa_range (ppm) | at most 200 | 15 | 46 | 13 | fa, schematic, w = 40, 41, 47, 63, and at ss w = 40 and 41 with the ring at 3.5 GHz too |
| phase_spacing (ps) | at most 4 | 3.14 | 3.72 | 2.79 | phases, schematic, worst of 20 mismatch seeds |
| random_jitter (ps rms) | at most 4 | 3.32 | 3.13 | 3.03 | noise, model estimate from simulated sensitivities and device noise, N = 12 |
| random_jitter_stretch (ps rms) | at most 3 (stretch) | 3.32 | 3.13 | 3.03 | as above; missed |
| supply_ripple_jitter (ps pp) | at most 6 | 1.03 | 1.47 | 0.59 | noise, open-loop schematic run with the model's transfer |
| total_power (mW) | at most 24 | 1.57 | | | power, schematic, whole IP in lock at 3.0 GHz, w = 44 |
| flow_violations | 0 | 0 | | | flow, routed block of the logic, router and antenna check |
| flow_slack_slow (ns) | at least 0 | 0.057 | | | flow, slow Liberty corner with the derate, hold |
| flow_slack_fast (ns) | at least 0 | 0.026 | | | flow, fast Liberty corner with the derate, hold |
| flow_derate (%) | at least 5 | 5 | | | flow, read back from the timing session |

The flow rows hold at one corner because the flow times its own Liberty corners
(see Logic flow below). How every
row moved when the wire loads doubled is in `doc/wireload.md`, from a study
run before the phase buffers came to 50 % duty (see Wire loads below).

The loop is judged by two runs, each a bench of its own, as the whole
transistor deck (about 1,200 devices) costs about 20 ms a time step in
ngspice:

- The settling run (bench `loop`) has the detector, pump, filter, preset,
  regulator and bias on transistors, and a behavioural ring and divider
  fitted at the corner to the ring's own runs. It starts on the band nearest
  3.0 GHz at vmid, N = 12 and vctrl = vmid, with 169 to 188 ps of phase error
  and the frequency where the regulator leaves vring at vmid (+12,300 ppm at
  tt, -18,000 at ss, +22,200 at ff). Its length follows the model's slowest
  closed-loop pole at the corner (162, 271 and 94 ns at tt, ss and ff),
  started from that same vring: it runs until the model's excursion stays
  within 2 ps, and its last 32 cycles give settling and static_phase_error
  (281, 419 and 213 cycles). A residual of 2 ps moves the mean over those
  cycles by at most 1.6 ps, against the 15 ps of the row. Over those 32
  cycles the phase error moved +0.030, -0.021 and -0.017 ps a cycle.
- The reference then steps 80 ps early. The model, started from the run's
  own vctrl, C1 node, vring and phase error, is compared with the run cycle
  by cycle until its response stays within 2 % of the step (123, 128 and 102
  cycles), and model_agreement is the largest difference over the step. The
  model holds the run's static error with a constant offset current; without
  it the figure reads 7.8, 7.1 and 8.4 %.
- The transistor run (bench `lock`) is the whole deck, flying adder included
  at w = 44, run for ten reference cycles with a 10 ps reference step at the
  fourth. It reads no result of another bench. It fits the ring at the corner
  on the band that band search would choose, sets the trim by the shared law
  and starts vctrl, the C1 node and vring at the fitted ring's lock point
  through the regulator's own offset. Pre-runs of the whole deck with the
  reference held low then set vctrl from the deck's own frequency to within
  100 ppm (three, two and two at tt, ss and ff), and the reference is placed on the
  first feedback edge. The step is 4.5 ps at tt and ss and 2 ps at ff, where
  the first pre-run stalled at 3 ps and every run after it kept 2 ps.
  It starts -0.7, -0.3 and -0.2 ps from the deck's lock point and
  drifts +33, +56 and -16 ppm (frequency before the first reference
  edge against 3.0 GHz).

![lock transient at tt](doc/plots/lock_transient.png)

The plot is made by `benches/plot_lock.py` from the loop and lock benches'
tt waveforms of that run (`make demo` makes it again from new tt runs).

### Model and trim

The model (`model/ringphase/loop_model.py`) is the charge-pump loop written
as its equations. It takes every parameter from block runs at the corner:
the filter read from the netlist with rfac and cfac, the regulator's gain and
pole, the ring's quadratic tuning on the band that band search picks for each
N, the Kv that the logic counts at the two preset levels, and the pump. With
the edges of a real detector the pump delivers only 0.58 (ff) to 0.78 (ss)
of its dc current per second of phase error, because its current takes part
of each pulse to build up, so the model takes this pulsed gain, measured at
N = 12 on its calibrated trim, and the trim law holds the dc unit x Kv at
2.75 uA x 5 GHz/V. At N = 10 the pulsed gain reads 3 to 6 % higher than at
N = 12, which the model does not follow. The model bench measures these
blocks itself at every corner, and the noise bench measures the same blocks
again for N = 12.

| figure (model) | tt | ss | ff |
|---|---|---|---|
| bandwidth at N = 10, 11, 12, 13, 14 (MHz) | 5.72, 5.56, 5.85, 5.27, 6.09 | 8.83, 9.39, 9.06, 9.63, 9.95 | 4.31, 4.60, 4.48, 4.52, 4.43 |
| trim at N = 10 to 14 | 11, 9, 8, 7, 6 | 14, 11, 10, 9, 8 | 10, 9, 7, 7, 6 |
| bandwidth N = 14 / N = 10, trimmed and at a fixed 2 uA unit | 1.06, 1.53 | 1.13, 1.69 | 1.03, 1.31 |
| pump pulsed gain / dc current at N = 12 | 0.62 | 0.78 | 0.58 |
| regulator gain, vring pole | 1.03, 430 MHz | 1.00, 257 MHz | 1.04, 736 MHz |

### Phase spacing and duty

The phases bench runs bias, regulator, ring, phase buffers, the divider with
its load copies, the PHY's first stage and the adder's first mux gate on
every phase, at the band and vctrl that calibration would choose for
3.0 GHz. It runs once without mismatch and then with seeds 1 to 20, each
device carrying a threshold offset of 15 mV / sqrt(nfin), and judges every
adjacent spacing against an eighth of that run's own period.

| figure (phases, schematic) | tt | ss | ff |
|---|---|---|---|
| worst adjacent spacing error, 20 seeds (ps) | 3.14 | 3.72 | 2.79 |
| without mismatch (ps) | 0.17 | 0.63 | 0.07 |
| worst seed | 10 | 10 | 10 |
| highest and lowest phase duty, without mismatch (%) | 50.56, 50.44 | 51.04, 50.56 | 50.42, 50.39 |

Each phase buffer takes its rising edge from its own ring node through a
mirror and its falling edge from the opposite buffer's rising edge, through
two stacks armed by the phases a quarter period either side, so the phases
run at 50 to 51 % duty. The first restorer fell through the direct pull-down
of its node alone and read 54.6 to 57.3 % (phases bench, tt, ss and ss with
wload = 2), which cut the adder's low time of s (see Flying adder below).
The armed stacks load the rising path, so the rising edge comes 2 to 3 ps
later and the spacing under mismatch grew by about a tenth: with the same
device offsets the first restorer read 3.45 ps at ss and this one 3.72 ps.
The phase buffer's input device and its mirror diode, and the ring's main and
cross-coupling inverters, set most of the spacing error. The ring at eight
times its first cut keeps its Kv/f and costs power (see Power below).

### Flying adder

The fa bench runs the ring, regulator, phase buffers, divider and adder on
transistors with mismatch seed 20, on the band and vctrl of its own tuning
run, and counts every pick against the accumulator.

| figure (fa, schematic) | tt | ss | ff |
|---|---|---|---|
| wrong picks, every run | 0 | 0 | 0 |
| least low time of s, every pick (ps) | 93.8 | 39.2 (3.5 GHz), 49.5 (3.0 GHz) | 128.0 |
| restore case: select one-hot after the fault (ps), wrong picks from the second pattern | 277, 0 | 303, 0 | 254, 0 |
| restore filter, check failing to forced reset (ps) | 52 | 79 | 35 |

At ss, w = 40 and 41 also run with the ring at 3.5 GHz (band 6, 3.51 GHz)
and read 9.4 and 12.4 ppm. Since that run the low accumulator adds x[2:0] +
w[2:0] with w held, in at most three gates after its flops, in place of a
ripple carry through two mirror adders. The fa bench's calls on that adder
(commit b251d74, `signoff sim`, schematic) read no wrong pick at any corner,
fa_tie 22.1, 23.5 and 22.8 ps, fa_range 13.2, 47.1 and 19.2 ppm (3.1 and
25.3 ppm for w = 41 and 40 at 3.5 GHz at ss), s low for at least 95.7, 39.7
and 128.8 ps, the restore case one-hot after 277, 307 and 253 ps with no
wrong pick after it, and the accumulator's inputs settled at least 149.3,
94.8 and 166.2 ps before the edge of sck (`acc_setup_min_ps`) at tt, ss and
ff. A static check of the eight select lines forces the reset state when no
line or two lines are on, so a corrupted select returns to one-hot within
one accumulator cycle; the restore case starts with select lines 2 and 6 set
by `.ic`. The budget of the s domain is in `doc/adder_timing.md`. `make
fa-sweep` ran the adder deck at ss for every w of 40 to 63 on commit
bc343c1, with the ring at 3.0 GHz, and every pick was right, within 0.6 to
76.7 ppm (`doc/fa_sweep.md`).

### Random jitter (model estimate)

ngspice has no periodic noise analysis and its devices are silent in
transient, so random jitter is an estimate from simulated sensitivities and
device noise. It is never the jitter of a noiseless run. The noise bench
takes each source at the lock point of N = 12, on its calibrated band and
trim, through its own transfer in the loop model, and integrates the
excess time at the ring from 10 kHz to 125 MHz (`model/ringphase/jitter.py`).

| source | noise | transfer to the ring's excess time |
|---|---|---|
| ring | impulse sensitivity from 12 charge kicks a node on a stage's drive and output nodes, and `.noise` of each stage device at 16 bias points of the cycle | \|1/(1+G)\|² |
| regulator | `.noise` at vring, vctrl held, the ring standing as its fitted supply current | (Kv_ring/f0)² / (2πf)² x \|1/(1+G)\|² |
| R1 | 4kT R1 through Z_C2 / (Z_C2 + R1 + Z_C1) | as the regulator, times \|Hreg\|² |
| pump | `.noise` of the output current with UP and DN on, weighted by the measured reset pulse, and off | (T_ref / Icp_eff)² x \|H\|² |
| reference buffer | input-referred `.noise` at its threshold over the input slew | \|H\|² |

| figure (model estimate) | tt | ss | ff |
|---|---|---|---|
| rj, 10 kHz to 125 MHz (ps rms) | 3.32 | 3.13 | 3.03 |
| ring, regulator, R1, pump, reference buffer (ps rms) | 1.62, 2.07, 1.97, 0.51, 0.04 | 1.68, 1.87, 1.78, 0.55, 0.05 | 1.42, 1.95, 1.78, 0.42, 0.03 |
| ring free-running at 1 MHz (dBc/Hz) | -89.8 | -88.6 | -91.9 |

The divider and the phase buffers are not in the estimate. The design
review's budget (2.2 ps ring, 1.6 ps R1 and pump, 0.8 ps buffers and
divider) had no line for the regulator, and R1 alone is over its share, so
the row is judged on the total. The stretch figure of 3 ps is missed.

![phase noise at tt](doc/plots/phase_noise.png)

The plot is made by `benches/plot_noise.py` from the `jitter_tt.dat` that
the noise bench writes into its run folder.

### Supply ripple

One open-loop run at the N = 12 lock point has bias, regulator, ring, phase
buffers with their loads and the loop filter on transistors, with 10 mV at
100 MHz on VDD and vctrl held by the filter alone. The rising edges of ph0
over a ripple period are fitted to a line and a 100 MHz tone, and the
crossings of p0 split the tone into the ring's part and the phase buffer's
part. The ring's part passes through the model's 1/(1 + G) at 100 MHz, the
buffer's is added as it is, and the row reads twice the amplitude: 1.03,
1.47 and 0.59 ps peak to peak at tt, ss and ff (noise bench). Most of the
ring's modulation arrives through the phase buffers' input load, which moves
with VDD, and not through vring, which carries under 0.2 mV of the ripple.

### Power

The power bench runs the whole IP at tt in lock at 3.0 GHz with the adder at
w = 44, and gives each block's supply pin its own source at VDD to read its
current. The deck's top is derived from `cells/ringphase.sp`, so the wiring
and wire loads are the top's. The PHY's inverters and the controller's clock
inverter are the next stage and are not counted, but the phases and fa_out
that drive them are, and the 20 uA bias input is counted in bias. Currents
are averaged over two whole adder patterns (22 ring periods).

| block | power at tt (mW, schematic) |
|---|---|
| regulator and ring | 0.839 |
| phase buffers | 0.425 |
| divider and its seven load copies | 0.151 |
| flying adder | 0.055 |
| reference buffer, detector, pump and filter | 0.053 |
| bias and preset | 0.051 |
| total | 1.574 |

The ring at eight times its first cut and the regulator's amplifier and
replica at sixteen times raised the regulator and ring from 0.099 to
0.840 mW (power bench at tt on the first-cut ring and regulator, then on
these). The phase buffers at 50 % duty draw 0.425 mW against 0.369 mW
before, and the one-hot check raised the adder from 0.051 to 0.055 mW. The
whole stays far under the specification's 24 mW.

### Wire loads

`make wireload` runs every bench with a corner at wload = 2 and writes
`doc/wireload.md` (generated by `benches/wireload.py`), which gives every
row at wload 1 and 2 with its margin. Its last study ran before the benches
were split and before the phase buffers came to 50 % duty, so it is not
repeated here in full. With the wire loads doubled the ring's range moved at
most 6.9 % (range_high 8.12 GHz at its worst, ss and 110 C), the overlap
stayed above 79 %, the phase spacing read 2.65 to 2.72 ps, the loop's
bandwidth 4.16 to 10.21 MHz with at least 62.7 deg of margin, random jitter
2.94 to 3.27 ps, ripple 0.58 to 1.80 ps and power 1.57 mW. Two benches gave
no figure at ss in that study: the flying adder picked wrong phases at
w = 44, and the whole deck's pre-runs did not come within 100 ppm in four
runs.

Since then, with the phase buffers at 50 % duty, the phases bench at ss with
wload = 2 read 3.76 ps of spacing and 50.5 to 51.0 % duty, and the fa bench
at ss with wload = 2 picked every 3.0 GHz code and w = 40 at 3.5 GHz right,
with s low for at least 41.1 ps and fa_tie 23.5 ps, but w = 41 at 3.5 GHz
picked 57 of 73 phases a whole ring period late (24,900 ppm) with the select
still one-hot (`signoff sim` of each bench at ss with `--at wload=2`,
schematic). There the low accumulator's third bit missed its setup at the
end of the ripple carry (its input fell 12 to 15 ps before the edge of sck,
53 ps with wload = 1), so the accumulator never carried. The add is now built
for w held, in at most three gates after the flops, and the same call picked
every phase right at 3.0 and 3.5 GHz, at 120.7 ppm at its worst, with the
accumulator's inputs settled at least 71.4 ps before the edge of sck (fa
bench, ss, `--at wload=2`, schematic, commit b251d74; `doc/adder_timing.md`).

### Crossings

`make crossings` runs the vco, phases, model, cp and fa benches once at ss
and -40 C, at ff with 110 C and 0.665 V, and at ss and ff with the passives
swapped, and writes `doc/crossings.md` (generated by `benches/crossings.py`).
Every row met at every crossing (schematic, and model for the loop rows),
with two model-bench mends, except the adder at ff and -40 C with
rfac = cfac = 1.2, where the fa bench's tuning ladder stopped on a band too
slow for its window and gave no figure. That case is listed in
`signoff/pending`, and the causes are in `doc/failures.md`.

### Power-on

`make startup` runs bias, regulator, ring and phase buffers at ff and -40 C
with VDD, the bias current, vctrl and the band bits ramped from 0 and no
initial condition. Every case oscillated with its phases in order (run on the
cells of commit 09311dc, outside the whole run):

| case | first full-swing cycle (ns) |
|---|---|
| band 0, 1 ns ramp | 1.92 |
| band 0, 50 ns ramp | 44.98 |
| band 31, 1 ns ramp | 2.48 |
| band 31, 50 ns ramp | 45.41 |

### Logic flow

The control logic (`rtl/`, top `ctrl`) is taken through the stock OpenROAD
flow on asap7 to a routed and filled block by `benches/flow.py`, the command
of bench `flow`. Its configuration is `flow/config.mk` with the constraints
in `flow/ctrl.sdc`:

- Yosys reads the RTL through slang and maps it to the slow library (CORNER = WC).
- The later steps time and repair the slow (SS, 0.63 V, 100 C) and the fast
  (FF, 0.77 V, 25 C) Liberty corners together, with a hold margin of 20 ps.
- clk is 4000 ps and fb 2857 ps (the ring at 3.5 GHz over N = 10). The two
  clocks are asynchronous, as the count crosses only in Gray code through
  two registers.
- Every input and output has 800 ps to clk outside the block, and every cell
  and net delay is derated by 0.95 early and 1.05 late.
- The die is 30 x 30 um with a core of 27.84 x 27.84 um and a place density
  of 0.45. The cells fill 36 % of the core.

A step after the final report (`flow/corner_report.tcl`) writes the worst
setup and hold path of each corner on the extracted parasitics, with the
time unit, and writes the constraints in force. The bench empties
`build/flow`, runs the flow with two threads, and reads the detailed router's
last count, its DRC report, the antenna check of the routing step, those two
files and the cell table of the final report. A missing report or a line it
cannot read stops the bench with exit 1.

| figure (flow bench) | value |
|---|---|
| violations: router, antenna | 0, 0 |
| slow corner: worst setup, worst hold (ns) | 1.383, 0.057 |
| fast corner: worst setup, worst hold (ns) | 2.561, 0.026 |
| derate read back (%) | 5 |
| standard cells, fill and tap cells left out | 2,172 |
| wall time, CPU time | 363 s, 563 s (9.4 CPU-minutes) |

The figures are from `signoff sim signoff/ringphase.toml flow` with other work
on the machine (a load of about 6 on 8 cores), and an earlier run of the same
configuration gave the same figures. At both corners the worst path is a hold
path between the two synchroniser registers of the Gray count, and the worst
setup path runs from the synchronised count to the lock detector's window
counter (clk).

The platform's KLayout DRC deck is not part of the bench. Run once outside the
bench on the block of the earlier run, it took 9.3 CPU-minutes and reported
89 items that have not been sorted (`doc/failures.md`, Logic flow), and it stands in
`signoff/pending`. LVS is not run either.

![routed control logic, M2 to M7](doc/plots/logic_layout.png)

`make flow-plot` draws the picture from the last flow's GDS with KLayout
(`benches/plot_layout.py`), showing M2 to M7 and their vias.

### Other figures that have no row yet (schematic)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| Kv/f at vmid, -40 and 110 C, bands that reach 2.5 to 3.5 GHz (1/V) | 1.80 to 3.20 | 2.32 to 4.00 | 1.47 to 2.58 | vco |
| preset levels (mV) | 350, 400, 448 | 334, 381, 426 | 367, 420, 472 | model |
| pump unit at trim 0 and 15 (uA) | 0.79, 2.49 | 0.79, 2.43 | 0.81, 2.55 | model |

## CPU

signoff gives each bench call one core and runs the calls side by side. CI
has 120 minutes on a machine that may have only two cores, so the whole run,
faults included, is held to 200 CPU-minutes with no call over 30, or to the
floor below plus 15 % where that is higher. Every ngspice run uses one
thread. `make check` prints each call's CPU time, the fault runs included.

The floor is the simulated time that each figure needs, times the CPU cost a
nanosecond (or a cycle) at the step it needs, both measured in the last whole
run (commit 09311dc):

| bench | what the figures need | cost at the step they need | floor (CPU-min) | last run (CPU-min) |
|---|---|---|---|---|
| vco, six calls | every band at the window's ends and vmid, and the two Kv levels on the bands that reach 2.5 to 3.5 GHz, after the measured settling | 4.5 ps, the longest step under the phase buffers' fastest edge; a deck that stalls runs again at 3, 2 or 1 ps | 22.8 (taken as measured) | 22.8 (2.6 to 6.0 a call) |
| fa, three calls | one tuning run, whole patterns at w = 63, 47, 41, 44 and four of w = 40 (77 ns), the restore case (8.7 ns), and at ss a 3.5 GHz tuning run with w = 40 and 41 | 4.5 ps at tt and ss, 2 ps at ff, where 3 ps stalls; tuning at 2 ps (3 ps at ff) | 37.1 (taken as measured) | 37.1 (9.1, 11.4, 16.6) |
| loop, three calls | fit and block runs (1.3 min), 404, 547 and 315 settling-run cycles (281 + 123, 419 + 128, 213 + 102) | 1.10, 1.06 and 1.16 s a cycle at 10 ps | 27.2 | 27.2 (8.8, 10.9, 7.5) |
| lock, three calls | fit and start point (0.9 min), one pre-run and 46.5 ns of the whole deck | 6.5 and 5.9 s/ns at 4.5 ps at tt and ss, 12.3 s/ns at 2 ps at ff | 25.2 | 29.5 (8.5, 7.0, 14.0) |
| model, three calls | block runs, bandwidth and margin over N, preset transient, cold start in Icarus | 2 ps for the tuning runs | 6.0 (taken as measured) | 6.0 |
| noise, three calls | block runs for N = 12, the ring's kick and noise runs (1.2 to 1.4 min), the loop's noise decks and the ripple run | 2 ps for the kicks, 3 ps for ripple (1.5 ps at ff) | 10.0 (taken as measured) | 10.0 |
| phases, three calls | band search, and 21 runs of 0.6 ns settling and 2.3 periods | 3 ps | 7.2 (taken as measured) | 7.2 |
| power, tt | fit, one pre-run and 11.9 ns of the whole deck | 3 ps, where 4.5 ps stalls | 3.0 (taken as measured) | 3.0 |
| logic | 15 cases in Icarus | | 0.2 | 0.2 |
| faults | the model bench at three corners (R1 fault), the phases bench at three corners (ring fault) and the logic (band-search fault) | | 15.2 (taken as measured) | 15.2 |
| all | | | 153.9 | 158.1 |
| flow, once (not in that run) | the stock flow to a routed block, two threads | | 9.4 (taken as measured) | 9.4, `signoff sim` of the flow bench |
| flow fault (not in that run) | the same flow in the copy | | 8.8 (taken as measured) | 8.8, the bench run in a patched copy |

On 8 cores `.ci/run` took 35 minutes of wall time (2,104 s), 29 minutes of it
for the spec check and 6 for the faults, and ended SIGNOFF OPEN with exit 0.
The whole run took 158.1 CPU-minutes, under the 200 of the budget, and the
longest call was the adder at ff (16.6 CPU-minutes). The faults read 27.7,
18.1 and 53.2 ps of phase spacing at tt, ss and ff (limit 4), 10.9, 16.6 and
7.2 deg of phase margin (limit 55) and 12 failed logic cases, so all three
were caught. On two cores the same calls would take at least 79 minutes.
A further whole run on 9b5c0b6, whose changes from 09311dc are documents,
plots and `signoff/pending`'s project rows, read every figure the same and
ended SIGNOFF OPEN with exit 0 in 2,285 s and 170.4 CPU-minutes, its
longest call the adder at ff (18.7).

The flow bench and its fault add 18.2 CPU-minutes to a whole run, so the
158.1 and 170.4 CPU-minutes of the two whole runs above would come to about
176 and 189, near the 200 of the budget. The flow fault (`flow-derate-typo`,
the late derate typed 1.005 for 1.05) was checked by applying its patch to a
copy of the tree and running the flow bench there, which read derate_pct =
0.5 against the row's 5 in 348 s of wall time. It has not been through a
`signoff run` yet.

The machine's speed is not constant: the same settling deck at ss took 1.06 s
a cycle in this run and 1.47 s a cycle in a run with eight calls of other
work beside it, and 2.6 s a cycle in a run before this one, so CPU figures of
different runs do not compare one to one. Against the run before the split
(295 CPU-minutes) the loop's two runs are separate calls, the jitter and
ripple runs left the model bench, so the R1 fault reruns only the block runs
and the loop model (about 2 CPU-minutes a corner), and the lock and noise
benches measure the ring and the blocks they need again themselves.

Each bench's `minutes` in `signoff/ringphase.toml` is at least twice its
largest call: vco 30, fa 70, loop 60, lock 50, model 15, noise 20, phases 20,
power 20, logic 5, flow 40. The flow runs OpenROAD with two threads, so on a
loaded machine its wall time comes near its CPU time.

Only a whole `signoff run` that ends in SIGNOFF PASS signs the design off.
Until then `signoff/pending` lists every figure that is not met, and every
row, block and fault of the specification that is not built yet.

## Use

Two commands do all the set-up on a fresh machine (a Python venv under
`build/`):

```
make demo     # the loop and lock benches at tt side by side, and doc/plots/lock_transient.png
make check    # pytest, then signoff run on signoff/ringphase.toml and the CPU report
make startup  # the power-on case at ff and -40 C
make wireload # every bench at wload = 2, then doc/wireload.md against the last whole run
make crossings # the vco, phases, model, cp and fa benches at four crossings, then doc/crossings.md
make fa-sweep # the adder deck at ss for every w of 40 to 63, then doc/fa_sweep.md
```

`make crossings BENCHES=fa CASES=ss-cold` reruns a part and keeps the other
call folders. The crossings are ss at -40 C, ff at 110 C and 0.665 V, and ss
and ff with the passives swapped.

`PYTHONPATH=model build/venv/bin/python benches/plot_noise.py RUN doc/plots/phase_noise.png`
draws the phase noise by source from a noise bench's tt run folder.

`make demo` took 9 minutes (547 s) on an idle machine after the last whole
run, about as long as its longer call, the loop bench at tt.

`make bench BENCH=vco CORNER=ss` runs one bench at one corner while
designing.

`make flow` runs the flow bench alone (about 6 minutes on two cores), and
`make flow-plot` then draws `doc/plots/logic_layout.png` from its GDS.

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the ASAP7 models under `$PDK_ROOT`, and Icarus Verilog
(`.ci/run` installs Debian's package when it is missing). The benches are
Python scripts (numpy, scipy, matplotlib) that write plain ngspice decks, and
the logic bench runs cocotb on Icarus. The flow bench needs the OpenROAD
flow scripts under `$FLOW_HOME` with their asap7 platform, OpenROAD and Yosys
(with slang), and `make flow-plot` needs a Python with the klayout module in
`$PYTHON_EXE`.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off.

## Layout of the tree

| folder | contents |
|---|---|
| cells | one subcircuit a block, and the top `ringphase.sp` |
| benches | ngspice decks and the scripts of the command benches |
| model | the Python package `ringphase`: the phase-domain model, block measurements, simulation helpers |
| rtl | the control logic in SystemVerilog |
| flow | the logic's OpenROAD flow: configuration, constraints and the corner report step |
| tb | the cocotb bench, its plant model and the Icarus reset test |
| signoff | `ringphase.toml`, the locked limits copy, `pending` |
| tests | pytest cases, `cases/` (inputs written here), `faults/` (planted bugs) |
| doc | control logic, adder timing, design review, failures, the wire-load study, plots |
