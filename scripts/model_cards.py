#!/usr/bin/env python3
"""Model cards of every corner and mode, copied from the model bench's fits in a sign-off run, or compared with them."""

import argparse
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kadwakebuffer.limits.toml"
RUN = ROOT / "build" / "signoff" / "kadwakebuffer"
CARDS = ROOT / "model" / "cards"
MODES = ("2us", "1us")
CARD = "core_fit.spice"


class CardError(Exception):
    pass


def corners(limits=LIMITS):
    try:
        names = [corner["name"] for corner in tomllib.loads(Path(limits).read_text())["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CardError(f"{limits}: no corners ({error})") from None
    if not names:
        raise CardError(f"{limits}: no corners")
    return names


def card_names(corner_names):
    return [f"{corner}_{mode}.spice" for corner in corner_names for mode in MODES]


def fit_folders(run):
    """The folder of each fit that the model bench made in the run, by corner and mode."""
    folder = Path(run) / "spec" / "model"
    folders = {}
    for fit in sorted(folder.glob("*/fit.json")):
        try:
            record = json.loads(fit.read_text())
            key = (record["corner"], record["mode"])
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise CardError(f"{fit}: no corner and mode ({error})") from None
        if key in folders:
            raise CardError(f"two fits in {folder} give {key[0]} in the {key[1]} mode")
        folders[key] = fit.parent
    return folders


def fitted_cards(run):
    """The card of each corner and mode that the model bench fitted in the run, by file name."""
    cards = {}
    for (corner, mode), folder in fit_folders(run).items():
        card = folder / CARD
        if not card.is_file():
            raise CardError(f"{folder} holds a fit but no {CARD}")
        cards[f"{corner}_{mode}.spice"] = card.read_text()
    return cards


def missing_cards(cards, corner_names):
    return [name for name in card_names(corner_names) if name not in cards]


def write(run, target, corner_names):
    cards = fitted_cards(run)
    missing = missing_cards(cards, corner_names)
    if missing:
        raise CardError(f"the run in {run} fitted no {', '.join(missing)}; run the sign-off first")
    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    wanted = card_names(corner_names)
    for stale in sorted(set(path.name for path in target.glob("*.spice")) - set(wanted)):
        (target / stale).unlink()
    for name in wanted:
        (target / name).write_text(cards[name])
    return wanted


def differences(run, target, corner_names):
    """Every card that is missing on either side or differs, as a line each."""
    cards = fitted_cards(run)
    target = Path(target)
    problems = [f"{name}: not fitted in {run}" for name in missing_cards(cards, corner_names)]
    for name in card_names(corner_names):
        path = target / name
        if not path.is_file():
            problems.append(f"{name}: not committed in {target}")
        elif name in cards and path.read_text() != cards[name]:
            problems.append(f"{name}: differs from the fit in {run}")
    for path in sorted(target.glob("*.spice")):
        if path.name not in card_names(corner_names):
            problems.append(f"{path.name}: no such corner and mode")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the model cards from a sign-off run, or compare the committed ones with it.")
    parser.add_argument("action", choices=["write", "check"])
    parser.add_argument("--run", default=str(RUN), help="the sign-off's run folder (default build/signoff/kadwakebuffer)")
    parser.add_argument("--cards", default=str(CARDS), help="folder of the committed cards (default model/cards)")
    parser.add_argument("--limits", default=str(LIMITS), help="limits file that names the corners")
    args = parser.parse_args(argv)

    try:
        corner_names = corners(args.limits)
        if args.action == "write":
            names = write(args.run, args.cards, corner_names)
            print(f"model cards: {len(names)} written to {args.cards} from {args.run}")
            return 0
        problems = differences(args.run, args.cards, corner_names)
    except CardError as error:
        print(f"model cards: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"model cards: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"model cards: the {len(card_names(corner_names))} cards in {args.cards} match the run in {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
