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

- At ss with doubled wire loads and the ring at 3.5 GHz, w = 41 picked 57
  of 73 phases wrong with s low for at least 41.1 ps and no restore (fa
  bench, ss, `--at wload=2`, schematic). The select register captured every
  pick that its inputs asked for, but the low accumulator's third bit never
  set: its input df2, at the end of the ripple carry from f0 and f1 through
  two mirror adders, fell only 12 and 15 ps before the edge of sck, and the
  flop f2 kept its old state. x[2:0] then counted 0 to 3 and never carried,
  so every turn was five steps. With wload = 1 the same deck's df2 fell
  53 ps before the edge and f2 set (decks of the fa bench's w = 41 runs at
  3.5 GHz at ss, with the accumulator's nodes written out). The carry path
  needs a shorter chain, such as the sum bits of the 3-bit add computed with
  w[2:0] held, before the wire loads can double at 3.5 GHz.
- The check catches no line and two or more lines on, not a register that
  holds a valid one-hot state on every pick.
