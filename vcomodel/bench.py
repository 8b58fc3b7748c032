"""The model bench: block simulations at one corner, then the model, then its figures.

signoff runs it once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import json
import math
import os
import sys

import numpy as np

from vcomeas import osc
from vcomeas.wave import MeasureError

from . import decks, fourier, model, netlist, spice

GRID = [round(0.2 + 0.1 * step, 3) for step in range(15)]
EDGES = (0.2, 1.6)
CV_FREQUENCY = 2.44e9
GATE_SHIFT = 0.01
DIVIDER_LOAD = 200e-15

# second drive amplitude, and the steps of the low-frequency sources
AMPLITUDE_RATIO = 1.05
TAIL = (60e-6, 150e-6)
GATE = 15e-3
VBB = 15e-3
VBOFF = 15e-3
FORCED = 15e-3
SUPPLY = 30e-3

# every perturbed segment has an unperturbed one after it, against the start-up's slow drift
KNEE_CASES = [("none", 0.0), ("tail", TAIL[0]), ("tail", TAIL[1]), ("none", 0.0)]


class BenchError(Exception):
    """A bench input or result that can't be used."""


def environment():
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set; signoff runs this bench")
        values[key] = os.environ[key]
    values["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", "")
    return values


def cases_at(mode, role):
    """The segments of the whole-circuit transient at one operating point."""
    if mode == 0:
        return [("none", 0.0)]
    cases = [("none", 0.0), ("gate", GATE), ("tail", TAIL[1]), ("none", 0.0)]
    if role == "peak":
        cases += [("vdd", SUPPLY), ("none", 0.0)]
    return cases


def segments(table, times, cases):
    """(case, frequency, amplitude, time) over the end of each segment."""
    time, value = table["time"], table["vdiff"]
    found = []
    for index, ((_, stop), case) in enumerate(zip(times, cases)):
        window = decks.START_WINDOW if index == 0 else decks.SEGMENT_WINDOW
        start = stop - window
        found.append((case, osc.frequency(time, value, start, stop),
                      osc.amplitude(time, value, start, stop), stop - window / 2))
    return found


def changes(found):
    """(kind, size, df/dx, dA/dx) of each perturbed segment, against the unperturbed segments
    either side of it, interpolated in time."""
    quiet = [entry for entry in found if entry[0][0] == "none"]
    result = []
    for (kind, size), frequency, amplitude, when in found:
        if kind == "none":
            continue
        before = [entry for entry in quiet if entry[3] < when]
        after = [entry for entry in quiet if entry[3] > when]
        if not before or not after:
            raise BenchError(f"the {kind} segment has no unperturbed segment on both sides")
        first, last = before[-1], after[0]
        share = (when - first[3]) / (last[3] - first[3])
        reference_f = first[1] + share * (last[1] - first[1])
        reference_a = first[2] + share * (last[2] - first[2])
        result.append((kind, size, (frequency - reference_f) / size,
                       (amplitude - reference_a) / size))
    return result


def drive_result(folder, label, frequency):
    table = spice.read_table(os.path.join(folder, label + ".dat"))
    admittance = fourier.admittance(table["time"], table["vd"], table["id"], frequency,
                                    decks.DRIVE_CYCLES)
    common = float(np.mean(table["ic"]))
    return admittance.imag / (2 * np.pi * frequency), admittance.real, common


class Bench:
    def __init__(self, env, root):
        self.env = env
        self.root = root
        self.folder = env["SIGNOFF_DIR"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.header = env["SIGNOFF_HEADER"]
        with open(env["SIGNOFF_NETLIST"]) as handle:
            text = handle.read()

        # the drawn macro comes flat, so its core and buffer become subcircuits again
        self.netlist = os.path.join(self.folder, "cells_split.spice")
        text = netlist.split_macro(text)
        with open(self.netlist, "w") as handle:
            handle.write(text)
        self.core = netlist.read_core(text)
        with open(os.path.join(root, "cells", "cievco24.spice")) as handle:
            top_text = handle.read()
        with open(os.path.join(root, "cells", "tank_route.spice")) as handle:
            route_text = handle.read()
        self.top = netlist.read_top(top_text, text, route_text)
        self.gates = netlist.varactor_gates(self.core)

        # the whole circuit and the pair block with one pair gate on its own net
        self.circuit = os.path.join(self.folder, "cells_model.spice")
        with open(self.circuit, "w") as handle:
            handle.write(netlist.move_pair_gate(text, "TANKP", "mdl_pair_gate"))
        device = self.core.pair_device("TANKP").name
        self.blocks = os.path.join(self.folder, "blocks.spice")
        with open(self.blocks, "w") as handle:
            for block in ("varactor", "bank"):
                handle.write(self.core.subckt(block, f"mdl_{block}"))
            handle.write(netlist.move_gate(self.core.subckt("pair", "mdl_pair"), "mdl_pair",
                                           device, "mdl_pair_gate"))

    def run(self, name, text, tables=()):
        return spice.run(self.folder, name, text, tables)

    def operating_points(self):
        ops = {}
        for mode in (0, 1):
            name = f"op_{mode}"
            self.run(name, decks.operating_point(self.header, self.circuit, self.root, mode,
                                                 self.vdd, SUPPLY))
            values = spice.echoed(self.folder, name)
            for key in ("vbv", "vbb", "vboff", "vbon", "iref", "tank", "tail", "vbv_raised",
                        "vbb_raised", "vboff_raised", "vbon_raised"):
                if key not in values:
                    raise BenchError(f"{name}: no {key} in the log")
            ops[mode] = values
        return ops

    def peak_gain(self, op):
        grid = [round(0.05 * step, 3) for step in range(int(round(self.vdd / 0.05)) + 1)]
        self.run("cv", decks.varactor_cv(self.header, self.blocks, op, grid, CV_FREQUENCY))
        values = spice.echoed(self.folder, "cv")
        try:
            capacitance = np.array([values[f"cv_{index}_c"] for index in range(len(grid))])
        except KeyError as missing:
            raise BenchError(f"cv: no {missing} in the log") from None
        slope = np.abs(np.gradient(capacitance, np.array(grid)))
        inside = [index for index, vtune in enumerate(grid) if EDGES[0] < vtune < EDGES[1]]
        best = max(inside, key=lambda index: slope[index])
        return grid[best], {"vtune": grid, "c": capacitance.tolist()}

    def segmented(self, name, mode, code, vtune, cases):
        text, times = decks.transients(self.header, self.circuit, self.root, mode, code, vtune,
                                       cases)
        return self.whole_circuit(name, text, times, cases)

    def whole_circuit(self, name, text, times, cases):
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        found = spice.run(folder, name, text, ["tran.dat"])
        try:
            return segments(found["tran.dat"], times, cases)
        except MeasureError as problem:
            raise BenchError(f"{name}: {problem}") from None

    def transients(self, peak):
        points = {}
        for mode in (0, 1):
            for code in range(4):
                for role, vtune in (("low", EDGES[0]), ("peak", peak), ("high", EDGES[1])):
                    found = self.segmented(f"tran_m{mode}_c{code}_{role}", mode, code, vtune,
                                           cases_at(mode, role))
                    _, frequency, amplitude, _ = found[0]
                    points[(mode, code, role)] = {"vtune": vtune, "frequency": frequency,
                                                  "amplitude": amplitude,
                                                  "changes": changes(found)}
        return points

    def forced(self, ops, peak):
        """Frequency change with VBV forced up at code 0's peak-gain point, from two transients
        that hold VBV from their operating point on, because the varactor gates follow VBV
        through their bias time constant, too slowly for a segment."""
        frequencies = []
        for index, shift in enumerate((0.0, FORCED)):
            text, times = decks.forced_transient(self.header, self.circuit, self.root, 1, 0, peak,
                                                 ops[1]["vbv"] + shift)
            found = self.whole_circuit(f"tran_vbv_{index}", text, times, [("vbv", shift)])
            frequencies.append(found[0][1])
        return (frequencies[1] - frequencies[0]) / FORCED

    def sensitivities(self, points, code, vbv):
        table = {"tail": [], "gate": [], "vdd": [], "vbv": []}
        swing = {"tail": [], "gate": []}
        for role in ("low", "peak", "high"):
            point = points[(1, code, role)]
            for kind, size, frequency, amplitude in point["changes"]:
                table[kind].append([point["vtune"], size, frequency])
                if kind in swing:
                    swing[kind].append([point["vtune"], size, amplitude])
        if code == 0:
            table["vbv"].append([points[(1, 0, "peak")]["vtune"], FORCED, vbv])
        return table, swing

    def block_drives(self, ops, points):
        """Effective capacitance and conductance of each block at each measured point, and
        again at the second amplitude and with each source that acts on the block."""
        keys = {mode: [(mode, code, role) for code in range(4) for role in ("low", "peak", "high")]
                for mode in (0, 1)}
        drives = {key: {} for mode in (0, 1) for key in keys[mode]}

        for mode in (0, 1):
            small = points[(mode, 0, "peak")]["frequency"]
            runs = []
            for index, key in enumerate(keys[mode]):
                amplitude, frequency = points[key]["amplitude"], points[key]["frequency"]
                runs.append((f"pair_{index}", "pair", key, amplitude, frequency, 0.0, 0.0))
                if mode == 1:
                    runs.append((f"pair_{index}_high", "pair_high", key,
                                 AMPLITUDE_RATIO * amplitude, frequency, 0.0, 0.0))
                    runs.append((f"pair_{index}_low", "pair_low", key,
                                 (2 - AMPLITUDE_RATIO) * amplitude, frequency, 0.0, 0.0))
                    runs.append((f"pair_{index}_tail", "pair_tail", key, amplitude, frequency,
                                 TAIL[1], 0.0))
                    runs.append((f"pair_{index}_gate", "pair_gate", key, amplitude, frequency,
                                 0.0, GATE))
            name = f"pair_m{mode}"
            folder = os.path.join(self.folder, name)
            os.makedirs(folder, exist_ok=True)
            spice.run(folder, name,
                      decks.pair_block(self.header, self.blocks, mode, ops[mode],
                                       [(run[0], *run[3:]) for run in runs], small),
                      ["pair_small.dat"] + [run[0] + ".dat" for run in runs])
            values = spice.echoed(folder, name)
            for key in ("pair_op_c", "pair_op_g", "pair_lf_g"):
                if key not in values:
                    raise BenchError(f"{name}: no {key} in the log")
            small_c, small_g, _ = drive_result(folder, "pair_small", small)
            currents = []
            for label, entry, key, _, frequency, _, _ in runs:
                c, g, common = drive_result(folder, label, frequency)
                drives[key][entry] = [c, g]
                if entry == "pair":
                    currents.append(common)
            drives[("pair", mode)] = {"op": [values["pair_op_c"], values["pair_op_g"]],
                                      "small": [small_c, small_g], "lf_g": values["pair_lf_g"],
                                      "tail_current": float(np.mean(currents))}

        def bias_runs(prefix, block, selected, bias, step):
            runs = []
            for index, key in enumerate(selected):
                amplitude, frequency = points[key]["amplitude"], points[key]["frequency"]
                runs.append((f"{prefix}_{index}", block, key, amplitude, frequency, 0.0))
                if key[0] == 1:
                    runs.append((f"{prefix}_{index}_high", block + "_high", key,
                                 AMPLITUDE_RATIO * amplitude, frequency, 0.0))
                    runs.append((f"{prefix}_{index}_low", block + "_low", key,
                                 (2 - AMPLITUDE_RATIO) * amplitude, frequency, 0.0))
                    runs.append((f"{prefix}_{index}_{bias}", f"{block}_{bias}", key, amplitude,
                                 frequency, step))
            return runs

        def collect(folder, runs):
            for label, entry, key, _, frequency, _ in runs:
                c, g, _ = drive_result(folder, label, frequency)
                drives[key][entry] = [c, g]

        for code in range(4):
            selected = [key for mode in (0, 1) for key in keys[mode] if key[1] == code]
            runs = bias_runs("bank", "bank", selected, "vboff", VBOFF)
            name = f"bank_c{code}"
            folder = os.path.join(self.folder, name)
            os.makedirs(folder, exist_ok=True)
            spice.run(folder, name,
                      decks.bank_block(self.header, self.blocks, code, ops[1],
                                       [(run[0], *run[3:]) for run in runs]),
                      [run[0] + ".dat" for run in runs])
            collect(folder, runs)

        runs = bias_runs("buffer", "buffer", keys[0] + keys[1], "vbb", VBB)
        load = DIVIDER_LOAD + self.top_output_load()
        name = "buffer"
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        spice.run(folder, name,
                  decks.buffer_block(self.header, self.netlist, ops[1],
                                     [(run[0], *run[3:]) for run in runs], load),
                  [run[0] + ".dat" for run in runs])
        collect(folder, runs)
        return drives

    def top_output_load(self):
        loads = [element.value for element in self.top.elements if element.kind == "c"
                 and {net.lower() for net in element.nets} & {"outp", "outn"}]
        return sum(loads) / max(len(loads), 1)

    def varactor_drives(self, ops, points, grid):
        """The varactor at every grid point, at the amplitude and frequency measured nearby,
        and in high-current mode again at a second amplitude and with its gates shifted."""
        tables = {}
        for mode in (0, 1):
            for code in range(4):
                measured = [points[(mode, code, role)] for role in ("low", "peak", "high")]
                vtunes = [point["vtune"] for point in measured]
                amplitude = [point["amplitude"] for point in measured]
                frequency = [point["frequency"] for point in measured]
                runs = []
                for index, vtune in enumerate(grid):
                    swing = model.interpolate(vtunes, amplitude, vtune)
                    drive = model.interpolate(vtunes, frequency, vtune)
                    runs.append((f"var_{index}", "c", vtune, 0.0, swing, drive))
                    if mode == 1:
                        runs.append((f"var_{index}_high", "c_high", vtune, 0.0,
                                     AMPLITUDE_RATIO * swing, drive))
                        runs.append((f"var_{index}_low", "c_low", vtune, 0.0,
                                     (2 - AMPLITUDE_RATIO) * swing, drive))
                        runs.append((f"var_{index}_shift", "c_shift", vtune, GATE_SHIFT, swing,
                                     drive))
                name = f"varactor_m{mode}_c{code}"
                folder = os.path.join(self.folder, name)
                os.makedirs(folder, exist_ok=True)
                spice.run(folder, name,
                          decks.varactor_block(self.header, self.blocks, ops[mode],
                                               [(run[0], *run[2:]) for run in runs]),
                          [run[0] + ".dat" for run in runs])
                rows = {}
                for label, entry, vtune, _, _, drive in runs:
                    c, g, _ = drive_result(folder, label, drive)
                    row = rows.setdefault(vtune, {"vtune": vtune})
                    row[entry] = c
                    if entry == "c":
                        row["g"] = g
                tables[(mode, code)] = [rows[vtune] for vtune in grid]
        return tables

    def noise(self, ops, peak):
        name = "noise"
        text = decks.noise(self.header, self.netlist, self.root, 1, peak, ops[1], self.gates)
        outputs = ["pair", "tail", "gates", "vbb", "vboff"]
        found = self.run(name, text, [f"noise_{output}.dat" for output in outputs]
                         + ["supply_vbv.dat"])
        record = {"vtune": peak}
        for output in outputs:
            table = found[f"noise_{output}.dat"]
            if "frequency" not in record:
                record["frequency"] = table["frequency"]
            record[output] = table["density"]
        supply = found["supply_vbv.dat"]
        values = spice.echoed(self.folder, name)
        if "vtune_c" not in values:
            raise BenchError("noise: no vtune_c in the log")
        return record, {"frequency": supply["frequency"], "gain": supply["supply_to_vbv"]}, \
            values["vtune_c"]

    def measure(self):
        ops = self.operating_points()
        peak, cv = self.peak_gain(ops[1])
        grid = sorted(set(GRID) | {peak})
        points = self.transients(peak)
        vbv = self.forced(ops, peak)
        drives = self.block_drives(ops, points)
        varactor = self.varactor_drives(ops, points, grid)
        noise_record, supply, vtune_c = self.noise(ops, peak)

        modes = {}
        for mode in (0, 1):
            pair = drives[("pair", mode)]
            codes = {}
            for code in range(4):
                rows = []
                for role in ("low", "peak", "high"):
                    point = points[(mode, code, role)]
                    entry = {"vtune": point["vtune"], "frequency": point["frequency"],
                             "amplitude": point["amplitude"]}
                    entry.update(drives[(mode, code, role)])
                    rows.append(entry)
                record = {"points": rows, "varactor": varactor[(mode, code)]}
                if mode == 1:
                    record["sensitivity"], record["amplitude_sensitivity"] = \
                        self.sensitivities(points, code, vbv)
                codes[str(code)] = record
            modes[str(mode)] = {"codes": codes, "tail_current": pair["tail_current"],
                                "pair_op": pair["op"], "pair_small": pair["small"],
                                "pair_lf_g": pair["lf_g"]}
        op = ops[1]
        return {
            "corner": self.env["SIGNOFF_CORNER"],
            "temperature": float(self.env["SIGNOFF_TEMP"]),
            "vdd": self.vdd,
            "inductance": self.top.inductance,
            "series_resistance": self.top.series_resistance,
            "wiring_capacitance": self.core.wiring_capacitance() + self.top.lead_capacitance,
            "core_wiring_capacitance": self.core.wiring_capacitance(),
            "lead_capacitance": self.top.lead_capacitance,
            "gate_shift": GATE_SHIFT,
            "amplitude_ratio": AMPLITUDE_RATIO,
            "tail_step": TAIL[1],
            "gate_step": GATE,
            "vbb_step": VBB,
            "vboff_step": VBOFF,
            "supply_to_bias": {bias: (op[f"{bias}_raised"] - op[bias]) / SUPPLY
                               for bias in ("vbv", "vbb", "vboff", "vbon")},
            "peak_vtune": peak,
            "grid": grid,
            "cv": cv,
            "operating_points": {str(mode): ops[mode] for mode in ops},
            "modes": modes,
            "noise": noise_record,
            "supply_to_vbv": supply,
            "vtune_capacitance": vtune_c,
        }

    def knee(self, results):
        """The whole circuit's tail sensitivity where the model's is largest in code 0."""
        rows = results["phase_noise"]["0"]
        row = max(rows, key=lambda entry: abs(entry["sensitivity"]["tail"]))
        found = self.segmented("tran_knee", 1, 0, row["vtune"], KNEE_CASES)
        steps = [[size, frequency] for kind, size, frequency, _ in changes(found)]
        return {"code": 0, "vtune": row["vtune"], "model": row["sensitivity"]["tail"],
                "transistors": steps}


def knee_error(knee):
    """Error of the model's tail sensitivity at the knee against the larger step's."""
    size, transistors = max(knee["transistors"], key=lambda entry: abs(entry[0]))
    return 100 * abs(knee["model"] - transistors) / abs(transistors)


def figures(inputs, results):
    """The name = number lines that the sign-off reads, and the lines that explain them."""
    lines = [f"pn_1mhz_dbc = {results['pn_1mhz_dbc']:.3f}",
             f"f_error_max_pct = {results['f_error_max_pct']:.4f}"]
    pair = inputs["modes"]["1"]
    small, op = pair["pair_small"][0], pair["pair_op"][0]
    lines.append(f"pair_small_drive_error_pct = {100 * abs(small - op) / op:.4f}")
    measured = inputs["modes"]["1"]["codes"]["0"]["sensitivity"]["vbv"]
    if measured:
        vtune, _, value = measured[0]
        row = next(row for row in results["phase_noise"]["0"] if abs(row["vtune"] - vtune) < 1e-9)
        lines.append(f"vbv_slope_ratio = {row['vbv_slope'] / value:.4f}")
    worst = results["worst"]
    lines.append(f"pn_worst_code = {worst['code']}")
    lines.append(f"pn_worst_vtune_v = {worst['vtune']:.3f}")
    for name, value in worst["parts"].items():
        if math.isfinite(value):
            lines.append(f"pn_{name}_dbc = {value:.2f}")
        else:
            lines.append(f"# pn_{name}_dbc: no contribution at the worst point")

    # the physical path against the whole circuit at the perturbed points
    for kind in ("tail", "gate"):
        rows = [row for row in results["sensitivity_check"] if row["kind"] == kind]
        far = max(rows, key=lambda row: abs(math.log(abs(row["ratio"])))
                  if row["ratio"] and math.isfinite(row["ratio"]) else math.inf)
        lines.append(f"{kind}_ratio_worst = {far['ratio']:.4f}")
        lines.append(f"# {kind}: worst at code {far['code']}, VTUNE {far['vtune']:.2f} V, model "
                     f"{far['model'] / 1e9:.2f}, transistors {far['transistors'] / 1e9:.2f} "
                     f"MHz per {'mA' if kind == 'tail' else 'mV'}")
    knee = results["knee"]
    lines.append(f"tail_knee_error_pct = {knee_error(knee):.3f}")
    lines.append(f"tail_knee_vtune_v = {knee['vtune']:.3f}")
    lines.append(f"tail_knee_model_mhz_per_ma = {knee['model'] / 1e9:.3f}")
    for size, value in knee["transistors"]:
        lines.append(f"tail_knee_{size * 1e6:.0f}ua_mhz_per_ma = {value / 1e9:.3f}")
    line = " ".join(f"{row['vtune']:.2f}:{row['sensitivity']['tail'] / 1e9:.1f}"
                    for row in results["phase_noise"]["0"])
    lines.append(f"# model tail sensitivity of code 0 (VTUNE:MHz/mA) {line}")
    return lines


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        env = environment()
        bench = Bench(env, root)
        inputs = bench.measure()
        with open(os.path.join(env["SIGNOFF_DIR"], "inputs.json"), "w") as handle:
            json.dump(inputs, handle, indent=1)
        results = model.build(inputs)
        inputs["knee"] = bench.knee(results)
        results["knee"] = dict(inputs["knee"], error_pct=knee_error(inputs["knee"]))
        with open(os.path.join(env["SIGNOFF_DIR"], "inputs.json"), "w") as handle:
            json.dump(inputs, handle, indent=1)
        with open(os.path.join(env["SIGNOFF_DIR"], "model.json"), "w") as handle:
            json.dump(results, handle, indent=1)
    except (BenchError, netlist.NetlistError, spice.SimulationError, fourier.FourierError,
            model.ModelError, OSError) as problem:
        print(f"model bench failed: {problem}", file=sys.stderr)
        sys.exit(1)
    print("Phase noise is an estimate from .noise at the operating point: ngspice has no "
          "periodic noise analysis and its devices are silent in transient.")
    for line in figures(inputs, results):
        print(line)


if __name__ == "__main__":
    main()
