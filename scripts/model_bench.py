#!/usr/bin/env python3
"""Model bench: transistor runs, the fit, and the model against the transistors at one corner."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import model_fit
from model_fit import FitError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "circuits" / "kadwakebuffer.spice"
WRAPPER = ROOT / "model" / "kadwakebuffer_model.spice"
SOURCE = ROOT / "model" / "kadwakebuffer.va"
OSDI = ROOT / "build" / "model" / "kadwakebuffer.osdi"
CARD = "core_fit.spice"

# The array and the estimated VOUT route, which closing the gate adds to OUTA.
GATE_LOAD_F = 15.05e-12
ROUTE_F = 50e-15

# held-out steps: the lead before the edge and the record kept after the slewing
STEP_LEAD_S = 0.5e-6
STEP_TAIL_S = 2e-6
LOW, HIGH = model_fit.INPUT_RANGE

# The wake deck closes the gate 1.2 us in and allows the bias 2 us to come up.
WAKE_LEAD_S = 3.2e-6
WAKE_TAIL_S = 1.5e-6
WAKE_LEVEL = 1.7

# Records run for one and a half times the slewing at the fitted current, so a weak tail still settles inside them.
SLEW_MARGIN = 1.5

TOP_INCLUDE = ".include ../circuits/kadwakebuffer.spice"
MODEL_NAMES = {"kadwakebuffer": "kadwakebuffer_model", "kadwakebuffer_open": "kadwakebuffer_model_open"}
FAILURE = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")

# Card values keep the digits that the fit repeats to when its runs are sampled half as densely:
# three significant digits, the limits' knees to 1 mV and the static error's coefficients to 0.1 uV.
CARD_DIGITS = 3
KNEE_RESOLUTION_V = 1e-3
ERROR_RESOLUTION_V = 1e-7

MODES = {0: "2us", 1: "1us"}
MODE_TITLES = {0: "2 us mode (FAST_EN low)", 1: "1 us mode (FAST_EN high)"}


class BenchError(Exception):
    pass


# decks

def parameters_of(lines):
    """Names and values of the .param lines, in order."""
    found = {}
    for line in lines:
        words = line.split(None, 1)
        if len(words) == 2 and words[0].lower() == ".param":
            found.update(ASSIGNMENT.findall(words[1]))
    return found


def header_parameters(header):
    path = Path(header)
    if not path.is_file():
        raise BenchError(f"the corner's header {header} is missing")
    return parameters_of(path.read_text().splitlines())


def reassigned(line, dropped, values):
    """A .param line less the names that the header sets and with the given values, or None when nothing is left."""
    kept = [f"{name}={values.get(name, value)}" for name, value in ASSIGNMENT.findall(line.split(None, 1)[1])
            if name not in dropped]
    return f".param {' '.join(kept)}" if kept else None


def localize(text, header, netlist, model=None, values=None):
    """A bench deck made to run on its own: the corner's header and cells in place of the top-level include.

    With model set to (card, osdi), the deck loads the compiled model and its fitted card, and
    its device under test is the model's wrapper instead of the product top level. values
    replaces the deck's own defaults of the parameters that it names.
    """
    values = {name: str(value) for name, value in (values or {}).items()}
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise BenchError("the deck has no title line")
    if lines.count(TOP_INCLUDE) != 1:
        raise BenchError(f"the deck must include the top level once, as '{TOP_INCLUDE}'")
    unknown = sorted(set(values) - set(parameters_of(lines)))
    if unknown:
        raise BenchError(f"the deck has no parameter {', '.join(unknown)}")

    # ngspice takes the last definition of a parameter, so the deck's own default would undo the row's mode.
    given = header_parameters(header)
    clash = sorted(set(values) & set(given))
    if clash:
        raise BenchError(f"the header already sets {', '.join(clash)}")

    block = [f".include {header}", f".include {netlist}"]
    if model is None:
        block.append(f".include {TOP}")
    else:
        card, osdi = model
        block = [".control", f"pre_osdi {osdi}", ".endc", *block, f".include {WRAPPER}", f".include {card}"]

    result, swapped = [lines[0]], 0
    for line in lines[1:]:
        if line == TOP_INCLUDE:
            result.extend(block)
            continue
        words = line.split()
        if words and words[0].lower() == ".param":
            line = reassigned(line, given, values)
            if line is None:
                continue
        if model is not None and words and words[0].lower() == "xdut" and words[-1] in MODEL_NAMES:
            line = " ".join(words[:-1] + [MODEL_NAMES[words[-1]]])
            swapped += 1
        result.append(line)
    if model is not None and swapped != 1:
        raise BenchError(f"the deck has {swapped} xdut instances of the top level, expected one")
    return "\n".join(result) + "\n"


# card

def card_value(name, value):
    if re.fullmatch(r"e\d", name):
        return round(value / ERROR_RESOLUTION_V) * ERROR_RESOLUTION_V
    if name in ("vlo", "vhi"):
        return round(value / KNEE_RESOLUTION_V) * KNEE_RESOLUTION_V
    return float(f"{value:.{CARD_DIGITS}g}")


def card_text(parameters, corner, fast):
    """The model card, rounded to the digits that the fit repeats to, with a header that names its corner and mode."""
    lines = [f"* kadwakebuffer core model card, {corner} corner, {MODE_TITLES[fast]}",
             "* Generated by scripts/model_bench.py, the sign-off's model bench, from the transistor runs at",
             "* this corner and mode, and copied into model/cards by make cards; do not edit.",
             ".model core_fit kadwakebuffer_core"]
    lines += [f"+ {name}={card_value(name, value):.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def card_parameters(loop, static, limits, drive, supply, lag, capacitance):
    parameters = {
        "islew": drive["islew"],
        "ctail": drive["ctail"],
        "gm": loop["gm"],
        "a0": loop["a0"],
        "fp2": loop["fp2"],
        "c": capacitance,
        "vmid": static["vmid"],
        "vhalf": static["vhalf"],
    }
    for index, value in enumerate(static["error_mv"]):
        parameters[f"e{index}"] = value * 1e-3
    parameters.update({name: limits[name] for name in ("vlo", "vsoft_lo", "vhi", "vsoft_hi")})
    parameters["isupply"] = supply
    parameters["tau_bias"] = lag
    parameters["wbias"] = model_fit.BIAS_WIDTH
    return parameters


def rounded_parameters(parameters):
    return {name: card_value(name, value) for name, value in parameters.items()}


# runs

def simulate(folder, name, text, outputs, environment=None):
    """Run one deck in its folder and return the paths of the files that it must write."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = [folder / output for output in outputs]
    for path in paths:
        path.unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment).returncode
    problems = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if status != 0 or problems:
        detail = problems[0] if problems else f"exit status {status}"
        raise BenchError(f"{deck}: {detail}")
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise BenchError(f"{deck}: wrote no {', '.join(missing)}")
    return paths


def bench(name):
    return (BENCHES / f"{name}.sp").read_text()


def swept(path, count):
    """The sweep and the vectors of a wrdata file of count vectors, which repeats the sweep before each."""
    columns = measure.read_columns(path, 2 * count)
    for index in range(1, count):
        if not np.allclose(columns[2 * index], columns[0], rtol=1e-9, atol=1e-12):
            raise FitError(f"{path}: the sweep columns differ")
    return [columns[0], *columns[1::2]]


def record_length(lead, swing, capacitance, islew, tail):
    """Record for a step of the given swing, rounded up to 0.1 us."""
    length = lead + SLEW_MARGIN * swing * capacitance / islew + tail
    return math.ceil(length / 1e-7) * 1e-7


def run_follower(folder, header, netlist, model=None):
    paths = simulate(folder, "follower", localize(bench("model_follower"), header, netlist, model),
                     ["follower_range.txt", "follower_wide.txt"])
    return [swept(path, 2) for path in paths]


def run_drive(folder, header, netlist):
    sweep, tail = simulate(folder, "drive", localize(bench("model_drive"), header, netlist), ["drive.txt", "drive_tail.txt"])
    difference, output, supply = swept(sweep, 3)[1:]
    drive = model_fit.fit_drive(difference, output, supply)
    frequency, real, imaginary = measure.read_columns(tail, 3)
    drive["ctail"] = model_fit.fit_tail(frequency, real + 1j * imaginary)
    return drive


def drive_figures(drive):
    """The drive fit's figures: the slew current and the transconductance that the card takes from it."""
    return {
        "islew_ua": drive["islew"] * 1e6,
        "islew_source_ua": drive["islew_source"] * 1e6,
        "islew_sink_ua": drive["islew_sink"] * 1e6,
        "ctail_pf": drive["ctail"] * 1e12,
        "gm_drive_us": drive["gm"] * 1e6,
    }


def run_loop(folder, header, netlist, model=None):
    closed, opened = simulate(folder, "loop", localize(bench("model_loop"), header, netlist, model),
                              ["loop_closed.txt", "loop_open.txt"])
    frequency, gain_closed = model_fit.read_loop(closed)
    frequency_open, gain_open = model_fit.read_loop(opened)
    if not np.allclose(frequency, frequency_open):
        raise FitError("the two loop runs have different frequencies")
    return model_fit.fit_loop(frequency, gain_closed, gain_open, GATE_LOAD_F)


def run_step(folder, header, netlist, model=None):
    """The settle deck itself, the step that the agreement row judges."""
    (path,) = simulate(folder, "step", localize(bench("settle"), header, netlist, model), ["settle.txt"])
    time, vout, vin = measure.read_settle(path)
    step = model_fit.fit_step(time, vout, vin)
    step["settle"] = measure.settling_time(time, vout, vin)
    return step


def run_heldout_step(folder, name, header, netlist, values, model=None):
    (path,) = simulate(folder, name, localize(bench("model_step"), header, netlist, model, values), ["step.txt"])
    path = path.rename(folder / f"{name}.txt")
    return measure.settling_time(*measure.read_settle(path))


def run_inl(folder, header, netlist, model):
    (path,) = simulate(folder, "inl", localize(bench("inl"), header, netlist, model), ["inl.txt"])
    return measure.read_inl(path)


def run_wake(folder, header, netlist, values, model=None):
    """Time from the BIAS_EN edge to the load in band, and the supply current's wake."""
    (path,) = simulate(folder, "wake", localize(bench("model_wake"), header, netlist, model, values), ["wake.txt"])
    time, vout, enable, supply = swept(path, 3)
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise FitError(f"{path}: time does not increase")
    return {"band": measure.settling_time(time, vout, enable), "time": time, "supply": supply, "enable": enable}


def signoff_environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return [os.environ[name] for name in names]


def header_mode(header):
    """The settling mode that the header sets, 0 or 1; the row's own, where it names one, must agree."""
    given = header_parameters(header).get("fast")
    mode = os.environ.get("SIGNOFF_FAST")
    if mode is not None and (given is None or float(given) != float(mode)):
        raise BenchError(f"the row runs at fast={mode}, but the header {header} sets fast={given}")
    value = 0.0 if given is None else float(given)
    if value not in (0.0, 1.0):
        raise BenchError(f"the header {header} sets fast={given}, which is no settling mode")
    return int(value)


def compiled_model():
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}; run make model")
    return OSDI


def percent(model, transistor):
    return 100 * abs(model - transistor) / transistor


def fit_and_compare(work, header, netlist, osdi, corner, fast):
    """Fit the model at the corner and return its card's parameters and the printed figures."""

    # transistors: the runs that the fit uses, of the wake only its supply current
    transistor = work / "transistor"
    (range_vin, range_vout, range_supply), (wide_vin, wide_vout, _) = run_follower(transistor, header, netlist)
    drive = run_drive(transistor, header, netlist)
    loop = run_loop(transistor, header, netlist)
    islew = drive["islew"]
    wake_record = record_length(WAKE_LEAD_S, WAKE_LEVEL, GATE_LOAD_F + loop["c_open"], islew, WAKE_TAIL_S)
    wake = run_wake(transistor, header, netlist, {"record_end": wake_record})

    # transistors: the judged step and the held-out steps, which no fit uses
    step = run_step(transistor, header, netlist)
    swing = HIGH - LOW
    fall_values = {"initial": HIGH, "final": LOW, "load": "15p",
                   "record_end": record_length(STEP_LEAD_S, swing, GATE_LOAD_F + loop["c_open"], islew, STEP_TAIL_S)}
    small_values = {"initial": LOW, "final": HIGH, "load": "10p",
                    "record_end": record_length(STEP_LEAD_S, swing, 10e-12 + ROUTE_F + loop["c_open"], islew, STEP_TAIL_S)}
    fall = run_heldout_step(transistor, "fall", header, netlist, fall_values)
    small = run_heldout_step(transistor, "small", header, netlist, small_values)

    # fit
    below, above = wide_vin < LOW - 1e-6, wide_vin > HIGH + 1e-6
    static, limits = model_fit.fit_follower(
        np.concatenate([wide_vin[below], range_vin, wide_vin[above]]),
        np.concatenate([wide_vout[below], range_vout, wide_vout[above]]),
        loop["gm"], islew, loop["a0"])
    lag = model_fit.bias_lag(wake["time"], wake["supply"], wake["enable"], islew)
    supply = float(np.interp(model_fit.INPUT_MIDDLE, range_vin, range_supply))
    card = work / CARD

    # The wrapper's own capacitance on OUTA and its own supply current are found by a run of the model, then taken off.
    card.write_text(card_text(card_parameters(loop, static, limits, drive, 0.0, lag["tau_bias"], loop["c_open"]), corner, fast))
    trim = work / "trim"
    trial = run_loop(trim, header, netlist, (card, osdi))
    (trim_vin, _, trim_supply), _ = run_follower(trim, header, netlist, (card, osdi))
    wrapper = trial["c_open"] - loop["c_open"]
    capacitance = loop["c_open"] - wrapper
    if capacitance <= 0:
        raise FitError(f"the wrapper alone holds {wrapper:.3g} F, more than OUTA's own")
    rest = float(np.interp(model_fit.INPUT_MIDDLE, trim_vin, trim_supply))
    isupply = supply - rest
    if isupply <= 0:
        raise FitError(f"the wrapper alone draws {rest:.3g} A, more than the transistors' {supply:.3g} A")
    parameters = rounded_parameters(card_parameters(loop, static, limits, drive, isupply, lag["tau_bias"], capacitance))
    card.write_text(card_text(parameters, corner, fast))

    # model
    model = work / "model"
    on_model = (card, osdi)
    model_loop = run_loop(model, header, netlist, on_model)
    (model_range_vin, model_range_vout, model_range_supply), (model_wide_vin, model_wide_vout, _) = run_follower(
        model, header, netlist, on_model)
    model_vin, model_vout = run_inl(model, header, netlist, on_model)
    model_wake = run_wake(model, header, netlist, {"record_end": wake_record}, on_model)
    model_lag = model_fit.bias_lag(model_wake["time"], model_wake["supply"], model_wake["enable"], islew)
    model_step = run_step(model, header, netlist, on_model)
    model_fall = run_heldout_step(model, "fall", header, netlist, fall_values, on_model)
    model_small = run_heldout_step(model, "small", header, netlist, small_values, on_model)

    if not (np.allclose(model_wide_vin, wide_vin) and np.allclose(model_range_vin, range_vin)):
        raise FitError("the model's sweeps have other input levels than the transistors'")
    wide_difference = np.abs(model_wide_vout - wide_vout)
    figures = {
        # fitted parameters
        **drive_figures(drive),
        "gm_us": loop["gm"] * 1e6,
        "a0_db": 20 * math.log10(loop["a0"]),
        "fp2_mhz": loop["fp2"] * 1e-6,
        "c_pf": capacitance * 1e12,
        "c_closed_pf": loop["c_closed"] * 1e12,
        **{f"error_c{index}_uv": value * 1e3 for index, value in enumerate(static["error_mv"])},
        "error_residual_uv": static["residual_v"] * 1e6,
        "vlo_v": limits["vlo"],
        "vsoft_lo_mv": limits["vsoft_lo"] * 1e3,
        "vhi_v": limits["vhi"],
        "vsoft_hi_mv": limits["vsoft_hi"] * 1e3,
        "isupply_ua": isupply * 1e6,
        "tau_bias_us": lag["tau_bias"] * 1e6,

        # what the fits used, transistors beside the model
        "supply_transistor_ua": supply * 1e6,
        "supply_model_ua": float(np.interp(model_fit.INPUT_MIDDLE, model_range_vin, model_range_supply)) * 1e6,
        "bias_up_transistor_us": lag["delay"] * 1e6,
        "bias_up_model_us": model_lag["delay"] * 1e6,
        "gbw_open_mhz": loop["gbw_open"] * 1e-6,
        "gbw_open_model_mhz": model_loop["gbw_open"] * 1e-6,
        "gbw_closed_mhz": loop["gbw_closed"] * 1e-6,
        "gbw_closed_model_mhz": model_loop["gbw_closed"] * 1e-6,
        "pm_open_deg": loop["pm_open_deg"],
        "pm_open_model_deg": model_loop["pm_open_deg"],
        "inl_transistor_mv": measure.inl(range_vin, range_vout) * 1e3,
        "inl_model_mv": measure.inl(model_vin, model_vout) * 1e3,
        "follower_difference_range_uv": float(np.max(np.abs(model_range_vout - range_vout))) * 1e6,
        "rail_low_transistor_v": float(wide_vout[0]),
        "rail_low_model_v": float(model_wide_vout[0]),
        "rail_high_transistor_v": float(wide_vout[-1]),
        "rail_high_model_v": float(model_wide_vout[-1]),
        "follower_difference_max_mv": float(wide_difference.max()) * 1e3,

        # the judged step
        "slew_transistor_v_per_us": step["slew"] * 1e-6,
        "slew_model_v_per_us": model_step["slew"] * 1e-6,
        "tau_transistor_ns": step["tau"] * 1e9,
        "tau_model_ns": model_step["tau"] * 1e9,
        "settle_transistor_us": step["settle"] * 1e6,
        "settle_model_us": model_step["settle"] * 1e6,
        "settle_error_pct": percent(model_step["settle"], step["settle"]),

        # held-out checks
        "fall_settle_transistor_us": fall * 1e6,
        "fall_settle_model_us": model_fall * 1e6,
        "fall_error_pct": percent(model_fall, fall),
        "settle_10p_transistor_us": small * 1e6,
        "settle_10p_model_us": model_small * 1e6,
        "settle_10p_error_pct": percent(model_small, small),
        "wake_band_transistor_us": wake["band"] * 1e6,
        "wake_band_model_us": model_wake["band"] * 1e6,
        "wake_band_error_pct": percent(model_wake["band"], wake["band"]),
    }
    return parameters, figures


def main(arguments):
    if arguments not in ([], ["--drive"]):
        print("usage: model_bench.py [--drive]", file=sys.stderr)
        return 2
    try:
        work, header, netlist, corner = signoff_environment()
        work = Path(work)
        fast = header_mode(header)
        if arguments == ["--drive"]:
            # the slew current alone, which a faulty tail leaves as cheap to fit as a sound one
            for name, value in drive_figures(run_drive(work / "transistor", header, netlist)).items():
                print(f"{name} = {value:.6g}")
            return 0
        osdi = compiled_model()
        parameters, figures = fit_and_compare(work, header, netlist, osdi, corner, fast)
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    record = {
        "corner": corner,
        "mode": MODES[fast],
        "settings": header_parameters(header),
        "parameters": parameters,
        "figures": figures,
        "header": header,
        "netlist": netlist,
        "card": str(work / CARD),
        "osdi": str(osdi),
        "spice_init": os.environ.get("SPICE_USERINIT_DIR"),
    }
    (work / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
