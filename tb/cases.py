import heapq
import math
import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant as plant_model

# REGISTER MAP
CTRL, N, ICP_TRIM, W, BAND, STATUS = range(6)
ENABLE, START, AUTO_RELOCK, BAND_OVERRIDE, TRIM_MANUAL = (1 << i for i in range(5))
BUSY, LOCKED, LOST, CAL_FAIL, END_BAND, W_PENDING, REF_LOST, WINDOW = (1 << i for i in range(8))
ERROR_N, ERROR_W = 1 << 12, 1 << 13
STATE_IDLE, STATE_BIAS, STATE_PRESET, STATE_SEARCH = 0, 1, 2, 3
STATE_ACQUIRE, STATE_LOCKED, STATE_HOLD, STATE_FAIL = 9, 10, 11, 12
RESET_OUTPUTS = dict(band=16, n=12, trim=plant_model.TRIM_RESET, sel=0, vpre=1, div_rstb=0, fa_rstb=0, w=44, prdata=0,
                     ph_en=0)

LOCK_TIMEOUT_US = plant_model.LOCK_TIMEOUT_US
SLIP_LIMIT_CYCLES = 1100  # longest time a slipping loop may read locked
RING_TOLERANCE = 0.01  # ring against N x f_ref while locked or released
REF_LOSS_BOUND_NS = 60  # last reference edge to fa_rstb low, ten fb edges at up to 6 ns
WINDOW_CYCLES = 128  # inside before a lock and a steady exit in lock, WINDOW_CYCLES of ctrl


def plant_params(window=False):
    """The bench's plant; with window, a plant without the window comparator fails."""
    default = Path(__file__).parents[1] / "tests" / "cases" / "plant_tt.json"
    path = os.environ.get("LOGIC_PLANT", default)
    params = plant_model.load(path)
    if window and not plant_model.has_window(params):
        raise ValueError(f"{path}: no window comparator trip points")
    return params


def record(name, value):
    """Keep a figure of this case for the runner, one 'name value' line a figure."""
    path = os.environ.get("LOGIC_RECORD")
    if path:
        with open(path, "a") as handle:
            handle.write(f"{name} {value:.6g}\n")


class Bench:
    """Drives the reference clock and the plant's fb edges, and gives register access."""

    def __init__(self, dut, params, **plant_options):
        self.dut = dut
        self.params = params
        self.plant = plant_model.Plant(params, **plant_options)
        self.period_ps = round(1e12 / params["f_ref_hz"])
        self.cycles = 0
        self.fb_edges = 0
        self.fa_history = []  # (time in ps, fa_rstb)
        self.release_ps = None
        self.reference_on = True
        self.clk_level = 0
        self.last_rise_ps = None
        self.pins_near_edge = [0, 0]  # fb pin rises within 20 ps before and after a reference rise
        self.ph_en_errors = []
        self.window_pins = (0, 0)
        dut.clk.value = 0
        dut.fb.value = 0
        dut.vlo.value = 0
        dut.vhi.value = 0
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.tasks = [cocotb.start_soon(self._loop()), cocotb.start_soon(self._watch_fa()),
                      cocotb.start_soon(self._watch_ph_en())]

    def stop(self):
        for task in self.tasks:
            task.cancel()

    # PLANT AND CLOCK
    async def _loop(self):
        plant = self.plant
        dut = self.dut
        now = get_sim_time("ps")
        half = self.period_ps // 2
        next_rise = now + half
        next_fall = next_rise + half
        pins = []
        while True:
            wait_fb = plant.time_to_fb_s()
            fb_at = now + max(1, math.ceil(wait_fb * 1e12)) if math.isfinite(wait_fb) else math.inf
            t = min(next_rise, next_fall, fb_at, pins[0][0] if pins else math.inf)
            await Timer(t - now, unit="ps")
            plant.advance((t - now) * 1e-12)
            now = t

            if t == fb_at and plant.time_to_fb_s() < 0.5e-12:
                delay = plant.feedback_edge()
                if delay is not None:
                    self.fb_edges += 1
                    rise = now + round(delay * 1e12)
                    high = max(1, round(0.5 * plant.n / plant.ring_hz() * 1e12))
                    heapq.heappush(pins, (rise, 1))
                    heapq.heappush(pins, (rise + high, 0))
                    offset = (rise - next_rise + half) % self.period_ps - half
                    if -20 <= offset < 0:
                        self.pins_near_edge[0] += 1
                    elif 0 <= offset <= 20:
                        self.pins_near_edge[1] += 1
            # a stopped reference stays at its level, and its next edge after a restart is the opposite one
            if t == next_rise:
                if self.reference_on and not self.clk_level:
                    dut.clk.value = self.clk_level = 1
                    plant.reference_edge()
                    self.cycles += 1
                    self.last_rise_ps = now
                next_rise += self.period_ps
            if t == next_fall:
                if self.reference_on and self.clk_level:
                    dut.clk.value = self.clk_level = 0
                    plant.set_codes(
                        int(dut.band.value), int(dut.n.value), int(dut.trim.value),
                        format(int(dut.sel.value), "02b"), int(dut.vpre.value), int(dut.div_rstb.value),
                    )
                next_fall += self.period_ps
            while pins and pins[0][0] == t:
                dut.fb.value = heapq.heappop(pins)[1]
            window = (int(plant.vlo()), int(plant.vhi()))
            if window != self.window_pins:
                dut.vlo.value, dut.vhi.value = window
                self.window_pins = window

    async def _watch_fa(self):
        while True:
            await self.dut.fa_rstb.value_change
            await ReadOnly()
            self.fa_history.append((get_sim_time("ps"), int(self.dut.fa_rstb.value)))

    async def _watch_ph_en(self):
        """ph_en low in idle and bias, rising only after two fb edges from the divider, falling only into idle or bias."""
        dut = self.dut
        before = None
        released_at = None  # fb edges given when div_rstb was first seen high
        while True:
            await FallingEdge(dut.clk)
            if self.release_ps is None:
                continue
            state, ph_en = int(dut.state.value), int(dut.ph_en.value)
            div_rstb, fa_rstb = int(dut.div_rstb.value), int(dut.fa_rstb.value)
            when = f"{get_sim_time('ps') * 1e-6:.3f} us, state {state}"
            if not div_rstb:
                released_at = None
            elif released_at is None:
                released_at = self.fb_edges
            if ph_en and state in (STATE_IDLE, STATE_BIAS):
                self.ph_en_errors.append(f"{when}: ph_en high")
            if fa_rstb and not ph_en:
                self.ph_en_errors.append(f"{when}: adder released with ph_en low")
            if before is not None and ph_en and not before:
                if released_at is None or self.fb_edges - released_at < 2:
                    self.ph_en_errors.append(f"{when}: ph_en rose before two fb edges")
            if before is not None and before and not ph_en and state not in (STATE_IDLE, STATE_BIAS):
                self.ph_en_errors.append(f"{when}: ph_en fell")
            before = ph_en

    # REGISTER PORT
    async def wait_cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.wait_cycles(cycles)
        self.dut.rst_n.value = 1
        self.release_ps = get_sim_time("ps")
        await self.wait_cycles(3)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        return int(dut.prdata.value)

    async def start(self, n=12, flags=0):
        await self.write(N, n)
        await self.write(CTRL, ENABLE | flags)
        await self.write(CTRL, ENABLE | START | flags)

    # WAITS
    async def wait_fa(self, value, timeout_us):
        """Wait for fa_rstb to reach value; returns False on timeout."""
        if int(self.dut.fa_rstb.value) == value:
            return True
        edge = RisingEdge(self.dut.fa_rstb) if value else FallingEdge(self.dut.fa_rstb)
        timer = Timer(round(timeout_us * 1e6), unit="ps")
        fired = await First(edge, timer)
        return fired is not timer

    async def wait_status(self, mask, timeout_us):
        """Poll STATUS every 64 cycles until a bit of mask is set; returns the status or None."""
        end = get_sim_time("ps") + timeout_us * 1e6
        while get_sim_time("ps") < end:
            status = await self.read(STATUS)
            if status & mask:
                return status
            await self.wait_cycles(64)
        return None

    def us_since_release(self):
        return (get_sim_time("ps") - self.release_ps) * 1e-6

    async def wait_state(self, states, timeout_us):
        """Wait on falling edges for the sequencer to reach one of states; returns False on timeout."""
        end = get_sim_time("ps") + timeout_us * 1e6
        while int(self.dut.state.value) not in states:
            if get_sim_time("ps") > end:
                return False
            await FallingEdge(self.dut.clk)
        return True

    async def wait_until_cycle(self, cycle):
        """Wait for the falling edge after reference rise number cycle."""
        while self.cycles < cycle:
            await FallingEdge(self.dut.clk)

    def check_ph_en(self):
        check(not self.ph_en_errors, f"ph_en: {'; '.join(self.ph_en_errors[:3])}")

    # PLANT FACTS
    def target_hz(self, n):
        return n * self.params["f_ref_hz"]

    def nearest_band(self, n):
        ring = self.plant.ring
        return min(range(32), key=lambda b: abs(ring.frequency_hz(b, ring.vmid) - self.target_hz(n)))

    def expected_trims(self, band, n):
        """The law's trims for the Kv that the logic counts between the preset's two levels, from two
        fb counts under to two over, and that Kv. Each of the two counts carries one count of sampling
        noise, so their difference carries two."""
        levels = self.params["preset_levels_v"]
        ring = self.plant.ring
        kv = (ring.frequency_hz(band, levels["11"]) - ring.frequency_hz(band, levels["01"])) / plant_model.KV_SPAN_V
        delta = kv * plant_model.KV_SPAN_V * plant_model.KV_COUNT_CYCLES / (n * self.params["f_ref_hz"])
        trims = [plant_model.ideal_trim(kv * (delta + step) / delta) for step in (2, 0, -2)]
        return trims, kv


def check(condition, message):
    assert condition, message


# SHARED STEPS
async def cold_start(dut, n, params=None, flags=0, **plant_options):
    """Reset, start and wait for the FA release; returns the bench and the time to lock in us."""
    bench = Bench(dut, params or plant_params(), **plant_options)
    await bench.reset()
    await bench.start(n, flags)
    locked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    us = bench.us_since_release()
    status = await bench.read(STATUS)
    record(f"cold_start_n{n}_locked", int(locked))
    check(locked, f"N = {n}: no lock within {LOCK_TIMEOUT_US} us, STATUS {status:#06x}")
    check(status & LOCKED and not status & (LOST | CAL_FAIL), f"N = {n}: STATUS {status:#06x} after the release")
    return bench, us


async def hold_lock(bench, us, lost_before=False):
    """The loop must stay locked, the FA released, and fb must keep pace with the reference."""
    edges, cycles = bench.fb_edges, bench.cycles
    await Timer(round(us * 1e6), unit="ps")
    status = await bench.read(STATUS)
    check(int(bench.dut.fa_rstb.value) == 1 and status & LOCKED, f"lock lost while held, STATUS {status:#06x}")
    check(lost_before or not status & LOST, f"lost set while held, STATUS {status:#06x}")
    slip = (bench.fb_edges - edges) - (bench.cycles - cycles)
    check(abs(slip) <= 1, f"fb slipped {slip} cycles against the reference while locked")
    check(int(bench.dut.ph_en.value) == 1, "ph_en low in lock")
    bench.check_ph_en()


async def watch_edges(bench, samples):
    """Sequencer state, adder and divider controls and the ring after every reference edge."""
    dut = bench.dut
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        samples.append(dict(
            state=int(dut.state.value), fa_rstb=int(dut.fa_rstb.value), div_rstb=int(dut.div_rstb.value),
            n=int(dut.n.value), w=int(dut.w.value), ring_hz=bench.plant.ring_hz(), cycle=bench.cycles,
        ))


def check_outputs(dut, expected, when):
    for name, value in expected.items():
        signal = getattr(dut, name).value
        check(signal.is_resolvable, f"{when}: {name} is {signal}")
        check(int(signal) == value, f"{when}: {name} = {int(signal)}, expected {value}")


async def check_cold_start(dut, n):
    bench, us = await cold_start(dut, n)
    record(f"cold_start_n{n}_us", us)
    band = int(dut.band.value)
    nearest = bench.nearest_band(n)
    trims, kv = bench.expected_trims(band, n)
    trim = trims[1]
    loop_gain = plant_model.unit_a(bench.params, int(dut.trim.value)) * kv / plant_model.KV_TARGET
    dut._log.info("N = %d: locked %.2f us after reset release on band %d (nearest %d), trim %d (law %d), "
                  "unit x Kv / target %.3f", n, us, band, nearest, int(dut.trim.value), trim, loop_gain)
    check(abs(band - nearest) <= 1, f"N = {n}: band {band}, nearest at vmid is {nearest}")
    check(trims[0] <= int(dut.trim.value) <= trims[-1],
          f"N = {n}: trim {int(dut.trim.value)}, Kv {kv:.3g} Hz/V needs {trims[0]} to {trims[-1]}")
    await hold_lock(bench, 10)
    low, high = bench.params["window_v"]
    check(low <= bench.plant.vctrl <= high, f"N = {n}: locked with vctrl {bench.plant.vctrl:.3f} V outside the window")


async def check_slipping(dut, factor):
    """Ring pinned at factor x N x f_ref, from a cold start and then after a lock: it must never stay locked."""
    n = 12
    params = plant_params()
    slow_hz = factor * n * params["f_ref_hz"]

    bench = Bench(dut, params, pinned_ring_hz=slow_hz)
    await bench.reset()
    await bench.start(n)
    await bench.wait_status(LOST | CAL_FAIL, LOCK_TIMEOUT_US)
    await Timer(5 * 1_000_000, unit="ps")
    status = await bench.read(STATUS)
    check(int(dut.fa_rstb.value) == 0, f"pinned from the start: FA released at the end, STATUS {status:#06x}")
    check(not status & LOCKED, f"pinned from the start: reads locked at the end, STATUS {status:#06x}")
    rises = [t for t, value in bench.fa_history if value == 1]
    falls = [t for t, value in bench.fa_history if value == 0]
    for rise in rises:
        fall = min((t for t in falls if t > rise), default=math.inf)
        held = (fall - rise) / bench.period_ps
        check(held <= SLIP_LIMIT_CYCLES, f"pinned from the start: locked for {held:.0f} cycles")
    if rises:
        check(status & LOST, f"pinned from the start: locked once and lost not set, STATUS {status:#06x}")
    dut._log.info("ring pinned at %.4g x N f_ref from the start: %d locks, STATUS %#06x", factor, len(rises), status)
    bench.stop()

    bench, _ = await cold_start(dut, n)
    await Timer(2 * 1_000_000, unit="ps")
    bench.plant.pinned_ring_hz = slow_hz
    pinned_ps = get_sim_time("ps")
    held = await bench.wait_fa(0, SLIP_LIMIT_CYCLES * bench.period_ps * 1e-6)
    status = await bench.read(STATUS)
    check(held, f"pinned after lock: still locked {SLIP_LIMIT_CYCLES} cycles later, STATUS {status:#06x}")
    check(status & LOST and not status & LOCKED, f"pinned after lock: STATUS {status:#06x}")
    cycles = (bench.fa_history[-1][0] - pinned_ps) / bench.period_ps
    dut._log.info("ring pinned at %.4g x N f_ref after lock: lost %.0f cycles later", factor, cycles)


# COLD STARTS
@cocotb.test()
async def cold_start_n10(dut):
    await check_cold_start(dut, 10)


@cocotb.test()
async def cold_start_n11(dut):
    await check_cold_start(dut, 11)


@cocotb.test()
async def cold_start_n12(dut):
    await check_cold_start(dut, 12)


@cocotb.test()
async def cold_start_n13(dut):
    await check_cold_start(dut, 13)


@cocotb.test()
async def cold_start_n14(dut):
    await check_cold_start(dut, 14)


# CALIBRATION LIMITS
@cocotb.test()
async def no_band_fits(dut):
    """Every band far too slow: cal_fail, and the FA is never released."""
    params = plant_model.scaled(plant_params(), 0.3)
    bench = Bench(dut, params)
    await bench.reset()
    await bench.start(12)
    status = await bench.wait_status(CAL_FAIL, LOCK_TIMEOUT_US)
    check(status is not None, "cal_fail never set")
    check(status & END_BAND and not status & LOCKED, f"STATUS {status:#06x}")
    check(int(dut.band.value) == 0, f"closed on band {int(dut.band.value)}, not the fastest")
    await Timer(5 * 1_000_000, unit="ps")
    check(not any(value for _, value in bench.fa_history), "the FA was released")


@cocotb.test()
async def end_band_off_vmid(dut):
    """The fastest band reads 8 % slow at vmid but reaches 3.5 GHz higher in the window: it must lock."""
    base = plant_params(window=True)
    n = 14
    factor = 0.92 * n * base["f_ref_hz"] / base["band_f_mid_hz"][0]
    params = plant_model.scaled(base, factor)
    bench, us = await cold_start(dut, n, params)
    status = await bench.read(STATUS)
    check(status & END_BAND, f"end band not flagged, STATUS {status:#06x}")
    check(int(dut.band.value) == 0, f"locked on band {int(dut.band.value)}")
    await hold_lock(bench, 5)
    vctrl = bench.plant.vctrl
    dut._log.info("end band: locked %.2f us after reset release, vctrl %.3f V against trip points %.3f and %.3f V",
                  us, vctrl, params["vlo_fall_v"], params["vhi_rise_v"])
    record("end_band_off_vmid_vctrl_v", vctrl)
    check(params["vlo_rise_v"] < vctrl < params["vhi_fall_v"], f"vctrl {vctrl:.3f} V is not inside both trip points")


async def check_kv_trim(dut, n, spread):
    """Cold start on a ring whose window ends lie spread below and above each band's vmid frequency."""
    base = plant_params()
    params = dict(base)
    params["band_f_low_hz"] = [(1 - spread) * f for f in base["band_f_mid_hz"]]
    params["band_f_high_hz"] = [(1 + spread) * f for f in base["band_f_mid_hz"]]
    bench, _ = await cold_start(dut, n, params)
    band = int(dut.band.value)
    trim = int(dut.trim.value)
    trims, kv = bench.expected_trims(band, n)
    expected = trims[1]
    loop_gain = plant_model.unit_a(params, trim) * kv / plant_model.KV_TARGET
    dut._log.info("Kv %.3g Hz/V on band %d: trim %d, expected %d, unit x Kv / target %.3f",
                  kv, band, trim, expected, loop_gain)
    check(trims[0] <= trim <= trims[-1], f"trim {trim} against {trims[0]} to {trims[-1]} for Kv {kv:.3g} Hz/V")
    check(0.85 <= loop_gain <= 1.15, f"unit x Kv is {loop_gain:.3f} of the target")
    await hold_lock(bench, 3)
    return trim


@cocotb.test()
async def kv_trim(dut):
    """A flatter ring (Kv/f near 2.0 /V) at N = 13: the trim must follow the plant's own Kv."""
    await check_kv_trim(dut, 13, 0.30)


@cocotb.test()
async def kv_trim_flat(dut):
    """Kv/f near 1.7 /V at N = 10, as flat as the ring at ff and 110 C: the trim needs its top bit."""
    trim = await check_kv_trim(dut, 10, 0.25)
    check(trim >= 16, f"trim {trim} does not reach the upper half of the range")


# LOCK DETECTOR
@cocotb.test()
async def slip_4_percent(dut):
    await check_slipping(dut, 0.96)


@cocotb.test()
async def slip_0p3_percent(dut):
    await check_slipping(dut, 0.997)


@cocotb.test()
async def sampling_noise(dut):
    """fb pin edges spread +-300 ps across the reference edge: +-1 count of noise must still lock."""
    bench, us = await cold_start(dut, 12, jitter_s=300e-12, seed=7)
    errors = []

    async def watch():
        while True:
            await RisingEdge(dut.detector.window_end)
            await ReadOnly()
            errors.append(int(dut.detector.error.value.to_signed()))

    watcher = cocotb.start_soon(watch())
    await hold_lock(bench, 10)
    watcher.cancel()
    spread = {e: errors.count(e) for e in sorted(set(errors))}
    dut._log.info("with sampling noise: locked %.2f us after reset release, window errors %s", us, spread)
    check(spread.get(1, 0) and spread.get(-1, 0), f"no +-1 count of noise in the windows: {spread}")


@cocotb.test()
async def lost_and_relock(dut):
    """Six fb edges swallowed in lock: lost, the FA held, then a relock on its own."""
    bench, _ = await cold_start(dut, 12, flags=AUTO_RELOCK)
    await Timer(2 * 1_000_000, unit="ps")
    bench.plant.swallow = 6
    held = await bench.wait_fa(0, 1.0)
    check(held, "FA still released 1 us after the slip")
    status = await bench.read(STATUS)
    check(status & LOST and not status & LOCKED, f"STATUS {status:#06x} after the slip")
    relocked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    status = await bench.read(STATUS)
    check(relocked and status & LOCKED, f"no relock, STATUS {status:#06x}")
    check(status & LOST, "lost cleared by the relock")
    await hold_lock(bench, 3, lost_before=True)


# REGISTERS
@cocotb.test()
async def bad_writes(dut):
    """N and W out of range are refused and flagged, and nothing changes."""
    bench = Bench(dut, plant_params())
    await bench.reset()
    for value in (9, 15, 0, 0xFFFF):
        await bench.write(N, value)
        status = await bench.read(STATUS)
        check(status & ERROR_N, f"N = {value} not flagged")
        check(await bench.read(N) == 12 and int(dut.n.value) == 12, f"N = {value} changed N")
        await bench.write(STATUS, ERROR_N)
        check(not await bench.read(STATUS) & ERROR_N, "error flag not cleared")
    for value in (39, 64, 0, 0x8028):
        await bench.write(W, value)
        status = await bench.read(STATUS)
        check(status & ERROR_W, f"W = {value} not flagged")
        check(await bench.read(W) == 44 and int(dut.w.value) == 44, f"W = {value} changed W")
        await bench.write(STATUS, ERROR_W)
    await bench.write(N, 14)
    await bench.write(W, 63)
    await bench.wait_cycles(2)
    status = await bench.read(STATUS)
    check(not status & (ERROR_N | ERROR_W), f"a good write flagged, STATUS {status:#06x}")
    check(int(dut.n.value) == 14 and int(dut.w.value) == 63, "a good write was not applied")


@cocotb.test()
async def w_write_while_running(dut):
    """W written while the FA runs is held pending and applied when the FA is next held in reset."""
    bench, _ = await cold_start(dut, 12)
    await bench.write(W, 52)
    await Timer(1_000_000, unit="ps")
    status = await bench.read(STATUS)
    check(int(dut.w.value) == 44, f"w changed to {int(dut.w.value)} while the FA runs")
    check(status & W_PENDING and await bench.read(W) == 52, f"W not pending, STATUS {status:#06x}")
    check(int(dut.fa_rstb.value) == 1, "FA held by the W write")
    await bench.write(CTRL, 0)
    await bench.wait_cycles(4)
    status = await bench.read(STATUS)
    check(int(dut.fa_rstb.value) == 0 and int(dut.w.value) == 52, "W not applied once the FA is held")
    check(not status & W_PENDING, f"W still pending, STATUS {status:#06x}")


@cocotb.test()
async def n_write_in_lock(dut):
    """N = 13 written in lock at N = 12: the adder is held before n moves, then the loop calibrates and locks at 13."""
    bench, _ = await cold_start(dut, 12)
    await Timer(2 * 1_000_000, unit="ps")
    samples = []
    watcher = cocotb.start_soon(watch_edges(bench, samples))
    await bench.write(N, 13)
    status = await bench.read(STATUS)
    check(status & BUSY and not status & LOCKED, f"STATUS {status:#06x} just after the write")
    relocked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    await bench.wait_cycles(4)
    watcher.cancel()
    status = await bench.read(STATUS)
    check(relocked and status & LOCKED, f"no lock at N = 13, STATUS {status:#06x}")

    worst = 0.0
    for before, after in zip(samples, samples[1:]):
        if after["n"] != before["n"]:
            check(not (before["fa_rstb"] or after["fa_rstb"] or before["div_rstb"]),
                  f"n moved {before['n']} -> {after['n']} with the adder or the divider running")
        if after["fa_rstb"] or after["state"] == STATE_LOCKED:
            miss = after["ring_hz"] / bench.target_hz(after["n"]) - 1
            worst = max(worst, abs(miss))
            check(abs(miss) <= RING_TOLERANCE,
                  f"ring {miss:+.2%} off N = {after['n']} while locked or released")
    check(any(not sample["fa_rstb"] for sample in samples), "the adder was never held")
    check(int(dut.n.value) == 13 and await bench.read(N) == 13, f"n = {int(dut.n.value)} after the relock")
    band, nearest = int(dut.band.value), bench.nearest_band(13)
    check(abs(band - nearest) <= 1, f"N = 13: band {band}, nearest at vmid is {nearest}")
    dut._log.info("N = 13 in lock: relocked on band %d, ring within %.3f %% while locked or released",
                  band, 100 * worst)
    await hold_lock(bench, 3)


@cocotb.test()
async def w_write_on_lock_cycle(dut):
    """W written on the edge that declares lock: w settles at least one cycle before fa_rstb rises."""
    bench = Bench(dut, plant_params())
    await bench.reset()
    await bench.write(W, 50)
    samples = []
    watcher = cocotb.start_soon(watch_edges(bench, samples))
    await bench.start(12)

    # drive the write in the cycle whose closing edge declares lock
    limit = bench.cycles + round(LOCK_TIMEOUT_US * 1e-6 * bench.params["f_ref_hz"])
    while not int(dut.detector.lock.value):
        check(bench.cycles < limit, f"no lock within {LOCK_TIMEOUT_US} us")
        await FallingEdge(dut.clk)
    lock_edge = len(samples)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = W
    dut.pwdata.value = 61
    await FallingEdge(dut.clk)
    dut.psel.value = 0
    dut.pwrite.value = 0
    released = await bench.wait_fa(1, 1.0)
    await bench.wait_cycles(4)
    watcher.cancel()
    status = await bench.read(STATUS)

    check(released, "FA not released after the lock")
    check(samples[lock_edge]["state"] == STATE_LOCKED and samples[lock_edge - 1]["state"] != STATE_LOCKED,
          "the write did not land on the lock edge")
    rises = [i for i in range(1, len(samples)) if samples[i]["fa_rstb"] and not samples[i - 1]["fa_rstb"]]
    check(len(rises) == 1, f"{len(rises)} releases of the adder")
    for i in range(1, len(samples)):
        if samples[i]["fa_rstb"]:
            check(samples[i]["w"] == samples[i - 1]["w"],
                  f"w moved {samples[i - 1]['w']} -> {samples[i]['w']} on a released edge")
    check(samples[rises[0]]["w"] == 50, f"released with w = {samples[rises[0]]['w']}")
    check(status & W_PENDING and await bench.read(W) == 61, f"W = 61 not pending, STATUS {status:#06x}")
    dut._log.info("W on the lock edge: released %d cycles after it with w = 50, 61 pending",
                  rises[0] - lock_edge)


@cocotb.test()
async def override_and_manual_trim(dut):
    """Band and trim written by hand: no search and no Kv step, and the loop locks on them."""
    n = 12
    params = plant_params()
    bench = Bench(dut, params)
    await bench.reset()
    band = bench.nearest_band(n) + 1
    await bench.write(BAND, band)
    await bench.write(ICP_TRIM, 9)
    await bench.start(n, BAND_OVERRIDE | TRIM_MANUAL)
    locked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    check(locked, "no lock on the override band")
    check(int(dut.band.value) == band and int(dut.trim.value) == 9, "override codes not applied")
    check(await bench.read(BAND) == band and await bench.read(ICP_TRIM) == 9, "read back differs")
    await hold_lock(bench, 3)


# RESET
@cocotb.test()
async def reset_in_search(dut):
    """Reset asserted between clock edges during the band search, then a clean cold start."""
    bench = Bench(dut, plant_params())
    await bench.reset()
    await bench.start(13)
    while int(dut.state.value) != STATE_SEARCH:
        await bench.wait_cycles(16)
    await bench.wait_cycles(100)
    await Timer(1000, unit="ps")
    dut.rst_n.value = 0
    await Timer(1, unit="ps")
    await ReadOnly()
    check_outputs(dut, RESET_OUTPUTS, "1 ps after reset")
    await bench.wait_cycles(5)
    check_outputs(dut, RESET_OUTPUTS, "in reset")
    dut.rst_n.value = 1
    bench.release_ps = get_sim_time("ps")
    await bench.wait_cycles(4)
    check(await bench.read(STATUS) == 0 and await bench.read(CTRL) == 0, "registers not cleared by reset")
    await bench.start(13)
    locked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    check(locked, "no lock after the reset in the search")


# REFERENCE WATCH
async def watch_level(signal, seen):
    """Keep the times at which signal is seen high."""
    while True:
        await signal.value_change
        await ReadOnly()
        if int(signal.value):
            seen.append(get_sim_time("ps"))


async def check_reference_stop(dut, flags):
    """The reference stopped for 1 us in lock, twice at random phases: the adder held within the bound, bit 6 set, a relock."""
    bench, _ = await cold_start(dut, 12, flags=flags)
    phases = random.Random(11)
    worst_ns = 0.0
    for stop in range(2):
        await Timer(2 * 1_000_000 + phases.randrange(bench.period_ps), unit="ps")
        bench.reference_on = False
        stopped_ps = bench.last_rise_ps
        held = await bench.wait_fa(0, 1.0)
        check(held, f"stop {stop}: adder still released 1 us after the reference stopped")
        held_ns = (get_sim_time("ps") - stopped_ps) * 1e-3
        worst_ns = max(worst_ns, held_ns)
        dut._log.info("stop %d: adder held %.1f ns after the last reference edge", stop, held_ns)
        check(held_ns <= REF_LOSS_BOUND_NS, f"stop {stop}: adder held {held_ns:.1f} ns after the last reference edge")
        await Timer(1_000_000 - round(held_ns * 1e3), unit="ps")
        check(int(dut.fa_rstb.value) == 0, f"stop {stop}: adder released while the reference was stopped")
        bench.reference_on = True
        await bench.wait_cycles(4)
        status = await bench.read(STATUS)
        check(status & REF_LOST and not status & LOCKED, f"stop {stop}: STATUS {status:#06x} after the reference returned")
        if flags & AUTO_RELOCK:
            relocked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
            status = await bench.read(STATUS)
            check(relocked and status & LOCKED and status & REF_LOST, f"stop {stop}: no relock, STATUS {status:#06x}")
            await bench.write(STATUS, REF_LOST)
        else:
            await bench.wait_cycles(100)
            status = await bench.read(STATUS)
            check(int(dut.state.value) == STATE_HOLD and int(dut.fa_rstb.value) == 0,
                  f"stop {stop}: not held, STATUS {status:#06x}")
            await bench.start(12, flags)
            relocked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
            status = await bench.read(STATUS)
            check(relocked and status & LOCKED and not status & REF_LOST,
                  f"stop {stop}: no lock after a start, STATUS {status:#06x}")
        await hold_lock(bench, 2)
    dut._log.info("reference stopped in lock: adder held at most %.1f ns after the last reference edge", worst_ns)
    return worst_ns


@cocotb.test()
async def reference_stop_relock(dut):
    worst_ns = await check_reference_stop(dut, AUTO_RELOCK)
    record("reference_stop_held_ns", worst_ns)


@cocotb.test()
async def reference_stop_hold(dut):
    await check_reference_stop(dut, 0)


async def check_no_flag(bench, flags, status, where):
    check(not flags, f"{where}: the reference watch flagged at {flags[:1]} ps")
    check(not status & REF_LOST, f"{where}: STATUS {status:#06x}")


@cocotb.test()
async def reference_stop_in_search(dut):
    """The reference stopped for 1 us in the band search: no flag, and the adder never runs off frequency."""
    bench = Bench(dut, plant_params())
    flags, samples = [], []
    tasks = [cocotb.start_soon(watch_level(dut.reference_watch.lost_fb, flags)),
             cocotb.start_soon(watch_edges(bench, samples))]
    await bench.reset()
    await bench.start(12)
    await bench.wait_state((STATE_SEARCH,), LOCK_TIMEOUT_US)
    await bench.wait_cycles(100)
    bench.reference_on = False
    await Timer(1_000_000 + 1234, unit="ps")
    bench.reference_on = True
    status = await bench.wait_status(LOCKED | CAL_FAIL, LOCK_TIMEOUT_US)
    check(status is not None, "neither locked nor failed after the reference returned")
    if status & LOCKED:
        await hold_lock(bench, 3)
    else:
        await Timer(2 * 1_000_000, unit="ps")
    status = await bench.read(STATUS)
    for task in tasks:
        task.cancel()
    await check_no_flag(bench, flags, status, "stopped in the search")
    for sample in samples:
        if sample["fa_rstb"]:
            miss = sample["ring_hz"] / bench.target_hz(12) - 1
            check(abs(miss) <= RING_TOLERANCE, f"adder released with the ring {miss:+.2%} off")
    bench.check_ph_en()
    dut._log.info("reference stopped in the search: ends %s on band %d, STATUS %#06x",
                  "locked" if status & LOCKED else "failed", int(dut.band.value), status)


@cocotb.test()
async def reference_stop_in_hold(dut):
    """The reference stopped for 1 us in hold after a loss of lock: no flag, still held, and a start locks."""
    bench, _ = await cold_start(dut, 12)
    flags = []
    watcher = cocotb.start_soon(watch_level(dut.reference_watch.lost_fb, flags))
    await Timer(2 * 1_000_000, unit="ps")
    bench.plant.swallow = 6
    check(await bench.wait_state((STATE_HOLD,), 2.0), "no hold after the slip")
    await bench.wait_cycles(10)
    changes = len(bench.fa_history)
    bench.reference_on = False
    await Timer(1_000_000 + 777, unit="ps")
    bench.reference_on = True
    await bench.wait_cycles(20)
    status = await bench.read(STATUS)
    check(int(dut.state.value) == STATE_HOLD and int(dut.fa_rstb.value) == 0, f"not held, STATUS {status:#06x}")
    check(len(bench.fa_history) == changes, "the adder moved in hold")
    await check_no_flag(bench, flags, status, "stopped in hold")
    watcher.cancel()
    await bench.start(12)
    relocked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    check(relocked, "no lock after a start")
    await hold_lock(bench, 2)


@cocotb.test()
async def fb_through_half_reference(dut):
    """fb swept slowly through f_ref / 2 during the preset: no flag, and the loop locks afterwards."""
    params = plant_params()
    n = 12
    bench = Bench(dut, params)
    flags = []
    watcher = cocotb.start_soon(watch_level(dut.reference_watch.lost_fb, flags))
    await bench.reset()
    await bench.start(n)
    await bench.wait_state((STATE_PRESET,), 5.0)
    steps = 400
    for step in range(steps):
        bench.plant.pinned_ring_hz = (0.4 + 0.2 * step / steps) * bench.target_hz(n)
        await bench.wait_cycles(1)
    check(int(dut.state.value) == STATE_PRESET, f"the sweep outlasted the preset, state {int(dut.state.value)}")
    bench.plant.pinned_ring_hz = None
    locked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    status = await bench.read(STATUS)
    check(locked, f"no lock after the sweep, STATUS {status:#06x}")
    await check_no_flag(bench, flags, status, "fb through f_ref / 2")
    watcher.cancel()
    await hold_lock(bench, 2)


@cocotb.test()
async def fb_on_reference_edge(dut):
    """fb's pin edge within 20 ps of the reference edge in lock for 20,000 cycles: no flag.

    A toggle on every clk edge, in place of every second one, was flagged 9.9 us (about 2,500 cycles)
    into a longer run, so 20,000 cycles keep eight times that.
    """
    cycles = 20_000
    bench, _ = await cold_start(dut, 12, jitter_s=20e-12, seed=5)
    flags = []
    watcher = cocotb.start_soon(watch_level(dut.reference_watch.lost_fb, flags))
    falls = len(bench.fa_history)
    bench.pins_near_edge = [0, 0]
    start = bench.cycles
    await Timer(cycles * bench.period_ps, unit="ps")
    status = await bench.read(STATUS)
    cycles = bench.cycles - start
    watcher.cancel()
    early, late = bench.pins_near_edge
    dut._log.info("fb on the reference edge: %d pin edges up to 20 ps early and %d up to 20 ps late, STATUS %#06x",
                  early, late, status)
    record("fb_on_edge_cycles", cycles)
    check(early > cycles // 10 and late > cycles // 10, f"pin edges not spread across the edge: {early} early, {late} late")
    await check_no_flag(bench, flags, status, "fb on the reference edge")
    check(len(bench.fa_history) == falls and int(dut.fa_rstb.value) == 1, "the adder was held")
    check(status & LOCKED and not status & LOST, f"STATUS {status:#06x}")


# WINDOW WATCH
async def drift(bench, factor, us):
    """Scale every band's frequency from 1 to factor over us microseconds, in 50 ns steps."""
    steps = round(us * 20)
    for step in range(1, steps + 1):
        await Timer(50_000, unit="ps")
        bench.plant.scale = 1 + (factor - 1) * step / steps


async def drift_out(dut, flags):
    """Lock, then a 30 % drift of the ring over 20 us; returns the bench and the cycles from vhi to fa_rstb low."""
    bench, _ = await cold_start(dut, 12, plant_params(window=True), flags=flags)
    await Timer(1_000_000, unit="ps")
    drifter = cocotb.start_soon(drift(bench, 0.7, 20))
    await RisingEdge(dut.vhi)
    vhi_cycle = bench.cycles
    return bench, drifter, vhi_cycle


@cocotb.test()
async def drift_out_of_window(dut):
    """A slow drift takes vctrl over the window in lock: bit 7, the adder held from the exit count, a relock with bit 7 kept."""
    bench, drifter, vhi_cycle = await drift_out(dut, AUTO_RELOCK)
    held = await bench.wait_fa(0, 4.0)
    held_cycles = bench.cycles - vhi_cycle
    status = await bench.read(STATUS)
    check(held, "adder still released 4 us after vhi rose")
    check(int(dut.vhi.value) == 1 and int(dut.vlo.value) == 0, "vhi fell before the exit")
    check(WINDOW_CYCLES <= held_cycles <= WINDOW_CYCLES + 4, f"adder held {held_cycles} cycles after vhi rose")
    check(status & WINDOW and not status & (LOCKED | LOST), f"STATUS {status:#06x} after the exit")
    record("window_exit_cycles", held_cycles)

    relocked = await bench.wait_fa(1, LOCK_TIMEOUT_US)
    await drifter
    status = await bench.read(STATUS)
    check(relocked and status & LOCKED, f"no relock, STATUS {status:#06x}")
    check(status & WINDOW, f"bit 7 cleared by the relock, STATUS {status:#06x}")
    await hold_lock(bench, 3)
    low, high = bench.params["vlo_rise_v"], bench.params["vhi_fall_v"]
    check(low < bench.plant.vctrl < high, f"relocked with vctrl {bench.plant.vctrl:.3f} V")
    await bench.write(STATUS, WINDOW)
    status = await bench.read(STATUS)
    check(not status & WINDOW and status & LOCKED, f"bit 7 not cleared, STATUS {status:#06x}")
    dut._log.info("drift out of the window: adder held %d cycles after vhi rose, relocked on band %d at %.3f V",
                  held_cycles, int(dut.band.value), bench.plant.vctrl)


@cocotb.test()
async def drift_out_without_relock(dut):
    """The same drift without auto-relock: bit 7 set and the loop stays locked with the adder running."""
    bench, drifter, vhi_cycle = await drift_out(dut, 0)
    await bench.wait_cycles(WINDOW_CYCLES + 8)
    status = await bench.read(STATUS)
    check(status & WINDOW and status & LOCKED, f"STATUS {status:#06x} after the exit")
    check(int(dut.fa_rstb.value) == 1, "adder held")
    drifter.cancel()


async def check_end_band_outside(dut, n, band, vctrl_v):
    """The end band reaches N x f_ref only at vctrl_v, outside the window: cal_fail, and the adder never released."""
    base = plant_params(window=True)
    ring = plant_model.Ring(base)
    params = plant_model.scaled(base, n * base["f_ref_hz"] / ring.frequency_hz(band, vctrl_v))
    bench = Bench(dut, params)
    met = []

    async def watch_lock():
        while True:
            await RisingEdge(dut.clk)
            await ReadOnly()
            if int(dut.detector.lock.value) and int(dut.state.value) == STATE_ACQUIRE:
                met.append(bench.plant.vctrl)

    watcher = cocotb.start_soon(watch_lock())
    await bench.reset()
    await bench.start(n)
    status = await bench.wait_status(CAL_FAIL, LOCK_TIMEOUT_US)
    await Timer(2 * 1_000_000, unit="ps")
    watcher.cancel()
    check(status is not None, "cal_fail never set")
    check(status & END_BAND and not status & LOCKED, f"STATUS {status:#06x}")
    check(int(dut.band.value) == band, f"closed on band {int(dut.band.value)}")
    check(met, "the lock rule was never met, so the window's part was not tried")
    check(not any(value for _, value in bench.fa_history), "the adder was released")
    dut._log.info("band %d locking at %.3f V: the lock rule met %d times at %.3f V, then cal_fail",
                  band, vctrl_v, len(met), met[0])
    return met[0]


@cocotb.test()
async def end_band_under_window(dut):
    record("end_band_under_vctrl_v", await check_end_band_outside(dut, 12, 31, 0.204))


@cocotb.test()
async def end_band_over_window(dut):
    record("end_band_over_vctrl_v", await check_end_band_outside(dut, 14, 0, 0.578))


@cocotb.test()
async def window_crossing_before_lock(dut):
    """vctrl outside for 10 cycles, 50 cycles before the lock rule is met: no lock until 128 cycles inside."""
    bench = Bench(dut, plant_params(window=True))
    await bench.reset()
    await bench.start(12)
    await bench.wait_state((STATE_ACQUIRE,), LOCK_TIMEOUT_US)
    detector = dut.detector
    while not (int(detector.windows.value) == 3 and int(detector.phase.value) == 13):
        await FallingEdge(dut.clk)
    bench.plant.window_offset_v = 0.2
    await bench.wait_cycles(10)
    bench.plant.window_offset_v = 0.0
    crossed = bench.cycles
    met = []
    while int(dut.state.value) != STATE_LOCKED:
        await RisingEdge(dut.clk)
        await ReadOnly()
        if int(detector.lock.value):
            met.append(bench.cycles)
        check(bench.cycles < crossed + 1000, "no lock 1000 cycles after the crossing")
    locked = bench.cycles
    released = await bench.wait_fa(1, 1.0)
    check(met and met[0] - crossed < 64, f"the lock rule was not met at the window after the crossing: {met}")
    check(locked - crossed >= WINDOW_CYCLES, f"locked {locked - crossed} cycles after vctrl returned")
    check(released, "no release after the lock")
    record("window_crossing_lock_cycles", locked - crossed)
    dut._log.info("crossing before lock: the rule met %s cycles after, lock %d cycles after",
                  [c - crossed for c in met], locked - crossed)
    await hold_lock(bench, 2)


@cocotb.test()
async def chatter_at_trip_point(dut):
    """vctrl held at vhi's trip point with 20 mV of 10 MHz ripple in lock: no stretch reaches the count, and bit 7 is set."""
    bench, _ = await cold_start(dut, 12, plant_params(window=True))
    await Timer(1_000_000, unit="ps")
    vctrl = bench.plant.vctrl
    window = bench.plant.window
    window.vhi_rise, window.vhi_fall = vctrl + 0.005, vctrl - 0.010
    bench.plant.window_ripple_v = 0.020
    bench.plant.window_ripple_hz = 10e6
    start = bench.cycles
    stretch = longest = 0
    high_cycles = 0
    while int(dut.status.value) & WINDOW == 0:
        await FallingEdge(dut.clk)
        if int(dut.vctrl_watch.outside.value):
            stretch += 1
            high_cycles += 1
            longest = max(longest, stretch)
        else:
            stretch = 0
        check(bench.cycles - start < 4000, "bit 7 not set 4000 cycles into the chatter")
    cycles = bench.cycles - start
    status = await bench.read(STATUS)
    dut._log.info("chatter: bit 7 after %d cycles, outside %.0f %% of them, longest stretch %d cycles",
                  cycles, 100 * high_cycles / cycles, longest)
    record("chatter_cycles", cycles)
    check(longest < WINDOW_CYCLES, f"a stretch of {longest} cycles, so a consecutive count would fire too")
    check(status & WINDOW and status & LOCKED and int(dut.fa_rstb.value) == 1, f"STATUS {status:#06x}")


# RELEASE EDGE
lock_edge = {}


async def reference_lock_edge(dut):
    """The reference rise that declares lock in a plain cold start at N = 12, counted from the end of the start write."""
    if "cycles" not in lock_edge:
        bench = Bench(dut, plant_params())
        await bench.reset()
        await bench.start(12)
        started = bench.cycles
        await bench.wait_state((STATE_LOCKED,), LOCK_TIMEOUT_US)
        lock_edge["cycles"] = bench.cycles - started
        bench.stop()
    return lock_edge["cycles"]


async def check_near_lock_edge(dut, name, address, data):
    """A write sampled on each reference rise from two before to two after the lock edge.

    The adder may run only in a LOCKED cycle after a LOCKED one, and before another LOCKED one where the write
    leaves LOCKED one edge later. w must not move on a released edge.
    """
    after_start = await reference_lock_edge(dut)
    outcomes = []
    for offset in range(-2, 3):
        bench = Bench(dut, plant_params())
        samples = []
        watcher = cocotb.start_soon(watch_edges(bench, samples))
        await bench.reset()
        await bench.start(12)
        edge = bench.cycles + after_start
        # write() sets the bus on the falling edge after the one it starts from
        await bench.wait_until_cycle(edge + offset - 2)
        await bench.write(address, data)
        await bench.wait_cycles(12)
        watcher.cancel()
        bench.stop()
        # an N write acts on the edge that samples it, a CTRL write one edge later, which the adder must see coming
        ahead = 1 if address == CTRL else 0
        for i in range(1, len(samples) - ahead):
            if samples[i]["fa_rstb"]:
                states = [sample["state"] for sample in samples[i - 1:i + 1 + ahead]]
                check(states == [STATE_LOCKED] * len(states),
                      f"{name} at {offset:+d}: adder running in cycle {samples[i]['cycle'] - edge:+d} with states {states}")
                check(samples[i - 1]["w"] == samples[i]["w"], f"{name} at {offset:+d}: w moved on a released edge")
        released = sum(sample["fa_rstb"] for sample in samples)
        locked = [sample["cycle"] - edge for sample in samples if sample["state"] == STATE_LOCKED]
        if offset > 0 or name == "start":
            check(locked and locked[0] == 0, f"{name} at {offset:+d}: lock declared at {locked[:1]}, not on the lock edge")
        outcomes.append(f"{offset:+d}: {released} cycles released, ends in state {samples[-1]['state']}")
        bench.check_ph_en()
    dut._log.info("%s around the lock edge (%d cycles after start): %s", name, after_start, "; ".join(outcomes))


@cocotb.test()
async def n_write_near_lock_edge(dut):
    await check_near_lock_edge(dut, "N = 13", N, 13)


@cocotb.test()
async def start_near_lock_edge(dut):
    await check_near_lock_edge(dut, "start", CTRL, ENABLE | START)


@cocotb.test()
async def enable_cleared_near_lock_edge(dut):
    await check_near_lock_edge(dut, "enable cleared", CTRL, 0)
