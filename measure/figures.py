"""Bench measurements on numpy arrays."""

import math

import numpy as np

# the smallest swing that we accept as a logic transition
MIN_LOGIC_SWING = 0.5

# the smallest photocurrent step that counts as a pulse
MIN_PULSE_STEP = 1e-12

# wait after the probe's edge before out is read at the next code
PROBE_SETTLE = 20e-6

# gain margin reported when the phase never reaches -180 degrees in the sweep
NO_PHASE_CROSSING_DB = 99.0


class MeasureError(Exception):
    pass


# crossings and interpolation

def crossings(x, y, level, direction):
    """Interpolated x of every crossing of level, rising or falling."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if direction == "rising":
        found = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    elif direction == "falling":
        found = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    else:
        raise ValueError(f"unknown direction {direction}")
    return x[found] + (level - y[found]) * (x[found + 1] - x[found]) / (y[found + 1] - y[found])


def first_crossing(x, y, level, direction, after=None):
    """First crossing at or after the given x, or None."""
    found = crossings(x, y, level, direction)
    if after is not None:
        found = found[found >= after]
    return float(found[0]) if len(found) else None


def log_interp(frequency, values, at):
    """Power-law interpolation of a positive quantity between sweep points."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if np.any(values <= 0):
        return float(np.interp(math.log(at), np.log(frequency), values))
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(values))))


def time_mean(time, values, start, stop, what):
    """Time-weighted mean over [start, stop], the edges interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > start) & (time < stop)
    if stop <= start or not inside.any():
        raise MeasureError(f"the {what} window ({start * 1e6:.3f} to {stop * 1e6:.3f} us) holds no samples")
    edges = np.interp([start, stop], time, values)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (stop - start))


def _check_sweep(frequency):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequency sweep is not positive and increasing")


# transimpedance

def transimpedance(frequency, response, reference=1e3):
    """Gain at the reference, -3 dB bandwidth above it, and peaking."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(response)
    _check_sweep(frequency)
    if np.any(magnitude <= 0):
        raise MeasureError("the transimpedance is zero at some frequency")

    gain = log_interp(frequency, magnitude, reference)
    above = frequency > reference
    log_frequency = np.concatenate(([math.log10(reference)], np.log10(frequency[above])))
    decibels = 20 * np.log10(np.concatenate(([gain], magnitude[above])))
    corner = first_crossing(log_frequency, decibels, 20 * math.log10(gain / math.sqrt(2)), "falling")
    if corner is None:
        raise MeasureError(f"the transimpedance never falls 3 dB below its {reference:g} Hz value")

    peak = max(gain, float(magnitude.max()))
    return {
        "zt_kohm": gain / 1e3,
        "bw_khz": 10 ** corner / 1e3,
        "peaking_db": 20 * math.log10(peak / gain),
    }


# noise

def band_power(frequency, density, low, high):
    """Integral of density squared from low to high.

    Between sweep points the density is taken as a power of frequency, which
    integrates flat and 1/f spectra exactly on a coarse grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    _check_sweep(frequency)
    if np.any(density < 0):
        raise MeasureError("the noise density is negative")
    if not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(
            f"the band {low:g} to {high:g} Hz is not inside the sweep "
            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")

    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    power = np.concatenate((
        [log_interp(frequency, density, low) ** 2],
        density[inside] ** 2,
        [log_interp(frequency, density, high) ** 2]))

    total = 0.0
    for f1, f2, p1, p2 in zip(grid[:-1], grid[1:], power[:-1], power[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        ratio = f2 / f1
        exponent = math.log(p2 / p1) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 * (ratio ** exponent - 1) / exponent
    return total


def input_noise(frequency, density, low=100.0, high=100e3):
    """Input current noise of the amplifier from inoise_spectrum in A/sqrt(Hz)."""
    return {
        "in_rms_pa": math.sqrt(band_power(frequency, density, low, high)) * 1e12,
        "in_density_fa_1k": log_interp(frequency, density, 1e3) * 1e15,
        "in_density_fa_50k": log_interp(frequency, density, 50e3) * 1e15,
    }


def noisiest_code(by_code):
    """Noise figures of the noisiest trim code, with the total at every code."""
    if not by_code:
        raise MeasureError("no trim code has a noise result")
    worst = max(by_code, key=lambda code: by_code[code]["in_rms_pa"])
    result = dict(by_code[worst])
    result["worst_code"] = worst
    for code, figures_at_code in sorted(by_code.items()):
        result[f"in_rms_code{code}_pa"] = figures_at_code["in_rms_pa"]
    return result


# loop gain

def tian_loop_gain(fbc_voltage, fbs_voltage, probe_current):
    """Loop gain from the two probe runs.

    The probe is vprobe from fbc (+) to fbs (-) with iprobe injecting into
    fbc. The voltage run (1 V on vprobe) gives the voltage loop gain
    Tv = -v(fbc)/v(fbs). In the current run (1 A into fbc) i(vprobe) is the
    part of the injected current that reaches the fbs side, so the current
    loop gain is Ti = (1 - i(vprobe))/i(vprobe). The two combine as
    1/(1+T) = 1/(1+Tv) + 1/(1+Ti), which is the loop gain of Tian,
    Visvanathan, Hantgan and Kundert, "Striving for small-signal stability"
    (IEEE Circuits and Devices Magazine, 2001), and of Middlebrook, "The
    general feedback theorem: a final solution for feedback systems" (IEEE
    Microwave Magazine, 2006). It holds for a bilateral loop.

    We use the combination multiplied out, so that an ideal break point
    (v(fbs) or i(vprobe) exactly zero) gives Ti or Tv instead of a division
    by zero.
    """
    fbc = np.asarray(fbc_voltage, dtype=complex)
    fbs = np.asarray(fbs_voltage, dtype=complex)
    current = np.asarray(probe_current, dtype=complex)
    denominator = fbs + current * (fbs - fbc)
    if np.any(denominator == 0):
        raise MeasureError("the probe runs give an infinite loop gain at some frequency")
    return -(fbc * (1 - current) + fbs * current) / denominator


def loop_margins(frequency, loop_gain):
    """Phase margin, unity-gain frequency and gain margin of a loop gain T.

    T is taken with the sign of 1/(1+T), so a negative-feedback loop starts
    near 0 degrees. The phase margin is the angle between T and -1 at a
    unity crossing, the worst over every crossing in the sweep, so a phase
    that has wrapped past +-180 degrees still reads as the distance to -1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _check_sweep(frequency)
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise MeasureError("the loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise MeasureError(f"the loop gain is below 1 at the lowest frequency ({frequency[0]:g} Hz)")
    # a loop gain that starts in the left half-plane means a reversed probe
    # or positive feedback, and a margin taken from it would be meaningless
    if loop_gain[0].real <= 0:
        raise MeasureError(
            f"the loop gain phase at {frequency[0]:g} Hz is "
            f"{math.degrees(np.angle(loop_gain[0])):.1f} deg, not near 0")

    log_frequency = np.log10(frequency)
    decibels = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    unity = first_crossing(log_frequency, decibels, 0.0, "falling")
    if unity is None:
        raise MeasureError("the loop gain never falls through 1 in the sweep")
    every_unity = np.concatenate((crossings(log_frequency, decibels, 0.0, "falling"),
                                  crossings(log_frequency, decibels, 0.0, "rising")))
    unity_phase = np.interp(every_unity, log_frequency, phase)
    wrapped = (unity_phase + 180.0) % 360.0 - 180.0
    phase_margin = float(np.min(180.0 - np.abs(wrapped)))

    inverted = first_crossing(log_frequency, phase, -180.0, "falling")
    if inverted is None:
        gain_margin = NO_PHASE_CROSSING_DB
    else:
        gain_margin = -float(np.interp(inverted, log_frequency, decibels))

    return {
        "pm_deg": phase_margin,
        "ugf_mhz": 10 ** unity / 1e6,
        "gm_db": gain_margin,
    }


# whole circuit

def logic_rise(time, values, name, after=None):
    """Time of the first rise through half the signal's own high level."""
    values = np.asarray(values, dtype=float)
    high = float(values.max())
    if high - float(values.min()) < MIN_LOGIC_SWING:
        raise MeasureError(f"{name} never rises")
    rise = first_crossing(time, values, high / 2, "rising", after)
    if rise is None:
        raise MeasureError(f"{name} never rises")
    return rise, high


def trim_code(bits, threshold):
    """Code read from the bits, least significant first."""
    code = 0
    for weight, level in enumerate(bits):
        code += (np.asarray(level) > threshold).astype(int) << weight
    return code


def photocurrent_pulse(time, current, after):
    """Start and end of the photocurrent pulse at half its step."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    later = time >= after
    base = float(np.interp(after, time, current))
    rise = float(current[later].max()) - base if later.any() else 0.0
    drop = base - float(current[later].min()) if later.any() else 0.0
    if rise < MIN_PULSE_STEP:
        if drop >= MIN_PULSE_STEP:
            raise MeasureError("the photocurrent pulse is negative, so it pushes out down")
        raise MeasureError("no photocurrent pulse after done rises")

    half = base + rise / 2
    start = first_crossing(time, current, half, "rising", after)
    if start is None:
        raise MeasureError("no photocurrent pulse after done rises")
    end = first_crossing(time, current, half, "falling", start)
    if end is None:
        raise MeasureError("the photocurrent pulse does not end before the run does")
    return start, end


def transient_time(time):
    """The time axis of a transient as floats, which must have two points and never run back."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the time axis is not increasing")
    return time


def system_figures(time, signals):
    """Calibration, offset, pulse gain and supply current of the whole circuit.

    signals holds en, done, out, vref, supply (the branch current of vvdd),
    ipd (the photocurrent), bits (t0 to t5) and probe, which the bench raises
    after the pulse to move the code one step up (down from 111111), so
    that the offset can be given in steps of the final code.
    """
    time = transient_time(time)

    enable, high = logic_rise(time, signals["en"], "en")
    done, _ = logic_rise(time, signals["done"], "done", after=enable)
    start, end = photocurrent_pulse(time, signals["ipd"], done)

    # quiet window before the pulse and last half of the pulse
    quiet = (done + 50e-6, start - 5e-6)
    lit = (start + (end - start) / 2, end)

    offset = time_mean(time, signals["out"] - signals["vref"], *quiet, "pre-pulse")
    supply = -time_mean(time, signals["supply"], *quiet, "pre-pulse")
    if supply <= 0:
        raise MeasureError(f"the supply current comes out negative ({supply * 1e6:.4g} uA), so vvdd sinks current")

    gain = pulse_gain(time, signals["out"], signals["ipd"], quiet, lit)
    if gain <= 0:
        raise MeasureError(f"the pulse transimpedance comes out negative ({gain / 1e3:.4g} kOhm)")

    middle = (quiet[0] + quiet[1]) / 2
    levels = [float(np.interp(middle, time, bit)) for bit in signals["bits"]]
    code = int(trim_code(levels, high / 2))

    probe, _ = logic_rise(time, signals["probe"], "probe", after=end)
    probed = (probe + PROBE_SETTLE, float(time[-1]))
    trim_step = (time_mean(time, signals["out"], *probed, "probed")
                 - time_mean(time, signals["out"], *quiet, "pre-pulse"))
    if code == 63:
        trim_step = -trim_step

    result = {
        "cal_time_us": (done - enable) * 1e6,
        "vos_mv": offset * 1e3,
        "vos_abs_mv": abs(offset) * 1e3,
        "zt_pulse_kohm": gain / 1e3,
        "idd_ua": supply * 1e6,
        "code": code,
        "trim": code - 32,
        "step_mv": trim_step * 1e3,
    }
    # A dead or reversed DAC has no step to count in, so the offset in steps is
    # left out and a row that reads it fails as unmeasured.
    if trim_step > 0:
        result["vos_steps"] = abs(offset) / trim_step
    return result


# standby and wake

# out counts as settled after wake within this of its later quiet level
WAKE_BAND = 1e-3


def pulse_gain(time, out, current, quiet, lit):
    """Transimpedance of a photocurrent pulse from the means before and during it."""
    step = time_mean(time, out, *lit, "pulse") - time_mean(time, out, *quiet, "pre-pulse")
    drive = time_mean(time, current, *lit, "pulse") - time_mean(time, current, *quiet, "pre-pulse")
    return step / drive


def standby_figures(time, signals):
    """Standby current, wake time, offset and pulse gain before and after a standby.

    The run calibrates, takes a first photocurrent pulse, goes into standby
    when on falls, wakes when on rises, and takes a second pulse. signals
    holds en, on, done, out, vref, supply (the branch current of vvdd) and
    ipd (the photocurrent).
    """
    time = transient_time(time)

    enable, high = logic_rise(time, signals["en"], "en")
    done, _ = logic_rise(time, signals["done"], "done", after=enable)
    first_start, first_end = photocurrent_pulse(time, signals["ipd"], done)
    sleep = first_crossing(time, signals["on"], high / 2, "falling", first_end)
    if sleep is None:
        raise MeasureError("on never falls after the first pulse, so there is no standby")
    wake, _ = logic_rise(time, signals["on"], "on", after=sleep)
    woken, _ = logic_rise(time, signals["done"], "done", after=wake)
    second_start, second_end = photocurrent_pulse(time, signals["ipd"], woken)

    before = (done + 20e-6, first_start - 5e-6)
    after = (second_start - 25e-6, second_start - 5e-6)
    standby = (sleep + 20e-6, wake - 5e-6)
    residual = signals["out"] - signals["vref"]
    offset_before = time_mean(time, residual, *before, "pre-pulse")
    offset_after = time_mean(time, residual, *after, "after-wake")

    # out must stay within the band from some moment after wake to the end
    # of the after-wake window, whose mean is the settled level
    settled = time_mean(time, signals["out"], *after, "after-wake")
    span = (time > wake) & (time < after[1])
    outside = np.nonzero(span & (np.abs(signals["out"] - settled) > WAKE_BAND))[0]
    inside_from = float(time[outside[-1] + 1]) if len(outside) else wake
    if inside_from > after[0]:
        raise MeasureError("out has not settled within 1 mV by the after-wake window")

    supply = -time_mean(time, signals["supply"], *standby, "standby")
    first_gain = pulse_gain(time, signals["out"], signals["ipd"], before,
                            (first_start + (first_end - first_start) / 2, first_end))
    second_gain = pulse_gain(time, signals["out"], signals["ipd"], after,
                             (second_start + (second_end - second_start) / 2, second_end))
    if first_gain <= 0 or second_gain <= 0:
        raise MeasureError("a pulse transimpedance comes out negative")

    return {
        "wake_time_us": (max(woken, inside_from) - wake) * 1e6,
        "done_delay_us": (woken - wake) * 1e6,
        "out_settle_us": (inside_from - wake) * 1e6,
        "standby_ua": supply * 1e6,
        "vos_before_mv": offset_before * 1e3,
        "vos_after_mv": offset_after * 1e3,
        "vos_after_abs_mv": abs(offset_after) * 1e3,
        "wake_shift_mv": (offset_after - offset_before) * 1e3,
        "zt_before_kohm": first_gain / 1e3,
        "zt_after_kohm": second_gain / 1e3,
        "zt_change_pct": abs(second_gain / first_gain - 1) * 100,
    }
