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

RESULTS_TABLE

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
