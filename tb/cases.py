import heapq
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

import plant as plant_model

# REGISTER MAP
CTRL, N, ICP_TRIM, W, BAND, STATUS = range(6)
ENABLE, START, AUTO_RELOCK, BAND_OVERRIDE, TRIM_MANUAL = (1 << i for i in range(5))
BUSY, LOCKED, LOST, CAL_FAIL, END_BAND, W_PENDING = (1 << i for i in range(6))
ERROR_N, ERROR_W = 1 << 12, 1 << 13
STATE_SEARCH, STATE_LOCKED = 3, 10
RESET_OUTPUTS = dict(band=16, n=12, trim=plant_model.TRIM_RESET, sel=0, vpre=1, div_rstb=0, fa_rstb=0, w=44, prdata=0)

LOCK_TIMEOUT_US = plant_model.LOCK_TIMEOUT_US
SLIP_LIMIT_CYCLES = 1100  # longest time a slipping loop may read locked
RING_TOLERANCE = 0.01  # ring against N x f_ref while locked or released


def plant_params():
    default = Path(__file__).parents[1] / "tests" / "cases" / "plant_tt.json"
    return plant_model.load(os.environ.get("LOGIC_PLANT", default))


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
        dut.clk.value = 0
        dut.fb.value = 0
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.tasks = [cocotb.start_soon(self._loop()), cocotb.start_soon(self._watch_fa())]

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
            if t == next_rise:
                dut.clk.value = 1
                plant.reference_edge()
                self.cycles += 1
                next_rise += self.period_ps
            if t == next_fall:
                dut.clk.value = 0
                plant.set_codes(
                    int(dut.band.value), int(dut.n.value), int(dut.trim.value),
                    format(int(dut.sel.value), "02b"), int(dut.vpre.value), int(dut.div_rstb.value),
                )
                next_fall += self.period_ps
            while pins and pins[0][0] == t:
                dut.fb.value = heapq.heappop(pins)[1]

    async def _watch_fa(self):
        while True:
            await self.dut.fa_rstb.value_change
            await ReadOnly()
            self.fa_history.append((get_sim_time("ps"), int(self.dut.fa_rstb.value)))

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

    # PLANT FACTS
    def target_hz(self, n):
        return n * self.params["f_ref_hz"]

    def nearest_band(self, n):
        ring = self.plant.ring
        return min(range(32), key=lambda b: abs(ring.frequency_hz(b, ring.vmid) - self.target_hz(n)))

    def expected_trim(self, band):
        kv = self.plant.ring.kv_hz_per_v(band, self.plant.ring.vmid)
        return plant_model.ideal_trim(self.params, kv), kv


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


async def watch_edges(bench, samples):
    """Sequencer state, adder and divider controls and the ring after every reference edge."""
    dut = bench.dut
    while True:
        await RisingEdge(dut.clk)
        await ReadOnly()
        samples.append(dict(
            state=int(dut.state.value), fa_rstb=int(dut.fa_rstb.value), div_rstb=int(dut.div_rstb.value),
            n=int(dut.n.value), w=int(dut.w.value), ring_hz=bench.plant.ring_hz(),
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
    trim, kv = bench.expected_trim(band)
    loop_gain = plant_model.unit_a(bench.params, int(dut.trim.value)) * kv / plant_model.KV_TARGET
    dut._log.info("N = %d: locked %.2f us after reset release on band %d (nearest %d), trim %d (law %d), "
                  "unit x Kv / target %.3f", n, us, band, nearest, int(dut.trim.value), trim, loop_gain)
    check(abs(band - nearest) <= 1, f"N = {n}: band {band}, nearest at vmid is {nearest}")
    check(abs(int(dut.trim.value) - trim) <= 1, f"N = {n}: trim {int(dut.trim.value)}, Kv {kv:.3g} Hz/V needs {trim}")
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
    base = plant_params()
    n = 14
    factor = 0.92 * n * base["f_ref_hz"] / base["band_f_mid_hz"][0]
    params = plant_model.scaled(base, factor)
    bench, us = await cold_start(dut, n, params)
    status = await bench.read(STATUS)
    check(status & END_BAND, f"end band not flagged, STATUS {status:#06x}")
    check(int(dut.band.value) == 0, f"locked on band {int(dut.band.value)}")
    dut._log.info("end band: locked %.2f us after reset release, vctrl %.3f V", us, bench.plant.vctrl)
    await hold_lock(bench, 5)


async def check_kv_trim(dut, n, spread):
    """Cold start on a ring whose window ends lie spread below and above each band's vmid frequency."""
    base = plant_params()
    params = dict(base)
    params["band_f_low_hz"] = [(1 - spread) * f for f in base["band_f_mid_hz"]]
    params["band_f_high_hz"] = [(1 + spread) * f for f in base["band_f_mid_hz"]]
    bench, _ = await cold_start(dut, n, params)
    band = int(dut.band.value)
    trim = int(dut.trim.value)
    expected, kv = bench.expected_trim(band)
    loop_gain = plant_model.unit_a(params, trim) * kv / plant_model.KV_TARGET
    dut._log.info("Kv %.3g Hz/V on band %d: trim %d, expected %d, unit x Kv / target %.3f",
                  kv, band, trim, expected, loop_gain)
    check(abs(trim - expected) <= 1, f"trim {trim} against {expected} for Kv {kv:.3g} Hz/V")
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
