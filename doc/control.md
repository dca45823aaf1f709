# Control logic

The control logic calibrates the loop from a cold start, closes it, watches
lock and releases the flying adder. It is synthesisable SystemVerilog in
`rtl/`: `ctrl.sv` (registers and sequencer) with `fb_counter.sv` (the fb
domain), `lock_detect.sv`, `pump_trim.sv`, `ref_watch.sv` (the reference
watch) and `window_watch.sv` (the window watch). It runs on the reference clock
(clk = ref, 250 MHz), and fb is a second clock domain. Every output to the
analog blocks comes from a flop, so decode glitches never reach them.

## Ports

| port | direction | width | reset | function |
|---|---|---|---|---|
| clk | in | 1 | | reference clock |
| rst_n | in | 1 | | asserted asynchronously, released through two flops |
| fb | in | 1 | | divider output |
| vlo | in | 1 | | vctrl under the window's low trip point (vmon), asynchronous |
| vhi | in | 1 | | vctrl over the window's high trip point (vmon), asynchronous |
| psel, pwrite | in | 1 | | register access, one cycle |
| paddr | in | 3 | | register address |
| pwdata | in | 16 | | write data |
| prdata | out | 16 | 0 | read data, valid the cycle after psel with pwrite low |
| band | out | 5 | 16 | ring band code |
| n | out | 4 | 12 | divider ratio and pump current in units (icp) |
| trim | out | 5 | 8 | pump unit trim |
| sel | out | 2 | 00 | preset level |
| vpre | out | 1 | 1 | preset on, pump legs off |
| div_rstb | out | 1 | 0 | divider held in reset while low |
| fa_rstb | out | 1 | 0 | flying adder held in reset while low |
| w | out | 6 | 44 | flying-adder step |
| ph_en | out | 1 | 0 | phase buffers' assists on (phbuf en) |

## Registers

| address | register | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 start, 2 auto-relock, 3 band override, 4 manual trim | 0 | start is a pulse and reads 0 |
| 1 | N | 3:0 | 12 | 10 to 14 are taken, any other value is refused and sets the N error. A new N while the loop calibrates or runs restarts the calibration |
| 2 | ICP_TRIM | 4:0 | 8 | a write sets the manual trim, a read gives the trim output |
| 3 | W | 5:0 | 44 | 40 to 63 are taken, any other value is refused and sets the W error. A write while the adder runs waits as W pending |
| 4 | BAND | 4:0 | 16 | a write sets the override band, a read gives the band output |
| 5 | STATUS | see below | 0 | writing 1 clears lost, cal_fail, ref lost, window and the two error flags |

| STATUS bit | meaning |
|---|---|
| 0 | busy (calibrating or acquiring) |
| 1 | locked |
| 2 | lost, kept until cleared or a new start |
| 3 | cal_fail, no lock within the timeout |
| 4 | end band, the chosen band is band 0 or 31 and misses 64 counts at vmid by more than 2 |
| 5 | W pending, a W write waits for the flying adder to be held in reset |
| 6 | ref lost, the reference stopped in lock, kept until cleared or a new start |
| 7 | window, vctrl left the window in lock, kept until cleared or a new start |
| 11:8 | sequencer state (0 idle, 1 bias, 2 preset, 3 search, 4 pick, 5 Kv low, 6 Kv high, 7 trim, 8 close, 9 acquire, 10 locked, 11 hold, 12 fail) |
| 12 | N error |
| 13 | W error |

n and w change only while the flying adder is held in reset.

- An N write while the sequencer is idle, held or failed goes to n within two
  cycles. In hold the loop is closed, so the ring moves to the new ratio with
  the adder held, and a start is needed to release it again.
- An N write that changes N in any other state (calibrating, acquiring or
  locked) starts a new calibration from the bias settle, as a start does.
  fa_rstb falls on the next edge, and n takes the new value one cycle later,
  once the divider is held too. STATUS reads busy from that edge on, never
  locked. Writing the N already held changes nothing.
- A W write goes to w while fa_rstb is low. From the edge that declares lock
  on, w is frozen, so its last change comes at least one cycle before fa_rstb
  rises. A write while the adder runs or on the lock edge is kept as W
  pending and goes to w the next time the adder is held (a loss of lock,
  enable cleared, a new start or a new N).

We restart on a new N in place of holding it pending, because the band and
the pump trim are both chosen for one N. A pending N would also have to wait
for the next start, and until then the N register would read a ratio that the
loop does not run. After a restart the caller waits for locked, as after a
start.

## Codes shared with the circuits

- Band code b switches in b units of capacitance on every ring node, so the
  frequency falls as the code rises.
- The pump runs N units (icp[3:0] = N) of unit = 0.8 uA + 0.12 uA x trim
  at 25 C, for trim = 0 to 31. The trim is chosen so that that unit x Kv is
  2.9 uA x 5 GHz/V. Half of the pump's reference follows absolute
  temperature, so after calibration the unit rises as the ring's Kv falls,
  and the law does not see it. With real pulses the pump delivers 0.57 to 0.79 of its
  dc current per second of phase error (model bench, every corner), so the
  loop gain comes out between 1.7 and 2.3 uA x 5 GHz/V. The product is set
  so that the lowest bandwidth (ff) and the highest (ss) lie about equally
  far inside their limits, because neither the pulsed gain nor R1 is trimmed.
  Codes 16 to 31 are there for the hot ring at ff, whose Kv count at 110 C
  asks for up to code 22 at N = 10, while the sign-off corners take 6 to 15.
- The preset block drives vctrl to 0.5000, 0.5714 or 0.6429 x VDD for
  sel = 01, 10 and 11 (vmid - 50 mV, vmid and vmid + 50 mV at 0.7 V), and
  to vmid for sel = 00. The pump's output legs are off while vpre is high.

## Sequence

Setting enable and then start runs the steps below, and a start while the
sequencer is busy is ignored. A new N restarts the steps at any point (see
Registers). Every wait is a count of
reference cycles, set by a parameter of `ctrl`. The preset counts are the
largest over the corners of the preset's measured settling (see Preset
settling below).

| step | sel | vpre | cycles | time | parameter |
|---|---|---|---|---|---|
| bias settle, divider held | 00 | 1 | 128 | 0.51 us | BIAS_CYCLES |
| preset to vmid | 00 | 1 | 416 | 1.66 us | PRESET_CYCLES |
| band search, five steps of settle and count | 00 | 1 | 5 x (8 + 1 + 64) | 1.46 us | BAND_SETTLE_CYCLES |
| Kv low, settle and count | 01 | 1 | 304 + 1 + 128 | 1.73 us | KV_SETTLE_CYCLES |
| Kv high, settle and count | 11 | 1 | 304 + 1 + 128 | 1.73 us | KV_SETTLE_CYCLES |
| preset to vmid before closing, C1 settled | 10 | 1 | 376 | 1.50 us | CLOSE_CYCLES |
| acquire, loop closed | 00 | 0 | at least 4 x 64 | 1.02 us | ACQUIRE_WINDOWS (timeout, 40 windows) |
| locked, fa_rstb high | 00 | 0 | | | |

The band search is a successive approximation from code 16. Each step counts
fb over 64 reference cycles against 64 at lock. A count above 64 means the
ring is fast, so the trial bit is kept and the code goes up. A count of 64 or
less clears it. The last kept trial and the last cleared one are the two
bands either side of the target, and the one whose count lies nearer 64 is
chosen. When every trial reads slow, band 0 has not been counted yet, so a
sixth count is made on it.

The Kv step counts fb over 128 cycles at sel 01 and again at sel 11. With a
count difference delta, Kv = delta x f_ref x N / 128 / 0.1 V, and the unit
that meets the target is 742.4 uA / (delta x N). `pump_trim.sv` compares the
product delta x N with thirty-one limits, 742.4 / (0.86 + 0.12 t) rounded up
for t = 0 to 30, so the chosen code is the one whose unit lies nearest the
target. No divider is needed. A difference of zero or less gives trim 31.

The Kv levels are about 98 mV apart at tt and 92 mV at ss, so Kv reads a
few percent low from the spacing, which moves the trim by at most one code.
Cold start takes 9.7 us in the bench, of which the bias and preset settle
counts take 6.0 us, so it misses the specification's 5 us stretch figure.

With band override set, the search is skipped and the BAND register is used.
With manual trim set, the Kv step is skipped and ICP_TRIM is used.

## End band and calibration failure

When the chosen band is band 0 or 31 and its count misses 64 by more than
two at vmid, the end-band flag is set and the loop is still closed on it,
because the band may reach the target elsewhere in the control window. In
every case cal_fail is set only when lock does not follow within 40 windows
(10.24 us). The sequencer then stops in its fail state with the preset at
vmid, the pump off and the flying adder held. A loop where no band fits
therefore ends with cal_fail and the flying adder never released. An end band
that reaches the target only outside the control window ends the same way,
because lock is never declared with vctrl outside it (see Window watch).

## Lock and loss of lock

The fb domain keeps a 10-bit binary counter and its Gray copy, and the Gray
value crosses into the reference domain through two flops. The fb domain has
its own reset release on the first two fb edges. All counts of the sequence
and of the detector are differences of that one synchronised value.

From loop closing on, the detector counts fb over 64-cycle windows and keeps
the errors (count - 64) of the last four.

- Lock is declared at the end of a window when the four errors sum to -1, 0
  or 1, none of them is 4 or more in size, and vctrl has been inside the
  control window for the last 128 cycles. The earliest lock is four windows
  after closing.
- A running count, fb minus reference cycles, is never cleared between
  windows. Its value is taken at lock.
- In lock, lost is set when a window error is 4 or more in size, when the
  four-window sum leaves -1 to 1, or when the running count moves more than
  one count from its value at lock.

A loop 4 % slow gives two or three counts a window, which the window rule
misses, and a loop 0.3 % slow passes the four-window sum. The running count
catches both within two slipped cycles (about 50 and 670 reference cycles).
The fb edges arrive near the reference edges in lock, so the sampled count
carries one count of noise, which all three rules tolerate.

On a loss the flying adder is held in reset at once. With auto-relock set,
the sequencer presets vctrl to vmid and runs the band search and Kv step again
before closing the loop, because a loss after a drift may need another band.
Without auto-relock it stays in its hold state with the loop closed and the
adder held, until a new start.

## Adder release

fa_rstb rises on the edge after the one that declares lock, so w, which is
frozen from the lock edge on, has been settled for a full cycle (DR-20). It
rises only on an edge where the state is LOCKED and stays LOCKED, so an N
write, a start, enable cleared, a loss of lock, a reference loss or a window
exit with auto-relock on that edge keeps the adder held (DR-29). A CTRL write
that clears enable or sets start acts on the sequencer one edge after it is
taken, and it holds the adder from the edge that takes it. The adder
therefore never runs in a cycle after which the state leaves LOCKED because
of a register write taken before that cycle.

fa_rstb is cleared asynchronously by the reference watch's flag, with no clk
edge (below), and by reset.

## Reference watch

Every part of the sequencer runs on the reference, so a stopped reference
freezes it. The reference watch (`ref_watch.sv`) runs on fb instead.

- In the reference domain a toggle changes on every second clk edge (every
  8 ns). In lock fb rises on the clk edge, so every other fb sample can land
  inside a transition of the toggle. The samples in between cannot, so a
  metastable sample costs one observation and never a run of them.
- In the fb domain the toggle passes two flops on fb's rising edge, and each
  synchronised sample is compared with the one before. With fb = f_ref a
  change is seen at least once in every three fb edges.
- After 6 fb edges with no change seen (QUIET_EDGES) the flag is set. The
  count covers the two fb edges that can pass without a change in lock, two
  for the synchroniser and two of margin.
- The flag clears fa_rstb's flop asynchronously (its clear is
  reset_n & !flag, both from flops), so the adder is held with no clk edge.

The flag is set no later than 10 fb edges after the last reference edge, four
for the last change to pass the synchroniser and the compare and six with no
change. While the reference is stopped the phase detector holds dn, so vctrl
falls and fb slows. We state the bound as 60 ns, which holds while fb stays
above 0.67 f_ref over that time. The tt plant held at dn from lock at
0.400 V loses 51 mV of vctrl and 13 % of fb in 40 ns, and 14 % in 60 ns (the
plant model alone, a short script outside the tree). The bench measured 35.1
and 39.6 ns from the last reference edge to fa_rstb low (Results).

The watch is armed only in lock, where fb = f_ref. Out of lock, fb can run
near f_ref / 2 during the preset or on a slow band in the search, and the
sampled toggle would then look still for many edges. Armed is a flop in the
reference domain, high on the edge after the state enters LOCKED. While it
is low the watch's counter, samples and flag are held cleared
asynchronously, and when it rises they are released on the next two fb
edges, as the fb counter's reset is. The flag is cleared only by armed
falling, never by fb, because fb stops while the divider is held.

In the reference domain the flag passes two flops. When the reference
returns, the synchronised flag and the lock detector's jump in the fb count
reach the sequencer on the same edge, so the reference loss is placed beside
start and a new N, ahead of the lock detector. It sets STATUS bit 6 and,
with auto-relock, presets vctrl and searches the bands again, as after a
loss of lock. Without auto-relock the sequencer goes to its hold state. Bit 6
is set from the synchronised flag on any edge in lock or on the edge after
it, so it is set even when the lock detector has moved the state one edge
earlier.

## Window watch

The window comparator (vmon) gives vlo while vctrl is under its low trip
point and vhi while it is over its high one. Each passes two flops on clk
(`window_watch.sv`), and vctrl is taken as outside while either is high.

- Lock is declared only when vctrl has been inside for the last 128 cycles
  (WINDOW_CYCLES, 0.51 us), counted by its own counter from the synchronised
  inputs. The sticky bit 7 plays no part, so a bit 7 left set does not block
  a later lock. An acquire whose lock rule is met with vctrl outside does not
  lock, and ends in cal_fail at its timeout.
- In lock an exit counter rises by three on a cycle outside and falls by one
  on a cycle inside. At 384 the exit fires, which takes 128 cycles of steady
  exit, plus two for the synchroniser. vctrl chattering across a trip point
  fires too, as long as more than a quarter of its cycles fall outside,
  where a count of consecutive cycles would never fire.
- An exit sets STATUS bit 7. With auto-relock the sequencer presets vctrl
  and searches the bands again with the adder held. Without it the state
  stays LOCKED with bit 7 set.

The count of 128 cycles is longer than the loop's slowest closed-loop
settling (about 270 ns at ss), over which a phase step or a supply
disturbance moves vctrl in lock. It is shorter than the four
windows from closing to the earliest lock, so the inside count never delays
a normal lock. vctrl's excursions in lock have not been measured against the
trip points on transistors yet.

The trip points come from vmon. The logic bench's plant
(`tests/cases/plant_tt.json`) takes the vmon bench's figures at tt, 25 C and
0.7 V without mismatch: vlo rises below 0.2933 V and falls above 0.3090 V, and
vhi rises above 0.5060 V and falls below 0.4899 V. The model bench runs the
same trip-point decks at its own corner and writes them into the plant of its
cold start.

## Phase-buffer enable

ph_en turns on the phase buffers' assists. It is low in reset, idle and bias,
and falls on the edge that enters idle or bias. After the divider's release
it rises once the synchronised fb count has moved by two, so the ring is
known to run before the assists can act. It then stays high through the
rest of the sequence, relocks, hold and fail included, until the sequencer
next enters idle or bias.

## Start and STATUS bits 6 and 7

A start or a new N clears bits 6 and 7, as it clears lost and cal_fail. A
write of 1 clears either bit, but an event on the same edge keeps it set.

## Reset

rst_n is asserted asynchronously and released through two flops on clk. Every
output is a flop with the reset value given under Ports, so nothing is
unknown once rst_n is low. The reference watch's fb-domain flops are cleared
through armed, which reset clears, so they need no fb edge either. Clearing
enable returns the sequencer to idle with the same outputs, except that band,
n and trim keep their codes. A state code outside the thirteen used returns
the sequencer to idle on the next edge.

## Bench

The logic bench (`benches/logic.py`, run as the command bench `logic`) builds
the logic in Icarus and runs the cocotb cases in `tb/cases.py` and the
reset test `tb/reset_tb.sv`. It prints `failures` (failed cases, reset test
included), `cases`, the cold-start time of each cold-start case and
`cpu_s`. It works in `$SIGNOFF_DIR`, or `build/logic` when run by hand.

The cases close the logic around a plant model in Python (`tb/plant.py`) that
turns band, vctrl, N and trim into fb edges. Each band's frequency is the
quadratic through its three points of the plant file, continued linearly
outside the window, and vring follows vctrl through the regulator pole. The
pump charges R1, C1 and C2 between reference and fb edges, and the preset
drives vctrl at its slew and time constant while vpre is high. The plant file
is shared with the model bench. Our own copy, `tests/cases/plant_tt.json`, is
typed in from the schematic figures at tt: bands 3 % apart with band 14 at
3.0 GHz at vmid, a common shape of 0.60, 1 and 1.33 times the vmid frequency
at 0.25, 0.40 and 0.55 V (Kv/f of 2.4 /V at vmid), the pump figures of the cp
bench, and the preset levels, slew, time constant and regulator pole that the
model bench measured at tt.

The plant also drives vlo and vhi from vctrl through the trip points and
hysteresis of its plant file, and a case can add a step or a sine to vctrl as
the comparator sees it. A case can stop the reference at its present level,
and it restarts with the opposite edge, and it can scale every band's
frequency for a drift. ph_en is checked on every falling clk edge of every
case: low in idle and bias, high whenever the adder is released, rising only
two fb edges or more after the divider's release, and falling only into idle
or bias. The logic bench refuses a plant file without trip points. The model
bench's plant files have none yet, so its cold start through `tb/run.py`
holds vlo and vhi low and says so.

| case | plant | checks |
|---|---|---|
| cold_start_n10, n12, n14 | tt | locks within 60 us, band within one of the nearest at vmid, trim within one of the law for the plant's own Kv, stays locked 10 us with no slipped cycle, vctrl inside the window |
| no_band_fits | every band at 0.3 times | cal_fail and end band set, closed on band 0, flying adder never released |
| end_band_off_vmid | band 0 reads 8 % slow at vmid, N = 14 | end band set, locks on band 0, stays locked, and ends with vctrl between the two trip points (recorded) |
| kv_trim | Kv/f of 2.0 /V, N = 13 | trim within one code of the law, unit x Kv within 15 % of the target |
| kv_trim_flat | Kv/f of 1.7 /V, N = 10, as flat as the ring at ff and 110 C | as kv_trim, and the trim is 16 or more |
| slip_4_percent | ring pinned 4 % slow | from a cold start never locked or lost within 1100 cycles, and after a lock lost within 1100 cycles |
| slip_0p3_percent | ring pinned 0.3 % slow | as above |
| sampling_noise | fb pin edges spread by +-300 ps across the reference edge | window errors of both +1 and -1 seen, and it still locks and holds |
| lost_and_relock | six fb edges swallowed in lock, auto-relock | lost and adder held within 1 us, then a relock with ph_en high throughout |
| bad_writes | tt | N of 9, 15, 0 and 0xFFFF and W of 39, 64, 0 and 0x8028 refused and flagged, nothing changed, flags cleared |
| w_write_while_running | tt | w unchanged and pending while the adder runs, applied once it is held |
| n_write_in_lock | tt | N = 13 written in lock at N = 12: STATUS reads busy at once, n moves only with the adder and divider held, the ring stays within 1 % of N x f_ref on every edge where the adder runs or the sequencer reads locked, then a lock at N = 13 on a band within one of the nearest, held 3 us |
| w_write_on_lock_cycle | tt | W = 61 written on the edge that declares lock, after W = 50: w never changes on an edge that leaves fa_rstb high, the adder leaves reset with w = 50, and 61 stays pending |
| override_and_manual_trim | tt | locks on the written band and trim |
| reset_in_search | tt | reset between clock edges in the search gives the reset outputs within 1 ps, clears the registers, and a new start locks |
| reference_stop_relock | tt, auto-relock | the reference stopped for 1 us in lock, twice at seeded phases in the cycle: fa_rstb low within 60 ns of the last reference edge and low while stopped, bit 6 set and not locked once it returns, a relock with bit 6 kept |
| reference_stop_hold | tt | as above without auto-relock: the hold state with the adder held, then a start locks and clears bit 6 |
| reference_stop_in_search | tt | the reference stopped for 1 us in the band search: the watch's flag never rises, bit 6 stays clear, the run ends locked or in cal_fail, and the adder never runs with the ring over 1 % off |
| reference_stop_in_hold | tt | the reference stopped for 1 us in the hold state after a loss of lock: no flag, no bit 6, the adder stays held, and a start locks |
| fb_through_half_reference | ring pinned and swept from 0.4 to 0.6 times N x f_ref over the preset | no flag and no bit 6, then a lock once the ring is free |
| fb_on_reference_edge | fb pin edges spread by +-20 ps across the reference edge | 20,000 cycles in lock with about half the pin edges early and half late: no flag, no bit 6, the adder never held |
| drift_out_of_window | every band drifting to 0.7 times over 20 us after lock, auto-relock | fa_rstb low 128 to 132 cycles after vhi rises, bit 7 set, not locked and not lost, a relock inside the window with bit 7 still set, then bit 7 cleared by a write |
| drift_out_without_relock | the same drift | bit 7 set, still locked with the adder running |
| end_band_under_window | band 31 reaches N x f_ref only at 0.204 V, N = 12 | the lock rule met in acquire, cal_fail and end band, the adder never released |
| end_band_over_window | band 0 reaches N x f_ref only at 0.578 V, N = 14 | as above |
| window_crossing_before_lock | vctrl as the comparator sees it moved 0.2 V up for 10 cycles, 50 cycles before the lock rule is met | the lock rule met at the next window end without a lock, lock at least 128 cycles after vctrl returned, then a release |
| chatter_at_trip_point | after lock, vhi's trip points moved to 5 mV over and 10 mV under vctrl, with 20 mV of 10 MHz ripple at the comparator | no stretch outside as long as 128 cycles, and bit 7 set within 4000 cycles |
| n_write_near_lock_edge, start_near_lock_edge, enable_cleared_near_lock_edge | tt | the write taken on each edge from two before to two after the lock edge of a plain cold start: the adder runs only in a LOCKED cycle after a LOCKED one (and before one, for CTRL writes), and w never moves on a released edge |
| reset test (Icarus) | none, fb absent, then at f_ref, then free-running | no output or watch flop unknown at any 100 ps sample from reset assertion on, three assertions (the second with the reference stopped after a lock), reset values checked, and fa_rstb low with the flag set 100 ns after the reference stops |

`tb/run.py` also runs a single cold start on another corner's plant file and
prints `cold_start_locked` and `cold_start_us`. A run that does not lock gives
the 60 us timeout as a lower bound, and a run that cannot start exits
non-zero:

```
build/venv/bin/python tb/run.py --plant FILE --case cold_start --n 12 --build DIR
```

## Results

From the logic bench (`signoff sim signoff/ringphase.toml logic`, the RTL in
Icarus 13 around the plant model with `tests/cases/plant_tt.json`), run with
the settle counts above:

| figure | value |
|---|---|
| failures | 0 |
| cases | 33 |
| cold start at N = 10, 12 and 14 (us) | 9.72, 9.72, 9.72 |
| reference stopped in lock, last reference edge to fa_rstb low (ns) | 35.1 and 39.6 |
| steady exit, vhi rising to fa_rstb low (cycles) | 131 |
| crossing 50 cycles before the lock rule, crossing's end to lock (cycles) | 169 |
| chatter at vhi's trip point, start to bit 7 (cycles) | 307 |
| end band 0 reading 8 % slow at vmid, vctrl in lock (V) | 0.437 |
| end bands 31 and 0 outside the window, vctrl where the lock rule was met (V) | 0.204 and 0.578 |
| fb on the reference edge, pin edges up to 20 ps early and late in 20,000 cycles | 9,708 and 10,291 |
| CPU time of the whole bench (s) | 47.3 |

The cold-start time is the same at every N because every step has a fixed
length and lock comes at the first chance, four windows after closing. The
window figures use the comparator's trip points at tt, and the end band that
reads 8 % slow at vmid locks 69 mV under the high trip point (0.506 V). The
cases have run with the tt trip points only. The model bench's cold start
runs at each corner with that corner's trip points.

The fault `tests/faults/ctrl-band-search.patch` inverts the comparison of the
band search. Applied to a copy of the tree, it took the bench to 29 failures
of 33 cases (`benches/logic.py` run by hand in the copy).

## Preset settling

The preset drives vset through a follower inside its amplifier's loop, and the
pump's preset switch puts vset on vctrl. vctrl follows within a few hundred
nanoseconds, while C1 behind R1 follows with the filter's own time constant.
A Kv count can start once vctrl has settled, because vring follows vctrl. The
loop should close only after C1 has settled too, because vctrl falls back to
the C1 voltage when vpre goes low.

The figures are from the schematic, in the model bench's preset transient
(filter as built, preset and pump on transistors, vctrl from 0 V through the
codes 10, 01, 11 and 10). A level counts as settled within 2 mV. The counts
are reference cycles of 4 ns with 25 % margin, rounded up to a multiple of 8.

| step | tt vctrl | tt C1 | ss vctrl | ss C1 | ff vctrl | ff C1 |
|---|---|---|---|---|---|---|
| 0 V to mid (10) | 0.83 us, 264 | 1.30 us, 408 | 1.31 us, 416 | 1.94 us, 608 | 0.49 us, 160 | 0.81 us, 256 |
| mid to lo (01) | 0.33 us, 104 | 0.77 us, 240 | 0.32 us, 104 | 1.15 us, 360 | 0.34 us, 112 | 0.39 us, 128 |
| lo to hi (11) | 0.60 us, 192 | 1.04 us, 328 | 0.96 us, 304 | 1.54 us, 488 | 0.35 us, 112 | 0.65 us, 208 |
| hi to mid (10) | 0.21 us, 72 | 0.79 us, 248 | 0.40 us, 128 | 1.19 us, 376 | 0.31 us, 104 | 0.45 us, 144 |

The sequence must wait the largest count over the corners: 416, 112, 304 and
128 cycles before a count on vctrl. Before the loop is closed it must wait the
C1 count of the last step, 376 cycles after hi to mid (608 if the loop closes
straight after the first preset to mid).
