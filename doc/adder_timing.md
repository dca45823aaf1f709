# Flying adder: s-domain timing

Every flop of the adder (select register, low accumulator, toggle and reset
synchronizer) is a TSPC flop clocked by sck, the buffered mux output s. A TSPC
flop precharges its second stage only while its clock is low, so the shortest
low time of s bounds the whole s domain.

## Low time of s on the smallest turn

On a pick the mux hands s from the old phase to the new one, and it makes
before it breaks, so s falls with the old phase and rises with the new one.
The old phase falls half a period plus its excess high time after it rose,
and the new phase rises one turn after it. The smallest turn is five steps
(w[5:3] = 5 and no carry), so

    t_low = 5 D - (4 D + e) = D - e,   D = T / 8,   e = (duty - 0.5) T

where T is the ring period. The register needs about 20 ps of sck low: in a
short run made for the review of the calibrated loop, a select flop loaded
like a select line captured with 20 ps of s low and failed at 16 ps, at ss at
110 C and at ss at -40 C with doubled wire loads.

| case (ss, 3.5 GHz, wload = 2) | duty | e | D - e | s low, measured |
|---|---|---|---|---|
| phase buffers skewed for the rising edge | 57.3 % | 20.7 ps | 14.9 ps | 17.7 ps (wload = 1) |
| phase buffers at 50 % duty | 51.0 % | 2.8 ps | 32.8 ps | 41.1 ps |

D is 35.6 ps at the 3.51 GHz that the fa bench's tuning run gives at ss. The
duty is the phases bench's worst phase at ss with wload = 2 (run at 3.0 GHz).
The measured low time is the fa bench's least over every pick of its 3.5 GHz
runs at ss (`s_low_min_ps`, schematic). It reads longer than D - e because the
mux's falling path is faster than its rising one. With the phase buffers at
50 % duty the margin over the register's 20 ps is about 21 ps measured, or
13 ps on the formula alone.

## Low accumulator

x[2:0] runs one pick ahead of the select, so its add has a whole pick, the
smallest turn of five steps (178 ps at 3.51 GHz), from one edge of sck to
the next. Its flops are TSPC too, and an input that falls must charge the
flop's first stage while sck is low, so the add must settle well before the
next edge. w is static while the adder runs, so the add is built for w held:

    c1 = x0 w0                    nand and inverter
    c2 = maj(x1, w1, c1)          one gate of x1, x0, with w1 and w0 as static switches
    t = x xor w                   switches that w holds, off the carry path
    d = not(rs and (t xor c))     one xor gate a bit, the reset in its stack
    dcy = not(rs and maj(x2, w2, c2))

so every flop input settles at most three gates after the flops, where the
ripple carry through two mirror adders took eight. The fa bench writes sck
and the four flop inputs and prints `acc_setup_min_ps`, the least time from
an input's last crossing to the edge of sck after it, over every run.

| case (fa bench, schematic) | least setup (ps) | latest input |
|---|---|---|
| tt, 3.0 GHz | 149.3 | dcy, w = 41 |
| ss, 3.0 and 3.5 GHz | 94.8 | dcy, w = 41 at 3.5 GHz |
| ff, 3.0 GHz | 166.2 | dcy, w = 41 |
| ss, wload = 2, 3.0 and 3.5 GHz | 71.4 | dcy, w = 41 at 3.5 GHz |
| ss, wload = 2, 3.5 GHz, ripple adder | 12.0 | df2, w = 41, picks wrong |

With the ripple adder and wload = 1 the same input settled 53 ps before the
edge and held. The shorter path moves the inputs sooner after an edge too:
the first moved 24.7 ps after it at ff (108.9 ps with the ripple adder at
ss with wload = 2), and every pick at every corner was right.

## One-hot restore

A static check reads whether exactly one select line is on. A select with no
line on stops s, and one with two lines four steps apart holds s high, so the
check does not wait for an edge of s. When the check has failed for the whole
of a chain of four slow gates (36, 54 and 82 ps at ff, tt and ss, 115 ps at
ss with wload = 2), it forces the reset state through rs and rsb: ph0's
enable on, every other enable and select off, accumulator and toggle cleared.
The next edge of s then comes from ph0 and loads one line, and the check
releases the adder just after that edge, as the reset synchronizer would.
The chain rejects the short zero- and two-line overlap of a normal pick.

The fa bench shows it at every corner with a run that starts with select
lines 2 and 6 set by `.ic` at w = 44. Every pick from the second accumulator
pattern on must be right.

## Open

- Mended: the low accumulator's carry path. At ss with doubled wire loads
  and the ring at 3.5 GHz, w = 41 had picked 57 of 73 phases wrong, because
  df2, at the end of the ripple carry through two mirror adders, fell only
  12 to 15 ps before the edge of sck and f2 kept its old state, so x[2:0]
  never carried. The add is now built for w held (Low accumulator above),
  and the fa bench at ss with `--at wload=2` picked every phase right at
  3.0 and 3.5 GHz, with the accumulator's inputs settled at least 71.4 ps
  before the edge of sck (`acc_setup_min_ps`, schematic), where the flop
  had failed at 12 ps and held at 53 ps.
- The check catches no line and two or more lines on, not a register that
  holds a valid one-hot state on every pick.
