"""Parameters of the core's Verilog-A model from the transistor runs."""

import math

import numpy as np

from measure import MeasureError, read_columns, step_instant

ERROR_ORDER = 7
LOOP_BAND = (1e-3, 0.1)
LOOP_BAND_POINTS = 10
SLEW_SPAN = (0.1, 0.6)
TAIL_SPAN = (10e-3, 0.5e-3)


class FitError(MeasureError):
    pass


# static error

def fit_static(vin, vout, a0, order=ERROR_ORDER):
    """Polynomial of the follower's static error against its output level.

    The model's own finite gain leaves vout / a0 across its input at DC, so that part is taken
    out and only the rest is fitted. Returns the centre and half span of the output level, the
    coefficients in millivolts, lowest first, and the largest residual in volts.
    """
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.size != vout.size or vin.size < 3 * (order + 1):
        raise FitError(f"{vin.size} points are too few for an error polynomial of order {order}")
    if not a0 > 1:
        raise FitError(f"the open-loop gain {a0} is not above 1")
    if np.ptp(vout) <= 0:
        raise FitError("the output does not move over the sweep")

    error = vin - vout - vout / a0
    middle = 0.5 * (vout.max() + vout.min())
    half = 0.5 * np.ptp(vout)
    level = (vout - middle) / half
    coefficients = np.polynomial.polynomial.polyfit(level, error, order)
    residual = error - np.polynomial.polynomial.polyval(level, coefficients)
    return {
        "vmid": float(middle),
        "vhalf": float(half),
        "error_mv": [float(value * 1e3) for value in coefficients],
        "residual_v": float(np.max(np.abs(residual))),
    }


def static_error(fit, vout):
    """The fitted error at the given output levels, in volts."""
    level = (np.asarray(vout, dtype=float) - fit["vmid"]) / fit["vhalf"]
    return np.polynomial.polynomial.polyval(level, np.array(fit["error_mv"]) * 1e-3)


# loop gain

def read_loop(path):
    frequency, real, imaginary = read_columns(path, 3)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: the frequencies do not rise from above zero")
    return frequency, real + 1j * imaginary


def crossover(frequency, gain):
    """First frequency where the loop gain falls through unity, interpolated in log-log."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the loop gain never falls through unity inside the sweep")
    index = below[0]
    upper, lower = math.log(magnitude[index - 1]), math.log(magnitude[index])
    fraction = upper / (upper - lower)
    log_frequency = math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1])
    return math.exp(log_frequency)


def gain_bandwidth(frequency, gain):
    """Unity-gain frequency of the dominant pole, from f / Im(1/L) below the crossover.

    For a0 / (1 + j f / fp1) the quotient is a0 fp1 at every frequency, and poles far above
    the band change it very little, so the median over the band is taken.
    """
    unity = crossover(frequency, gain)
    low, high = unity * LOOP_BAND[0], unity * LOOP_BAND[1]
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < LOOP_BAND_POINTS:
        raise FitError(f"fewer than {LOOP_BAND_POINTS} points from {low:.3g} to {high:.3g} Hz")
    quotient = np.imag(1 / gain[inside])
    if np.any(quotient <= 0):
        raise FitError("the loop gain does not lag like a dominant pole below the crossover")
    return float(np.median(frequency[inside] / quotient)), unity


def fit_loop(frequency, gain_closed, gain_open, load):
    """Open-loop gain, gm, capacitances and second pole from the loop gain with the gate closed and open.

    load is the capacitance that closing the gate adds to OUTA. With the gate open, OUTA
    carries only its own capacitance, so the two gain-bandwidths give both gm and that
    capacitance. The second pole is placed to give the phase at the gate-open crossover.
    """
    if not load > 0:
        raise FitError("the load capacitance must be positive")
    gain_closed, gain_open = np.asarray(gain_closed), np.asarray(gain_open)

    a0 = float(np.abs(gain_open[0]))
    lag = -math.degrees(np.angle(gain_open[0]))
    if abs(lag) > 5:
        raise FitError(f"the loop gain lags {lag:.3g} degrees at {frequency[0]:.3g} Hz, so it is no DC gain")

    gbw_closed, _ = gain_bandwidth(frequency, gain_closed)
    gbw_open, unity_open = gain_bandwidth(frequency, gain_open)
    ratio = gbw_open / gbw_closed
    if ratio <= 1:
        raise FitError("opening the gate does not raise the gain-bandwidth")
    c_open = load / (ratio - 1)
    gm = 2 * math.pi * gbw_open * c_open

    # phase beyond the dominant pole at the gate-open crossover
    phase = np.interp(math.log(unity_open), np.log(frequency), np.unwrap(np.angle(gain_open)))
    dominant = math.atan(unity_open * a0 / gbw_open)
    excess = -phase - dominant
    if not 0 < excess < math.pi / 2:
        raise FitError(f"the excess phase at the crossover is {math.degrees(excess):.3g} degrees")
    fp2 = unity_open / math.tan(excess)

    return {
        "a0": a0,
        "gm": gm,
        "c_open": c_open,
        "c_closed": c_open + load,
        "fp2": fp2,
        "gbw_open": gbw_open,
        "gbw_closed": gbw_closed,
        "pm_open_deg": 180 - math.degrees(dominant + excess),
    }


# large step

def read_step(path):
    time, vout, time_vin, vin = read_columns(path, 4)
    if not np.allclose(time, time_vin, rtol=1e-9, atol=1e-18):
        raise FitError(f"{path}: the time columns of vout and vin differ")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise FitError(f"{path}: time does not increase")
    return time, vout, vin


def crossing_time(time, signal, level, start):
    """First time after start that signal passes level, rising or falling, interpolated."""
    after = time >= start
    values, times = signal[after], time[after]
    side = np.sign(values - level)
    changes = np.nonzero(side[1:] != side[:-1])[0]
    if changes.size == 0:
        raise FitError(f"the output never passes {level:.6g} V after the step")
    index = changes[0]
    before, beyond = values[index] - level, values[index + 1] - level
    return times[index] + (times[index + 1] - times[index]) * before / (before - beyond)


def fit_step(time, vout, vin):
    """Slew rate and the time constant of the final approach of a large step.

    The slew rate is the mean slope over the part of the step given by SLEW_SPAN. The time
    constant is fitted to the logarithm of the error while it falls through TAIL_SPAN.
    """
    time, vout, vin = (np.asarray(values, dtype=float) for values in (time, vout, vin))
    start = step_instant(time, vin)
    before = vout[time <= start]
    if before.size == 0:
        raise FitError("no output sample before the step")
    initial, final = before[-1], vout[-1]
    step = final - initial
    if abs(step) < 0.1:
        raise FitError(f"the output moves only {step * 1e3:.3g} mV, too little to slew")

    low, high = (crossing_time(time, vout, initial + share * step, start) for share in SLEW_SPAN)
    slew = (SLEW_SPAN[1] - SLEW_SPAN[0]) * abs(step) / (high - low)

    error = np.abs(vout - final)
    late = (time > high) & (error <= TAIL_SPAN[0]) & (error >= TAIL_SPAN[1])
    if np.count_nonzero(late) < 5:
        raise FitError("too few samples in the final approach to fit its time constant")
    slope = np.polyfit(time[late], np.log(error[late]), 1)[0]
    if slope >= 0:
        raise FitError("the error does not decay in the final approach")
    return {"slew": float(slew), "tau": float(-1 / slope), "step": float(step)}


# output swing

def fit_swing(vinn, outa):
    """Lowest and highest open-loop output over a sweep of the inverting input."""
    vinn, outa = np.asarray(vinn, dtype=float), np.asarray(outa, dtype=float)
    low, high = float(outa.min()), float(outa.max())
    if outa[0] < outa[-1] or high - low < 1.0:
        raise FitError(f"the open-loop output runs from {outa[0]:.4g} to {outa[-1]:.4g} V, not down across the range")
    return {"vlo": low, "vhi": high}
