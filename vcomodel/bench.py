"""The model bench: block simulations at one corner, then the model, then its figures.

signoff runs it once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import json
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

# perturbation sizes, two each where linearity is shown
TAIL = (60e-6, 150e-6)
GATE = (5e-3, 15e-3)
FORCED = (5e-3, 15e-3)
SUPPLY = (10e-3, 30e-3)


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


def cases_at(mode, code, role):
    """The perturbation cases at one operating point."""
    if mode == 0:
        return [("none", 0.0)]
    if role != "peak":
        return [("none", 0.0), ("tail", TAIL[1]), ("gate", GATE[1])]
    cases = [("none", 0.0)]
    cases += [("tail", size) for size in TAIL] + [("gate", size) for size in GATE]
    cases += [("vbv", 0.0)] + [("vbv", size) for size in FORCED]
    cases += [("vdd", size) for size in SUPPLY]
    if code == 0:
        cases += [("vbb", 0.0)] + [("vbb", size) for size in FORCED]
    return cases


def frequency_and_amplitude(table):
    time, value = table["time"], table["vdiff"]
    stop = time[-1]
    start = stop - decks.WINDOW
    return osc.frequency(time, value, start, stop), osc.amplitude(time, value, start, stop)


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
        self.core = netlist.read_core(text)
        with open(os.path.join(root, "cells", "cievco24.spice")) as handle:
            top_text = handle.read()
        with open(os.path.join(root, "cells", "tank_route.spice")) as handle:
            route_text = handle.read()
        self.top = netlist.read_top(top_text, text, route_text)
        self.gates = netlist.varactor_gates(self.core)

        # the whole circuit with one pair gate on its own net, and the blocks on their own
        self.circuit = os.path.join(self.folder, "cells_model.spice")
        with open(self.circuit, "w") as handle:
            handle.write(netlist.move_pair_gate(text, "TANKP", "mdl_pair_gate"))
        self.blocks = os.path.join(self.folder, "blocks.spice")
        with open(self.blocks, "w") as handle:
            for block in ("varactor", "bank", "pair"):
                handle.write(self.core.subckt(block, f"mdl_{block}"))
        self.netlist = env["SIGNOFF_NETLIST"]

    def run(self, name, text, tables=()):
        return spice.run(self.folder, name, text, tables)

    def operating_points(self):
        ops = {}
        for mode in (0, 1):
            name = f"op_{mode}"
            self.run(name, decks.operating_point(self.header, self.circuit, self.root, mode))
            values = spice.echoed(self.folder, name)
            for key in ("vbv", "vbb", "iref", "tank", "tail"):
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

    def transients(self, ops, peak):
        points = {}
        for mode in (0, 1):
            for code in range(4):
                for role, vtune in (("low", EDGES[0]), ("peak", peak), ("high", EDGES[1])):
                    cases = cases_at(mode, code, role)
                    name = f"tran_m{mode}_c{code}_{role}"
                    text = decks.transients(self.header, self.circuit, self.root, mode, code,
                                            vtune, ops[mode], self.vdd, cases)
                    folder = os.path.join(self.folder, name)
                    os.makedirs(folder, exist_ok=True)
                    tables = [f"tran_{index}.dat" for index in range(len(cases))]
                    found = spice.run(folder, name, text, tables)
                    results = []
                    for case, table in zip(cases, tables):
                        try:
                            frequency, amplitude = frequency_and_amplitude(found[table])
                        except MeasureError as problem:
                            raise BenchError(f"{name} case {case}: {problem}") from None
                        results.append((case, frequency, amplitude))
                    points[(mode, code, role)] = (vtune, results)
        return points

    def sensitivities(self, points, code):
        table = {"tail": [], "gate": [], "vbv": [], "vbb": [], "vdd": []}
        for role in ("low", "peak", "high"):
            vtune, results = points[(1, code, role)]
            reference = {kind: None for kind in table}
            for (kind, size), frequency, _ in results:
                if kind == "none":
                    for name in ("tail", "gate", "vdd"):
                        reference[name] = frequency
                elif kind in ("vbv", "vbb") and size == 0.0:
                    reference[kind] = frequency
            for (kind, size), frequency, _ in results:
                if kind == "none" or size == 0.0:
                    continue
                if reference[kind] is None:
                    raise BenchError(f"no reference run for the {kind} perturbation")
                table[kind].append([vtune, size, (frequency - reference[kind]) / size])
        return table

    def block_drives(self, ops, points, peak):
        """Effective capacitance and conductance of each block at each measured point."""
        drives = {}
        for mode in (0, 1):
            keys = [(mode, code, role) for code in range(4) for role in ("low", "peak", "high")]
            runs = [(points[key][1][0][2], points[key][1][0][1]) for key in keys]
            small = points[(mode, 0, "peak")][1][0][1]
            name = f"pair_m{mode}"
            folder = os.path.join(self.folder, name)
            os.makedirs(folder, exist_ok=True)
            spice.run(folder, name, decks.pair_block(self.header, self.blocks, mode, ops[mode],
                                                     runs, small),
                      ["pair_small.dat"] + [f"pair_{index}.dat" for index in range(len(runs))])
            values = spice.echoed(folder, name)
            for key in ("pair_op_c", "pair_op_g", "pair_lf_g"):
                if key not in values:
                    raise BenchError(f"{name}: no {key} in the log")
            small_c, small_g, _ = drive_result(folder, "pair_small", small)
            currents = []
            for index, key in enumerate(keys):
                c, g, common = drive_result(folder, f"pair_{index}", runs[index][1])
                drives.setdefault(key, {})["pair"] = [c, g]
                currents.append(common)
            drives[("pair", mode)] = {"op": [values["pair_op_c"], values["pair_op_g"]],
                                      "small": [small_c, small_g], "lf_g": values["pair_lf_g"],
                                      "tail_current": float(np.mean(currents))}

        for code in range(4):
            keys = [(mode, code, role) for mode in (0, 1) for role in ("low", "peak", "high")]
            runs = [(points[key][1][0][2], points[key][1][0][1]) for key in keys]
            name = f"bank_c{code}"
            folder = os.path.join(self.folder, name)
            os.makedirs(folder, exist_ok=True)
            spice.run(folder, name, decks.bank_block(self.header, self.blocks, code, ops[1], runs),
                      [f"bank_{index}.dat" for index in range(len(runs))])
            for index, key in enumerate(keys):
                c, g, _ = drive_result(folder, f"bank_{index}", runs[index][1])
                drives[key]["bank"] = [c, g]

        keys = [(mode, code, role) for mode in (0, 1) for code in range(4)
                for role in ("low", "peak", "high")]
        runs = [(points[key][1][0][2], points[key][1][0][1]) for key in keys]
        load = DIVIDER_LOAD + self.top_output_load()
        name = "buffer"
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        spice.run(folder, name, decks.buffer_block(self.header, self.netlist, ops[1], runs, load),
                  [f"buffer_{index}.dat" for index in range(len(runs))])
        for index, key in enumerate(keys):
            c, g, _ = drive_result(folder, f"buffer_{index}", runs[index][1])
            drives[key]["buffer"] = [c, g]
        return drives

    def top_output_load(self):
        loads = [element.value for element in self.top.elements if element.kind == "c"
                 and {net.lower() for net in element.nets} & {"outp", "outn"}]
        return sum(loads) / max(len(loads), 1)

    def varactor_drives(self, ops, points, grid):
        """The varactor at every grid point, at the amplitude and frequency measured nearby."""
        tables = {}
        for mode in (0, 1):
            for code in range(4):
                measured = [points[(mode, code, role)] for role in ("low", "peak", "high")]
                vtunes = [vtune for vtune, _ in measured]
                amplitude = [results[0][2] for _, results in measured]
                frequency = [results[0][1] for _, results in measured]
                runs = []
                for index, vtune in enumerate(grid):
                    drive = (model.interpolate(vtunes, amplitude, vtune),
                             model.interpolate(vtunes, frequency, vtune))
                    runs.append((f"var_{index}", vtune, 0.0) + drive)
                    if mode == 1:
                        runs.append((f"var_{index}_shift", vtune, GATE_SHIFT) + drive)
                name = f"varactor_m{mode}_c{code}"
                folder = os.path.join(self.folder, name)
                os.makedirs(folder, exist_ok=True)
                spice.run(folder, name, decks.varactor_block(self.header, self.blocks, ops[mode],
                                                             runs),
                          [label + ".dat" for label, *_ in runs])
                rows = {}
                for label, vtune, shift, _, drive_frequency in runs:
                    c, g, _ = drive_result(folder, label, drive_frequency)
                    row = rows.setdefault(vtune, {"vtune": vtune})
                    if shift:
                        row["c_shift"] = c
                    else:
                        row["c"], row["g"] = c, g
                tables[(mode, code)] = [rows[vtune] for vtune in grid]
        return tables

    def noise(self, ops, peak):
        name = "noise"
        text = decks.noise(self.header, self.netlist, self.root, 1, peak, ops[1], self.gates)
        outputs = ["pair", "tail", "gates", "vbb"]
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
        points = self.transients(ops, peak)
        drives = self.block_drives(ops, points, peak)
        varactor = self.varactor_drives(ops, points, grid)
        noise_record, supply, vtune_c = self.noise(ops, peak)

        modes = {}
        for mode in (0, 1):
            pair = drives[("pair", mode)]
            codes = {}
            for code in range(4):
                rows = []
                for role in ("low", "peak", "high"):
                    vtune, results = points[(mode, code, role)]
                    entry = {"vtune": vtune, "frequency": results[0][1],
                             "amplitude": results[0][2]}
                    entry.update(drives[(mode, code, role)])
                    rows.append(entry)
                record = {"points": rows, "varactor": varactor[(mode, code)]}
                if mode == 1:
                    record["sensitivity"] = self.sensitivities(points, code)
                codes[str(code)] = record
            modes[str(mode)] = {"codes": codes, "tail_current": pair["tail_current"],
                                "pair_op": pair["op"], "pair_small": pair["small"],
                                "pair_lf_g": pair["lf_g"]}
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
            "peak_vtune": peak,
            "grid": grid,
            "cv": cv,
            "operating_points": {str(mode): ops[mode] for mode in ops},
            "modes": modes,
            "noise": noise_record,
            "supply_to_vbv": supply,
            "vtune_capacitance": vtune_c,
        }


def figures(inputs, results):
    """The name = number lines that the sign-off reads, and the lines that explain them."""
    lines = [f"pn_1mhz_dbc = {results['pn_1mhz_dbc']:.3f}",
             f"f_error_max_pct = {results['f_error_max_pct']:.4f}"]
    pair = inputs["modes"]["1"]
    small, op = pair["pair_small"][0], pair["pair_op"][0]
    lines.append(f"pair_small_drive_error_pct = {100 * abs(small - op) / op:.4f}")
    worst = results["worst"]
    code = str(worst["code"])
    measured = inputs["modes"]["1"]["codes"][code]["sensitivity"]["vbv"]
    if measured:
        peak = max(measured, key=lambda entry: abs(entry[1]))
        row = next(row for row in results["phase_noise"][code] if abs(row["vtune"] - peak[0]) < 1e-9)
        lines.append(f"vbv_slope_ratio = {row['vbv_slope'] / peak[2]:.4f}")
    lines.append(f"pn_worst_code = {worst['code']}")
    lines.append(f"pn_worst_vtune_v = {worst['vtune']:.3f}")
    for name, value in worst["parts"].items():
        lines.append(f"pn_{name}_dbc = {value:.2f}")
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
