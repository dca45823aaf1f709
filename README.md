# ringphase

ringphase is clock IP for the PHY of a wide stacked-memory interface. A
supply-regulated ring PLL runs at 3.0 GHz (2.5 to 3.5 GHz) from a 250 MHz
reference and gives eight equally spaced phases. A flying adder built from
transistors derives the controller clocks (1.52 to 2.40 GHz) from those phases.
It is a pre-layout design on the ASAP7 predictive FinFET models at 0.70 V
+-5 %, from -40 to 110 C.

```
ref 250M -> refbuf -> pfd -> cp -> lpf (vctrl) -> reg (vring) -> ring -> phbuf -> ph[7:0] -> PHY
                       ^      ^ Icp = N x unit(trim)  ^ ib         ^ band[4:0]       |
                       |      |  preset (vset) -> cp  |                              +-> fa -> fa_out
                       +- fb -+--------------- div (N = 10..14, from ph0) <-----------+    ^ w[5:0]
bias: 20 uA in, 20 uA to cp, reg and preset
```

The ring has four pseudo-differential stages with 32 binary-weighted capacitor
bands on all eight nodes, and its supply comes from a replica-biased
regulator that follows the loop filter. The pump current is N times a unit
that is trimmed from the measured oscillator gain, so the loop gain stays
the same for every N. The flying adder uses m = 3 and n = 6, a one-hot
registered phase select decoded one pick ahead, and a mux that makes before
it breaks.

## Results

Every figure below is from the schematic (nothing is drawn on ASAP7) and
names its bench. The bench runs once a corner, and the vco bench at -40 and
110 C at each corner. Corners are tt (0.700 V, 25 C), ss (0.665 V, 110 C,
passives +20 %) and ff (0.735 V, -40 C, passives -20 %).

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| lock_tt, lock: transistor run peak phase error (ps) | at most 25 | 12.6 | 19.2 | 6.0 | loop, transistor run, schematic |
| lock_count: cycles between feedback edges - N | 0 | 0 | 0 | 0 | loop, transistor run, schematic |
| lock_correction: charge after the 10 ps step / (Icp x 10 ps x 3) | 0.5 to 2 | 0.83 | 1.18 | 1.07 | loop, transistor run, schematic |
| settling: peak phase error, last 32 cycles (ps) | at most 25 | 8.7 | 10.6 | 5.5 | loop, settling run, schematic with behavioural ring and divider |
| static_phase_error (ps) | at most 15 | 7.8 | 9.9 | 5.5 | loop, settling run, as above |
| range_low (GHz) | at most 2.5 | 0.85 | 0.57 | 1.28 | vco, schematic, worse of -40 and 110 C |
| range_high (GHz) | at least 3.5 | 6.08 | 5.04 | 7.27 | vco, schematic, worse of -40 and 110 C |
| band_overlap (%) | at least 5 | 81 | 90 | 74 | vco, schematic, worse of -40 and 110 C |
| fa_tie (ps) | at most 30 | 24.5 | 25.1 | 25.1 | fa, schematic, w = 44, mismatch seed 20 |
| fa_range (ppm) | at most 200 | 53 | 128 | 17 | fa, schematic, w = 40, 41, 47, 63 |

The ff transistor-run figures come from the loop bench's own transistor run
started by hand from the whole run's ff settling waveforms, after the whole
run's ff call reached its time limit. The lock_correction figures at tt and ss
are the bench's present definition applied to the whole run's waveforms.

The loop is judged by two runs, as the whole transistor deck (about 1,000
devices) costs about 20 ms a time step in ngspice:

- The settling run has the detector, pump, filter, preset, regulator and
  bias on transistors, and a behavioural ring and divider fitted at the
  corner to the ring's own bench. It starts from the preset band, N = 12
  and vctrl = vmid with at least 100 ps of phase error and runs 300
  reference cycles.
- The transistor run is the whole deck, flying adder included at w = 44,
  started in lock from the settling run's state and run for ten reference
  cycles with a 10 ps reference step at the fourth. Its vctrl is first set
  from the whole deck's own frequency with the reference held low, so the
  ring starts within 300 ppm of 3.0 GHz. The run starts a few ps from the
  whole deck's own lock point, so the correction takes the charge of the
  three cycles before the step off the three cycles after it.

![lock transient at tt](doc/plots/lock_transient.png)

The plot is made by `make demo` (benches/plot_lock.py) from the loop bench at
tt.

Other figures that have no row yet (schematic):

| figure | tt | ss | ff | bench |
|---|---|---|---|---|
| Kv/f at vmid, -40 and 110 C (1/V) | 1.74 to 3.21 | 2.34 to 4.10 | 1.28 to 2.56 | vco |
| pump leakage into vctrl at N = 10 (ps) | 0.08 | 0.05 | 0.08 | cp, worst of the window ends and vmid |
| up and down mismatch (%) | 0.71 | 2.18 | 0.18 | cp |
| reset pulse (ps) | 56 | 83 | 38 | cp |
| preset levels (mV) | 353, 402, 450 | 338, 383, 429 | 370, 421, 473 | cp |
| pump unit at trim 0 and 15 (uA) | 0.79, 2.49 | 0.79, 2.43 | 0.81, 2.55 | cp |

CPU time of one bench call (one ngspice thread a run), from the last whole
run on 8 cores:

| bench | tt | ss | ff | notes |
|---|---|---|---|---|
| vco, -40 and 110 C | 10.2, 10.1 min | 9.6, 9.2 min | 14.0, 10.9 min | two runs side by side |
| cp | 3.0 min | 2.3 min | 2.2 min | no row reads it, so only `make bench BENCH=cp` runs it |
| fa | 20.8 min | 19.5 min | 31.6 min | two runs side by side |
| loop | 41.0 min | 38.7 min | stopped at 50 min | settling run 11.7 min, transistor run 16.1 min at tt |

The last whole run took 61 minutes of wall time and 216 CPU-minutes without
the ff loop call, which its 50-minute limit stopped while its transistor run
was under way, with every bench call running side by side. The loop bench now
has 90 minutes, and a whole run is expected to take about 70 minutes and 260
CPU-minutes, past the 30 minutes that CI aims at.

Only a whole `signoff run` that ends in SIGNOFF PASS signs the design off.
Until then `signoff/pending` lists every figure that is not met, and every
row, block and fault of the specification that is not built yet.

## Use

Two commands do all the set-up on a fresh machine (a Python venv under
`build/`):

```
make demo     # the loop bench at tt, both runs, and doc/plots/lock_transient.png
make check    # pytest, then signoff run on signoff/ringphase.toml
```

`make bench BENCH=vco CORNER=ss` runs one bench at one corner while
designing.

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
with ngspice 45 and the ASAP7 models under `$PDK_ROOT`. The benches are
Python scripts (numpy, scipy, matplotlib) that write plain ngspice decks.
The last line of `signoff run` is its verdict, and only SIGNOFF PASS is
signed off.

## Layout of the tree

| folder | contents |
|---|---|
| cells | one subcircuit a block, and the top `ringphase.sp` |
| benches | ngspice decks and the scripts of the command benches |
| model | the Python package `ringphase`: simulation helpers and measurements |
| signoff | `ringphase.toml`, the locked limits copy, `pending` |
| tests | pytest cases |
| doc | design review, failures, plots |
