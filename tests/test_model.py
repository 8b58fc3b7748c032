import copy
import math
import os

import numpy as np
import pytest

from vcomodel import bench, fourier, model, netlist, noise, tank

BOLTZMANN = 1.380649e-23


# tank

def test_lossless_tank_resonates_at_one_over_root_lc():
    inductance, capacitance = 3e-9, 1.4e-12
    expected = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert tank.oscillation_frequency(inductance, 0.0, capacitance) == pytest.approx(expected, rel=1e-12)


def test_series_loss_frequency_makes_the_admittance_real():
    inductance, resistance, capacitance = 3e-9, 4.8, 1.4e-12
    frequency = tank.oscillation_frequency(inductance, resistance, capacitance)
    omega = 2 * math.pi * frequency
    admittance = 1 / (resistance + 1j * omega * inductance) + 1j * omega * capacitance
    assert abs(admittance.imag) < 1e-9 * abs(admittance.real) * 1e3
    lossless = tank.oscillation_frequency(inductance, 0.0, capacitance)
    assert frequency < lossless
    assert frequency / lossless == pytest.approx(math.sqrt(1 - resistance ** 2 * capacitance / inductance))


def test_inductor_conductance_is_series_loss_over_reactance_squared():
    inductance, resistance, frequency = 3e-9, 0.5, 2.4e9
    reactance = 2 * math.pi * frequency * inductance
    assert tank.inductor_conductance(inductance, resistance, frequency) == pytest.approx(
        resistance / reactance ** 2, rel=3e-4)


def test_frequency_falls_with_capacitance():
    slope = tank.frequency_slope(3e-9, 0.0, 1.4e-12)
    frequency = tank.oscillation_frequency(3e-9, 0.0, 1.4e-12)
    assert slope == pytest.approx(-frequency / (2 * 1.4e-12), rel=1e-6)


@pytest.mark.parametrize("inductance, resistance, capacitance", [
    (0.0, 1.0, 1e-12), (3e-9, 1.0, -1e-12), (3e-9, 1e3, 1e-12)])
def test_tank_that_cannot_resonate_fails(inductance, resistance, capacitance):
    with pytest.raises(tank.TankError):
        tank.oscillation_frequency(inductance, resistance, capacitance)


# phase noise

def test_thermal_line_with_unit_noise_factor_is_leeson():
    temperature, conductance, capacitance, amplitude, offset = 300.0, 1 / 500, 1.5e-12, 0.8, 1e6
    carrier = 2.4e9
    quality = 2 * math.pi * carrier * capacitance / conductance
    power = amplitude ** 2 * conductance / 2
    leeson = 2 * BOLTZMANN * temperature / power * (carrier / (2 * quality * offset)) ** 2
    assert noise.thermal(temperature, conductance, capacitance, amplitude, 1.0, offset) == \
        pytest.approx(leeson, rel=1e-12)
    assert noise.thermal(temperature, conductance, capacitance, amplitude, 2.0, offset) == \
        pytest.approx(2 * leeson, rel=1e-12)
    # 20 dB a decade
    ratio = noise.thermal(temperature, conductance, capacitance, amplitude, 1.0, 1e5) / leeson
    assert ratio == pytest.approx(100.0)


def test_pair_noise_factor_is_gamma_when_the_pair_switches_hard():
    gamma, current, conductance = 1.3, 3e-3, 1 / 450
    amplitude = 2 * current / (math.pi * conductance)
    assert noise.pair_noise_factor(gamma, current, amplitude, conductance) == pytest.approx(gamma)


def test_tail_factor_matches_a_tail_tone_mixed_by_the_switching_pair():
    # a tone at 2 f0 + fm on the tail current, switched to either side of the tank
    carrier, offset, tone = 1.0, 1 / 64, 1e-3
    samples = 2 ** 16
    time = np.arange(samples) * (64 / carrier) / samples
    switching = np.sign(np.cos(2 * math.pi * carrier * time))
    current = tone * np.cos(2 * math.pi * (2 * carrier + offset) * time) * switching / 2
    spectrum = np.fft.rfft(current) * 2 / samples
    step = carrier / 64
    upper = spectrum[int(round((carrier + offset) / step))]
    lower = spectrum[int(round((carrier - offset) / step))]
    # the phase part of two correlated sidebands of a cosine carrier is c+ - c-
    phase = abs(upper.real - lower.real)
    assert phase / tone == pytest.approx(4 / (3 * math.pi), rel=1e-2)
    temperature, conductance, density = 300.0, 1 / 450, 1e-22
    factor = noise.tail_noise_factor(temperature, density, conductance)
    assert factor * 4 * BOLTZMANN * temperature * conductance == pytest.approx(
        (phase / tone) ** 2 * density, rel=2e-2)


def test_fm_tone_gives_the_sideband_of_its_modulation_index():
    carrier, offset, sensitivity, level = 1.0, 1 / 128, 2e-4, 0.7
    samples = 2 ** 17
    time = np.arange(samples) * (1024 / carrier) / samples
    # a tone of rms level in one hertz has the density level^2 and peak level * sqrt(2)
    deviation = sensitivity * level * math.sqrt(2)
    phase = deviation / offset * np.sin(2 * math.pi * offset * time)
    spectrum = np.abs(np.fft.rfft(np.cos(2 * math.pi * carrier * time + phase)))
    step = 1 / (1024 / carrier)
    sideband = spectrum[int(round((carrier + offset) / step))]
    centre = spectrum[int(round(carrier / step))]
    assert noise.modulation(sensitivity, level ** 2, offset) == pytest.approx(
        (sideband / centre) ** 2, rel=1e-3)


def test_dbc_refuses_a_negative_ratio():
    assert noise.dbc(1e-11) == pytest.approx(-110.0)
    assert noise.dbc(0.0) == -math.inf
    with pytest.raises(ValueError):
        noise.dbc(-1e-13)
    with pytest.raises(ValueError):
        noise.dbc(math.nan)


# Fourier

def uneven(stop, step):
    time, now, index = [], 0.0, 0
    while now <= stop:
        time.append(now)
        index += 1
        now += step * (0.7 + 0.3 * math.sin(index * 0.37) ** 2)
    return np.array(time)


def test_phasor_of_a_known_sinusoid():
    frequency = 2.4e9
    time = uneven(20 / frequency, 1 / frequency / 80)
    value = 0.5 * np.cos(2 * math.pi * frequency * time + 0.3) + 0.1
    got = fourier.phasor(time, value, frequency, 8)
    assert abs(got) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(got) == pytest.approx(0.3, abs=2e-3)


def test_admittance_of_a_capacitor_and_a_conductor():
    frequency, capacitance, conductance = 2.4e9, 150e-15, -2e-3
    omega = 2 * math.pi * frequency
    time = uneven(20 / frequency, 1 / frequency / 80)
    voltage = 0.4 * np.sin(omega * time)
    current = conductance * voltage + capacitance * 0.4 * omega * np.cos(omega * time)
    admittance = fourier.admittance(time, voltage, current, frequency, 8)
    assert admittance.imag / omega == pytest.approx(capacitance, rel=2e-3)
    assert admittance.real == pytest.approx(conductance, rel=2e-3)


@pytest.mark.parametrize("cycles, step", [(30, 80), (4, 8)])
def test_phasor_refuses_a_short_or_coarse_record(cycles, step):
    frequency = 2.4e9
    time = uneven(20 / frequency, 1 / frequency / step)
    with pytest.raises(fourier.FourierError):
        fourier.phasor(time, np.cos(2 * math.pi * frequency * time), frequency, cycles)


# netlist

CORE = os.path.join(os.path.dirname(__file__), "cases", "model_core.spice")
TOP = """.subckt cievco24 VDD VSS IREF VTUNE BAND1 BAND0 ISS_EN ISS_1_EN OUTP OUTN
XMACRO VDD VSS IREF VTUNE BAND1 BAND0 ISS_EN ISS_1_EN OUTP OUTN TANKP TANKN vco_macro
XIND INDP INDN CT tank_inductor
RROUTEP TANKP INDP {tank_route}
RROUTEN TANKN INDN {tank_route}
RCENTRE CT VDD {centre_route}
CWLP INDP VSS 5f
CWLN INDN VSS 7f
.ends cievco24
"""
INDUCTOR = """.subckt tank_inductor TANKP TANKN CT
LP TANKP nlossp 1.5n
RP nlossp CT 2.3
LN TANKN nlossn 1.5n
RN nlossn CT 2.3
.ends tank_inductor
"""


def core_text():
    with open(CORE) as handle:
        return handle.read()


def test_core_splits_into_its_blocks():
    core = netlist.read_core(core_text())
    names = {block: sorted(element.name for element in elements)
             for block, elements in core.blocks.items()}
    assert names["varactor"] == ["C3", "C4", "XMVN", "XMVP", "XRN", "XRP", "XVCN", "XVCP"]
    assert names["bank"] == ["C5", "C9", "XBOFF", "XBON", "XCF", "XRB1", "XRB2", "XSW", "XUN",
                             "XUP"]
    assert names["pair"] == ["C6", "XMN", "XMP", "XTAIL"]
    assert "XDIV" in names["bias"]
    # 10 fF across, 20 fF on TANKP and 12 fF on TANKN to static nets
    assert core.wiring_capacitance() == pytest.approx(10e-15 + (20e-15 + 12e-15) / 4)
    assert netlist.varactor_gates(core) == ["xvar_gp", "xvar_gn"]


def test_block_subcircuit_ties_foreign_nets_to_ground():
    core = netlist.read_core(core_text())
    text = core.subckt("varactor", "mdl_varactor")
    assert text.startswith(".subckt mdl_varactor TANKP TANKN VTUNE vbv VSS")
    # the capacitor from a varactor gate to a bank node lands on VSS
    assert "C4 xvar_gn VSS 1f" in text


def test_bank_bias_string_stays_in_the_bias_block():
    core = netlist.read_core(core_text())
    bias = {element.name for element in core.blocks["bias"]}
    assert {"XSTR1", "XSTR2", "XSTR3", "XSTR4", "XSTR5", "XCBOFF", "XCBON"} <= bias
    assert core.net_block["xbias_s1"] == "bias" and core.net_block["net_10"] == "bias"
    text = core.subckt("bank", "mdl_bank")
    assert text.startswith(".subckt mdl_bank TANKP TANKN BAND0 BAND1 VBOFF VBON VDD VSS\n")
    assert "XBOFF xbank_b0 xbank_g0 VBOFF VDD" in text
    assert "XBON xbank_b0 xbank_g0 VBON VSS" in text
    assert "C9 VBOFF xbank_b0 1f" in text
    assert "XSTR" not in text and "XCBO" not in text


def test_moving_the_pair_gate_touches_one_device():
    text = core_text()
    moved = netlist.move_pair_gate(text, "TANKP", "mdl_gate")
    changed = [(old, new) for old, new in zip(text.splitlines(), moved.splitlines()) if old != new]
    assert len(changed) == 1
    assert changed[0][1].split()[:4] == ["XMP", "TANKP", "mdl_gate", "tail"]


MACRO_PORTS = "VDD VSS IREF VTUNE BAND1 BAND0 ISS_EN ISS_1_EN OUTP OUTN INDP INDN"
BUFFER = """XCP xbuf_gp INDP sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XCN xbuf_gn INDN sky130_fd_pr__cap_mim_m3_1 l=10 w=10
XRBP xbuf_gp VBB VSS sky130_fd_pr__res_high_po_0p35 l=80
XRBN xbuf_gn VBB VSS sky130_fd_pr__res_high_po_0p35 l=80
XRLP VDD OUTN VSS sky130_fd_pr__res_high_po_5p73 l=2.45
XRLN VDD OUTP VSS sky130_fd_pr__res_high_po_5p73 l=2.45
XMP OUTN xbuf_gp xbuf_tail VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8
XMN OUTP xbuf_gn xbuf_tail VSS sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=8
XMT xbuf_tail IREF xbuf_sw VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12
XMSW xbuf_sw ISS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40
C20 xbuf_gp VSS 3f
C21 OUTP INDN 1f
C22 INDP VSS 9f
C23 xbuf_gn VTUNE 0.5f
"""


def macro_text():
    """model_core.spice drawn flat inside vco_macro, with a buffer and the routes' capacitance."""
    found = netlist.subcircuits(core_text())
    ports, lines = found["vco_core"]
    names = {"tankp": "INDP", "tankn": "INDN"}
    flat = []
    for line in lines:
        words = line.split()
        element = netlist.Element(line)
        nets = []
        for net in element.nets:
            if net.lower() in names:
                nets.append(names[net.lower()])
            elif net in ports:
                nets.append(net)
            else:
                nets.append("xcore_" + net)
        flat.append(" ".join([words[0]] + nets + words[1 + len(nets):]))
    return (INDUCTOR + f".subckt vco_macro {MACRO_PORTS}\n" + "\n".join(flat) + "\n" + BUFFER
            + ".ends vco_macro\n")


def test_macro_splits_back_into_core_and_buffer():
    split = netlist.split_macro(macro_text())
    cells = netlist.subcircuits(split)
    assert set(cells) == {"tank_inductor", "vco_core", "vco_buffer", "vco_macro"}
    core_ports, core_lines = cells["vco_core"]
    assert core_ports == netlist.CORE_PORTS
    original = netlist.subcircuits(core_text())["vco_core"][1]
    # the core comes back as drawn, with the route's 9 fF on TANKP added
    assert core_lines[:len(original)] == original
    assert core_lines[len(original):] == ["C22 TANKP VSS 9f"]
    buffer_ports, buffer_lines = cells["vco_buffer"]
    assert buffer_ports == netlist.BUFFER_PORTS
    assert "XMT tail VBIAS sw VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12" in buffer_lines
    assert "XCP gp TANKP sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in buffer_lines
    assert "C21 OUTP TANKN 1f" in buffer_lines
    # a stray from a gate to VTUNE lands on VSS
    assert "C23 gn VSS 0.5f" in buffer_lines
    assert cells["vco_macro"][1][0].startswith("XCORE INDP INDN VTUNE BAND0 BAND1 IREF")
    assert netlist.read_core(split).wiring_capacitance() > netlist.read_core(core_text()).wiring_capacitance()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("C20 xbuf_gp VSS 3f", "C20 xbuf_gp xcore_xvar_gp 3f"),
    lambda text: text.replace("C20 xbuf_gp VSS 3f", "C20 xbuf_gp VTUNE 3f"),
    lambda text: text.replace("XRBN xbuf_gn VBB", "XRBN xbuf_gn BAND0"),
    lambda text: text.replace("XMT xbuf_tail IREF xbuf_sw", "XMT xbuf_tail IREF xcore_tail"),
    lambda text: text.replace(" INDN", " TANKN"),
    lambda text: text.replace("vco_macro", "vco_other"),
    lambda text: "\n".join(line for line in text.splitlines() if "xbuf_" not in line.split()[1:3]
                            and not line.startswith("XM")),
])
def test_garbled_macro_fails(change):
    with pytest.raises(netlist.NetlistError):
        netlist.split_macro(change(macro_text()))


def test_top_gives_inductor_route_and_leads():
    top = netlist.read_top(TOP, INDUCTOR, ".param tank_route=0.116 centre_route=2.4\n")
    assert top.inductance == pytest.approx(3e-9)
    assert top.series_resistance == pytest.approx(4.6 + 0.232)
    assert top.lead_capacitance == pytest.approx(12e-15 / 4)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends vco_core", ""),
    lambda text: text.replace("l=0.15", "l=0.1x5", 1),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMN")),
    lambda text: text.replace("vco_core", "vco_other"),
    lambda text: text.replace("XSW net_1 xbank_g0 net_2", "XSW net_1 xbank_g0 xvar_gn"),
    lambda text: text.replace("XBOFF xbank_b0 xbank_g0 vboff", "XBOFF xbank_b0 xbank_g0 xbias_s1"),
    lambda text: text.replace("vbon", "net_11"),
])
def test_garbled_core_fails(change):
    with pytest.raises(netlist.NetlistError):
        netlist.read_core(change(core_text()))


def test_top_without_route_parameter_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.read_top(TOP, INDUCTOR, "* nothing\n")


# the model

# the synthetic blocks: capacitance linear in the swing and in each source
RATIO = 1.1
VARACTOR_PER_VOLT = 30e-15
PAIR_PER_VOLT = 50e-15
PAIR_PER_AMPERE = 2e-12
PAIR_PER_GATE_VOLT = 1e-13
BANK_PER_VBOFF_VOLT = 4e-15
BUFFER_PER_VBB_VOLT = 1e-15
SWING_PER_AMPERE = 200.0
SWING_PER_GATE_VOLT = -0.05
STEPS = {"tail_step": 150e-6, "gate_step": 15e-3, "vbb_step": 15e-3, "vboff_step": 15e-3}


def synthetic_inputs():
    """A tank whose blocks add up to known capacitances, and flat noise."""
    grid = [0.2, 0.7, 0.9, 1.6]
    frequency = np.logspace(3, 10, 71).tolist()
    noise_record = {"vtune": 0.7, "frequency": frequency}
    for name, level in (("pair", 1e-11), ("tail", 2e-11), ("gates", 1e-9), ("vbb", 1e-9),
                        ("vboff", 2e-9)):
        noise_record[name] = [level] * len(frequency)
    modes = {}
    for mode in model.MODES:
        codes = {}
        for code in model.CODES:
            bank = 100e-15 * int(code)
            points = []
            for vtune in (0.2, 0.7, 1.6):
                swing = (RATIO - 1) * 0.8
                points.append({
                    "vtune": vtune, "frequency": 2.4e9, "amplitude": 0.8,
                    "pair": [100e-15, -3e-3], "bank": [bank, 1e-4], "buffer": [50e-15, 1e-4],
                    "pair_high": [100e-15 + PAIR_PER_VOLT * swing, -3e-3],
                    "pair_low": [100e-15 - PAIR_PER_VOLT * swing, -3e-3],
                    "bank_high": [bank, 1e-4], "buffer_high": [50e-15, 1e-4],
                    "bank_low": [bank, 1e-4], "buffer_low": [50e-15, 1e-4],
                    "pair_tail": [100e-15 + PAIR_PER_AMPERE * STEPS["tail_step"], -3e-3],
                    "pair_gate": [100e-15 + PAIR_PER_GATE_VOLT * STEPS["gate_step"], -3e-3],
                    "bank_vboff": [bank + BANK_PER_VBOFF_VOLT * STEPS["vboff_step"], 1e-4],
                    "buffer_vbb": [50e-15 + BUFFER_PER_VBB_VOLT * STEPS["vbb_step"], 1e-4]})
            varactor = [{"vtune": vtune, "c": 900e-15 - 200e-15 * vtune, "g": 2e-4,
                         "c_shift": 900e-15 - 200e-15 * (vtune - 0.01),
                         "c_high": 900e-15 - 200e-15 * vtune + VARACTOR_PER_VOLT * 0.08,
                         "c_low": 900e-15 - 200e-15 * vtune - VARACTOR_PER_VOLT * 0.08}
                        for vtune in grid]
            record = {"points": points, "varactor": varactor}
            record["amplitude_sensitivity"] = {
                "tail": [[0.2, 150e-6, SWING_PER_AMPERE], [1.6, 150e-6, SWING_PER_AMPERE]],
                "gate": [[0.2, 15e-3, SWING_PER_GATE_VOLT], [1.6, 15e-3, SWING_PER_GATE_VOLT]]}
            record["sensitivity"] = {kind: [[0.2, 0.01, 1e7], [1.6, 0.01, 1e7]]
                                     for kind in ("tail", "gate")}
            codes[code] = record
        modes[mode] = {"codes": codes, "tail_current": 3e-3, "pair_lf_g": -8e-3,
                       "pair_op": [140e-15, -8e-3], "pair_small": [140e-15, -8e-3]}
    inputs = {"corner": "test", "temperature": 27.0, "inductance": 3e-9,
              "series_resistance": 0.0, "wiring_capacitance": 50e-15, "grid": grid,
              "gate_shift": 0.01, "amplitude_ratio": RATIO, "modes": modes,
              "noise": noise_record}
    inputs.update(STEPS)
    return inputs


def total_capacitance(code, vtune):
    return (900e-15 - 200e-15 * vtune) + 50e-15 + 100e-15 + 100e-15 * int(code) + 50e-15


def set_frequencies_to_the_model(inputs):
    for mode in model.MODES:
        for code in model.CODES:
            for point in inputs["modes"][mode]["codes"][code]["points"]:
                total = total_capacitance(code, point["vtune"])
                point["frequency"] = 1 / (2 * math.pi * math.sqrt(3e-9 * total))
    return inputs


def lossless_slope(code, vtune):
    """df/dC of the lossless tank: -f / (2 C)."""
    total = total_capacitance(code, vtune)
    return -1 / (2 * math.pi * math.sqrt(3e-9 * total)) / (2 * total)


def row_at(results, code, vtune):
    return next(row for row in results["phase_noise"][code] if abs(row["vtune"] - vtune) < 1e-9)


def test_model_frequency_is_the_sum_of_the_block_capacitances():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    results = model.build(inputs)
    assert results["f_error_max_pct"] < 1e-9
    row = results["curves"]["1"]["2"][0]
    assert row["capacitance"] == pytest.approx(860e-15 + 50e-15 + 100e-15 + 200e-15 + 50e-15)
    # the varactor loses 200 fF a volt, so the gain is positive and the frequency rises
    assert row["kvco"] > 0


def test_model_error_is_signed_and_its_worst_is_taken_in_both_orders():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    inputs["modes"]["0"]["codes"]["1"]["points"][0]["frequency"] *= 1.02
    inputs["modes"]["1"]["codes"]["3"]["points"][2]["frequency"] *= 0.99
    first = model.build(copy.deepcopy(inputs))
    assert first["f_error_max_pct"] == pytest.approx(100 * (1 / 1.02 - 1) * -1, rel=1e-6)
    inputs["modes"]["0"]["codes"]["1"]["points"][0]["frequency"] /= 1.02
    inputs["modes"]["1"]["codes"]["3"]["points"][2]["frequency"] *= 1.02 / 0.99
    second = model.build(inputs)
    assert second["f_error_max_pct"] == pytest.approx(100 * (1 - 1 / 1.02), rel=1e-6)


@pytest.mark.parametrize("code, vtune", [("0", 0.2), ("1", 0.9), ("3", 1.6)])
def test_tail_sensitivity_is_the_direct_change_plus_the_swing_path(code, vtune):
    results = model.build(set_frequencies_to_the_model(synthetic_inputs()))
    row = row_at(results, code, vtune)
    swing = (VARACTOR_PER_VOLT + PAIR_PER_VOLT) * SWING_PER_AMPERE
    expected = lossless_slope(code, vtune) * (PAIR_PER_AMPERE + swing)
    assert row["sensitivity"]["tail"] == pytest.approx(expected, rel=1e-6)
    assert row["paths"]["tail"]["direct"] == pytest.approx(
        lossless_slope(code, vtune) * PAIR_PER_AMPERE, rel=1e-6)
    # more capacitance with more current, so the frequency falls
    assert row["sensitivity"]["tail"] < 0


def test_gate_and_bias_sensitivities_follow_their_paths():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    results = model.build(copy.deepcopy(inputs))
    row = row_at(results, "2", 0.7)
    gate = PAIR_PER_GATE_VOLT + (VARACTOR_PER_VOLT + PAIR_PER_VOLT) * SWING_PER_GATE_VOLT
    assert row["sensitivity"]["gate"] == pytest.approx(lossless_slope("2", 0.7) * gate, rel=1e-6)
    # VBB and VBOFF add no loss here, so only the buffer's and the bank's own changes count
    assert row["sensitivity"]["vbb"] == pytest.approx(
        lossless_slope("2", 0.7) * BUFFER_PER_VBB_VOLT, rel=1e-6)
    assert row["sensitivity"]["vboff"] == pytest.approx(
        lossless_slope("2", 0.7) * BANK_PER_VBOFF_VOLT, rel=1e-6)


def test_vboff_swing_path_follows_the_loss_it_adds_to_the_bank():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    loss_per_volt = 2e-3
    for point in inputs["modes"]["1"]["codes"]["1"]["points"]:
        point["bank_vboff"][1] += loss_per_volt * STEPS["vboff_step"]
    row = row_at(model.build(inputs), "1", 0.9)
    # the swing goes as 1/G, with 0.2 mS from the varactor and 0.1 mS each from bank and buffer
    swing = -0.8 * loss_per_volt / 4e-4
    slope = lossless_slope("1", 0.9)
    assert row["sensitivity"]["vboff"] == pytest.approx(
        slope * (BANK_PER_VBOFF_VOLT + (VARACTOR_PER_VOLT + PAIR_PER_VOLT) * swing), rel=1e-6)
    assert row["paths"]["vboff"]["direct"] == pytest.approx(slope * BANK_PER_VBOFF_VOLT, rel=1e-6)
    assert row["sensitivity"]["vbb"] == pytest.approx(slope * BUFFER_PER_VBB_VOLT, rel=1e-6)


def test_swing_path_follows_the_amplitude_change_between_points():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    table = inputs["modes"]["1"]["codes"]["1"]["amplitude_sensitivity"]
    table["tail"] = [[0.2, 150e-6, 0.0], [1.6, 150e-6, 2 * SWING_PER_AMPERE]]
    row = row_at(model.build(inputs), "1", 0.9)
    swing = (VARACTOR_PER_VOLT + PAIR_PER_VOLT) * SWING_PER_AMPERE
    assert row["sensitivity"]["tail"] == pytest.approx(
        lossless_slope("1", 0.9) * (PAIR_PER_AMPERE + swing), rel=1e-6)


def test_check_compares_the_model_with_the_whole_circuit():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    results = model.build(inputs)
    rows = [row for row in results["sensitivity_check"] if row["kind"] == "tail"
            and row["code"] == 0]
    assert [row["vtune"] for row in rows] == [0.2, 1.6]
    assert rows[0]["ratio"] == pytest.approx(rows[0]["model"] / 1e7)


def test_worst_phase_noise_is_found_in_either_code_order():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    inputs["modes"]["1"]["codes"]["2"]["amplitude_sensitivity"]["tail"] = [
        [0.2, 150e-6, 1e5], [1.6, 150e-6, 1e5]]
    first = model.build(copy.deepcopy(inputs))
    assert first["worst"]["code"] == 2
    codes = inputs["modes"]["1"]["codes"]
    codes["1"]["amplitude_sensitivity"], codes["2"]["amplitude_sensitivity"] = \
        codes["2"]["amplitude_sensitivity"], codes["1"]["amplitude_sensitivity"]
    second = model.build(inputs)
    assert second["worst"]["code"] == 1
    parts = second["worst"]["parts"]
    assert max(parts, key=parts.get) == "tail_fm"


def test_fm_sources_add_to_the_thermal_line():
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    results = model.build(inputs)
    parts = results["worst"]["parts"]
    total = 10 * math.log10(sum(10 ** (value / 10) for value in parts.values()))
    assert results["pn_1mhz_dbc"] == pytest.approx(total, abs=1e-9)
    row = row_at(results, str(results["worst"]["code"]), results["worst"]["vtune"])
    tail = row["sensitivity"]["tail"]
    assert parts["tail_fm"] == pytest.approx(10 * math.log10((tail * 2e-11) ** 2 / 2e12), abs=1e-6)
    vboff = row["sensitivity"]["vboff"]
    assert parts["vboff_fm"] == pytest.approx(10 * math.log10((vboff * 2e-9) ** 2 / 2e12),
                                              abs=1e-6)


@pytest.mark.parametrize("damage", [
    lambda inputs: inputs.pop("noise"),
    lambda inputs: inputs["noise"].__setitem__("tail", [float("nan")] * 71),
    lambda inputs: inputs["noise"].__setitem__("pair", [1e-11] * 70),
    lambda inputs: inputs["noise"].pop("vboff"),
    lambda inputs: inputs.pop("vboff_step"),
    lambda inputs: inputs["modes"]["1"]["codes"]["1"]["points"][1].pop("bank_vboff"),
    lambda inputs: inputs.__setitem__("inductance", -3e-9),
    lambda inputs: inputs["modes"]["1"]["codes"].pop("3"),
    lambda inputs: inputs["modes"]["1"]["codes"]["0"]["varactor"].pop(1),
    lambda inputs: inputs["modes"]["0"]["codes"]["2"]["points"][0].pop("bank"),
    lambda inputs: inputs["modes"]["1"].__setitem__("pair_lf_g", 4e-3),
    lambda inputs: inputs.__setitem__("grid", [0.2, 0.1]),
    lambda inputs: inputs.pop("amplitude_ratio"),
    lambda inputs: inputs.__setitem__("amplitude_ratio", 1.0),
    lambda inputs: inputs.__setitem__("tail_step", 0.0),
    lambda inputs: inputs["modes"]["1"]["codes"]["1"]["varactor"][2].pop("c_high"),
    lambda inputs: inputs["modes"]["1"]["codes"]["2"]["varactor"][0].pop("c_low"),
    lambda inputs: inputs["modes"]["1"]["codes"]["0"]["points"][0].pop("pair_low"),
    lambda inputs: inputs["modes"]["1"]["codes"]["2"]["points"][1].pop("pair_tail"),
    lambda inputs: inputs["modes"]["1"]["codes"]["3"]["points"][2].pop("buffer_high"),
    lambda inputs: inputs["modes"]["1"]["codes"]["0"].pop("amplitude_sensitivity"),
    lambda inputs: inputs["modes"]["1"]["codes"]["0"]["amplitude_sensitivity"]["tail"].pop(),
    lambda inputs: inputs["modes"]["1"]["codes"]["1"]["amplitude_sensitivity"]["gate"][0].pop(),
    lambda inputs: inputs["modes"]["1"]["codes"]["2"]["amplitude_sensitivity"]["tail"][0]
    .__setitem__(2, "many"),
    lambda inputs: inputs["modes"]["1"]["codes"]["3"]["sensitivity"]["tail"][1]
    .__setitem__(1, 0.0),
])
def test_garbled_or_missing_inputs_fail(damage):
    inputs = set_frequencies_to_the_model(synthetic_inputs())
    damage(inputs)
    with pytest.raises(model.ModelError):
        model.build(inputs)


# the bench's segments

def test_changes_take_the_drift_out_between_quiet_segments():
    drift = -5e3 / 1e-9
    found = []
    for index, (kind, size) in enumerate([("none", 0.0), ("gate", 0.015), ("tail", 150e-6),
                                          ("none", 0.0)]):
        when = 26e-9 + 14e-9 * index
        step = {"none": 0.0, "gate": -0.4e6, "tail": -1.5e6}[kind]
        swing = {"none": 0.0, "gate": -1e-3, "tail": 40e-3}[kind]
        found.append(((kind, size), 2.5e9 + drift * when + step, 0.9 + swing, when))
    result = {kind: (frequency, amplitude) for kind, _, frequency, amplitude in
              bench.changes(found)}
    assert result["tail"][0] == pytest.approx(-1.5e6 / 150e-6, rel=1e-9)
    assert result["gate"][0] == pytest.approx(-0.4e6 / 0.015, rel=1e-9)
    assert result["tail"][1] == pytest.approx(40e-3 / 150e-6, rel=1e-9)


def test_a_perturbed_segment_without_a_quiet_one_after_it_fails():
    found = [(("none", 0.0), 2.5e9, 0.9, 26e-9), (("tail", 150e-6), 2.4985e9, 0.94, 40e-9)]
    with pytest.raises(bench.BenchError):
        bench.changes(found)
