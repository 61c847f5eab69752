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

TOP_INCLUDE = ".include ../circuits/kadwakebuffer.spice"
MODEL_NAMES = {"kadwakebuffer": "kadwakebuffer_model", "kadwakebuffer_open": "kadwakebuffer_model_open"}
FAILURE = re.compile(r"\berror\b|simulation\(s\) aborted|timestep too small", re.IGNORECASE)


class BenchError(Exception):
    pass


# decks

def localize(text, header, netlist, model=None):
    """A bench deck made to run on its own: the corner's header and cells in place of the top-level include.

    With model set to (card, osdi), the deck loads the compiled model and its fitted card, and
    its device under test is the model's wrapper instead of the product top level.
    """
    lines = text.splitlines()
    if not lines or lines[0].startswith("."):
        raise BenchError("the deck has no title line")
    if lines.count(TOP_INCLUDE) != 1:
        raise BenchError(f"the deck must include the top level once, as '{TOP_INCLUDE}'")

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
        if model is not None and words and words[0].lower() == "xdut" and words[-1] in MODEL_NAMES:
            line = " ".join(words[:-1] + [MODEL_NAMES[words[-1]]])
            swapped += 1
        result.append(line)
    if model is not None and swapped != 1:
        raise BenchError(f"the deck has {swapped} xdut instances of the top level, expected one")
    return "\n".join(result) + "\n"


def write_card(path, parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    path.write_text(f"* core model parameters, written by scripts/model_bench.py\n.model core_fit kadwakebuffer_core {values}\n")


def card_parameters(loop, static, swing, islew, capacitance):
    parameters = {
        "islew": islew,
        "gm": loop["gm"],
        "a0": loop["a0"],
        "fp2": loop["fp2"],
        "c": capacitance,
        "vmid": static["vmid"],
        "vhalf": static["vhalf"],
    }
    for index, value in enumerate(static["error_mv"]):
        parameters[f"e{index}"] = value * 1e-3
    parameters["vlo"] = swing["vlo"]
    parameters["vhi"] = swing["vhi"]
    return parameters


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


def run_loop(folder, header, netlist, model=None):
    closed, opened = simulate(folder, "loop", localize(bench("model_loop"), header, netlist, model),
                              ["loop_closed.txt", "loop_open.txt"])
    frequency, gain_closed = model_fit.read_loop(closed)
    frequency_open, gain_open = model_fit.read_loop(opened)
    if not np.allclose(frequency, frequency_open):
        raise FitError("the two loop runs have different frequencies")
    return model_fit.fit_loop(frequency, gain_closed, gain_open, GATE_LOAD_F)


def run_step(folder, header, netlist, model=None):
    (path,) = simulate(folder, "step", localize(bench("settle"), header, netlist, model), ["settle.txt"])
    time, vout, vin = measure.read_settle(path)
    step = model_fit.fit_step(time, vout, vin)
    step["settle"] = measure.settling_time(time, vout, vin)
    return step


def run_inl(folder, header, netlist, model=None):
    (path,) = simulate(folder, "inl", localize(bench("inl"), header, netlist, model), ["inl.txt"])
    vin, vout = measure.read_inl(path)
    return vin, vout


def run_swing(folder, header, netlist):
    (path,) = simulate(folder, "swing", localize(bench("model_swing"), header, netlist), ["swing.txt"])
    vinn, outa = measure.read_columns(path, 2)
    return model_fit.fit_swing(vinn, outa)


def signoff_environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return [os.environ[name] for name in names]


def compiled_model():
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make model")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI} is older than {SOURCE}; run make model")
    return OSDI


def fit_and_compare(work, header, netlist, osdi):
    """Fit the model at the corner and return its card's parameters and the printed figures."""

    # transistors
    transistor = work / "transistor"
    vin, vout = run_inl(transistor, header, netlist)
    swing = run_swing(transistor, header, netlist)
    loop = run_loop(transistor, header, netlist)
    step = run_step(transistor, header, netlist)

    # fit
    static = model_fit.fit_static(vin, vout, loop["a0"])
    islew = step["slew"] * loop["c_closed"]
    card = work / CARD

    # The wrapper's own capacitance on OUTA is found by a run of the model, then taken off.
    write_card(card, card_parameters(loop, static, swing, islew, loop["c_open"]))
    trial = run_loop(work / "trim", header, netlist, (card, osdi))
    wrapper = trial["c_open"] - loop["c_open"]
    capacitance = loop["c_open"] - wrapper
    if capacitance <= 0:
        raise FitError(f"the wrapper alone holds {wrapper:.3g} F, more than OUTA's own")
    parameters = card_parameters(loop, static, swing, islew, capacitance)
    write_card(card, parameters)

    # model
    folder = work / "model"
    model_loop = run_loop(folder, header, netlist, (card, osdi))
    model_step = run_step(folder, header, netlist, (card, osdi))
    model_vin, model_vout = run_inl(folder, header, netlist, (card, osdi))

    error_levels = model_fit.static_error(static, vout)
    figures = {
        "islew_ua": islew * 1e6,
        "gm_us": loop["gm"] * 1e6,
        "a0_db": 20 * math.log10(loop["a0"]),
        "fp2_mhz": loop["fp2"] * 1e-6,
        "c_pf": capacitance * 1e12,
        "c_closed_pf": loop["c_closed"] * 1e12,
        "vlo_v": swing["vlo"],
        "vhi_v": swing["vhi"],
        **{f"error_c{index}_uv": value * 1e3 for index, value in enumerate(static["error_mv"])},
        "error_span_mv": float(np.ptp(error_levels)) * 1e3,
        "error_residual_uv": static["residual_v"] * 1e6,
        "gbw_open_mhz": loop["gbw_open"] * 1e-6,
        "gbw_open_model_mhz": model_loop["gbw_open"] * 1e-6,
        "gbw_closed_mhz": loop["gbw_closed"] * 1e-6,
        "gbw_closed_model_mhz": model_loop["gbw_closed"] * 1e-6,
        "pm_open_deg": loop["pm_open_deg"],
        "pm_open_model_deg": model_loop["pm_open_deg"],
        "slew_transistor_v_per_us": step["slew"] * 1e-6,
        "slew_model_v_per_us": model_step["slew"] * 1e-6,
        "tau_transistor_ns": step["tau"] * 1e9,
        "tau_model_ns": model_step["tau"] * 1e9,
        "inl_transistor_mv": measure.inl(vin, vout) * 1e3,
        "inl_model_mv": measure.inl(model_vin, model_vout) * 1e3,
        "settle_transistor_us": step["settle"] * 1e6,
        "settle_model_us": model_step["settle"] * 1e6,
        "settle_error_pct": 100 * abs(model_step["settle"] - step["settle"]) / step["settle"],
    }
    return parameters, figures


def main():
    try:
        work, header, netlist, corner = signoff_environment()
        work = Path(work)
        osdi = compiled_model()
        parameters, figures = fit_and_compare(work, header, netlist, osdi)
    except (BenchError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    record = {
        "corner": corner,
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
    sys.exit(main())
