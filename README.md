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
the same for every N. The flying adder uses m = 3 and n = 6, a one-hot
registered phase select decoded one pick ahead, and a mux that makes before
it breaks.

The control logic presets vctrl, searches the bands, counts Kv at two preset
levels, sets the pump trim, closes the loop and releases the flying adder on
lock. Its registers, sequence and lock rules are in `doc/control.md`.

## Results

Every figure below is from the schematic (nothing is drawn on ASAP7) or from
the model fitted to schematic block runs, and names its bench. All of them
come from the last whole `make check` on a clean clone (`.ci/run` on commit
56015fe, 8 cores), whose spec check ended OPEN with 21 of 25 items met and
the four flow rows, which are not built, in `signoff/pending`. The commits
after it changed only documents, comments, `signoff/pending`'s project rows
and the plots, which are drawn from that run.
The bench runs once a corner, and the vco bench at -40 and 110 C at each
corner. Corners are tt (0.700 V, 25 C), ss (0.665 V, 110 C, passives +20 %)
and ff (0.735 V, -40 C, passives -20 %).

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| range_low (GHz) | at most 2.5 | 0.92 | 0.61 | 1.40 | vco, schematic, worse of -40 and 110 C |
| range_high (GHz) | at least 3.5 | 9.80 | 8.67 | 11.09 | vco, schematic, worse of -40 and 110 C |
| band_overlap (%) | at least 5 | 82 | 86 | 82 | vco, schematic, worse of -40 and 110 C |
| lock_tt, lock: peak phase error (ps) | at most 25 | 9.7 | 19.0 | 6.4 | loop, transistor run, schematic |
| lock_count: cycles between feedback edges - N | 0 | 0 | 0 | 0 | loop, transistor run, schematic |
| lock_correction: charge after the 10 ps step / (Icp x 10 ps x 3) | 0.5 to 2 | 0.90 | 1.16 | 0.96 | loop, transistor run, schematic |
| settling: peak phase error, last 32 cycles (ps) | at most 25 | 6.8 | 3.5 | 4.5 | loop, settling run, schematic with behavioural ring and divider |
| static_phase_error (ps) | at most 15 | 6.2 | 3.2 | 4.3 | loop, settling run, as above |
| model_agreement (%) | at most 20 | 3.4 | 5.6 | 2.1 | loop, settling run against the model |
| bandwidth_low (MHz) | at least 4 | 5.23 | 8.79 | 4.26 | model, fitted at the corner, N = 10 to 14 |
| bandwidth_high (MHz) | at most 12 | 6.04 | 9.87 | 4.68 | model, as above |
| phase_margin (deg) | at least 55 | 69.4 | 65.7 | 63.0 | model, as above, after the 2 ns sampling delay and the vring pole |
| cold_start_stretch (us) | at most 5 (stretch) | 9.72 | 9.72 | 9.72 | model, the logic in Icarus around the corner's fitted plant, N = 12; missed |
| logic_bench: failed cases | 0 | 0 | | | logic, 15 cases in Icarus |
| logic_cases | at least 8 | 15 | | | logic |
| fa_tie (ps) | at most 30 | 23.1 | 22.6 | 22.7 | fa, schematic, w = 44, mismatch seed 20 |
| fa_range (ppm) | at most 200 | 25 | 93 | 26 | fa, schematic, w = 40, 41, 47, 63 |
| phase_spacing (ps) | at most 4 | 2.91 | 2.73 | 2.62 | phases, schematic, worst of 20 mismatch seeds |
| random_jitter (ps rms) | at most 4 | 3.31 | 3.11 | 3.02 | model estimate from simulated sensitivities and device noise, N = 12 |
| random_jitter_stretch (ps rms) | at most 3 (stretch) | 3.31 | 3.11 | 3.02 | as above; missed |
| supply_ripple_jitter (ps pp) | at most 6 | 1.03 | 1.45 | 0.58 | model, open-loop schematic run with the model's transfer |
| total_power (mW) | at most 24 | 1.52 | | | power, schematic, whole IP in lock at 3.0 GHz, w = 44 |

Not built yet, and listed in `signoff/pending`: the four flow rows. How every
row moves when the wire loads double is in `doc/wireload.md`.

Since that run the adder has a one-hot restore, and its bench runs w = 40 and
41 with the ring at 3.5 GHz at ss on the band and vctrl of a second tuning
run. There s is low for only 17.7 ps and the picks fail until the phase
buffers come to 50 % duty, so fa_range is in `signoff/pending` (381,336 ppm,
31 wrong picks, and the restore brought the adder back 16 times). At 3.0 GHz
the bench read fa_tie 22.7, 22.3 and 22.9 ps and fa_range 32, 65 and 11 ppm
at tt, ss and ff, with no wrong pick and no restore. A restore case that
starts with two select lines four steps apart read one-hot 273, 303 and
251 ps after the fault and picked every phase right from the second
accumulator pattern on (`signoff sim` of the fa bench at each corner,
schematic).

The loop is judged by two runs, as the whole transistor deck (about 1,000
devices) costs about 20 ms a time step in ngspice:

- The settling run has the detector, pump, filter, preset, regulator and
  bias on transistors, and a behavioural ring and divider fitted at the
  corner to the ring's own runs. It starts on the band nearest 3.0 GHz at
  vmid, N = 12 and vctrl = vmid, with 169 to 188 ps of phase error and the
  frequency where the regulator leaves vring at vmid (+11,300 ppm at tt,
  -19,000 at ss, +21,500 at ff). Its length follows the model's slowest
  closed-loop pole at the corner (162, 271 and 94 ns at tt, ss and ff),
  started from that same vring: it runs until the model's excursion stays
  within 2 ps, and its last 32 cycles give settling and static_phase_error
  (278, 423 and 212 cycles). A residual of 2 ps moves the mean over those
  cycles by at most 1.6 ps, against the 15 ps of the row. Over those 32
  cycles the phase error moved +0.029, -0.021 and -0.016 ps a cycle.
- The reference then steps 80 ps early. The model, started from the run's
  own vctrl, C1 node, vring and phase error, is compared with the run cycle
  by cycle until its response stays within 2 % of the step (124, 128 and 103
  cycles), and model_agreement is the largest difference over the step. The
  model holds the run's static error with a constant offset current; without
  it the figure reads 7.8, 7.1 and 8.3 %.
- The transistor run is the whole deck, flying adder included at w = 44,
  started in lock from the settling run's state and run for ten reference
  cycles with a 10 ps reference step at the fourth, at a 4.5 ps step at tt
  and ss and 2 ps at ff. At ff the main run stalled 7 ns in at 3 ps, and the
  bench ran its pre-runs and the main run again at 2 ps. Pre-runs of the
  whole deck with the reference held low set vctrl from the deck's own
  frequency to within 100 ppm (two at every corner). It starts -9.0, -7.1 and
  -5.5 ps from the deck's lock point and drifts -52, +29 and -24 ppm
  (frequency before the first reference edge against 3.0 GHz), and the phase
  error moves about 1.7, 1.6 and 0.6 ps a cycle before the step.

![lock transient at tt](doc/plots/lock_transient.png)

The plot is made by `benches/plot_lock.py` from the loop bench's tt waveforms
of that run (`make demo` makes it again from a new tt run).

### Model and trim

The model (`model/ringphase/loop_model.py`) is the charge-pump loop written
as its equations. It takes every parameter from block runs at the corner:
the filter read from the netlist with rfac and cfac, the regulator's gain and
pole, the ring's quadratic tuning on the band that band search picks for each
N, the Kv that the logic counts at the two preset levels, and the pump. With
the edges of a real detector the pump delivers only 0.57 (ff) to 0.78 (ss)
of its dc current per second of phase error, because its current takes part
of each pulse to build up, so the model takes this pulsed gain, measured at
N = 12 on its calibrated trim, and the trim law holds the dc unit x Kv at
2.75 uA x 5 GHz/V. At N = 10 the pulsed gain reads 3 to 6 % higher than at
N = 12, which the model does not follow.

| figure (model) | tt | ss | ff |
|---|---|---|---|
| bandwidth at N = 10, 11, 12, 13, 14 (MHz) | 5.69, 5.53, 5.81, 5.23, 6.04 | 8.79, 9.34, 9.00, 9.56, 9.87 | 4.26, 4.54, 4.68, 4.45, 4.36 |
| trim at N = 10 to 14 | 11, 9, 8, 7, 6 | 14, 11, 10, 9, 8 | 10, 9, 8, 7, 6 |
| bandwidth N = 14 / N = 10, trimmed and at a fixed 2 uA unit | 1.06, 1.52 | 1.12, 1.68 | 1.02, 1.30 |
| pump pulsed gain / dc current at N = 12 | 0.62 | 0.78 | 0.57 |
| regulator gain, vring pole | 1.03, 430 MHz | 1.00, 257 MHz | 1.04, 736 MHz |

### Phase spacing

The phases bench runs bias, regulator, ring, phase buffers, the divider with
its load copies, the PHY's first stage and the adder's first mux gate on
every phase, at the band and vctrl that calibration would choose for
3.0 GHz. It runs once without mismatch and then with seeds 1 to 20, each
device carrying a threshold offset of 15 mV / sqrt(nfin), and judges every
adjacent spacing against an eighth of that run's own period.

| figure (phases, schematic) | tt | ss | ff |
|---|---|---|---|
| worst adjacent spacing error, 20 seeds (ps) | 2.91 | 2.73 | 2.62 |
| without mismatch (ps) | 0.17 | 0.52 | 0.11 |
| worst seed | 8 | 9 | 8 |

The phase buffer's input device and its mirror diode set most of the error
in the first cut, and the ring's main and cross-coupling inverters the rest.
With the phase buffer enlarged alone, the worst seed read 4.0 to 4.4 ps, and
the ring at eight times its first cut brought it under 3 ps. Scaling every
device, resistor and capacitor of the ring alike keeps its Kv/f (1.80 to
3.20 /V at tt against 1.74 to 3.18 before, vco bench) and costs power (see
Power below). The phase buffer's input and the wire loads are a smaller part of
each ring node than on the first-cut ring, so the top of the range rose
(range_high 8.7 GHz at its worst, ss and 110 C, against 5.1).

### Random jitter (model estimate)

ngspice has no periodic noise analysis and its devices are silent in
transient, so random jitter is an estimate from simulated sensitivities and
device noise. It is never the jitter of a noiseless run. The model bench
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
| rj, 10 kHz to 125 MHz (ps rms) | 3.31 | 3.11 | 3.02 |
| ring, regulator, R1, pump, reference buffer (ps rms) | 1.61, 2.06, 1.96, 0.50, 0.04 | 1.66, 1.86, 1.77, 0.55, 0.05 | 1.36, 1.98, 1.79, 0.42, 0.03 |
| ring free-running at 1 MHz (dBc/Hz) | -89.9 | -88.7 | -92.3 |

The divider and the phase buffers are not in the estimate. The design
review's budget (2.2 ps ring, 1.6 ps R1 and pump, 0.8 ps buffers and
divider) had no line for the regulator, and R1 alone is over its share, so
the row is judged on the total. The stretch figure of 3 ps is missed.

![phase noise at tt](doc/plots/phase_noise.png)

The plot is made by `benches/plot_noise.py` from the `jitter_tt.dat` that
the model bench writes into its run folder.

### Supply ripple

One open-loop run at the N = 12 lock point has bias, regulator, ring, phase
buffers with their loads and the loop filter on transistors, with 10 mV at
100 MHz on VDD and vctrl held by the filter alone. The rising edges of ph0
over a ripple period are fitted to a line and a 100 MHz tone, and the
crossings of p0 split the tone into the ring's part and the phase buffer's
part. The ring's part passes through the model's 1/(1 + G) at 100 MHz, the
buffer's is added as it is, and the row reads twice the amplitude: 1.03,
1.45 and 0.58 ps peak to peak at tt, ss and ff. Most of the ring's
modulation arrives through the phase buffers' input load, which moves with
VDD, and not through vring, which carries under 0.2 mV of the ripple.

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
| regulator and ring | 0.840 |
| phase buffers | 0.369 |
| divider and its seven load copies | 0.151 |
| flying adder | 0.051 |
| reference buffer, detector, pump and filter | 0.053 |
| bias and preset | 0.051 |
| total | 1.515 |

The ring at eight times its first cut and the regulator's amplifier and
replica at sixteen times raised the regulator and ring from 0.099 to
0.840 mW (power bench at tt on the first-cut ring and regulator, then on
these). The whole stays far under the specification's 24 mW.

### Wire loads

`make wireload` runs every bench with a corner at wload = 2 and writes
`doc/wireload.md` (generated by `benches/wireload.py`), which gives every
row at wload 1 and 2 with its margin. With the wire loads doubled the ring's
range moved at most 6.9 % (range_high 8.12 GHz at its worst, ss and 110 C),
the overlap stayed above 79 %, the phase spacing read 2.65 to 2.72 ps, the
loop's bandwidth 4.16 to 10.21 MHz with at least 62.7 deg of margin, random
jitter 2.94 to 3.27 ps, ripple 0.58 to 1.80 ps and power 1.57 mW. Two
benches gave no figure at ss:

- The flying adder picked wrong phases at w = 44 (intervals of a whole ring
  period), the s-domain weakness of DR-17, which is not mended yet.
- The loop bench's pre-runs did not bring the whole deck within 100 ppm in
  four runs, so it stopped before its figures. The loop itself was not seen
  to fail.

### Power-on

`make startup` runs bias, regulator, ring and phase buffers at ff and -40 C
with VDD, the bias current, vctrl and the band bits ramped from 0 and no
initial condition. Every case oscillated with its phases in order (run outside
the whole run, on the cells of commit 56015fe):

| case | first full-swing cycle (ns) |
|---|---|
| band 0, 1 ns ramp | 2.05 |
| band 0, 50 ns ramp | 45.10 |
| band 31, 1 ns ramp | 2.76 |
| band 31, 50 ns ramp | 45.57 |

### Other figures that have no row yet (schematic)

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| Kv/f at vmid, -40 and 110 C, bands that reach 2.5 to 3.5 GHz (1/V) | 1.80 to 3.20 | 2.32 to 4.00 | 1.47 to 2.57 | vco |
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
run (commit 56015fe):

| bench | what the figures need | cost at the step they need | floor (CPU-min) | last run (CPU-min) |
|---|---|---|---|---|
| vco, six calls | every band at the window's ends and vmid, and the two Kv levels on the bands that reach 2.5 to 3.5 GHz, after the measured settling | at 4.5 ps, the longest step under the phase buffers' fastest edge | 34.1 (the schedule is at its floor) | 34.1 |
| fa, three calls | whole patterns at w = 63, 47, 41, 44 and four of w = 40 (77 ns), and one tuning run for band and vctrl | 4.5 ps at tt and ss, 3 ps at ff, where 3.5 ps stalls; tuning at 2 ps (3 ps at ff) | 52.6 (taken as measured) | 52.6 |
| loop, tt | fit and block runs (3.3 min), 402 settling-run cycles (278 to settle within 2 ps, 124 of response), one pre-run and 46.6 ns of the whole deck | 2.8 s a settling cycle at 10 ps; 12.8 s/ns at 4.5 ps | 33.2 | 34.5 |
| loop, ss | as tt, 551 settling-run cycles (423 + 128) | 2.6 s a cycle; 13.6 s/ns at 4.5 ps | 39.2 | 40.5 |
| loop, ff | as tt, 315 settling-run cycles (212 + 103), and the whole deck at 2 ps, where 3 ps stalled 7 ns into the main run (about 8 minutes lost) | 2.9 s a cycle; 26.9 s/ns at 2 ps | 41.8 | 50.1 |
| model, three calls | block runs, the ring's kick and noise runs (about 3 min), the loop's noise decks and the ripple run at the corner | 2 ps for the kicks, 3 ps for ripple (1.5 ps at ff) | 29.4 (taken as measured) | 29.4 |
| phases, three calls | band search, and 21 runs of 0.6 ns settling and 2.3 periods | 3 ps | 16.7 (taken as measured) | 16.7 |
| power, tt | fit, one pre-run and 11.8 ns of the whole deck | about 16 s/ns at 4.5 ps | 6.0 (taken as measured) | 6.0 |
| logic | 15 cases in Icarus | | 0.4 | 0.4 |
| faults | the model at three corners (R1 fault), the phases bench at three corners (ring fault) and the logic (band-search fault) | | about 47, the model's and phases' calls once more | not ended when this was written |
| all | | | 253.4 without the faults, about 300 with them, so the bound is about 345 | 264.3 without the faults |

On 8 cores `.ci/run` took about 58 minutes of wall time up to the fault runs, which were still running when this was written (the R1 fault reruns the model bench, about 10 CPU-minutes a corner, and the ring fault the phases bench, about 6), so the run's whole CPU total and its verdict line are not in this README. By then the ring fault had read 28.0, 17.8 and 49.8 ps of spacing error at tt, ss and ff (limit 4), and the R1 fault 10.9 and 16.6 deg of margin at tt and ss (limit 55), with its ff call still running.

The fa bench's restore case and, at ss, its 3.5 GHz tuning run and codes
came after that run. One call took 16.2, 20.9 and 24.5 CPU-minutes at tt, ss
and ff (`signoff sim`, three calls side by side with other work on the
machine), and at ff the w = 63 deck stalled 0.28 ns in at 3 ps and ran at 2 ps.

The machine's speed is not constant, so CPU figures of different runs do not
compare one to one. Against the previous whole run (248.5 CPU-minutes) the
phases and power benches, the jitter and ripple parts of the model (about 5
CPU-minutes a corner, run again by the R1 fault) and the ring's fault are new.
The flying adder at ff fell from 33.1 to 22.5 CPU-minutes once its divider
output and tuning mux carried their next stages.

Not met: every loop call is over 30 CPU-minutes, because its floor is. The
loop's floor is the settling run that its slowest pole asks for, at 10 ps
(the longest step that holds on every corner) plus ten cycles of the whole
deck. The whole run is within its bound, but a machine with two cores would
need well over two hours for it, so the CPU budget stays open in
`signoff/pending` with the attempts made.

Each bench's `minutes` in `signoff/ringphase.toml` is at least twice its
largest call: vco 20, fa 70, loop 110, model 30, phases 20, power 20,
logic 5.


Only a whole `signoff run` that ends in SIGNOFF PASS signs the design off.
Until then `signoff/pending` lists every figure that is not met, and every
row, block and fault of the specification that is not built yet.

## Use

Two commands do all the set-up on a fresh machine (a Python venv under
`build/`):

```
make demo     # the loop bench at tt, both runs, and doc/plots/lock_transient.png
make check    # pytest, then signoff run on signoff/ringphase.toml and the CPU report
make startup  # the power-on case at ff and -40 C
make wireload # every bench at wload = 2, then doc/wireload.md against the last whole run
```

`PYTHONPATH=model build/venv/bin/python benches/plot_noise.py RUN doc/plots/phase_noise.png`
draws the phase noise by source from a model bench's tt run folder.

`make bench BENCH=vco CORNER=ss` runs one bench at one corner while
designing.

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the ASAP7 models under `$PDK_ROOT`, and Icarus Verilog
(`.ci/run` installs Debian's package when it is missing). The benches are
Python scripts (numpy, scipy, matplotlib) that write plain ngspice decks, and
the logic bench runs cocotb on Icarus.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off.

## Layout of the tree

| folder | contents |
|---|---|
| cells | one subcircuit a block, and the top `ringphase.sp` |
| benches | ngspice decks and the scripts of the command benches |
| model | the Python package `ringphase`: the phase-domain model, block measurements, simulation helpers |
| rtl | the control logic in SystemVerilog |
| tb | the cocotb bench, its plant model and the Icarus reset test |
| signoff | `ringphase.toml`, the locked limits copy, `pending` |
| tests | pytest cases, `cases/` (inputs written here), `faults/` (planted bugs) |
| doc | control logic, design review, failures, the wire-load study, plots |
