"""Tuning curves and phase noise of cievco24 from its block simulations at one corner."""

import math

import numpy as np

from . import noise, tank

OFFSET = 1e6
SPECTRUM = np.logspace(4, 7, 31)
MODES = ("0", "1")
CODES = ("0", "1", "2", "3")
BLOCKS = ("pair", "bank", "buffer")
SOURCES = ("tail", "gate", "vbb", "vboff")

# blocks on which a source acts at a fixed swing: (block, its perturbed drive, the step's key)
DIRECT = {
    "tail": [("pair", "pair_tail", "tail_step")],
    "gate": [("pair", "pair_gate", "gate_step")],
    "vbb": [("buffer", "buffer_vbb", "vbb_step")],
    "vboff": [("bank", "bank_vboff", "vboff_step")],
}

# bias nets whose swing path comes from the loss that they add, not from the whole circuit
BIASES = ("vbb", "vboff")

CONTRIBUTORS = {
    "tank": "tank loss, thermal",
    "pair_white": "pair, white noise at the zero crossings",
    "tail_2f0": "tail current near twice the carrier",
    "tail_fm": "tail current, low frequency, as FM",
    "pair_flicker_fm": "pair flicker, as FM",
    "gates_fm": "varactor gates, 1.5 kohm and VBV divider, as FM",
    "vbb_fm": "VBB divider, as FM",
    "vboff_fm": "bank bias VBOFF, as FM",
}


class ModelError(Exception):
    """Inputs that are missing, garbled or out of reach of the model."""


def need(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise ModelError(f"{where}: no {key}")
    return record[key]


def positive(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{what} must be a positive number, not {value!r}")
    return float(value)


def finite(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{what} must be a number, not {value!r}")
    return float(value)


def spectrum_at(record, name, offset):
    """A .noise density at offset, interpolated on log scales."""
    frequency = np.asarray(need(record, "frequency", "noise"), dtype=float)
    density = np.asarray(need(record, name, "noise"), dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ModelError(f"noise {name}: frequency and density differ in length or are empty")
    if not np.all(np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"noise {name}: garbled spectrum")
    if not frequency[0] <= offset <= frequency[-1]:
        raise ModelError(f"noise {name}: {offset:.3g} Hz lies outside the spectrum")
    # the density is an amplitude spectrum, V/sqrt(Hz) or A/sqrt(Hz); square it for power
    power = np.maximum(density, 1e-40) ** 2
    return float(10 ** np.interp(np.log10(offset), np.log10(frequency), np.log10(power)))


def interpolate(vtunes, values, vtune):
    order = np.argsort(vtunes)
    return float(np.interp(vtune, np.asarray(vtunes)[order], np.asarray(values)[order]))


class Model:
    """The model at one corner, from the inputs that the bench measured."""

    def __init__(self, inputs):
        self.inputs = inputs
        self.temperature = noise.kelvin(finite(need(inputs, "temperature", "inputs"), "temperature"))
        self.inductance = positive(need(inputs, "inductance", "inputs"), "inductance")
        self.resistance = finite(need(inputs, "series_resistance", "inputs"), "series resistance")
        if self.resistance < 0:
            raise ModelError("the series resistance can't be negative")
        self.wiring = positive(need(inputs, "wiring_capacitance", "inputs"), "wiring capacitance")
        self.grid = [finite(value, "VTUNE") for value in need(inputs, "grid", "inputs")]
        if len(self.grid) < 3 or sorted(self.grid) != self.grid:
            raise ModelError("the VTUNE grid needs three or more rising points")
        self.modes = need(inputs, "modes", "inputs")
        for mode in MODES:
            codes = need(need(self.modes, mode, "modes"), "codes", f"mode {mode}")
            for code in CODES:
                need(codes, code, f"mode {mode}")

    # tuning

    def code_record(self, mode, code):
        return self.modes[mode]["codes"][code]

    def points(self, mode, code):
        points = need(self.code_record(mode, code), "points", f"mode {mode} code {code}")
        if len(points) < 2:
            raise ModelError(f"mode {mode} code {code}: fewer than two measured points")
        return points

    def measured(self, mode, code, key, vtune):
        """A measured quantity between the measured points, linear in VTUNE."""
        points = self.points(mode, code)
        vtunes = [finite(need(point, "vtune", "point"), "VTUNE") for point in points]
        if key in BLOCKS or key.split("_")[0] in BLOCKS:
            values = [need(point, key, "point") for point in points]
            capacitance = [finite(value[0], f"{key} capacitance") for value in values]
            conductance = [finite(value[1], f"{key} conductance") for value in values]
            return (interpolate(vtunes, capacitance, vtune),
                    interpolate(vtunes, conductance, vtune))
        values = [positive(need(point, key, "point"), key) for point in points]
        return interpolate(vtunes, values, vtune)

    def varactor(self, mode, code, vtune):
        rows = need(self.code_record(mode, code), "varactor", f"mode {mode} code {code}")
        for row in rows:
            if abs(finite(need(row, "vtune", "varactor"), "VTUNE") - vtune) < 1e-9:
                return row
        raise ModelError(f"mode {mode} code {code}: no varactor drive at VTUNE {vtune:.3f}")

    def tank_at(self, mode, code, vtune):
        """Capacitance, loss, frequency and amplitude of the tank at one VTUNE."""
        row = self.varactor(mode, code, vtune)
        capacitance = positive(need(row, "c", "varactor"), "varactor capacitance") + self.wiring
        conductance = finite(need(row, "g", "varactor"), "varactor conductance")
        parts = {"varactor": row["c"], "wiring": self.wiring}
        for block in BLOCKS:
            block_c, block_g = self.measured(mode, code, block, vtune)
            capacitance += block_c
            parts[block] = block_c
            # the pair's conductance is the negative one that sustains the oscillation
            if block != "pair":
                conductance += block_g
        frequency = tank.oscillation_frequency(self.inductance, self.resistance, capacitance)
        loss = conductance + tank.inductor_conductance(self.inductance, self.resistance, frequency)
        if loss <= 0:
            raise ModelError(f"mode {mode} code {code} VTUNE {vtune:.2f}: tank loss not positive")
        return {"vtune": vtune, "frequency": frequency, "capacitance": capacitance,
                "conductance": loss, "amplitude": self.measured(mode, code, "amplitude", vtune),
                "parts": parts}

    def curve(self, mode, code):
        rows = [self.tank_at(mode, code, vtune) for vtune in self.grid]
        frequency = np.array([row["frequency"] for row in rows])
        gain = np.gradient(frequency, np.array(self.grid))
        for row, slope in zip(rows, gain):
            row["kvco"] = float(slope)
        return rows

    def agreement(self):
        rows = []
        for mode in MODES:
            for code in CODES:
                for point in self.points(mode, code):
                    vtune = finite(point["vtune"], "VTUNE")
                    model = self.tank_at(mode, code, vtune)["frequency"]
                    measured = positive(need(point, "frequency", "point"), "frequency")
                    rows.append({"mode": int(mode), "code": int(code), "vtune": vtune,
                                 "model": model, "transistors": measured,
                                 "error_pct": 100 * (model - measured) / measured})
        return rows

    # phase noise

    def measured_sensitivity(self, code, table_name, kind):
        """{VTUNE: value} of a whole-circuit perturbation, the largest step at each point."""
        table = need(need(self.code_record("1", code), table_name, f"code {code}"), kind,
                     table_name)
        largest = {}
        for entry in table:
            if not isinstance(entry, (list, tuple)) or len(entry) != 3:
                raise ModelError(f"code {code} {table_name} {kind}: garbled entry {entry!r}")
            point, size, value = (finite(item, kind) for item in entry)
            if size == 0:
                raise ModelError(f"code {code} {table_name} {kind}: a step of zero")
            if point not in largest or abs(size) > abs(largest[point][0]):
                largest[point] = (size, value)
        return {point: value for point, (size, value) in largest.items()}

    def point_slope(self, code, block, changed, step, vtune):
        """(C of the changed drive - C of the block) / step at the measured points, in VTUNE."""
        points = self.points("1", code)
        vtunes, slopes = [], []
        for point in points:
            base = finite(need(point, block, "point")[0], f"{block} capacitance")
            other = finite(need(point, changed, "point")[0], f"{changed} capacitance")
            size = step(point) if callable(step) else step
            vtunes.append(finite(point["vtune"], "VTUNE"))
            slopes.append((other - base) / size)
        return interpolate(vtunes, slopes, vtune)

    def step(self, key):
        return positive(need(self.inputs, key, "inputs"), key)

    def swing_capacitance(self, code, vtune):
        """dC/dA of the whole tank at one grid point, a central difference of each block driven
        above and below the measured swing.

        The pair's capacitance bends with swing, so a one-sided difference reads its slope high.
        """
        ratio = positive(need(self.inputs, "amplitude_ratio", "inputs"), "amplitude ratio")
        if ratio == 1:
            raise ModelError("the second drive amplitude equals the first")
        row = self.varactor("1", code, vtune)
        amplitude = self.measured("1", code, "amplitude", vtune)
        high = finite(need(row, "c_high", "varactor"), "varactor capacitance above the swing")
        low = finite(need(row, "c_low", "varactor"), "varactor capacitance below the swing")
        total = (high - low) / (2 * (ratio - 1) * amplitude)
        for block in BLOCKS:
            total += self.point_slope(code, block + "_low", block + "_high",
                                      lambda point: 2 * (ratio - 1) * positive(
                                          point["amplitude"], "amplitude"), vtune)
        return total

    def amplitude_slope(self, code, kind, row):
        """dA/dx: from the whole circuit for the tail and the gate, and for VBB and VBOFF from
        the loss that they add to the buffer and the bank, since the swing of a current-driven
        tank goes as 1/G."""
        if kind not in BIASES:
            table = self.measured_sensitivity(code, "amplitude_sensitivity", kind)
            points = sorted(table)
            if len(points) < 2:
                raise ModelError(f"code {code}: {kind} amplitude changes at fewer than two points")
            return interpolate(points, [table[point] for point in points], row["vtune"])
        conductance = 0.0
        for block, changed, key in DIRECT[kind]:
            step = self.step(key)
            points = self.points("1", code)
            vtunes = [point["vtune"] for point in points]
            values = [(finite(need(point, changed, "point")[1], "conductance")
                       - finite(point[block][1], "conductance")) / step for point in points]
            conductance += interpolate(vtunes, values, row["vtune"])
        return -row["amplitude"] * conductance / row["conductance"]

    def sensitivity(self, code, kind, row):
        """Hz per unit of a low-frequency source at one grid point: df/dC times the direct
        change of the blocks' capacitance plus the change through the swing."""
        vtune = row["vtune"]
        direct = 0.0
        for block, changed, key in DIRECT[kind]:
            direct += self.point_slope(code, block, changed, self.step(key), vtune)
        swing = self.swing_capacitance(code, vtune) * self.amplitude_slope(code, kind, row)
        slope = tank.frequency_slope(self.inductance, self.resistance, row["capacitance"])
        return {"total": slope * (direct + swing), "direct": slope * direct,
                "swing": slope * swing}

    def check(self, table):
        """The model's tail and gate sensitivities against the whole circuit's at the points
        where the whole circuit was perturbed."""
        rows = []
        for code in CODES:
            model_rows = {round(row["vtune"], 6): row for row in table[code]}
            for kind in ("tail", "gate"):
                measured = self.measured_sensitivity(code, "sensitivity", kind)
                for vtune, value in sorted(measured.items()):
                    row = model_rows.get(round(vtune, 6))
                    if row is None:
                        raise ModelError(f"code {code}: {vtune:.3f} V is not a grid point")
                    model = row["sensitivity"][kind]
                    rows.append({"code": int(code), "vtune": vtune, "kind": kind,
                                 "model": model, "transistors": value,
                                 "ratio": model / value if value else math.inf})
        return rows

    def noise_parts(self, code, row, offset):
        """Phase noise of each contributor, as power ratios, at one point of the tuning curve."""
        record = need(self.inputs, "noise", "inputs")
        mode = self.modes["1"]
        tail_current = positive(need(mode, "tail_current", "mode 1"), "tail current")
        transconductance = -finite(need(mode, "pair_lf_g", "mode 1"), "pair conductance")
        if transconductance <= 0:
            raise ModelError("the pair shows no negative conductance at its operating point")
        frequency, amplitude = row["frequency"], row["amplitude"]
        loss, capacitance = row["conductance"], row["capacitance"]

        # white noise: the pair at the crossings, the tail near twice the carrier
        pair_white = spectrum_at(record, "pair", frequency)
        gamma = pair_white / (4 * tank.BOLTZMANN * self.temperature * transconductance)
        pair_factor = noise.pair_noise_factor(gamma, tail_current, amplitude, loss)
        tail_2f0 = spectrum_at(record, "tail", 2 * frequency)
        tail_factor = noise.tail_noise_factor(self.temperature, tail_2f0, loss)
        thermal = noise.thermal(self.temperature, loss, capacitance, amplitude, 1.0, offset)
        parts = {"tank": thermal, "pair_white": thermal * pair_factor,
                 "tail_2f0": thermal * tail_factor}

        # low-frequency sources as frequency modulation
        sensitivity = row["sensitivity"]
        parts["tail_fm"] = noise.modulation(sensitivity["tail"],
                                            spectrum_at(record, "tail", offset), offset)
        # flicker referred to the gate: S_id / gm^2 for each device, gm = 2 G0
        gate_density = 2 * spectrum_at(record, "pair", offset) / (2 * transconductance) ** 2
        parts["pair_flicker_fm"] = 2 * noise.modulation(sensitivity["gate"],
                                                        gate_density, offset)
        # each gate moves half as far in frequency as VBV, which moves both; the sum of the
        # gate voltages holds both resistors and the divider with their correlation
        parts["gates_fm"] = noise.modulation(row["vbv_slope"] / 2,
                                             spectrum_at(record, "gates", offset), offset)
        parts["vbb_fm"] = noise.modulation(sensitivity["vbb"],
                                           spectrum_at(record, "vbb", offset), offset)
        parts["vboff_fm"] = noise.modulation(sensitivity["vboff"],
                                             spectrum_at(record, "vboff", offset), offset)
        factors = {"gamma": gamma, "pair": pair_factor, "tail": tail_factor}
        return parts, factors

    def phase_noise(self):
        shift = positive(need(self.inputs, "gate_shift", "inputs"), "gate shift")
        table = {}
        for code in CODES:
            rows = self.curve("1", code)
            for row in rows:
                record = self.varactor("1", code, row["vtune"])
                shifted = positive(need(record, "c_shift", "varactor"), "shifted capacitance")
                slope = tank.frequency_slope(self.inductance, self.resistance, row["capacitance"])
                row["vbv_slope"] = slope * (shifted - record["c"]) / shift
                paths = {kind: self.sensitivity(code, kind, row) for kind in SOURCES}
                row["sensitivity"] = {kind: path["total"] for kind, path in paths.items()}
                row["paths"] = paths
                parts, factors = self.noise_parts(code, row, OFFSET)
                row["parts"] = {name: noise.dbc(value) for name, value in parts.items()}
                row["factors"] = factors
                row["pn_1mhz"] = noise.dbc(sum(parts.values()))
            table[code] = rows
        return table

    def spectrum(self, code, row):
        lines = {name: [] for name in CONTRIBUTORS}
        total = []
        for offset in SPECTRUM:
            parts, _ = self.noise_parts(code, row, offset)
            for name, value in parts.items():
                lines[name].append(noise.dbc(value))
            total.append(noise.dbc(sum(parts.values())))
        return {"offset": SPECTRUM.tolist(), "total": total, "parts": lines}


def build(inputs):
    """Every result of the model at one corner."""
    model = Model(inputs)
    curves = {mode: {code: model.curve(mode, code) for code in CODES} for mode in MODES}
    agreement = model.agreement()
    noise_table = model.phase_noise()
    check = model.check(noise_table)
    worst_code, worst = max(((code, row) for code, rows in noise_table.items() for row in rows),
                            key=lambda item: item[1]["pn_1mhz"])
    return {
        "corner": inputs.get("corner", ""),
        "curves": curves,
        "agreement": agreement,
        "f_error_max_pct": max(abs(row["error_pct"]) for row in agreement),
        "phase_noise": noise_table,
        "pn_1mhz_dbc": worst["pn_1mhz"],
        "worst": {"code": int(worst_code), "vtune": worst["vtune"], "parts": worst["parts"],
                  "factors": worst["factors"], "frequency": worst["frequency"]},
        "spectrum": model.spectrum(worst_code, worst),
        "sensitivity_check": check,
    }
