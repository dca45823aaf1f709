import math

import numpy as np

from . import loop_model
from .measure import MeasurementError, _positive, _samples


# RUN LENGTH

def slowest_time_constant_s(p):
    """1 / |Re| of the closed loop's slowest pole, the sampling delay as its Pade approximant."""
    poles = np.roots(loop_model.error_transfer_system(p).den)
    if poles.size == 0:
        raise MeasurementError("the closed loop has no pole")
    rates = -poles.real
    if np.any(rates <= 0):
        raise MeasurementError("the closed loop has a pole on or right of the imaginary axis")
    return float(1 / rates.min())


def cycles_for(time_constants, tau_s, t_ref_s, minimum=1):
    """Whole reference cycles that span the given number of time constants, at least minimum."""
    tau_s = _positive("tau_s", tau_s)
    t_ref_s = _positive("t_ref_s", t_ref_s)
    time_constants = _positive("time_constants", time_constants)
    return max(int(minimum), int(math.ceil(time_constants * tau_s / t_ref_s)))


def settled_after(errors, within_s):
    """Index of the first cycle from which every error stays within within_s of zero."""
    errors = _samples("errors", errors, 2)
    within_s = _positive("within_s", within_s)
    outside = np.flatnonzero(np.abs(errors) > within_s)
    if outside.size == 0:
        return 0
    if outside[-1] >= errors.size - 1:
        raise MeasurementError(f"the errors are still beyond {within_s:g} s at the last of {errors.size} cycles")
    return int(outside[-1] + 1)


# DRIFT

def slope_per_cycle(errors):
    """Least-squares slope of the phase error against the cycle index (s per cycle)."""
    errors = _samples("errors", errors, 2)
    cycles = np.arange(errors.size, dtype=float)
    return float(np.polyfit(cycles, errors, 1)[0])


# STEP STATE AND COMPARISON

def sample(time, wave, at):
    """Linear interpolation of a wave at one time inside its span."""
    time = _samples("time", time, 2)
    wave = _samples("wave", wave, 2)
    if time.size != wave.size:
        raise MeasurementError(f"time has {time.size} points and the wave {wave.size}")
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"{at:g} s lies outside the wave ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, wave))


def step_window(ref_times, errors, step_ref_s, before, after):
    """Errors of the `before` reference edges ahead of the stepped edge and of `after` edges from it.

    ref_times are the paired reference edges of measure.phase_errors, and every one of
    them must be there, one a reference period apart, so that no cycle is skipped.
    """
    ref_times = _samples("ref_times", ref_times, 2)
    errors = _samples("errors", errors, 2)
    if ref_times.size != errors.size:
        raise MeasurementError(f"{ref_times.size} reference edges and {errors.size} errors")
    index = int(np.argmin(np.abs(ref_times - step_ref_s)))
    period = float(np.median(np.diff(ref_times)))
    if abs(ref_times[index] - step_ref_s) > period / 4:
        raise MeasurementError(f"no paired reference edge at the step ({step_ref_s:g} s)")
    if index < before or index + after > ref_times.size:
        raise MeasurementError(f"the step edge {index} of {ref_times.size} leaves fewer than "
                               f"{before} cycles before it or {after} from it")
    chosen = ref_times[index - before:index + after]
    if np.any(np.abs(np.diff(chosen) - period) > period / 4):
        raise MeasurementError("a reference edge around the step has no feedback edge")
    return errors[index - before:index], errors[index:index + after]


def offset_current_a(icp_a, static_error_s, t_ref_s):
    """Constant current into vctrl that holds a linear pump at the run's static phase error.

    The pump's mean current is Icp x error / Tref, so an error of e is held by -Icp x e / Tref.
    """
    icp_a = _positive("icp_a", icp_a)
    t_ref_s = _positive("t_ref_s", t_ref_s)
    if not np.isfinite(static_error_s):
        raise MeasurementError("static_error_s is not finite")
    return -icp_a * static_error_s / t_ref_s


def agreement_pct(model, run, step_s):
    """100 x max |model - run| / |step| over the cycles both cover, which must be the same count."""
    model = _samples("model", model)
    run = _samples("run", run)
    if model.size != run.size:
        raise MeasurementError(f"model has {model.size} cycles and the run {run.size}")
    if not np.isfinite(step_s) or step_s == 0:
        raise MeasurementError(f"the step must be finite and nonzero, got {step_s}")
    return float(100 * np.max(np.abs(model - run)) / abs(step_s))
