"""doc/datasheet.md and its plots, from a sign-off run of cievco24 and its model bench."""

import argparse
import csv
import datetime
import json
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from vcomeas.wave import MeasureError, head_commit  # noqa: E402

from . import netlist  # noqa: E402
from .model import CONTRIBUTORS  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ss_passlow_cold_lowv",
           "ff_passhigh_hot_lowv"]
EXTREMES = ["ss_hot", "ff_cold"]
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red"]


class DatasheetError(Exception):
    """A run that lacks a figure the datasheet needs."""


class Run:
    """What one sign-off run of cievco24 left in its folder."""

    def __init__(self, folder):
        self.folder = folder
        report = os.path.join(folder, "report.json")
        values = os.path.join(folder, "spec", "values.csv")
        for path in (report, values):
            if not os.path.isfile(path):
                raise DatasheetError(f"{path}: no such file; run make check first")
        with open(report) as handle:
            self.report = json.load(handle)
        self.date = datetime.datetime.fromtimestamp(os.path.getmtime(report),
                                                    datetime.timezone.utc)
        self.rows = {}
        with open(values) as handle:
            for row in csv.DictReader(handle):
                self.rows.setdefault(row["row"], []).append(row)
        self.models = {}
        for corner in CORNERS:
            path = os.path.join(folder, "spec", "model", corner)
            results = {}
            for name in ("inputs", "model"):
                file = os.path.join(path, name + ".json")
                if not os.path.isfile(file):
                    raise DatasheetError(f"{file}: no such file")
                with open(file) as handle:
                    results[name] = json.load(handle)
            self.models[corner] = results

    def row(self, name, corner, at=None):
        """A row's value at a corner, with at a parameter text such as iss1_en=1."""
        where = f"{corner} {at}" if at else corner
        for entry in self.rows.get(name, []):
            if entry["where"] == where:
                return float(entry["value"])
        raise DatasheetError(f"row {name} has no value at {corner} {at or ''}")

    def worst(self, name, corner, pick):
        """The worse of a row's two modes at a corner."""
        return pick(self.row(name, corner, "iss1_en=0"), self.row(name, corner, "iss1_en=1"))

    def area(self, cell):
        """A drawn cell's area from its own sign-off report beside this one."""
        return self.printed_figure(cell, f"{cell}.area_um2")

    def printed_figure(self, cell, name):
        """A figure of a drawn cell's own sign-off report beside this one."""
        path = os.path.join(os.path.dirname(self.folder), cell, "report.json")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file")
        with open(path) as handle:
            figures = json.load(handle).get("figures", {})
        if name not in figures:
            raise DatasheetError(f"{path} holds no {name}")
        return figures[name]

    def routes(self):
        """The route resistances that the layout script wrote beside the GDS."""
        path = os.path.join(os.path.dirname(os.path.dirname(self.folder)), "gds", "tank_route.spice")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file")
        with open(path) as handle:
            values = netlist.parameters(handle.read())
        for name in ("tank_route", "centre_route"):
            if name not in values:
                raise DatasheetError(f"{path} holds no {name}")
        return values

    def size(self, cell):
        """Width and height of a drawn cell's outline, from the GDS that the run signed off."""
        import klayout.db as db

        path = os.path.join(os.path.dirname(os.path.dirname(self.folder)), "gds", f"{cell}.gds")
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no such file")
        layout = db.Layout()
        layout.read(path)
        top = layout.cell(cell)
        if top is None:
            raise DatasheetError(f"{path} holds no cell {cell}")
        box = top.dbbox()
        return box.width(), box.height()

    def printed(self, bench, corner, name):
        """A figure that a bench printed in its run log."""
        folder = os.path.join(self.folder, "spec", bench, corner)
        # a deck prints its figures in run.log, a post script in post.log and a command
        # bench in command.log
        for log in ("run.log", "post.log", "command.log"):
            path = os.path.join(folder, log)
            if not os.path.isfile(path):
                continue
            with open(path) as handle:
                for line in handle:
                    match = re.match(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", line)
                    if match:
                        return float(match.group(1))
        raise DatasheetError(f"{bench} printed no {name} at {corner}")


def recorded(path):
    """A table that a make target wrote into doc/, with the commit named in its first line."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        first = handle.readline()
        match = re.search(r"on commit (\w+)", first)
        if not match:
            raise DatasheetError(f"{path}: the first line names no commit")
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return match.group(1), rows


def commit(folder):
    try:
        return head_commit(folder)
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None


def curves(axis, model, key, scale):
    """Every code's curve of one quantity against VTUNE, solid in high-current mode."""
    for mode, style in (("1", "-"), ("0", "--")):
        for code, colour in zip(sorted(model["curves"][mode]), COLOURS):
            rows = model["curves"][mode][code]
            axis.plot([row["vtune"] for row in rows], [row[key] / scale for row in rows],
                      style, color=colour, linewidth=1,
                      label=f"code {code}" if mode == "1" else None)


def finish(axis, title, xlabel):
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3, which="both")


def save(figure, axes, ylabel, path, **legend):
    axes[0].set_ylabel(ylabel, fontsize=8)
    axes[legend.pop("panel", 0)].legend(**legend)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def tuning_plot(run, path):
    corners = ["tt"] + EXTREMES
    figure, axes = plt.subplots(1, len(corners), figsize=(9, 3), sharey=True, dpi=80)
    for axis, corner in zip(axes, corners):
        model = run.models[corner]["model"]
        curves(axis, model, "frequency", 1e9)
        for point in model["agreement"]:
            axis.plot(point["vtune"], point["transistors"] / 1e9, "o", markersize=3,
                      color=COLOURS[point["code"]], markerfacecolor="none")
        axis.axhspan(2.36, 2.52, color="0.9", zorder=0)
        finish(axis, corner, "VTUNE (V)")
    save(figure, axes, "frequency (GHz)", path, fontsize=6, loc="upper left")


def gain_plot(run, worst, path):
    figure, axes = plt.subplots(1, 2, figsize=(8, 2.8), sharey=True, dpi=80)
    for axis, corner in zip(axes, ["tt", worst]):
        curves(axis, run.models[corner]["model"], "kvco", 1e6)
        finish(axis, corner, "VTUNE (V)")
    save(figure, axes, "VCO gain (MHz/V)", path, fontsize=6)


def noise_plot(run, worst, path):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.2), sharey=True, dpi=80)
    for axis, corner in zip(axes, ["tt", worst]):
        model = run.models[corner]["model"]
        spectrum = model["spectrum"]
        offsets = spectrum["offset"]
        axis.semilogx(offsets, spectrum["total"], "k", linewidth=1.5, label="total")
        for name, values in spectrum["parts"].items():
            axis.semilogx(offsets, values, linewidth=0.8, label=CONTRIBUTORS[name])
        where = model["worst"]
        finish(axis, f"{corner}, code {where['code']}, VTUNE {where['vtune']:.2f} V",
               "offset (Hz)")
        axis.set_ylim(-170, -50)
    save(figure, axes, "L(f) (dBc/Hz)", path, panel=1, fontsize=5, loc="upper right")


def static_plot(rows, path):
    """Held frequency of every code, and the static slope against the in-loop gain, at the
    corners of the static runs."""
    corners = sorted({row["corner"] for row in rows}, key=lambda name: name != "tt")
    figure, axes = plt.subplots(2, len(corners), figsize=(8, 5), sharex=True, dpi=80)
    for column, corner in enumerate(corners):
        top, bottom = axes[0][column], axes[1][column]
        for mode, style in (("1", "-"), ("0", "--")):
            for code, colour in zip("0123", COLOURS):
                points = [row for row in rows if (row["corner"], row["mode"], row["code"])
                          == (corner, mode, code)]
                vtune = [float(row["vtune_v"]) for row in points]
                top.plot(vtune, [float(row["f_held_ghz"]) for row in points], style + "o",
                         color=colour, linewidth=1, markersize=2,
                         label=f"code {code}" if mode == "1" else None)
                if mode == "0":
                    sloped = [row for row in points if row["static_slope_mhz_per_v"]]
                    middle = [float(row["vtune_v"]) + 0.05 for row in sloped]
                    bottom.plot(middle, [float(row["static_slope_mhz_per_v"]) for row in sloped],
                                "-", color=colour, linewidth=1,
                                label="static" if code == "0" else None)
                    bottom.plot(middle, [float(row["inloop_gain_mhz_per_v"]) for row in sloped],
                                ":", color=colour, linewidth=1.2,
                                label="in-loop" if code == "0" else None)
        top.axhspan(2.36, 2.52, color="0.9", zorder=0)
        finish(top, f"{corner}, held points", "")
        finish(bottom, f"{corner}, low-current mode", "VTUNE (V)")
    axes[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    axes[1][0].set_ylabel("gain (MHz/V)", fontsize=8)
    axes[0][0].legend(fontsize=6, loc="upper left")
    axes[1][0].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def pushing(inputs, model, code):
    """At the peak-gain point in Hz/V: the direct paths from VDD, VBV's sensitivity, and VBV's
    share of VDD at low frequency and at 1 MHz."""
    table = inputs["modes"]["1"]["codes"][code]["sensitivity"]
    direct = max(table["vdd"], key=lambda entry: abs(entry[1]))[2]
    peak = inputs["peak_vtune"]
    rows = [row for row in model["phase_noise"][code] if abs(row["vtune"] - peak) < 1e-9]
    if not rows:
        raise DatasheetError(f"the model has no row at the peak-gain point of code {code}")
    vbv = rows[0]["vbv_slope"]
    gain = inputs["supply_to_vbv"]
    low, at_offset = gain["gain"][0], None
    for frequency, value in zip(gain["frequency"], gain["gain"]):
        if frequency <= 1.0001e6:
            at_offset = value
    if at_offset is None:
        raise DatasheetError("the supply-to-VBV transfer stops short of 1 MHz")
    return direct, vbv, low, at_offset


def drift(run, cold, hot):
    """Frequency change with temperature at fixed VTUNE and code, ppm/K, transistors."""
    cold_points = run.models[cold]["model"]["agreement"]
    hot_points = run.models[hot]["model"]["agreement"]
    span = run.models[hot]["inputs"]["temperature"] - run.models[cold]["inputs"]["temperature"]
    values = []
    for first, second in zip(cold_points, hot_points):
        if (first["mode"], first["code"]) != (second["mode"], second["code"]):
            raise DatasheetError("the two corners' points differ")
        if abs(first["vtune"] - second["vtune"]) > 1e-9:
            continue
        mean = (first["transistors"] + second["transistors"]) / 2
        values.append((second["transistors"] - first["transistors"]) / mean / span * 1e6)
    if not values:
        raise DatasheetError(f"{cold} and {hot} share no VTUNE point")
    return min(values), max(values)


def write(run, folder, out):
    revision = commit(folder)
    date = run.date.strftime("%Y-%m-%d")
    source = f"sign-off run of commit {revision} ({date})"
    figures = {"tuning": "datasheet_tuning.png", "gain": "datasheet_gain.png",
               "noise": "datasheet_phase_noise.png", "static": "datasheet_static.png"}
    worst = max(CORNERS, key=lambda corner: run.models[corner]["model"]["pn_1mhz_dbc"])
    tuning_plot(run, os.path.join(out, figures["tuning"]))
    gain_plot(run, worst, os.path.join(out, figures["gain"]))
    noise_plot(run, worst, os.path.join(out, figures["noise"]))

    lines = [f"*Generated by `make datasheet` (vcomodel/datasheet.py) from the {source}, "
             "`signoff run signoff/cievco24.toml` in `make check`, and the model bench of that "
             "run; edit the generator, not this file.*", ""]
    lines += INTRO
    lines += ["## Tuning", "",
              f"![tuning curves](datasheet_tuning.png)", "",
              "Lines are the model's tuning curves, solid in high-current and dashed in "
              "low-current mode, and the circles are the whole circuit's transients on the "
              "extracted macro at VTUNE 0.2 V, the peak-gain point and 1.6 V, both from the "
              f"model bench of the {source}. The grey band is 2.36 to 2.52 GHz.", "",
              "| corner | lowest band bottom (GHz) | highest band top (GHz) | smallest overlap (%) "
              "| model error, largest (%) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        low = run.worst("band_low", corner, max)
        high = run.worst("band_high", corner, min)
        overlap = run.worst("band_overlap", corner, min)
        error = run.models[corner]["model"]["f_error_max_pct"]
        lines.append(f"| {corner} | {low:.3f} | {high:.3f} | {overlap:.1f} | {error:.2f} |")
    lines += ["", "Band edges and overlap are the worse of the two modes from the tune bench on "
              "the extracted macro (transistors); the error is the model's largest over 24 points "
              f"against the transients. All from the {source}.", ""]

    lines += ["## VCO gain", "", "![VCO gain](datasheet_gain.png)", "",
              "The gain is the slope of the model's tuning curve on a 0.1 V grid with the peak-gain "
              f"point added, at tt and at {worst}, where the phase noise is worst ({source}). "
              "The inversion-mode step packs each band's span into about 0.5 V of VTUNE, so the "
              "gain peaks near the step and falls to a few tens of MHz/V at the ends.", "",
              "| corner | peak gain, model (MHz/V) | peak gain, tune bench staircase on the "
              "extracted macro (MHz/V) |", "|---|---|---|"]
    for corner in CORNERS:
        model = run.models[corner]["model"]["curves"]
        peak = max(row["kvco"] for mode in model.values() for rows in mode.values()
                   for row in rows) / 1e6
        bench = run.worst("vco_gain", corner, max)
        lines.append(f"| {corner} | {peak:.0f} | {bench:.0f} |")
    lines += ["", "Both columns take the worse of the two modes. The low-current mode's smaller swing "
              "sharpens the varactor's step, so its peak gain is the larger. The model's curve is "
              "static. The tune bench's figure is the slope of its staircase, swept as described "
              "below.", ""]

    static_commit, static_rows = recorded(os.path.join(out, "static_tuning.csv"))
    static_plot(static_rows, os.path.join(out, figures["static"]))
    static_source = f"`make static` on commit {static_commit}"
    lines += ["## Static tuning and in-loop gain", "", "![static tuning](datasheet_static.png)", "",
              "The tune bench steps VTUNE by 0.05 V every 5 ns. Each fast step moves charge "
              "through the varactors' series capacitance into VBV's 22 pF, which recovers only "
              "with the divider's 29 us, so VBV follows a few percent of every fast move and "
              "the swept curve lags the static one where the gain is steep. The band edges are "
              "unaffected, because the bottom is read at the settled start and the top on the "
              "flat end. The upper panels give the static curves from held points, solid in "
              "high-current and dashed in low-current mode, each point a run that holds VTUNE "
              "from the start and reads the frequency after 25 ns. The in-loop gain is "
              "read 30 ns after a fast 0.1 V step from each held point, because a synthesizer's "
              "loop moves VTUNE faster than VBV recovers (above about 5 kHz). The static slope "
              "is taken over the same 0.1 V. The lower panels give both slopes in low-current "
              f"mode, where the gain peaks. Tune bench on the extracted macro, {static_source}, "
              "whose design is the one signed off here.", "",
              "| corner | mode | static slope, peak (MHz/V) | in-loop gain, peak (MHz/V) "
              "| in-loop against static at the steepest point | staircase peak, tune bench "
              "(MHz/V) |", "|---|---|---|---|---|---|"]
    ratios = []
    for corner in sorted({row["corner"] for row in static_rows}, key=lambda name: name != "tt"):
        for mode in ("0", "1"):
            points = [row for row in static_rows if (row["corner"], row["mode"]) == (corner, mode)
                      and row["static_slope_mhz_per_v"]]
            if not points:
                raise DatasheetError(f"no static slope at {corner}, iss1_en = {mode}")
            steepest = max(points, key=lambda row: float(row["static_slope_mhz_per_v"]))
            ratio = (float(steepest["inloop_gain_mhz_per_v"])
                     / float(steepest["static_slope_mhz_per_v"]))
            ratios.append(ratio)
            inloop = max(float(row["inloop_gain_mhz_per_v"]) for row in points)
            swept = run.row("vco_gain", corner, f"iss1_en={mode}")
            name = "high-current" if mode == "1" else "low-current"
            lines.append(f"| {corner} | {name} | {float(steepest['static_slope_mhz_per_v']):.0f} "
                         f"| {inloop:.0f} | {ratio:.2f} (code {steepest['code']}, "
                         f"{float(steepest['vtune_v']) + 0.05:.2f} V) | {swept:.0f} |")
    shortfall = sorted(round(100 * (1 - ratio)) for ratio in ratios)
    lines += ["", "VBV takes up about 8 to 10% of a fast step at low VTUNE, where the varactors "
              "are in inversion, and about 1% in depletion, so the in-loop gain is "
              f"{shortfall[0]} to {shortfall[-1]}% below the static slope where the gain peaks. "
              f"The staircase column is from the {source}.", ""]

    lines += ["## Phase noise", "", "![phase noise](datasheet_phase_noise.png)", ""]
    lines += NOISE_BASIS
    lines += ["| corner | worst at 1 MHz (dBc/Hz) | code | VTUNE (V) | largest contributor |",
              "|---|---|---|---|---|"]
    for corner in CORNERS:
        model = run.models[corner]["model"]
        where = model["worst"]
        name, value = max(where["parts"].items(), key=lambda item: item[1])
        lines.append(f"| {corner} | {model['pn_1mhz_dbc']:.1f} | {where['code']} | "
                     f"{where['vtune']:.2f} | {CONTRIBUTORS[name]}, {value:.1f} |")
    lines += ["", f"All from the model, in the model bench of the {source}, high-current mode, "
              "worst over every code and VTUNE point of the grid.", ""]

    lines += ["## Swing, currents and start-up", "",
              "| corner | buffer swing, low-current (mV) | start-up to 90% (ns) "
              "| tank swing, high-current (mV, peak differential) |", "|---|---|---|---|"]
    for corner in CORNERS:
        swing = run.row("buffer_swing", corner)
        start = run.row("startup", corner)
        codes = run.models[corner]["inputs"]["modes"]["1"]["codes"].values()
        tank = min(point["amplitude"] for code in codes for point in code["points"]) * 1e3
        lines.append(f"| {corner} | {swing:.0f} | {start:.1f} | {tank:.0f} |")
    standby = run.row("standby_current", "ff_hot")
    low_current = run.printed("current", "tt", "idd_low_ma")
    high_current = run.printed("current", "tt", "idd_high_ma")
    lines += ["", f"Supply current at tt is {low_current:.2f} mA in low-current and "
              f"{high_current:.2f} mA in high-current mode, buffer included, with the bench "
              "reference of 250 uA. Swing, start-up and currents come from the buffer, startup, "
              "current and standby benches on the extracted macro (transistors), and the tank "
              "swing is the smallest over the model bench's transients, all in the "
              f"{source}. With ISS_EN low and the reference running, the macro draws "
              f"{standby:.2f} uA at ff_hot and 1.98 V, the corner that the specification names.",
              ""]

    lines += ["## Frequency pushing and drift", "",
              "| code | DC pushing (MHz/V) | through VBV at DC (MHz/V) | through VBV at 1 MHz "
              "(MHz/V) | direct paths (MHz/V) |", "|---|---|---|---|---|"]
    inputs = run.models["tt"]["inputs"]
    for code in sorted(inputs["modes"]["1"]["codes"]):
        direct, vbv, low, at_offset = pushing(inputs, run.models["tt"]["model"], code)
        lines.append(f"| {code} | {(direct + vbv * low) / 1e6:.0f} | {vbv * low / 1e6:.0f} | "
                     f"{vbv * at_offset / 1e6:.1f} | {direct / 1e6:.0f} |")
    lines += ["", "Pushing is taken at tt at the peak-gain VTUNE in high-current mode. The direct "
              "paths come from a whole-circuit transient on the extracted macro with VDD stepped "
              "up by 30 mV, over which VBV, VBB, VBOFF, VBON and the tail gate hold on their "
              "decoupling. VBV's sensitivity is the model's, from the varactor driven with its "
              "gates 10 mV higher, "
              f"and VBV follows VDD by {low:.2f} at low frequency and by {at_offset:.3f} at 1 MHz "
              "behind its 22 pF decoupling (.ac of the held core). Nearly all of the DC pushing "
              "arrives through VBV, and a supply ripple at 1 MHz reaches the frequency mainly "
              f"through the direct paths. From the model bench of the {source}.", ""]
    ss = drift(run, "ss_cold", "ss_hot")
    ff = drift(run, "ff_cold", "ff_hot")
    lines += [f"At fixed VTUNE and code, the frequency moves by {ss[0]:.0f} to {ss[1]:.0f} ppm/K "
              f"between ss_cold and ss_hot (1.62 V) and by {ff[0]:.0f} to {ff[1]:.0f} ppm/K between "
              "ff_cold and ff_hot (1.98 V), over the model bench's transient points (transistors, "
              f"extracted macro, {source}). The synthesizer's loop and band search take this up.",
              ""]

    lines += ["## Band and mode changes while running", "",
              "The band code may change while the core runs, as it does on a channel hop or in "
              "the band search. Each bit's switch plates then move between VBOFF and VBON, which "
              "come from a divider of their own, so VBV and the buffer's VBB carry no switched "
              "charge. Wait 100 ns after a code change before counting or locking. A change of both "
              "bits at once (code 0 to 3) adds about a quarter of the tank capacitance within a "
              "few ns, and the swing dips for some tens of ns while the amplitude settles, which "
              "sets the buffer's smallest swing below. The mode "
              "(ISS_1_EN) steps the frequency by up to about 15 MHz and kicks the tail current, which "
              "recovers through the tail filter over about 5 us, so set the mode before the loop "
              "locks.", "",
              "| corner | code step: error at 100 ns, worst (MHz) | VBV step (mV) "
              "| buffer swing, smallest (mV) | ISS_1_EN rising: tail at 150 ns (%), frequency "
              "step (MHz) | ISS_1_EN falling: tail at 150 ns (%) |",
              "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        error = run.row("code_step_error", corner)
        vbv = run.row("code_step_vbv", corner)
        swing = run.row("code_step_swing", corner)
        rise = run.row("mode_kick_rise", corner)
        fall = run.row("mode_kick_fall", corner)
        step = run.printed("modestep", corner, "f_step_rise_mhz")
        lines.append(f"| {corner} | {error:+.2f} | {vbv:+.2f} | {swing:.0f} | {rise:+.2f}, "
                     f"{step:+.1f} | {fall:+.2f} |")
    lines += ["", "The code steps 2, 1, 0, 3 every 110 ns in high-current mode at VTUNE 1.0 V, and "
              "each frequency is read over 10 ns centred 100 ns after its step, against a run that "
              "holds the new code from the start to the same time. The mode step runs at code 0 "
              "and VTUNE 1.0 V, and the tail current at 150 ns after the edge is given against "
              "that of the other mode held from the start (positive is a sag). Code-step and "
              f"mode-step benches on the extracted macro (transistors), {source}.", ""]

    lines += ["## Wake-up and power-up", ""]
    settle = max(run.row("powerup_settle", corner) for corner in CORNERS)
    lines += ["When ISS_EN rises, the edge pulls VBB, the tail's filtered gate and VBV down by a few "
              "millivolts (about 3.3, 2.4 and 0.8 mV at ff_cold 150 ns after the edge), and they "
              "recover through their dividers and the filter over microseconds. The oscillator is at full swing within nanoseconds, "
              "but its frequency is off by up to about a megahertz at first. The wake-up bench "
              "scans code 0 at each corner in high-current mode for the VTUNE where a tail step "
              "moves the frequency most, runs the ISS_EN edge there and at the next grid point "
              "towards the gain peak, fits the tail's and the bias nets' kicks to both and runs "
              "the point where the fit predicts the largest error as well. It reads "
              "the frequency over 10 ns centred 150 ns after the edge against a run enabled from "
              "its operating point to the same time, and the table gives the worst point.", "",
              "| corner | wake-up error at 150 ns (MHz) | at VTUNE (V) | tail step's largest "
              "effect (MHz/mA, at VTUNE) | tail sag at 150 ns (%) | power-up error at "
              "300 us (MHz, at VTUNE) |", "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        error = run.row("wakeup_error", corner)
        where = run.printed("wakeup", corner, "wake_vtune_v")
        sensitivity = run.printed("wakeup", corner, "tail_sens_mhz_per_ma")
        tail_where = run.printed("wakeup", corner, "tail_point_vtune_v")
        kick = run.row("tail_kick_high", corner)
        powerup = run.row("powerup_frequency", corner)
        powerup_where = run.printed("wakeup", corner, "powerup_vtune_v")
        lines.append(f"| {corner} | {error:+.2f} | {where:.1f} | {sensitivity:+.1f} at "
                     f"{tail_where:.1f} | {kick:+.2f} | {powerup:+.3f} at {powerup_where:.1f} |")
    decay_commit, decay_rows = recorded(os.path.join(out, "wakeup_decay.csv"))
    lines += ["", "A positive error is a frequency above that of the run enabled from its operating "
              "point. Wake-up bench on the "
              f"extracted macro (transistors), {source}.", "",
              "The error decays slowly, because VBV and VBB recover with their divider's time "
              "constant of about 30 us. The same bench with each edge run carried on to 2 us "
              f"(`make wakeup` on commit {decay_commit}) gives:", "",
              "| corner | VTUNE (V) | 150 ns (MHz) | 0.5 us (MHz) | 1 us (MHz) | 2 us (MHz) |",
              "|---|---|---|---|---|---|"]
    for row in sorted(decay_rows, key=lambda row: CORNERS.index(row["corner"])):
        lines.append(f"| {row['corner']} | {float(row['vtune_v']):.1f} | "
                     f"{float(row['error_150ns_mhz']):+.2f} | {float(row['error_500ns_mhz']):+.2f} "
                     f"| {float(row['error_1000ns_mhz']):+.2f} | "
                     f"{float(row['error_2000ns_mhz']):+.2f} |")
    worst_wake = max(abs(run.row("wakeup_error", corner)) for corner in CORNERS)
    worst_powerup = max(abs(run.row("powerup_frequency", corner)) for corner in CORNERS)
    lines += ["", f"So a band search or a lock that starts 150 ns after ISS_EN sees up to "
              f"{worst_wake:.2f} MHz of offset that fades over tens of microseconds.", "",
              "After VDD and IREF ramp up in 10 us, VBV, VBB, VBOFF, VBON and the tail gate "
              f"settle within 1% in at most {settle:.0f} us over the corners (power-up bench). "
              "Within 1% is not yet on frequency, because 1% of VBV is about 13 mV, or several "
              "megahertz at the peak gain. Hold ISS_EN low for 300 us after power-up. The "
              "wake-up bench ramps the supply in low-current mode at code 0's peak-gain VTUNE, "
              "takes the bias that it leaves after 300 us as the starting point of an ISS_EN "
              "edge, and compares the frequency 150 ns later with the same edge from settled "
              f"bias: within {worst_powerup:.2f} MHz at every corner. Both benches on the "
              f"extracted macro (transistors), {source}. The bias then stays settled in standby.",
              ""]

    lines += ["## VTUNE input", ""]
    caps = [run.models[corner]["inputs"]["vtune_capacitance"] * 1e12 for corner in CORNERS]
    lines += [f"VTUNE loads the loop filter with {min(caps):.2f} to {max(caps):.2f} pF over the "
              "corners, the two varactors' channels at the operating point with the tank held, "
              f"at 1 MHz (model bench's .ac on the extracted macro, {source}). It draws no DC "
              "current.", ""]

    lines += ["## Layout", "", "![vco_macro layout](vco_macro.png)", ""]
    width, height = run.size("vco_macro")
    routes = run.routes()
    lines += [f"The drawn macro, vco_macro, is {width:.1f} x {height:.1f} um, with the core above "
              "the buffer and a 250 x 250 um site for the inductor above the core, kept free on "
              "met4 and met5. The inductor lands on three met5 pads: INDP and INDN at the top "
              "of the core's tank planes, and the centre tap on VDD above the site. The tank "
              f"routes add {routes['tank_route']:.3f} ohm a side and the centre tap's route "
              f"{routes['centre_route']:.2f} ohm (layout script). Sizes and wiring capacitance "
              f"are from each cell's own sign-off beside the {source}.", "",
              "| cell | size (um) | area (um2) | wiring (fF) |", "|---|---|---|---|"]
    for cell in ("vco_macro", "vco_core", "vco_buffer"):
        width, height = run.size(cell)
        lines.append(f"| {cell} | {width:.1f} x {height:.1f} | {run.area(cell):,.0f} | "
                     f"{run.printed_figure(cell, cell + '.wiring_fF'):,.0f} |")
    lines.append("")
    lines += LIMITS

    with open(os.path.join(out, "datasheet.md"), "w") as handle:
        handle.write("\n".join(lines))


INTRO = [
    "# cievco24 datasheet", "",
    "cievco24 is a 2.4 GHz LC VCO hard macro for the synthesizer of a Bluetooth Low Energy "
    "radio, on SKY130 at 1.62 to 1.98 V and -40 to 105 C. A cross-coupled NMOS pair drives "
    "a 3 nH tank tuned by AC-coupled inversion-mode varactors (VTUNE) and a 2-bit MIM bank "
    "(BAND1:0), and a CML buffer drives the divider. The tail current comes from a unit whose "
    "filtered gate stays settled in standby, so the oscillator starts within nanoseconds of "
    "ISS_EN.", "",
    "```",
    "                VDD (centre tap)",
    "                     |",
    "        +----[tank_inductor 3 nH]----+",
    "      TANKP                        TANKN",
    "        +--- vco_core: pair, varactors, bank, tail unit, bias ---+",
    "        |      ^ VTUNE   ^ BAND1:0   ^ IREF ISS_EN ISS_1_EN     |",
    "        +------------------ vco_buffer -------------------------+--> OUTP, OUTN",
    "```", "",
    "## Pins and modes", "",
    "| pin | direction | function |", "|---|---|---|",
    "| VDD, VSS | supply | 1.62 to 1.98 V; VDD is the inductor centre tap |",
    "| IREF | current input | 250 uA into the pin, running in standby too |",
    "| VTUNE | input | fine tuning, 0.2 to 1.6 V in use, 0 to VDD tolerated |",
    "| BAND1, BAND0 | CMOS input | sub-band code, 0 the highest band and 3 the lowest |",
    "| ISS_EN | CMOS input | high runs the core and the buffer |",
    "| ISS_1_EN | CMOS input | high adds the 1 mA tail branch (high-current mode) |",
    "| OUTP, OUTN | CML output | buffer outputs, 200 fF load each |",
    "| INDP, INDN | analog | the inductor's terminals, met5 landing pads of the drawn macro |", "",
    "| ISS_EN | ISS_1_EN | mode | tail |", "|---|---|---|---|",
    "| 0 | any | standby | off |", "| 1 | 0 | low-current | 2 mA |",
    "| 1 | 1 | high-current | 3 mA |", "",
]

NOISE_BASIS = [
    "The phase noise is an estimate from .noise, because ngspice has no periodic noise "
    "analysis and its devices are silent in transient. The model bench runs .noise on the "
    "core of the extracted macro at its operating point with the tank nodes held, and reads the pair's "
    "differential and the tail's common current and the varactor gate and bias node voltages. "
    "White noise enters Leeson's equation through a noise factor: the pair's noise near the "
    "carrier at the zero crossings, 2 gamma I / (pi V0 G), and the tail's near twice the "
    "carrier, 16 / (9 pi^2) S / (4 kT G). Every low-frequency source enters as frequency "
    "modulation, L = s^2 S / (2 fm^2), where s is the frequency's sensitivity at each grid point. "
    "For the tail current, a gate offset on one pair device, the buffer's bias VBB and the "
    "bank's switch bias VBOFF, s is the tank's df/dC times the blocks' own capacitance change "
    "with the source plus their change with the swing times the swing's change with the source. "
    "Whole-circuit transients give the swing's change with the tail and the gate at three VTUNE "
    "points, and the loss that VBB adds to the buffer and VBOFF to the bank gives it for those "
    "two. For the varactor gates it comes from the varactor driven with its gates shifted. "
    "The tank's swing and frequency come from the whole circuit's transients. The supply is "
    "taken as quiet; the pushing table gives what its noise would add.", "",
]

LIMITS = [
    "## Basis of the figures", "",
    "Every figure above comes from one sign-off run, except the static tuning and the "
    "wake-up decay, which come from the make targets named beside them, and says whether it "
    "is the model's or the transistors' on the extracted macro. Only the inductor is a "
    "schematic in every run, a lumped model with a Q of 10. The extraction holds "
    "capacitance only, and the resistance of the met5 tank routes and of the centre tap's "
    "route is computed by the layout script. "
    "The model's phase noise is not checked against a periodic noise analysis, which this "
    "flow lacks. The VCO gain stretch row of the specification (120 MHz/V) is not met.", "",
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the sign-off run's folder, build/signoff/cievco24")
    parser.add_argument("out", help="folder for datasheet.md and its plots")
    args = parser.parse_args(argv)
    try:
        write(Run(args.run), os.path.dirname(os.path.abspath(args.run)), args.out)
    except (DatasheetError, OSError, KeyError, ValueError) as problem:
        print(f"datasheet failed: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
