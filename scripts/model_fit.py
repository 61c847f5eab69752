"""Parameters of the core's Verilog-A model from the transistor runs."""

import math

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError, read_columns, step_instant

INPUT_RANGE = (0.5, 1.7)
INPUT_MIDDLE = 1.1
ERROR_ORDER = 3
LOOP_BAND = (1e-3, 0.1)
LOOP_BAND_POINTS = 10
SLEW_SPAN = (0.1, 0.6)
TAIL_SPAN = (10e-3, 0.5e-3)

# The output current counts as levelled off when the last quarter of each side of the sweep adds
# less than this share.
DRIVE_FLAT = 0.05
DRIVE_CENTRE_V = 10e-3

# The tail's capacitance must hold within this share over its sweep.
TAIL_SPREAD = 0.1

# A limit is reached where the follower's output falls this far from its input.
LIMIT_BEND_V = 1e-3
LIMIT_POINTS = 4
LIMIT_SOFTNESS = 0.03

# The same width as the model's default wbias, written into every card.
BIAS_WIDTH = 0.05
SUPPLY_WINDOW_S = 0.5e-6
SUPPLY_HOLD_S = 0.1e-6


class FitError(MeasureError):
    pass


# static error

def fit_static(vin, vout, a0, drop=None, order=ERROR_ORDER, span=INPUT_RANGE):
    """Polynomial of the follower's static error against its output level, over the input range.

    The model's own finite gain leaves vout / a0 across its input at DC, so that part is taken
    out, as is drop, the input difference that other parts of the model take at each point,
    and only the rest is fitted. Returns the centre and half span of the range, the
    coefficients in millivolts, lowest first, and the largest residual in volts.
    """
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    drop = np.zeros_like(vin) if drop is None else np.asarray(drop, dtype=float)
    if not vin.size == vout.size == drop.size:
        raise FitError("the input and output columns differ in length")
    if not a0 > 1:
        raise FitError(f"the open-loop gain {a0} is not above 1")
    inside = (vin >= span[0] - 1e-6) & (vin <= span[1] + 1e-6)
    if np.count_nonzero(inside) < 3 * (order + 1):
        raise FitError(f"{np.count_nonzero(inside)} points in the range are too few for an error polynomial of order {order}")
    vin, vout, drop = vin[inside], vout[inside], drop[inside]
    if np.ptp(vout) <= 0:
        raise FitError("the output does not move over the sweep")

    error = vin - vout - vout / a0 - drop
    middle = 0.5 * (span[0] + span[1])
    half = 0.5 * (span[1] - span[0])
    level = (vout - middle) / half
    coefficients = np.polynomial.polynomial.polyfit(level, error, order)
    residual = error - np.polynomial.polynomial.polyval(level, coefficients)
    return {
        "vmid": middle,
        "vhalf": half,
        "error_mv": [float(value * 1e3) for value in coefficients],
        "residual_v": float(np.max(np.abs(residual))),
    }


def static_error(fit, vout):
    """The fitted error at the given output levels in volts, held at its end values outside the range."""
    level = np.clip((np.asarray(vout, dtype=float) - fit["vmid"]) / fit["vhalf"], -1, 1)
    return np.polynomial.polynomial.polyval(level, np.array(fit["error_mv"]) * 1e-3)


# output current

def fit_drive(difference, output, supply):
    """Slew current, transconductance and supply current from the output current with OUTA held.

    difference is the input difference, rising through zero; output is the current that the
    OTA sources into OUTA and supply the current drawn from VDDA. At both ends the pair is
    steered fully, so the output carries the whole tail current, which is the slew current.
    """
    difference, output, supply = (np.asarray(values, dtype=float) for values in (difference, output, supply))
    if np.any(np.diff(difference) <= 0):
        raise FitError("the input difference does not rise")
    if not difference[0] < -DRIVE_CENTRE_V and difference[-1] > DRIVE_CENTRE_V:
        raise FitError("the sweep does not cross zero input difference")
    sink, source = -output[0], output[-1]
    if not (sink > 0 and source > 0):
        raise FitError(f"the output current runs from {output[0]:.3g} to {output[-1]:.3g} A, not from sinking to sourcing")

    # each side must level off
    for end, side in ((difference[0], "sinking"), (difference[-1], "sourcing")):
        inner = np.interp(0.75 * end, difference, output)
        outer = np.interp(end, difference, output)
        if abs(outer - inner) > DRIVE_FLAT * abs(outer):
            raise FitError(f"the {side} current does not level off within the sweep ({inner:.3g} to {outer:.3g} A)")

    centre = np.abs(difference) <= DRIVE_CENTRE_V
    if np.count_nonzero(centre) < 3:
        raise FitError("too few points about zero input difference for the transconductance")
    gm = np.polyfit(difference[centre], output[centre], 1)[0]
    if not gm > 0:
        raise FitError("the output current does not rise with the input difference")
    return {
        "islew": float(0.5 * (sink + source)),
        "islew_sink": float(sink),
        "islew_source": float(source),
        "gm": float(gm),
        "supply": float(np.interp(0.0, difference, supply)),
    }


def fit_tail(frequency, current):
    """Capacitance of the pair's common source, from OUTA's current with the tail steered into the inverting side.

    The common source follows VINN there, so a unit AC source on VINN takes j 2 pi f ctail from
    the tail, and OUTA sources that much less. The sweep must lie below every pole.
    """
    frequency, current = np.asarray(frequency, dtype=float), np.asarray(current)
    if frequency.size < 3 or np.any(frequency <= 0):
        raise FitError("too few frequencies for the tail capacitance")
    capacitance = -np.imag(current) / (2 * math.pi * frequency)
    if np.any(capacitance <= 0):
        raise FitError("OUTA's current does not fall as VINN rises with the pair steered")
    if np.ptp(capacitance) > TAIL_SPREAD * np.median(capacitance):
        raise FitError(f"the tail capacitance runs from {capacitance.min():.3g} to {capacitance.max():.3g} F over the sweep")
    return float(np.median(capacitance))


# output limits

def softplus(x):
    return np.maximum(x, 0) + np.log1p(np.exp(-np.abs(x)))


def limit_current(vout, islew, limits):
    """Current of the model's soft output limits, positive out of OUTA.

    Each limit carries the slew current at its knee, falls by e for every softness below it,
    and rises as a conductance of islew / (softness ln 2) beyond it.
    """
    vout = np.asarray(vout, dtype=float)
    high = softplus((vout - limits["vhi"]) / limits["vsoft_hi"])
    low = softplus((limits["vlo"] - vout) / limits["vsoft_lo"])
    return islew * (high - low) / math.log(2)


def follower_output(vin, static, limits, gm, islew, a0):
    """The model's follower output at DC for each input level, by bisection.

    The transconductor's current islew tanh(gm vd / islew), with vd = vin - vout - e(vout),
    must carry the output's own conductance gm / a0 and the limits. That balance falls as the
    output rises, so the root is bracketed within a volt of the input.
    """
    vin = np.asarray(vin, dtype=float)
    low, high = vin - 1.0, vin + 1.0
    for _ in range(60):
        vout = 0.5 * (low + high)
        balance = (islew * np.tanh(gm * (vin - vout - static_error(static, vout)) / islew)
                   - gm * vout / a0 - limit_current(vout, islew, limits))
        low, high = np.where(balance > 0, vout, low), np.where(balance > 0, high, vout)
    return 0.5 * (low + high)


def limit_drop(vout, limits, gm, islew, a0):
    """Input difference that the limits take from the transconductor at DC, less the part of the finite gain."""
    vout = np.asarray(vout, dtype=float)
    share = (gm * vout / a0 + limit_current(vout, islew, limits)) / islew
    if np.any(np.abs(share) >= 1):
        raise FitError("the limits take the whole slew current inside the input range")
    return islew / gm * np.arctanh(share) - vout / a0


def fit_limit_side(vin, vout, static, limits, side, gm, islew, a0):
    """Knee and softness of one limit, fitted to the follower's output beyond the range."""
    knee, softness = f"v{side}", f"vsoft_{side}"

    def mismatch(values):
        trial = dict(limits, **{knee: values[0], softness: math.exp(values[1])})
        return follower_output(vin, static, trial, gm, islew, a0) - vout

    start = [limits[knee], math.log(limits[softness])]
    result = least_squares(mismatch, start, bounds=([-1, math.log(1e-3)], [5, math.log(0.3)]))
    if not result.success:
        raise FitError(f"the {side} limit fit did not converge: {result.message}")
    return {knee: float(result.x[0]), softness: math.exp(result.x[1])}


def fit_follower(vin, vout, gm, islew, a0, span=INPUT_RANGE, passes=3):
    """Static error over the input range and output limits beyond it, from the follower's DC sweep.

    The limits' tails reach into the range, so the two are fitted in turn, the static error
    each time with the limits' share taken out.
    """
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.size != vout.size or np.any(np.diff(vin) <= 0):
        raise FitError("the follower's sweep does not rise")
    inside = (vin >= span[0] - 1e-6) & (vin <= span[1] + 1e-6)
    above, below = vout > span[1], vout < span[0]

    # Each side must bend away from the input by more than the static error does.
    for name, mask in (("top", above), ("bottom", below)):
        bend = np.abs(vin[mask] - vout[mask])
        if np.count_nonzero(bend > LIMIT_BEND_V) < LIMIT_POINTS:
            raise FitError(f"the follower's sweep does not reach its limit at the {name}")

    limits = {"vlo": float(vout.min()), "vsoft_lo": LIMIT_SOFTNESS, "vhi": float(vout.max()), "vsoft_hi": LIMIT_SOFTNESS}
    for _ in range(passes):
        drop = limit_drop(vout[inside], limits, gm, islew, a0)
        static = fit_static(vin[inside], vout[inside], a0, drop, span=span)
        limits.update(fit_limit_side(vin[above], vout[above], static, limits, "hi", gm, islew, a0))
        limits.update(fit_limit_side(vin[below], vout[below], static, limits, "lo", gm, islew, a0))
    return static, limits


# bias start-up

def bias_lag(time, supply, enable, islew, width=BIAS_WIDTH, window=SUPPLY_WINDOW_S, hold=SUPPLY_HOLD_S):
    """Time constant of the model's bias lag from the supply current of a wake.

    The bias lines come up one after another, and the OTA drives its output only once the
    last is up. With the gate closed and the load far below the input, the supply current
    then passes its final value, since it carries the slew current as well, and stays above
    it while the load slews. The first such passing that lasts for hold is t_up after the
    enable edge; the shifters' switching spikes are far shorter. The model draws b times its
    quiescent and slew currents there, which gives b at t_up, the lag's level follows from
    the model's threshold of that width, and the lag reaches it at t_up for
    tau = t_up / -ln(1 - level).
    """
    time, supply, enable = (np.asarray(values, dtype=float) for values in (time, supply, enable))
    start = step_instant(time, enable)
    before = (time >= start - window) & (time < start)
    if np.count_nonzero(before) < 2:
        raise FitError("too little record before the enable edge for the asleep current")
    asleep = float(np.mean(supply[before]))
    awake = float(supply[-1])
    if not awake > asleep:
        raise FitError(f"the supply current does not rise on waking ({asleep:.3g} to {awake:.3g} A)")

    times, values = time[time >= start], supply[time >= start]
    above = values > awake
    rises = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    up = None
    for index in rises:
        falls = np.nonzero(~above[index:])[0]
        end = times[index + falls[0]] if falls.size else times[-1]
        if end - times[index] >= hold:
            up = times[index - 1] + (times[index] - times[index - 1]) * (awake - values[index - 1]) / (values[index] - values[index - 1])
            break
    if up is None:
        raise FitError(f"the supply current never stays above its final value for {hold * 1e9:.3g} ns after the enable edge")
    delay = up - start

    share = (awake - asleep) / (awake - asleep + islew)
    span = math.tanh(0.5 / width)
    level = 0.5 + width * math.atanh(span * (2 * share - 1))
    return {
        "tau_bias": float(delay / -math.log(1 - level)),
        "delay": float(delay),
        "asleep": asleep,
        "awake": awake,
    }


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
