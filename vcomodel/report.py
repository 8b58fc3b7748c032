"""Tuning tables and phase-noise contributors from the model bench's run folders."""

import argparse
import json
import os
import sys

from .model import CONTRIBUTORS


class ReportError(Exception):
    """A run folder without the model's results."""


def load(folder):
    results = {}
    for name in ("inputs.json", "model.json"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise ReportError(f"{path}: no such file; run the model bench first")
        with open(path) as handle:
            results[name.split(".")[0]] = json.load(handle)
    return results


def corners(folder):
    """Run folders of the model bench under folder, one a corner."""
    found = sorted(name for name in os.listdir(folder)
                   if os.path.isfile(os.path.join(folder, name, "model.json")))
    if not found:
        raise ReportError(f"{folder}: no corner holds a model.json")
    return found


def tuning_table(results):
    lines = []
    for mode, title in (("1", "high-current"), ("0", "low-current")):
        curves = results["model"]["curves"][mode]
        lines.append(f"frequency (GHz) against VTUNE, {title} mode")
        lines.append("VTUNE  " + "  ".join(f"code {code}" for code in sorted(curves)))
        grid = [row["vtune"] for row in curves["0"]]
        for index, vtune in enumerate(grid):
            values = "  ".join(f"{curves[code][index]['frequency'] / 1e9:6.4f}"
                               for code in sorted(curves))
            lines.append(f"{vtune:5.2f}  {values}")
    return lines


def agreement_table(results):
    lines = ["mode code VTUNE   model GHz  transistors GHz  error %"]
    for row in results["model"]["agreement"]:
        lines.append(f"{row['mode']:4d} {row['code']:4d} {row['vtune']:5.2f}  "
                     f"{row['model'] / 1e9:10.5f}  {row['transistors'] / 1e9:15.5f}  "
                     f"{row['error_pct']:7.3f}")
    return lines


def contributors(results):
    worst = results["model"]["worst"]
    lines = [f"phase noise at 1 MHz, worst point: code {worst['code']}, VTUNE {worst['vtune']:.2f} V, "
             f"{worst['frequency'] / 1e9:.4f} GHz: {results['model']['pn_1mhz_dbc']:.1f} dBc/Hz"]
    for name, value in sorted(worst["parts"].items(), key=lambda item: -item[1]):
        lines.append(f"  {value:7.1f} dBc/Hz  {CONTRIBUTORS[name]}")
    factors = worst["factors"]
    lines.append(f"  gamma {factors['gamma']:.2f}, pair noise factor {factors['pair']:.2f}, "
                 f"tail noise factor {factors['tail']:.2f}")
    return lines


def sensitivity_table(results):
    model = results["model"]
    lines = ["tail sensitivity (MHz/mA) against VTUNE, high-current mode, model",
             "VTUNE  " + "  ".join(f"code {code}" for code in sorted(model["phase_noise"]))]
    codes = sorted(model["phase_noise"])
    for index, row in enumerate(model["phase_noise"][codes[0]]):
        values = "  ".join(f"{model['phase_noise'][code][index]['sensitivity']['tail'] / 1e9:6.1f}"
                           for code in codes)
        lines.append(f"{row['vtune']:5.2f}  {values}")
    lines.append("code VTUNE source  model  transistors  ratio (MHz/mA, MHz/mV)")
    for row in model["sensitivity_check"]:
        lines.append(f"{row['code']:4d} {row['vtune']:5.2f} {row['kind']:6s} "
                     f"{row['model'] / 1e9:6.2f} {row['transistors'] / 1e9:12.2f} "
                     f"{row['ratio']:6.3f}")
    knee = model.get("knee")
    if knee:
        steps = ", ".join(f"{value / 1e9:.2f} at {size * 1e6:.0f} uA"
                          for size, value in knee["transistors"])
        lines.append(f"knee: code {knee['code']}, VTUNE {knee['vtune']:.2f} V, model "
                     f"{knee['model'] / 1e9:.2f} MHz/mA, transistors {steps}, error "
                     f"{knee['error_pct']:.1f}%")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the model bench's folder, holding one folder a corner")
    args = parser.parse_args(argv)
    try:
        for corner in corners(args.folder):
            results = load(os.path.join(args.folder, corner))
            print(f"== {corner} (model, from the run in {os.path.join(args.folder, corner)})")
            for line in (tuning_table(results) + agreement_table(results) + contributors(results)
                         + sensitivity_table(results)):
                print(line)
    except (ReportError, KeyError, ValueError) as problem:
        print(f"report failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
