"""Wake-up bench: ISS_EN edges at code 0 where the frequency moves most, and after power-up.

signoff runs it once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
"""

import os
import sys

from vcomodel import spice
from vcomodel.bench import BenchError, environment
from vcomodel.decks import SETUP

from . import osc
from .wave import MeasureError, head_commit

GRID = [round(0.2 + 0.1 * step, 3) for step in range(15)]
HIGH, LOW = 1, 0

# scan: VTUNE held at each grid point for one segment, and in high-current mode a second
# segment with the tail raised
START = 25e-9
SEGMENT = 12e-9
WINDOW = 5e-9
TAIL_STEP = 150e-6
EDGE_TIME = 100e-12

# edge runs: ISS_EN rises at EDGE, frequency and bias read over 10 ns centred CHECK after it
EDGE = 5e-9
CHECK = 150e-9
CHECK_WINDOW = 10e-9
LATE_CHECKS = (0.5e-6, 1e-6, 2e-6)

# power-up: VDD and IREF ramp in RAMP, ISS_EN rises after WAIT
RAMP = 10e-6
WAIT = 300e-6

# The ramp runs with ISS_EN low in steps of up to COARSE. The bias that it leaves after WAIT is
# then set as the initial state of an edge run stepped at FINE, because a single run would
# need fine steps over the whole wait.
COARSE = 50e-9
FINE = 10e-12

# A command bench gets the extraction's own flat names inside the macro.
PROBES = {"vbv": "xmacro.xcore_vbv", "vbb": "xmacro.vbb", "vboff": "xmacro.xcore_vboff",
          "vbon": "xmacro.xcore_vbon", "gate": "xmacro.xcore_xtail_gate"}
TAIL = "xmacro.xcore_tail"


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


def steps(levels, times, edge=EDGE_TIME):
    """A PWL that holds levels[k] from times[k] on, with short edges."""
    points = [(0.0, levels[0])]
    for time, before, after in zip(times[1:], levels, levels[1:]):
        if after != before:
            points += [(time, before), (time + edge, after)]
    return pwl(points)


SETTLED = ".include {root}/benches/drivers.sp\n"


def ramped_supplies(vdd, vtune):
    """VDD, IREF and VTUNE ramp from 0, as in the power-up bench, with ISS_EN low."""
    return f"""VDD vdd 0 dc {vdd} pwl(0 0 {RAMP:.6e} {vdd})
VREF vref 0 dc {vdd} pwl(0 0 {RAMP:.6e} {vdd})
IREF vref iref dc 250u pwl(0 0 {RAMP:.6e} 250u)
RREF vref iref 1meg
VB0 band0_drv 0 0
RB0 band0_drv band0 1k
VB1 band1_drv 0 0
RB1 band1_drv band1 1k
VEN1 iss_1_en_drv 0 dc {{vdd*iss1_en}} pwl(0 0 {RAMP:.6e} {{vdd*iss1_en}})
REN1 iss_1_en_drv iss_1_en 1k
RVT vtune_drv vtune 100
REN iss_en_drv iss_en 200
VVT vtune_drv 0 dc {vtune} pwl(0 0 {RAMP:.6e} {vtune})
"""


def deck(env, root, title, mode, sources, stop, step=FINE, initial=None):
    """One transient of the whole circuit at code 0; sources drive VTUNE, ISS_EN and the
    tail step, supplies come from the drivers or ramp, and initial holds node voltages that
    the operating point starts from."""
    ic = ""
    if initial:
        ic = ".ic " + " ".join(f"v({PROBES[name]})={value:.9f}"
                               for name, value in initial.items()) + "\n"
    return f"""cievco24 wake-up: {title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {root}/cells/tank_route.spice
.param iss1_en={mode} band0=0 band1=0
{sources.replace('{root}', root)}.include {root}/benches/macro.sp
{ic}
.control
{SETUP}save tankp tankn @l.xind.lp[i] @l.xind.ln[i] {' '.join(PROBES.values())}
tran {step:.4e} {stop:.6e} 0 {step:.4e}
let vdiff = v(tankp) - v(tankn)
let itail = -(@l.xind.lp[i] + @l.xind.ln[i])
{chr(10).join(f'let {name} = v({node})' for name, node in PROBES.items())}
wrdata wake.dat vdiff itail {' '.join(PROBES)}
.endc
.end
"""


def kick(time):
    """A few mV of differential charge, which starts the symmetric circuit."""
    return (f"IKICK tankn tankp PWL(0 0 {time + 10e-12:.6e} 0 {time + 20e-12:.6e} 200u "
            f"{time + 40e-12:.6e} 200u {time + 50e-12:.6e} 0)\n")


def scan_sources(vdd, mode):
    """VTUNE over the grid with ISS_EN high; in high-current mode each point's second
    segment has the tail raised by TAIL_STEP."""
    period = SEGMENT * (2 if mode == HIGH else 1)
    times = [0.0] + [START + index * period for index in range(1, len(GRID))]
    text = SETTLED + f"VEN iss_en_drv 0 {vdd}\n"
    text += f"VVT vtune_drv 0 {steps(GRID, times)}\n"
    if mode == HIGH:
        levels, moments = [0.0], [0.0]
        for index in range(len(GRID)):
            moments += [START + index * period + SEGMENT, START + (index + 1) * period]
            levels += [TAIL_STEP, 0.0]
        text += f"ISTEP {TAIL} 0 {steps(levels, moments)}\n"
    text += kick(1e-9)
    return text, START + len(GRID) * period


def scan_points(table, mode):
    """Frequency at each grid point, and with the tail raised in high-current mode."""
    period = SEGMENT * (2 if mode == HIGH else 1)
    points = []
    for index, vtune in enumerate(GRID):
        end = START + index * period + SEGMENT
        point = {"vtune": vtune,
                 "freq": osc.frequency(table["time"], table["vdiff"], end - WINDOW, end)}
        if mode == HIGH:
            raised = START + (index + 1) * period
            point["raised"] = osc.frequency(table["time"], table["vdiff"], raised - WINDOW, raised)
            point["tail_sens"] = (point["raised"] - point["freq"]) / TAIL_STEP
        points.append(point)
    for index, point in enumerate(points):
        lower = points[max(index - 1, 0)]
        upper = points[min(index + 1, len(points) - 1)]
        point["gain"] = (upper["freq"] - lower["freq"]) / (upper["vtune"] - lower["vtune"])
    return points


def edge_sources(vdd, vtune, held):
    """ISS_EN rising at EDGE, or high from the operating point on."""
    text = SETTLED + f"VVT vtune_drv 0 {vtune}\n"
    if held:
        text += f"VEN iss_en_drv 0 {vdd}\n"
    else:
        text += f"VEN iss_en_drv 0 dc 0 PWL(0 0 {EDGE:.6e} 0 {EDGE + EDGE_TIME:.6e} {vdd})\n"
    return text + kick(EDGE)


def mean(table, name, start, stop):
    _, values = osc.window(table["time"], table[name], start, stop)
    return sum(values) / len(values)


def compare(edge, reference, edge_time, reference_time, check):
    """Frequency, tail current and bias of one run against another, each read over a window
    centred check after its own ISS_EN edge."""
    start, stop = check - CHECK_WINDOW / 2, check + CHECK_WINDOW / 2
    got = {}
    for label, table, moment in (("edge", edge, edge_time), ("reference", reference,
                                                              reference_time)):
        got[label] = {"freq": osc.frequency(table["time"], table["vdiff"], moment + start,
                                            moment + stop),
                      "itail": mean(table, "itail", moment + start, moment + stop)}
        for name in PROBES:
            got[label][name] = mean(table, name, moment + start, moment + stop)
    if got["reference"]["itail"] <= 0:
        raise MeasureError("no tail current in the reference run")
    result = {"f_error_mhz": (got["edge"]["freq"] - got["reference"]["freq"]) / 1e6,
              "f_ghz": got["reference"]["freq"] / 1e9,
              "itail_kick_pct": 100 * (got["reference"]["itail"] - got["edge"]["itail"])
              / got["reference"]["itail"]}
    for name in PROBES:
        result[f"{name}_mv"] = 1e3 * (got["edge"][name] - got["reference"][name])
    return result


class Bench:
    def __init__(self, env, root, late=False):
        self.env = env
        self.root = root
        self.folder = env["SIGNOFF_DIR"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.late = late

    def run(self, name, text):
        table = spice.run(self.folder, name, text, ("wake.dat",))["wake.dat"]
        os.replace(os.path.join(self.folder, "wake.dat"),
                   os.path.join(self.folder, name + ".dat"))
        return {key.lower(): values for key, values in table.items()}

    def scan(self, mode):
        sources, stop = scan_sources(self.vdd, mode)
        text = deck(self.env, self.root, f"scan, iss1_en = {mode}", mode, sources, stop)
        return scan_points(self.run(f"scan_{mode}", text), mode)

    def wake(self, mode, vtune, label):
        """The ISS_EN edge against a run enabled from its operating point, at each check."""
        checks = [CHECK] + (list(LATE_CHECKS) if self.late else [])
        stop = EDGE + checks[-1] + CHECK_WINDOW
        runs = {}
        for held in (False, True):
            name = f"{label}_{'held' if held else 'edge'}"
            text = deck(self.env, self.root, f"{name}, VTUNE {vtune} V", mode,
                        edge_sources(self.vdd, vtune, held), stop)
            runs[held] = self.run(name, text)
        return [(check, compare(runs[False], runs[True], EDGE, EDGE, check))
                for check in checks]

    def powerup(self, mode, vtune):
        """ISS_EN rising WAIT after the supply ramp, against the same edge from settled bias."""
        text = deck(self.env, self.root, f"power-up ramp, VTUNE {vtune} V", mode,
                    ramped_supplies(self.vdd, vtune) + f"VEN iss_en_drv 0 0\n", WAIT, COARSE)
        ramp = self.run(f"ramp_{mode}", text)
        left = {name: ramp[name][-1] for name in PROBES}
        stop = EDGE + CHECK + CHECK_WINDOW
        runs = {}
        for label, initial in (("settled", None), ("ramped", left)):
            text = deck(self.env, self.root, f"edge after {label} bias, VTUNE {vtune} V", mode,
                        edge_sources(self.vdd, vtune, False), stop, initial=initial)
            runs[label] = self.run(f"powerup_{label}", text)
        result = compare(runs["ramped"], runs["settled"], EDGE, EDGE, CHECK)
        for name in PROBES:
            result[f"{name}_left_mv"] = 1e3 * (left[name] - runs["settled"][name][0])
        return result


def predict(points, measured):
    """The grid point where a * tail sensitivity + b * gain is largest, with a and b fitted to
    two measured errors."""
    (first, error_first), (second, error_second) = measured[:2]
    determinant = (first["tail_sens"] * second["gain"] - second["tail_sens"] * first["gain"])
    if determinant == 0:
        raise MeasureError("the two wake-up points can't be told apart")
    a = (error_first * second["gain"] - error_second * first["gain"]) / determinant
    b = (first["tail_sens"] * error_second - second["tail_sens"] * error_first) / determinant
    return max(points, key=lambda point: abs(a * point["tail_sens"] + b * point["gain"]))


def worst(points, key):
    return max(points, key=lambda point: abs(point[key]))


def measure(bench):
    """Every figure of the bench, as name = value."""
    figures = {}
    lines = []

    # where the tail and VTUNE move the frequency most, high-current mode
    high = bench.scan(HIGH)
    tail_point = worst(high, "tail_sens")
    gain_point = worst(high, "gain")
    for point in high:
        lines.append(f"scan high: VTUNE {point['vtune']:.2f} V  {point['freq'] / 1e9:.5f} GHz  "
                     f"gain {point['gain'] / 1e6:7.1f} MHz/V  "
                     f"tail {point['tail_sens'] / 1e9:7.2f} MHz/mA")

    # Wake-up at the tail point and at its neighbour towards the gain peak. The error is
    # nearly a * tail sensitivity + b * gain, from the tail's kick and the bias nets' kick,
    # so a fit of both predicts the grid point where it is largest, which is run too.
    results = {}

    def wake(point):
        checks = bench.wake(HIGH, point["vtune"], f"wake_{point['vtune']:.2f}")
        results[point["vtune"]] = (point, checks)
        for check, result in checks:
            lines.append(f"wake-up at VTUNE {point['vtune']:.2f} V, {check * 1e9:.0f} ns: "
                         f"{result['f_error_mhz']:+.3f} MHz, tail "
                         f"{-result['itail_kick_pct']:+.2f}%, VBV {result['vbv_mv']:+.2f} mV, "
                         f"gate {result['gate_mv']:+.2f} mV, VBB {result['vbb_mv']:+.2f} mV")

    index = high.index(tail_point)
    toward = 1 if high.index(gain_point) > index else -1
    if not 0 <= index + toward < len(high):
        toward = -toward
    neighbour = high[index + toward]
    wake(tail_point)
    wake(neighbour)
    predicted = predict(high, [(point, checks[0][1]["f_error_mhz"])
                               for point, checks in results.values()])
    if predicted["vtune"] not in results:
        wake(predicted)
    point, checks = max(results.values(), key=lambda item: abs(item[1][0][1]["f_error_mhz"]))
    figures["wake_f_error_mhz"] = checks[0][1]["f_error_mhz"]
    figures["wake_vtune_v"] = point["vtune"]
    figures["tail_point_vtune_v"] = tail_point["vtune"]
    figures["tail_sens_mhz_per_ma"] = tail_point["tail_sens"] / 1e9
    figures["itail_kick_pct"] = results[tail_point["vtune"]][1][0][1]["itail_kick_pct"]
    for check, result in checks[1:]:
        figures[f"wake_f_error_{check * 1e9:.0f}ns_mhz"] = result["f_error_mhz"]

    # power-up in low-current mode, where the gain peaks
    low = bench.scan(LOW)
    peak = worst(low, "gain")
    for point in low:
        lines.append(f"scan low: VTUNE {point['vtune']:.2f} V  {point['freq'] / 1e9:.5f} GHz  "
                     f"gain {point['gain'] / 1e6:7.1f} MHz/V")
    result = bench.powerup(LOW, peak["vtune"])
    lines.append(f"power-up, ISS_EN at {WAIT * 1e6:.0f} us, VTUNE {peak['vtune']:.2f} V: "
                 f"{result['f_error_mhz']:+.3f} MHz; left at the edge: "
                 + ", ".join(f"{name} {result[name + '_left_mv']:+.3f} mV" for name in PROBES))
    figures["powerup_f_error_mhz"] = result["f_error_mhz"]
    figures["powerup_vtune_v"] = peak["vtune"]
    figures["gain_low_mhz_per_v"] = peak["gain"] / 1e6
    figures["powerup_vbv_mv"] = result["vbv_mv"]
    return figures, lines


DECAY_COLUMNS = ["corner", "vtune_v", "error_150ns_mhz"] + [
    f"error_{check * 1e9:.0f}ns_mhz" for check in LATE_CHECKS] + ["powerup_vtune_v",
                                                                  "powerup_error_mhz"]


def collect(folder, path, root):
    """The decay table from a run of this bench with late checks, one row a corner."""
    import csv

    rows = []
    for name in sorted(os.listdir(folder)):
        log = os.path.join(folder, name, "command.log")
        if not name.endswith("_late_1.0") or not os.path.isfile(log):
            continue
        values = spice.echoed(os.path.join(folder, name), "command")
        keys = ["wake_vtune_v", "wake_f_error_mhz"] + [
            f"wake_f_error_{check * 1e9:.0f}ns_mhz" for check in LATE_CHECKS] + [
            "powerup_vtune_v", "powerup_f_error_mhz"]
        missing = [key for key in keys if key not in values]
        if missing:
            raise BenchError(f"{log} lacks {', '.join(missing)}")
        rows.append([name[:-len("_late_1.0")]] + [values[key] for key in keys])
    if not rows:
        raise BenchError(f"{folder}: no run with late checks")
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by make wakeup (vcomeas/wakeup.py) on commit "
                     f"{head_commit(root)}, not to be edited by hand\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(DECAY_COLUMNS)
        for row in rows:
            writer.writerow([row[0]] + [f"{value:.4f}" for value in row[1:]])
    return rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    if argv[:1] == ["--collect"]:
        try:
            rows = collect(argv[1], argv[2], root)
        except (BenchError, MeasureError, OSError, IndexError) as error:
            print(f"wake-up table failed: {error}", file=sys.stderr)
            return 1
        print(f"wrote {argv[2]} ({len(rows)} corners)")
        return 0
    try:
        late = float(os.environ.get("SIGNOFF_LATE", "0")) > 0
        bench = Bench(environment(), root, late=late)
        figures, lines = measure(bench)
    except (BenchError, MeasureError, spice.SimulationError) as error:
        print(f"wake-up bench failed: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
