Design review
=============

The plan was read by reviewers who had no part in it, each hunting one kind of
failure, and worked by hand calculation. A second reading of the plan and the
specification added the SR cases below, and a review of the first loop added
DR-12 to DR-18, a review of the calibrated loop added DR-19 to DR-26
and the cause of DR-17, and a review of the signed-off design added DR-27
to DR-33. A plan to bring random jitter to 2.5 ps by locking higher on the
ring's tuning curve, with a larger pump unit, a lower filter impedance and a
regulator held in saturation, was read by one more reviewer who got only the
specification, the architecture and the plan, and who checked it with a loop
model of its own and small decks of the kit's devices (RJ-1 to RJ-8). The
first two readings simulated nothing. Each case
is kept here with its fix and the test or run that covers it, and a case that
nothing covers yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - ss at 110 C, N = 10: leakage of 0.5 % of Icp gives 20 ps of static
       phase error, plus the reset pulse against pump mismatch.
     - blocker
     - Leakage into vctrl from every device on it at most 0.1 % of Icp,
       reset pulse times mismatch at most 4 ps, skew 2 ps.
     - cp bench prints leakage at both window ends and vmid as ps at N = 10,
       every corner (0.03 to 0.08 ps at tt). The loop bench's settling run
       gives the static phase error at every corner (row
       static_phase_error), with the pump, the detector's reset pulse and
       the leakage of every device on vctrl on transistors. ``make
       crossings`` runs the cp bench at its six crossings, where the call
       at ff-rc-high loses an operating point and fails
       (``doc/crossings.md``, ``signoff/pending``); no row judges its
       leakage figures.
   * - DR-2
     - The first-cut filter ends at 49 to 52 deg once the sampling delay and
       the vring pole are deducted.
     - blocker
     - Margins stated after both deductions. Filter 3.0 k, 70 p, 1.5 p with
       the trimmed loop gain.
     - The model bench gives the margin for N = 10 to 14 at every corner,
       after the 2 ns sampling delay and the measured vring pole, with the
       filter read from the netlist. A model unit test compares the margin
       with the closed-form loop. The fault ``lpf-r1-decade`` must fail
       phase_margin. ``make crossings`` runs the model bench with the
       passives against the transistors (ss with rfac and cfac at 0.8, ff at
       1.2), where the margin read 65.9 and 66.2 deg (``doc/crossings.md``).
   * - DR-3
     - Pump current in proportion to N makes the loop gain grow 1.4 times
       from N = 10 to 14.
     - blocker
     - The pump unit is trimmed on every band search from the measured Kv.
     - vco bench prints Kv/f per band at vmid. The model bench prints the
       bandwidth for every N with the trim that calibration chooses, and the
       ratio of N = 14 to N = 10 with and without the trim. The cocotb cases
       ``kv_trim`` and ``cold_start_n10/12/14`` check the trim code against
       the plant's own Kv. The model takes the pump's pulsed gain (0.57 to
       0.78 of its dc current), which the trim law makes up for.
   * - DR-4
     - ss, N = 14: an end band that reaches 3.5 GHz only at the top of the
       window reads out of tolerance at vmid, so calibration refuses N = 14.
     - serious
     - Close the loop on the nearest end band and set cal_fail only if lock
       does not follow.
     - vco bench prints the end bands at vmid. The cocotb cases
       ``end_band_off_vmid`` (must lock) and ``no_band_fits`` (must set
       cal_fail and never release the adder).
   * - DR-5
     - A binary phase select passes through third phases and makes runt
       edges on s.
     - blocker
     - One-hot registered select decoded one pick ahead, make-before-break
       mux.
     - fa bench counts rising s edges per pattern and checks every pick at
       w = 40, 41, 44, 47 and 63.
   * - DR-6
     - At w = 41 and 43 a carry runs through six bits inside one 5D interval
       at ss.
     - serious
     - The low three bits run one pick ahead with a registered carry.
     - fa bench at w = 41 and 47 every corner. ``make fa-sweep`` runs every
       w of 40 to 63 at ss (``doc/fa_sweep.md``: every pick right, at most
       76.7 ppm).
   * - DR-7
     - The divider loads ph0 alone and skews it 2 to 6 ps.
     - serious
     - A copy of the divider's input load on ph1 to ph7.
     - The fa, loop and phases benches carry the divider and its copies, the
       PHY's first stage and the adder's first mux gate on every phase. The
       phases bench prints the spacing without mismatch beside the 20-seed
       worst (spacing_err_nominal_ps, 0.17 to 0.52 ps).
   * - DR-8
     - CI CPU time understated 2.5 times, and the whole transistor deck
       cannot settle within 30 minutes a corner.
     - serious
     - The loop is judged by the settling run and the ten-cycle transistor
       run.
     - The loop bench prints the CPU time of each run, and CI prints the
       figures.
   * - DR-9
     - Five search steps and four 256-cycle lock windows already take
       5.38 us.
     - minor
     - 64-cycle lock windows with the summed-error rule.
     - ``model.cold_start_us`` at every corner, the cocotb cold start at
       N = 12 around the corner's fitted plant. It reads 9.7 us, so the 5 us
       stretch figure is missed. Most of it is the bias and preset settle
       counts.
   * - DR-10
     - A loop 0.3 % off frequency reads locked under a frequency-only
       detector.
     - minor
     - Lock needs the error summed over four windows within one count.
     - The cocotb cases ``slip_0p3_percent`` (must never read locked, or
       read lost) and ``sampling_noise`` (+-1 count, must lock).
   * - DR-11
     - The jitter budget adds up to more than its total.
     - minor
     - 2.2 ps ring, 1.6 ps R1 and pump, 0.8 ps buffers and divider. The
       estimate then found the regulator's own noise at vring, which the
       budget had no line for, and a first-cut ring at 4.5 ps. The ring is
       now eight times its first cut and the regulator's amplifier and
       replica sixteen times.
     - The noise bench's jitter by source at every corner (model estimate
       from simulated sensitivities and device noise): ring 1.4 to 1.7 ps,
       regulator 1.9 to 2.1 ps, R1 1.8 to 2.0 ps, pump 0.4 to 0.6 ps,
       reference buffer under 0.1 ps, 3.0 to 3.3 ps in all. R1 and pump
       together are over their 1.6 ps, and the regulator is outside the
       budget, so the budget itself does not hold and the row is judged on
       the total. The divider and the phase buffers are not in the
       estimate.
   * - SR-1
     - ss, 0.665 V: band search and the Kv measurement need three preset
       levels on vctrl and nothing makes them, so the IP cannot calibrate.
     - blocker
     - A preset block (VDD ladder, transistor buffer, two select bits). The
       pump's output legs are off while vpre is high.
     - cp and model benches print the three preset levels at every corner.
       The model bench measures Kv through them as the logic does, and its
       plant file carries them into the cold start.
   * - SR-2
     - A loop 4 % slow reads 61 or 62 counts a window and never sets lost.
       A loop 0.3 % slow passes the four-window rule.
     - serious
     - From loop closing on, keep a running fb-minus-reference count that is
       never cleared, and set lost when it moves more than one count from
       its value at lock.
     - The cocotb cases ``slip_4_percent`` and ``slip_0p3_percent``, each
       from a cold start and pinned after a lock.
   * - SR-3
     - N = 14 and w = 40 put s at 5.6 GHz, past the 4.8 GHz budget, while
       the FA is released.
     - serious
     - The s domain is budgeted for the ring at 3.5 GHz, with its least low
       pulse of one phase step less the phases' excess high time.
     - The fa bench at ss runs w = 40 and 41 with the ring at 3.5 GHz on
       the band and vctrl of its own tuning run, in ``fa.f_err_max_ppm``
       and ``fa.pick_errors``, in every whole run: every pick right, s low
       for at least 39.7 ps (last whole run). The stand-in with ideal
       phases is no longer the evidence.
   * - SR-4
     - A trim law of 2 uA x trim cannot reach 1.43 uA, so N = 14 runs 40 %
       hot.
     - serious
     - One law for pump, logic and model: unit = 0.8 uA + 0.12 uA x trim
       (0.8 to 2.6 uA, steps of 15 % or less).
     - cp bench prints the unit at trim 0 and 15 (0.79 and 2.43 to 2.55 uA).
       A unit test holds unit x Kv within 10 % for Kv from 3.8 to 12.5 GHz/V,
       which covers Kv/f of 1.3 to 4.1 /V from the vco bench at 3.0 GHz.
       The loop bench sets the trim code by this law.
   * - DR-12
     - The whole run took about 260 CPU-minutes, past what a 2-core machine
       can run in 120 minutes, and a collapsed time step in vco at ff and
       -40 C ran past its limit.
     - blocker
     - A floor table, then cuts toward it. One ngspice at a time in every
       bench call, and every bench's limit at least twice its CPU time. The
       loads that stalled the time step (the PHY's and the controller's
       inverters, the divider's load copy) carry their next stages, so the
       whole deck runs at 4.5 ps (3 ps at ff) and the adder at 4.5 ps at tt
       and ss; the settling run ends where its rows need; the vco bench takes
       the Kv levels on the bands that reach the output range.
     - The README's floor table and CPU table. ``make check`` prints every
       call's CPU time, fault runs included, and the calls over 30 minutes.
       The README gives the last whole run's total against the floor
       table's bound. The loop calls came under 30 CPU-minutes once the
       settling run and the whole deck became benches of their own
       (DR-25). A quiet whole run took 158.1 CPU-minutes with the faults
       before the flow was added. The last whole run, with the flow and its
       fault, took 210.5 on a machine loaded by other work, its longest call
       16.6, which two cores would need at least 105 minutes for, so the
       budget is open in ``signoff/pending`` until a quiet run reads it.
   * - DR-13
     - The preset reached C1 through about 10 k and R1 with a follower that
       slewed 70 pF at 0.14 V/us, so a Kv count read 28 to 34 % low and cold
       start needed about 11 us.
     - serious
     - The preset's follower now sits inside its amplifier's loop and the
       preset switch is a few hundred ohm. The measured settling sets the
       sequencer's counts.
     - The model bench prints the preset's settling at every corner, and
       ``doc/control.md`` keeps the counts. The cocotb ``kv_trim`` case runs
       with the measured slew and time constant.
   * - DR-14
     - The settling run was driven by up to half a band step of frequency
       offset, and 300 cycles left 6 to 10 ps of it at ss.
     - serious
     - The settling run's length follows the loop's slowest pole, and it
       ends with a reference phase step over which the model is compared.
     - The loop bench at every corner: the run's length follows the model's
       slowest pole, it prints its starting frequency offset and its slope
       over the last 32 cycles, and model_agreement compares the model with
       an 80 ps reference step (3.1, 6.8 and 2.5 % at tt, ss and ff).
   * - DR-15
     - An MSB band switch sized like the LSB cannot fail band_overlap.
     - serious
     - The ring's fault is a cross-coupling pair wired to the wrong phase,
       which must fail phase_spacing.
     - The fault ``ring-cross-coupling`` (Nxp1 and Nxn1 driven from p2)
       against the phases bench at every corner. Run by hand before it was
       planted, it read 28 ps at tt and 50 ps at ff.
   * - DR-16
     - Ripple at Kv/f of 3 /V might reach 6 ps (not confirmed).
     - minor
     - None. A run outside the benches read 1.8 to 2.5 ps. Most of the
       ring's modulation arrives through the phase buffers' input load,
       which moves with VDD, rather than through vring, so Kv x dvring reads
       low.
     - ``noise.ripple_pj_pp_ps`` at every corner: an open-loop run of bias,
       regulator, ring, phase buffers and loads with 10 mV at 100 MHz on
       VDD and vctrl held by the filter, carried through the model's
       1/(1 + G) at 100 MHz (0.6 to 1.5 ps).
   * - DR-17
     - The flying adder stalls with the real ring at 3.5 GHz at ss.
     - blocker
     - The phase buffers run at 50 % duty, so s stays low for about a whole
       phase step on the smallest turn, and a static one-hot check of the
       select lines forces the reset state when no line or two lines are
       on, until the next edge of s from ph0.
     - The fa bench at every corner, with w = 40 and 41 at 3.5 GHz at ss in
       ``fa.f_err_max_ppm`` and ``fa.pick_errors``: every pick right, s low
       for at least 39.2 ps at 3.5 GHz at ss, and a restore case started
       with select lines 2 and 6 on that picks right from the second
       accumulator pattern on. The phases bench prints the phases' duty
       (50.4 to 51.0 %). The budget is in ``doc/adder_timing.md``. With the
       wire loads doubled at ss, w = 41 at 3.5 GHz first picked 57 of 73
       phases a ring period late, because the low accumulator's third bit
       missed its setup at the end of its ripple carry. The add is now built
       for w held, and the fa bench prints the accumulator's least setup
       (``acc_setup_min_ps``): the wire-load study's fa call at wload = 2
       picked every phase right, with 71.4 ps of setup at ss
       (``doc/wireload.md``).
   * - DR-18
     - Mismatch alone takes one seed's phase spacing to the 4 ps limit.
     - serious
     - The phase buffer's input device (8 to 24 fins) and its diode (1 to
       3) set most of the error and were enlarged first, which left 4.0 to
       4.4 ps. The ring at eight times its first cut then brought it under
       3 ps.
     - The phases bench at every corner: one run without mismatch and 20
       fixed seeds of 15 mV / sqrt(nfin) on every device of the ring,
       regulator, bias, phase buffers, divider and their loads (2.7 to
       2.9 ps).
   * - DR-19
     - At tt in lock at N = 12, a write of N = 13 is taken at once, and the
       ring moves by up to 10.2 % while fa_rstb stays high and STATUS reads
       locked.
     - serious
     - A new N written while the sequencer calibrates, acquires or is
       locked restarts the calibration, as a start does: fa_rstb falls on
       the next edge and n takes the new value once the adder and the
       divider are held. In idle, hold or fail n takes it directly
       (``doc/control.md``).
     - The cocotb case ``n_write_in_lock`` (the ring within 1 % of N x f_ref
       on every edge where the adder runs or STATUS reads locked, then lock
       at N = 13), which fails on the earlier logic with STATUS locked just
       after the write.
   * - DR-20
     - W written in the cycle in which lock is declared moves w and raises
       fa_rstb on the same edge.
     - minor
     - w loads only while fa_rstb is low and the sequencer is not locked,
       so its last change comes at least one cycle before fa_rstb rises. A
       W written on the lock edge waits as W pending.
     - The cocotb case ``w_write_on_lock_cycle``, which fails on the earlier
       logic with w moving 50 to 61 on a released edge.
   * - DR-21
     - At ss the regulator's bias output sits at 0.104 V, so 15.5 uA arrives
       instead of 20, the amplifier's tail carries 202 uA at vmid instead of
       320, and at vctrl = 0.25 V the tail has 22 to 53 mV across it.
     - serious
     - A 20-fin bias diode at 1 uA a fin, the tail at 512 fins in weak
       inversion and an input pair of 1,536 fins at 20 nm, so the tail
       keeps 34 to 56 mV over its vdsat at tt, ss and ff and at least 7 mV
       at both ends of temperature. Not met: at the top of the window the
       input pair is up to 63 mV short of saturation at ss and 110 C, where
       the regulator's gain reads 1.59, and the mirror's N8 is up to 81 mV
       short at the bottom of the window at 110 C (a short deck outside the
       benches); the loop locks near vmid, where the gain is 0.98 to 1.04.
     - The model bench prints the delivered bias currents (ibcp, ibreg,
       ibpre), the regulator's gain and vring pole at both window ends and
       vmid, the tail's margin, vring's offset and the dropout at every
       corner.
   * - DR-22
     - The bandwidth reads 4.26 MHz at ff against 4 and 9.87 MHz at ss
       against 12, so the extremes lie 2.3 times apart and a passive
       crossing at ff can take the low end under 4 MHz.
     - serious
     - The trim law's product is 2.9 uA x 5 GHz/V (from 2.75), held in one
       place (``model/ringphase/codes.py``), with the logic's limits tested
       against it, so the worst margins of bandwidth_low and
       bandwidth_high come out about equal.
     - The model bench's bandwidth_low and bandwidth_high at every corner
       in the whole run, and at the passive crossings (ss with rfac and
       cfac at 0.8, ff at 1.2) by ``signoff sim`` of the model bench.
   * - DR-23
     - Four functions of the ripple path take the ripple frequency as a
       default argument fixed when the module loads, so a run at another
       frequency is fitted at 100 MHz.
     - minor
     - The ripple frequency is an argument through the whole path, and the
       fitted window holds as many whole ripple periods as 20 ph0 edges
       need.
     - Unit tests fit known tones at 100 and 200 MHz, and run the whole
       ripple path with ngspice stubbed to check that the deck's frequency
       and the fit's agree.
   * - DR-24
     - The vco bench loads each phase buffer with 2.5 fF, where the other
       benches carry the next stages.
     - minor
     - Repaired. The vco bench loads every phase with the divider's load
       copy, the adder's enabled mux gate driving 0.6 fF for its pair gate,
       and the PHY's first stage driving its 2 fF. Its decks over 4 GHz
       start at 3 ps, and a deck that stalls keeps the windows it finished
       and runs only the rest at the next step. The bottom, vmid and Kv
       levels run only on the bands that a row or the calibration needs.
     - The vco bench's six calls, and a unit test that its deck carries
       the next stages and no capacitor in their place on a phase.
   * - DR-25
     - The R1 fault reran the jitter and ripple runs with the model bench
       (about 10 CPU-minutes a corner), and every loop call held both loop
       runs (34.5 to 50.1 CPU-minutes).
     - serious
     - Four benches where there were two, with no figure and no limit
       changed: ``model`` (block runs, bandwidth, margin, preset settling,
       cold start), ``noise`` (random jitter by source and supply ripple),
       ``loop`` (the settling run, its phase step and the model comparison)
       and ``lock`` (the whole transistor deck from its own fitted ring,
       start point and pre-runs). Each simulates what it needs again and
       reads no result of another bench.
     - The CPU report of the last whole run in the README: every call
       under 30 CPU-minutes (the longest 16.6), 158.1 CPU-minutes in all,
       and the R1 fault reruns only the model bench (about 2 CPU-minutes a
       corner).
   * - DR-26
     - The ring's noise estimate takes its kick period from one unsettled
       cycle, so the kicks drift and miss the largest lobe of the impulse
       sensitivity, and the kicks run with vring held ideal. A corrected run
       at tt read about 1 dB more ring noise.
     - serious
     - The kick deck holds bias, filter and regulator, with vctrl held by
       the filter. The period is the mean of the settled cycles of a 6 ns
       probe, the kicks come four periods apart, 32 a node and 8 on vring,
       and every device whose source sits on vring is taken against vring's
       sensitivity. The bench fails when a lobe has fewer than four kicks.
       It prints the ring's power and its white figure against the thermal
       bound of an ideal ring at that power. Open: the estimate reads below
       that bound at every corner, and the cause is not found.
     - Unit tests on a sensitivity whose largest lobe sits late in the
       cycle (a plan from one early cycle with 12 kicks fails the coverage
       check), on the settled period and on the bound. The noise bench at
       every corner in the whole run.
   * - DR-27
     - The reference stops for 1 us while locked. Every part that can flag a
       loss runs on the reference, so the logic freezes with STATUS locked
       and fa_rstb high while the ring falls by 69 % (cocotb around the tt
       plant).
     - serious
     - A watch in the fb domain (``rtl/ref_watch.sv``) samples a reference
       toggle that moves on every second clk edge and flags the reference
       lost after six fb edges without a change. It is armed only in lock,
       clears fa_rstb's flop at once without a clk edge, and is released
       only from the reference domain. STATUS bit 6 is set, and the
       sequencer searches the bands again with auto-relock or holds
       without it.
     - Logic bench cases reference_stop_relock (adder held 35.1 and 39.6 ns
       after the last reference edge, within the 60 ns bound of
       ``doc/control.md``), reference_stop_hold, reference_stop_in_search,
       reference_stop_in_hold, fb_through_half_reference and
       fb_on_reference_edge (20,000 cycles with fb on the clk edge, no
       flag), and the Icarus reset test.
   * - DR-28
     - A 30 % drift over 20 us after lock leaves vctrl at 0.600 V, over the
       window's 0.55 V top, and an end band that reaches the target only
       outside the window locks there and releases the adder. No input of
       the logic sees vctrl.
     - serious
     - A window comparator on vctrl (``cells/vmon.sp``): two comparators
       against a VDD ladder, trips at 0.420 and 0.722 x VDD with one ladder
       step of hysteresis, self-biased. vlo and vhi pass two flops each
       (``rtl/window_watch.sv``). Lock needs vctrl inside for 128 cycles, and
       in lock an up and down count sets STATUS bit 7 and searches the bands
       again with auto-relock. An end band outside the window never locks
       and ends in cal_fail.
     - The vmon bench at tt, ss and ff, both temperature ends and both
       supply ends, with and without mismatch seed 20 (own rows
       vmon_hysteresis, vmon_margin and vmon_leakage). Logic bench cases
       drift_out_of_window, drift_out_without_relock,
       end_band_under_window, end_band_over_window,
       window_crossing_before_lock and chatter_at_trip_point, on the
       comparator's tt trip points. The model bench gives its cold start's
       plant the trip points of its own corner. The whole decks (lock,
       power) carry the comparator.
   * - DR-29
     - An N write on the edge where fa_rstb rises releases the adder for one
       reference cycle before it is held again.
     - minor
     - fa_rstb rises one edge after lock is declared, and only on an edge
       that keeps the state locked with no start, new N, cleared enable,
       loss, window exit or reference loss pending.
     - Logic bench cases n_write_near_lock_edge,
       start_near_lock_edge and enable_cleared_near_lock_edge, each at -2 to
       +2 cycles from the lock edge.
   * - DR-30
     - With the ring's nodes held at one level through 500 ohm and the real
       next stages on the phases, the cross-armed phase buffers oscillate
       on their own (3.5 to 15.7 GHz for levels of 0.13 to 0.22 V at ss and
       ff at -40 C). At power-on they gave about seven edges out of order
       before the ring's first full rise.
     - serious
     - Each assist stack reaches its rail through an enable device, so the
       loop through the eight restorers is open while en is low. The logic
       raises ph_en once the fb count has moved after the divider's
       release, and holds it low in idle and bias settle.
     - The vco bench's common-level deck at every corner, -40 and 110 C,
       0.665 and 0.735 V, equal levels from 0 V to the window's top and
       patterns 10 to 20 mV apart with a mismatch seed (own row
       phbuf_quiet, 0 edges). With en high the same deck still gives 3,329
       and 4,685 edges at ss and ff, -40 C. The power-on check judges ph0 to
       ph7 for order (``make startup``).
   * - DR-31
     - At ff, 110 C and rfac = cfac = 0.8 the model bench read bandwidth_low
       3.85 MHz at N = 11 with the trim at its top code for every N. The top
       code was already used at tt and 110 C and at ss.
     - serious
     - A fifth trim bit with the same base and step (0.8 uA + 0.12 uA x
       trim, 0 to 31): a 48-fin mirror leg in the pump, 31 limits in the
       logic, reset trim 8. The case reads 4.74 to 5.38 MHz with codes 15
       to 22. Open: at ff and -40 C with rfac = cfac = 1.2 the logic's Kv
       count reads low, the trim runs to 31 and bandwidth_high reads
       18.06 MHz against 12 (``doc/failures.md``, Pump trim range).
     - The model bench prints trim_headroom_min for the own row
       trim_headroom (at least 1), met in the whole run of 375e971 with 6,
       9 and 6 codes at tt, ss and ff. The bench ran at tt, ss and ff at
       -40 and 110 C with rfac = cfac = 0.8 and 1.2 by ``signoff sim``, and
       the crossing study holds ff and tt at 110 C with the passives at
       0.8 (``doc/crossings.md``). The logic bench's kv_trim_flat case
       needs a code of 16 or more.
   * - DR-32
     - The noise bench prints the ring's white figure beside "the thermal
       bound of an ideal ring", which is the figure of an ideal saturated
       inverter ring and no bound for a ring whose nodes charge through
       500 ohm. The estimator has never run on a ring that the formula
       describes.
     - moderate
     - The noise bench prints that figure as the ideal saturated-inverter
       ring's and the kT/C floor (2 kT/P) as the only bound.
     - The estimator runs unchanged on a plain ring of five kit inverters
       in pytest (``tests/test_ring_noise.py``), 5.81 against 6.95 kT/P at
       tt, 0.78 dB under and inside the case's 1.5 dB. The IP's ring reads
       5.41, 5.97 and 5.58 kT/P at tt, ss and ff, over the floor.
   * - DR-33
     - The fa bench judges the interval error at w = 44 alone. At w with
       gcd(w, 8) of 1 or 2 the grid alone gives 7/8 or 3/4 of a phase step,
       and with mismatch seed 20 the error read 2.8 ps under one step at
       w = 63 with the ring at 3.5 GHz at ss and 3.2 ps under it at ff for
       w = 53 and 61.
     - moderate
     - None to the circuit. The property rests on the phases' spacing.
     - The fa bench and ``make fa-sweep`` print the error against one
       phase step and the adder's own share for every code they run. At ss
       the odd codes read 0.93 to 0.98 of a step at 3.0 GHz (``make
       fa-sweep`` on 6f4c833), and w = 41 with the ring at 3.5 GHz reads
       36.5 ps against its 35.7 ps step (fa bench at ss on 15682a8), so
       the case stays listed in ``signoff/pending`` as fa-step-margin.
   * - DR-34
     - Calibrated at -40 C and run at 110 C, ff reads 3.3 MHz, since Kv falls.
     - serious
     - Half the pump's reference from a PTAT core.
     - Held bench rows at tt, ss and ff.
   * - RJ-1
     - The plan scales the pump's unit DAC by 2.4 to pay for a 1.5 times lower
       R1, but the trim sets the unit from the measured Kv so that Icp x Kv / N
       meets its fixed target, so the DAC's scale only moves the chosen code.
       With R1 at 2.0 k the crossover falls from 4.69 to 3.19 MHz, and the
       closed-loop bandwidth reads 4.55 MHz at tt and 3.63 to 3.96 MHz at ff
       with the passives at 0.8, under the 4 MHz of its row.
     - serious
     - Raise the trim's target by the same 1.5 (3 uA x 5 GHz/V) in the logic, the
       model and the architecture, and test the trimmed Icp x R1 x Kv / N rather
       than the DAC code.
     - None yet. The plan is not built.
   * - RJ-2
     - Kv/f falls steeply above vmid, so Kv at lock moves 5.2 to 8.2 % for 1 %
       of frequency offset (3.3 to 3.6 % at vmid). At ff and N = 14 half a band
       above the target puts vctrl 20.5 mV high, where Kv is 0.74 of the count,
       and the bandwidth reads 3.37 to 3.95 MHz with the trim and count errors.
       At ss and N = 14 half a band below plus the drift after lock gives 1.50
       times the counted Kv and 16.3 MHz against 12.
     - serious
     - Trim from Kv at the real lock point (a count around the locked vctrl, a
       finer band step, or a lower target at ff), and judge the model's bandwidth
       at the lock point's extremes (band residual, count step and drift), not at
       the target.
     - None yet. The plan is not built.
   * - RJ-3
     - A higher-threshold pass gate with more fins cannot hold the amplifier's
       pair at the top and the mirror at the bottom both in saturation. At ss and
       110 C the gate node must rise 83 mV at the window's top and fall 101 mV at
       its bottom, a 184 mV smaller Vsg span, but a flavour step moves Vsg nearly
       equally at both ends (+63 and +68 mV from slvt to lvt), and the span has a
       floor of about 88 mV even at 4096 fins (282 starting points tried).
     - serious
     - Change the amplifier instead: a second stage, a folded-cascode output that
       swings to within one Vdsat of both rails, or a level shift between the
       amplifier and the pass gates, with its swing budgeted from the pass gate's
       simulated Vsg span at ss and 110 C (180 to 210 mV for 192 to 256 fins).
     - None yet. Listed in ``signoff/pending`` as reg-headroom.
   * - RJ-4
     - The Kv count's high level (target + 50 mV) is 0.4825 V at ss and 0.665 V,
       2.4 mV over the window comparator's high trip (0.722 VDD), and 5.4 mV
       under it at tt, less than the hysteresis. A preset tap from the VDD ladder
       for 0.50 V at tt sits 5.1 to 5.7 mV under the trip at every corner.
     - moderate
     - Keep the count's levels clear of the trips by more than the comparator's
       offset and hysteresis, or hold the window watch off during preset and
       counting and say so in the sequencer, with a logic case at ss where vctrl
       sits over vhi during the count.
     - None yet. The plan is not built.
   * - RJ-5
     - At the higher target the two counts over 128 reference cycles differ by
       19 to 21 instead of 31 to 34, so one count at each level gives 9.4 to
       10.4 % of Kv error, the whole 10 % of the trim's tolerance at ff before the
       DAC's own step.
     - moderate
     - Count 256 reference cycles or a faster ring-side clock, and state again the
       trim tolerance that the bandwidth budget uses.
     - None yet. The plan is not built.
   * - RJ-6
     - With C1 at 105 pF the preset's settling time constant grows from about
       1 to 1.39 us at tt and 1.72 us at ss, so with the present waits the 100 mV
       count span reads 87.8 and 80.3 mV, Kv reads 12 to 20 % low, the pump is
       trimmed high and the bandwidth rises, which adds to RJ-2's ss case.
     - moderate
     - Measure the preset's settling again and rescale the sequencer's waits in the
       same change, or lower the preset path's resistance by 1.5.
     - None yet. The plan is not built.
   * - RJ-7
     - The unit each corner needs rises by 2.36 at tt, 2.20 at ss and 2.59 at
       ff, not 2.4 alike, so the corner that sets the top of the trim range moves
       from ss to ff and the range misses 2.4 times the old one by about half a
       code at each end.
     - minor
     - Size the DAC from each corner's Kv at the target, the crossings and both
       temperature ends included.
     - None yet. The plan is not built.
   * - RJ-8
     - The lock point's distance to the high trip is 47 mV only at nominal. At ss
       and N = 14 half a band plus the count step puts it 28.6 mV over the target,
       19 mV from vhi.
     - minor
     - State the margin at the extreme lock point with the comparator's offset.
     - None yet. The plan is not built.
