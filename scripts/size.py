"""Sizes of the OTA and its bias from inversion-coefficient targets, and the headroom of every stacked pair."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import ekv_fit as ekv

ROOT = Path(__file__).resolve().parent.parent
SIZING_FILE = ROOT / "sizing" / "sizing.txt"
HEADROOM_FILE = ROOT / "sizing" / "headroom.txt"
WORK = ROOT / "build" / "size" / "headroom"
COMMAND = "make size"

# load and settling budget of each mode, by its tail current
C_LOAD = 15e-12
C_OUTA = 2.5e-12            # MIM, gate and wiring on OUTA
STEP = 1.2
BAND = 0.24e-3
LINEAR_START = 0.1          # the slew hands over to linear settling about here
MODES = {"2us": {"tail": 20e-6, "linear_time": 1.1e-6}, "1us": {"tail": 40e-6, "linear_time": 0.38e-6}}
SINK_RATIO = 1.1            # a cascode branch keeps a tenth of the tail when the pair is fully steered

# finger currents
REFERENCE = 5e-6            # the bench's IBIAS
NMOS_FINGER = 1e-6          # sink finger
PMOS_FINGER = 1e-6          # tail finger
BIAS_BRANCH = 2e-6          # each VDDA bias branch

# offset shares, with the Vth mismatch per device of the kit's hv mismatch models
AVT_PMOS = 4.5e-3 * 1e-6    # V m
AVT_NMOS = 7.0e-3 * 1e-6
PAIR_SHARE = 0.8e-3
SINK_AREA = 240e-12

FINGER_GRID = 0.5e-6


def slew_time(mode):
    return (C_LOAD + C_OUTA) * STEP / MODES[mode]["tail"]


def settling_gm(mode):
    constants = math.log(LINEAR_START / BAND)
    return (C_LOAD + C_OUTA) * constants / MODES[mode]["linear_time"]


def pelgrom_area(avt, share):
    return 2 * (avt / share) ** 2


def ic_for_gm_over_id(target, n, ut):
    """Largest IC at which gm/ID still reaches target."""
    low, high = 1e-3, 1e3
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ekv.gm_over_id(middle, n, ut) >= target:
            low = middle
        else:
            high = middle
    return low


def finger_width(aspect, length, fingers):
    return max(FINGER_GRID, round(aspect * length / fingers / FINGER_GRID) * FINGER_GRID)


def design(fit=None):
    """Sized groups as (instances, device, unit current, IC, corner, L in um, units, fingers a unit, reason)."""
    tail = MODES["2us"]["tail"]
    fast_tail = MODES["1us"]["tail"]
    assert fast_tail == 2 * tail, "the added half must equal the fixed half"
    sink = SINK_RATIO * tail
    branch = sink - tail / 2
    tail_fingers = round(tail / PMOS_FINGER)
    sink_fingers = round(sink / NMOS_FINGER)
    assert sink_fingers % 2 == 0, "the sinks' common centroid needs two equal units"

    # pair: IC for the 1 us mode's gm at slow_hot on half its tail, capped at 2, then lowered until the area meets the offset share
    hot = ekv.device_parameters("slow_hot", "sg13_hv_pmos", 1.0, fit)
    pair_current = fast_tail / 2
    pair_ic = min(2.0, ic_for_gm_over_id(settling_gm("1us") / pair_current, hot["n"], hot["ut_v"]))
    aspect = ekv.width_over_length(pair_current, pair_ic, "slow_hot", "sg13_hv_pmos", 1.0, fit)
    area_aspect = pelgrom_area(AVT_PMOS, PAIR_SHARE) / 1e-12
    pair_ic *= min(1.0, aspect / area_aspect)

    return [
        (["bias.xmb3", "bias.xmb8"], "sg13_hv_pmos", BIAS_BRANCH, 2.0, "typical", 1.0, 1, 2, "VDDA bias branch"),
        (["ota.xm11", "ota.xm11a"], "sg13_hv_pmos", tail / 4, 2.0, "typical", 1.0, 4, tail_fingers // 4,
         "tail half"),
        (["ota.xm1", "ota.xm2"], "sg13_hv_pmos", pair_current / 4, pair_ic, "slow_hot", 1.0, 4, 8,
         "settling gm and offset"),
        (["bias.xmb0"], "sg13_hv_nmos", REFERENCE, 5.0, "slow_hot", 5.0, 1, round(REFERENCE / NMOS_FINGER),
         "reference diode"),
        (["bias.xmb2", "bias.xmb5"], "sg13_hv_nmos", BIAS_BRANCH, 5.0, "slow_hot", 5.0, 1,
         round(BIAS_BRANCH / NMOS_FINGER), "VDDA bias branch"),
        (["ota.xm3", "ota.xm4", "ota.xm3a", "ota.xm4a"], "sg13_hv_nmos", sink / 2, 5.0, "slow_hot", 5.0, 2,
         sink_fingers // 2, "sink half"),
        (["ota.xm5", "ota.xm6", "ota.xm5a", "ota.xm6a"], "sg13_hv_nmos", branch / 3, 0.3, "slow_hot", 1.0, 3, 8,
         "low stack at VOUT of 0.5 V"),
        (["bias.xmb9"], "sg13_hv_nmos", BIAS_BRANCH, 0.3, "slow_hot", 1.0, 1, 4, "cascode replica"),
        (["ota.xm9", "ota.xm10"], "sg13_hv_pmos", branch, 2.4, "typical", 1.0, 1, 10, "mirror pole"),
        (["ota.xm7", "ota.xm8"], "sg13_hv_pmos", branch, 0.8, "typical", 0.5, 1, 16, "mirror cascode"),
    ], pair_ic


def sized_devices(fit=None):
    rows, pair_ic = design(fit)
    devices = []
    for names, device, current, ic, corner, length, units, fingers, reason in rows:
        aspect = ekv.width_over_length(current, ic, corner, device, length, fit)
        w = finger_width(aspect, length * 1e-6, fingers) * fingers
        for name in names:
            devices.append((name, device, w * units, length * 1e-6, fingers * units, current * units, ic, corner,
                            reason))
    return devices, pair_ic


def write_sizing(path=SIZING_FILE, fit=None):
    devices, pair_ic = sized_devices(fit)
    pair_area = pelgrom_area(AVT_PMOS, PAIR_SHARE)
    lines = [
        f"# Generated by scripts/size.py ({COMMAND}) from sizing/ekv_fit.json; do not edit.",
        *(f"# {mode} mode: tail {MODES[mode]['tail'] * 1e6:.0f} uA slews in {slew_time(mode) * 1e6:.2f} us,"
          f" settling gm {settling_gm(mode) * 1e6:.0f} uS" for mode in MODES),
        f"# pair IC {pair_ic:.2f} at slow_hot in the 1us mode, pair area target {pair_area * 1e12:.0f} um2",
        "# instance device w_um l_um ng current_ua ic corner area_um2",
    ]
    for name, device, w, length, fingers, current, ic, corner, reason in devices:
        lines.append(f"{name} {device} {w * 1e6:.1f} {length * 1e6:.2f} {fingers} {current * 1e6:.2f} {ic:.2f}"
                     f" {corner} {w * length * 1e12:.0f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    pair = [d for d in devices if d[0] == "ota.xm1"][0]
    if pair[2] * pair[3] < pair_area * 0.99:
        print(f"pair area {pair[2] * pair[3] * 1e12:.0f} um2 is under the offset target", file=sys.stderr)
    return devices


# headroom

STACK = {
    "tail": "xota.xm11", "pair": "xota.xm2", "sink": "xota.xm4", "cascode": "xota.xm6",
    "mirror_cascode": "xota.xm8", "diode_cascode": "xota.xm7", "mirror": "xota.xm10",
}

HEADROOM_DECK = """headroom of the OTA stack at {vin} V, fast = {fast}
{models}
.temp {temp}
.include {circuits}/core.spice
vdda vdda 0 {vdd}
ven_b en_b 0 0
vopened opened 0 0
vfast fast 0 {fast_level}
vfast_b fast_b 0 {fast_b_level}
iref vdda ibias 5u
vin vin 0 {vin}
x1 vdda 0 ibias vin outa outa en_b fast fast_b opened awake awake_b core
.control
set num_threads=1
op
{prints}
.endc
.end
"""


def headroom_run(corner, vin, fast):
    kind = {name: "nmos" if name in ("sink", "cascode") else "pmos" for name in STACK}
    prints = []
    for name, path in STACK.items():
        device = f"@n.x1.{path}.nsg13_hv_{kind[name]}"
        prints.append(f"echo \"{name} $&{device}[vds] $&{device}[vdss]\"")
    deck = HEADROOM_DECK.format(
        vin=vin, fast=fast, temp=corner["temp"], vdd=corner["vdd"], circuits=ROOT / "circuits",
        fast_level=corner["vdd"] * fast, fast_b_level=corner["vdd"] * (1 - fast),
        models="\n".join(ekv.model_lines(corner)), prints="\n".join(prints))
    folder = WORK / f"{corner['name']}_{vin}_{fast}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text())
    (folder / "headroom.cir").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "headroom.cir"], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=120)
    margins = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in STACK:
            margins[words[0]] = abs(float(words[1])) - abs(float(words[2]))
    if result.returncode != 0 or set(margins) != set(STACK):
        raise RuntimeError(f"headroom run failed at {corner['name']}, {vin} V, fast = {fast}; see {folder}")
    return margins


def write_headroom(path=HEADROOM_FILE):
    lines = [
        f"# Generated by scripts/size.py ({COMMAND}); VDS - VDSsat of each stacked device in mV, PSP operating point.",
        "corner fast vin " + " ".join(STACK),
    ]
    for corner in ekv.read_corners():
        for fast in (0, 1):
            for vin in (0.5, 1.7):
                margins = headroom_run(corner, vin, fast)
                lines.append(f"{corner['name']} {fast} {vin} "
                             + " ".join(f"{margins[name] * 1e3:.0f}" for name in STACK))
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the OTA sizing and the headroom table.")
    parser.add_argument("--fit", type=Path, default=ekv.FIT_FILE, help="EKV fit to size from")
    parser.add_argument("--out", type=Path, default=SIZING_FILE.parent, help="folder for sizing.txt and headroom.txt")
    args = parser.parse_args(argv)
    fit = json.loads(args.fit.read_text())
    write_sizing(args.out / SIZING_FILE.name, fit)
    write_headroom(args.out / HEADROOM_FILE.name)
    print((args.out / SIZING_FILE.name).read_text())
    print((args.out / HEADROOM_FILE.name).read_text())


if __name__ == "__main__":
    main()
