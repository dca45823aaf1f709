# Lower random jitter: plan after review

This is the plan for bringing random jitter to 2.5 ps rms at every corner and holding the
regulator in saturation over the control window. It is not built. The review of its first form is
kept in `doc/design_review.rst` (RJ-1 to RJ-8), and the plan below carries its fixes.

## Where the jitter is

The noise bench (model estimate from simulated sensitivities and device noise, N = 12 at its lock
point, 10 kHz to 125 MHz) reads 3.09, 2.97 and 2.94 ps at tt, ss and ff in the whole run of
aee7d88. At tt the ring gives 1.50 ps, the regulator 1.86, R1 1.89 and the pump 0.49. All four sit
mostly between 1 and 10 MHz, around the 6.3 MHz closed-loop bandwidth. The regulator and R1 reach
the output through Kv / reg_gain, so both scale with Kv squared in power.

The ring's Kv/f depends on vring alone. A run of the ring with its phase buffers and 3 fF loads on
an ideal vring (outside the benches, schematic) reads:

| vring (V) | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 |
|---|---|---|---|---|---|---|
| Kv/f at tt (/V) | 5.8 | 4.0 | 2.6 | 1.6 | 1.0 | 0.7 |
| Kv/f at ss, 110 C (/V) | 4.1 | 3.1 | 2.1 | 1.4 | 1.0 | 0.8 |
| Kv/f at ff, -40 C (/V) | 7.8 | 5.0 | 3.0 | 1.8 | 0.9 | 0.6 |
| ring power at tt, band 13 (uW) | 75 | 139 | 227 | 342 | 484 | 658 |

With 750 ohm stage resistors Kv/f at 0.40 V falls to 1.75 /V, but the curve turns flat near
0.47 V and falls above 0.5 V, so the stage resistor stays at 500 ohm.

## Changes

- The band search and the Kv count aim at a target above vmid (vmid + 50 mV in the first form),
  where Kv/f is about 1.6 times lower and the ring runs on about 1.5 times the power. The bands,
  their overlap and the range ends do not change.
- Kv moves 5 to 8 % for 1 % of frequency there (RJ-2), so the trim is set from Kv at the real
  lock point, by a count around the locked vctrl, a finer band step or a lower target at ff. The
  model judges bandwidth and margin at the lock point's extremes (band residual, count step and
  drift after lock).
- A correction in the logic is the cheapest form of the count at the lock point. The band search
  already knows how far the chosen band's count at the target lies from N x f_ref, and Kv/f
  depends on vring alone, so the trim can scale the counted Kv by 1 + k x (that offset), with k
  near 6.5 (the review read 5.2 to 8.2 over the corners). The residual is then about 4 % at half
  a band, and the drift after lock is left to the bandwidth's margin, which the model must show
  at the drift's end.
- The trim's target Icp x Kv / N rises with the filter's lower impedance (RJ-1): R1 from 3.0 to
  2.0 k, C1 from 70 to 105 pF and C2 from 1.5 to 2.25 pF with the target at 3 uA x 5 GHz/V. The
  pump's unit DAC is sized from each corner's Kv at the target, crossings and temperature ends
  included (RJ-7), with a code of headroom at both ends.
- The Kv count runs 256 reference cycles or counts a faster ring-side clock (RJ-5), its levels stay
  clear of the window comparator's trips by more than offset and hysteresis (RJ-4), and the
  sequencer's waits follow the preset's measured settling with the larger C1 (RJ-6).
- The regulator's amplifier gets an output that swings to within one Vdsat of both rails (a second
  stage, a folded-cascode output or a level shift), budgeted from the pass gate's simulated Vsg
  span at ss and 110 C (RJ-3), so every amplifier, mirror and tail device keeps 20 mV over its
  saturation voltage across the window.

## Expected figures

Scaling the tt PSDs of today's noise bench by source (regulator and R1 by 1/1.6 squared, R1 by a
further 1/1.5, the pump by 1/2.4 and the ring by 1/1.5) gives 1.97 ps before the phase buffers and
the divider, so 2.5 ps holds if those two stay under about 1.5 ps together. The power rises by
about 0.15 mW against the 24 mW of its row.
