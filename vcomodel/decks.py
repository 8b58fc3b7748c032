"""Decks of the model bench: the whole circuit and its blocks at one corner."""

# whole-circuit transients: 5 ps steps, a start-up, then one segment per perturbation, each
# measured over its last part
START = 25e-9
START_WINDOW = 8e-9
SEGMENT = 12e-9
SEGMENT_WINDOW = 5e-9
EDGE = 20e-12

# block drives: whole cycles after a settling time. The varactor gates' bias time constant is
# 6 ns at most, so 12 ns gives the same phase noise within 0.05 dB as 26 ns (tt); the pair, the
# bank and the buffer input read the same after 10 ns.
VARACTOR_SETTLE = 12e-9
BLOCK_SETTLE = 10e-9
DRIVE_CYCLES = 6
DRIVE_STEPS = 64

SETUP = """set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
"""


def preamble(title, header, netlist, root, top=True):
    lines = [title, f".include {header}", f".include {netlist}"]
    if top:
        lines += [f".include {root}/cells/tank_route.spice", f".include {root}/cells/cievco24.spice"]
    return "\n".join(lines) + "\n"


def circuit(root, mode, code, vtune, sources, forced=None):
    """cievco24 in its bench fixture with the perturbation sources; sources maps each of
    imdltail, vmdlgate and vmdlvdd to its SPICE value, and forced holds VBV at a value."""
    text = f""".param iss1_en={mode} band0={code % 2} band1={code // 2}
.include {root}/benches/drivers.sp
XDUT vdd_dut 0 iref vtune band1 band0 iss_en iss_1_en outp outn cievco24
CLP outp 0 200f
CLN outn 0 200f
VEN iss_en_drv 0 {{vdd}}
VVT vtune_drv 0 {vtune}
* perturbations: tail current, gate offset of the pair device on TANKP, supply step
IMDLTAIL xdut.xmacro.xcore.tail 0 {sources.get('imdltail', 'dc 0')}
VMDLGATE xdut.xmacro.xcore.mdl_pair_gate xdut.tankn {sources.get('vmdlgate', 'dc 0')}
VMDLVDD vdd_dut vdd {sources.get('vmdlvdd', 'dc 0')}
"""
    if forced is not None:
        text += f"RMDLVBV xdut.xmacro.xcore.vbv mdl_vbv 1e-3\nVMDLVBV mdl_vbv 0 dc {forced:.6f}\n"
    return text


def operating_point(header, netlist, root, mode, vdd, supply_step):
    """The operating point, and the bias nets again with the supply raised by supply_step."""
    return (preamble("cievco24 model: operating point", header, netlist, root)
            + circuit(root, mode, 0, 0.9, {})
            + f""".control
{SETUP}op
let vbv = v(xdut.xmacro.xcore.vbv)
let vbb = v(xdut.xmacro.vbb)
let vboff = v(xdut.xmacro.xcore.vboff)
let vbon = v(xdut.xmacro.xcore.vbon)
let iref = v(iref)
let tank = v(xdut.tankp)
let tail = v(xdut.xmacro.xcore.tail)
echo "vbv = $&vbv"
echo "vbb = $&vbb"
echo "vboff = $&vboff"
echo "vbon = $&vbon"
echo "iref = $&iref"
echo "tank = $&tank"
echo "tail = $&tail"
alter vmdlvdd dc = {supply_step:.6f}
op
let vbv_raised = v(xdut.xmacro.xcore.vbv)
let vbb_raised = v(xdut.xmacro.vbb)
let vboff_raised = v(xdut.xmacro.xcore.vboff)
let vbon_raised = v(xdut.xmacro.xcore.vbon)
echo "vbv_raised = $&vbv_raised"
echo "vbb_raised = $&vbb_raised"
echo "vboff_raised = $&vboff_raised"
echo "vbon_raised = $&vbon_raised"
.endc
.end
""")


# the source that each perturbation steps
SOURCES = {"tail": "imdltail", "gate": "vmdlgate", "vdd": "vmdlvdd"}


def schedule(cases):
    """Start and stop time of each segment; the first case runs from the start-up."""
    times = []
    start = 0.0
    for index, _ in enumerate(cases):
        stop = start + (START if index == 0 else SEGMENT)
        times.append((start, stop))
        start = stop
    return times


def stepped(values, times):
    """A PWL that holds values[k] over segment k, with short edges between."""
    points = [f"0 {values[0]:.6e}"]
    for (start, _), before, after in zip(times[1:], values, values[1:]):
        if after != before:
            points.append(f"{start:.6e} {before:.6e}")
            points.append(f"{start + EDGE:.6e} {after:.6e}")
    return "PWL(" + " ".join(points) + ")"


def transients(header, netlist, root, mode, code, vtune, cases):
    """One transient at one operating point that steps through the cases, (kind, size) with
    kind none, tail, gate or vdd; it writes tran.dat. Returns the deck and the schedule."""
    times = schedule(cases)
    sources = {}
    for kind, source in SOURCES.items():
        values = [size if case_kind == kind else 0.0 for case_kind, size in cases]
        if any(values):
            sources[source] = stepped(values, times)
    for case_kind, _ in cases:
        if case_kind not in SOURCES and case_kind != "none":
            raise ValueError(f"unknown perturbation {case_kind}")
    return _transient(header, netlist, root, mode, code, vtune, sources, None, times), times


def forced_transient(header, netlist, root, mode, code, vtune, vbv):
    """A transient with VBV forced from the operating point on; it writes tran.dat."""
    times = schedule([("vbv", 0.0)])
    return _transient(header, netlist, root, mode, code, vtune, {}, vbv, times), times


def _transient(header, netlist, root, mode, code, vtune, sources, forced, times):
    stop = times[-1][1]
    save_from = START - START_WINDOW
    return (preamble("cievco24 model: whole-circuit transient", header, netlist, root)
            + circuit(root, mode, code, vtune, sources, forced)
            + "* a few mV of differential charge at 1 ns starts the symmetric circuit\n"
            + "IKICK xdut.tankn xdut.tankp PWL(0 0 1n 0 1.02n 200u 1.04n 200u 1.06n 0)\n"
            + f""".control
{SETUP}save v(xdut.tankp) v(xdut.tankn)
tran 5p {stop:.6e} {save_from:.6e} 5p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
wrdata tran.dat vdiff
.endc
.end
""")


def drive_lines(amplitude, frequency, tank, label, extra="", settle=BLOCK_SETTLE):
    """A differential tank sinusoid of peak amplitude (differential) at frequency, recorded."""
    period = 1.0 / frequency
    step = period / DRIVE_STEPS
    stop = settle + DRIVE_CYCLES * period
    start = stop - (DRIVE_CYCLES + 0.5) * period
    half = amplitude / 2
    return f"""alter @vtp[sin] = [ {tank:.6f} {half:.6e} {frequency:.6e} 0 0 0 ]
alter @vtn[sin] = [ {tank:.6f} {half:.6e} {frequency:.6e} 0 0 180 ]
{extra}tran {step:.4e} {stop:.6e} {start:.6e} {step:.4e}
let vd = v(tankp) - v(tankn)
let id = (i(vtn) - i(vtp))/2
let ic = -(i(vtn) + i(vtp))
wrdata {label}.dat vd id ic
destroy all"""


def tank_sources(tank):
    return f"""VTP tankp 0 dc {tank:.6f} ac 0.5 sin({tank:.6f} 1e-3 2.4e9 0 0 0)
VTN tankn 0 dc {tank:.6f} ac 0.5 180 sin({tank:.6f} 1e-3 2.4e9 0 0 180)
"""


SMALL_SIGNAL = """let yd = (i(vtn) - i(vtp))/2/(v(tankp) - v(tankn))
let cvalue = imag(yd)/(2*pi*{frequency})
let gvalue = real(yd)
echo "{name}_c = $&cvalue"
echo "{name}_g = $&gvalue"
destroy all"""


def pair_block(header, blocks, mode, op, drives, small_frequency):
    """The pair and its tail unit: small signal, a small drive, then each drive, given as
    (label, amplitude, frequency, tail current added, gate offset)."""
    lines = [drive_lines(2e-3, small_frequency, op["tank"], "pair_small")]
    for label, amplitude, frequency, tail, gate in drives:
        extra = f"alter imdltail dc = {tail:.6e}\nalter vmdlgate dc = {gate:.6e}\n"
        lines.append(drive_lines(amplitude, frequency, op["tank"], label, extra))
    return (preamble("cievco24 model: pair and tail driven by a tank sinusoid", header, blocks,
                     "", top=False)
            + f"""VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd}}
IREF vref iref 250u
RREF vref iref 1meg
VEN en_drv 0 {{vdd}}
REN en_drv en 200
VEN1 en1_drv 0 {{vdd*{mode}}}
REN1 en1_drv en1 1k
{tank_sources(op['tank'])}XPAIR tankp tankn iref en en1 vdd 0 mdl_pair
IMDLTAIL xpair.tail 0 dc 0
VMDLGATE xpair.mdl_pair_gate tankn dc 0
.control
{SETUP}ac lin 1 {small_frequency:.6e} {small_frequency:.6e}
{SMALL_SIGNAL.format(name='pair_op', frequency=f'{small_frequency:.6e}')}
ac lin 1 10e6 10e6
{SMALL_SIGNAL.format(name='pair_lf', frequency='10e6')}
save v(tankp) v(tankn) i(vtp) i(vtn)
""" + "\n".join(lines) + "\n.endc\n.end\n")


def bias_drives(op, bias, drives):
    """Drive lines with the bias net's source set for each, (label, amplitude, frequency,
    offset from the operating point)."""
    return [drive_lines(amplitude, frequency, op["tank"], label,
                        f"alter {bias} dc = {op[bias] + shift:.6f}\n")
            for label, amplitude, frequency, shift in drives]


def bank_block(header, blocks, code, op, drives):
    """The bank with its plate biases from ideal sources; the drives move VBOFF."""
    return (preamble("cievco24 model: bank driven by a tank sinusoid", header, blocks, "",
                     top=False)
            + f"""VDD vdd 0 {{vdd}}
VBOFF vboff 0 {op['vboff']:.6f}
VBON vbon 0 {op['vbon']:.6f}
VB0 band0_drv 0 {{vdd*{code % 2}}}
RB0 band0_drv band0 1k
VB1 band1_drv 0 {{vdd*{code // 2}}}
RB1 band1_drv band1 1k
{tank_sources(op['tank'])}XBANK tankp tankn band0 band1 vboff vbon vdd 0 mdl_bank
.control
{SETUP}save v(tankp) v(tankn) i(vtp) i(vtn)
""" + "\n".join(bias_drives(op, "vboff", drives)) + "\n.endc\n.end\n")


def buffer_block(header, netlist, op, drives, load):
    return (preamble("cievco24 model: buffer input driven by a tank sinusoid", header, netlist,
                     "", top=False)
            + f"""VDD vdd 0 {{vdd}}
VBB vbb 0 {op['vbb']:.6f}
VIREF iref 0 {op['iref']:.6f}
VEN en_drv 0 {{vdd}}
REN en_drv en 200
CLP outp 0 {load:.6e}
CLN outn 0 {load:.6e}
{tank_sources(op['tank'])}XBUF tankp tankn iref vbb en outp outn vdd 0 vco_buffer
.control
{SETUP}save v(tankp) v(tankn) i(vtp) i(vtn)
""" + "\n".join(bias_drives(op, "vbb", drives)) + "\n.endc\n.end\n")


def varactor_cv(header, blocks, op, grid, frequency):
    """Small-signal C-V of the varactor with its coupling and bias, as the cv bench takes it."""
    steps = []
    for index, vtune in enumerate(grid):
        steps.append(f"""alter vtune dc = {vtune:.6f}
ac lin 1 {frequency:.6e} {frequency:.6e}
{SMALL_SIGNAL.format(name=f'cv_{index}', frequency=f'{frequency:.6e}')}""")
    return (preamble("cievco24 model: varactor C-V", header, blocks, "", top=False)
            + f"""VVBV vbv 0 {op['vbv']:.6f}
VTUNE vtune 0 0
{tank_sources(op['tank'])}XVAR tankp tankn vtune vbv 0 mdl_varactor
.control
{SETUP}""" + "\n".join(steps) + "\n.endc\n.end\n")


def varactor_block(header, blocks, op, runs):
    """runs: (label, vtune, gate shift, amplitude, frequency) for each drive."""
    drives = []
    for label, vtune, shift, amplitude, frequency in runs:
        extra = f"alter vtune dc = {vtune:.6f}\nalter vvbv dc = {op['vbv'] + shift:.6f}\n"
        drives.append(drive_lines(amplitude, frequency, op["tank"], label, extra,
                                  VARACTOR_SETTLE))
    return (preamble("cievco24 model: varactor driven by a tank sinusoid", header, blocks, "",
                     top=False)
            + f"""VVBV vbv 0 {op['vbv']:.6f}
VTUNE vtune 0 0
{tank_sources(op['tank'])}XVAR tankp tankn vtune vbv 0 mdl_varactor
.control
{SETUP}save v(tankp) v(tankn) i(vtp) i(vtn)
""" + "\n".join(drives) + "\n.endc\n.end\n")


NOISE_START = 1e3
NOISE_STOP = 10e9


def noise(header, netlist, root, mode, vtune, op, gates):
    """.noise of vco_core with its tank nodes held at their operating point.

    The currents into the held nodes are the pair's differential and the tail's common noise.
    The inductor stays out, because its own loss noise belongs to the tank's thermal line.
    """
    gate_p, gate_n = (f"xcore.{gate}" for gate in gates)
    outputs = [("pair", "v(mdl_id)"), ("tail", "v(mdl_ic)"), ("gates", "v(mdl_gates)"),
               ("vbb", "v(vbb)"), ("vboff", "v(xcore.vboff)")]
    sweeps = []
    for name, output in outputs:
        sweeps.append(f"""noise {output} vmdlinput dec 10 {NOISE_START:g} {NOISE_STOP:g}
setplot previous
let density = onoise_spectrum
wrdata noise_{name}.dat density
destroy all""")
    return (preamble("cievco24 model: noise of the core with the tank held", header, netlist,
                     root, top=False)
            + f""".param iss1_en={mode} band0=0 band1=0
.include {root}/benches/drivers.sp
VEN iss_en_drv 0 {{vdd}}
VVT vtune_drv 0 {vtune}
XCORE tankp tankn vtune band0 band1 iref iss_en iss_1_en vbb vdd 0 vco_core
VHP tankp 0 dc {op['tank']:.6f}
VHN tankn 0 dc {op['tank']:.6f}
BID mdl_id 0 V = (i(vhp) - i(vhn))/2
BIC mdl_ic 0 V = i(vhp) + i(vhn)
BGATES mdl_gates 0 V = v({gate_p}) + v({gate_n})
* .noise needs an input source; this one is tied to nothing
VMDLINPUT mdl_input 0 dc 0 ac 1
RMDLINPUT mdl_input 0 1k
.control
{SETUP}""" + "\n".join(sweeps) + f"""
alter vdd ac = 1
ac dec 10 {NOISE_START:g} 10e6
let supply_to_vbv = mag(v(xcore.vbv))
wrdata supply_vbv.dat supply_to_vbv
destroy all
alter vdd ac = 0
alter vvt ac = 1
ac lin 1 1e6 1e6
let yin = -i(vvt)/v(vtune)
let cin = imag(yin)/(2*pi*1e6)
echo "vtune_c = $&cin"
.endc
.end
""")
