"""Decks of the model bench: the whole circuit and its blocks at one corner."""

# whole-circuit transient: 5 ps steps, kept from SAVE_FROM, measured over the last WINDOW
TRAN_STOP = 60e-9
SAVE_FROM = 38e-9
WINDOW = 20e-9

# block drives: settle past the 16 ns gate and bank bias time constants, then whole cycles
DRIVE_SETTLE = 60e-9
DRIVE_CYCLES = 8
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


def circuit(root, mode, code, vtune, forced):
    """cievco24 in its bench fixture with the perturbation sources, all idle."""
    return f""".param iss1_en={mode} band0={code % 2} band1={code // 2}
.include {root}/benches/drivers.sp
XDUT vdd 0 iref vtune band1 band0 iss_en iss_1_en outp outn cievco24
CLP outp 0 200f
CLN outn 0 200f
VEN iss_en_drv 0 {{vdd}}
VVT vtune_drv 0 {vtune}
* perturbations: tail current, gate offset of the pair device on TANKP, forced bias nodes
IMDLTAIL xdut.xcore.tail 0 dc 0
VMDLGATE xdut.xcore.mdl_pair_gate xdut.tankn dc 0
RMDLVBV xdut.xcore.vbv mdl_vbv 1e12
VMDLVBV mdl_vbv 0 dc {forced['vbv']}
RMDLVBB xdut.vbb mdl_vbb 1e12
VMDLVBB mdl_vbb 0 dc {forced['vbb']}
"""


def operating_point(header, netlist, root, mode):
    forced = {"vbv": 0, "vbb": 0}
    return (preamble("cievco24 model: operating point", header, netlist, root)
            + circuit(root, mode, 0, 0.9, forced)
            + f""".control
{SETUP}op
let vbv = v(xdut.xcore.vbv)
let vbb = v(xdut.vbb)
let iref = v(iref)
let tank = v(xdut.tankp)
let tail = v(xdut.xcore.tail)
echo "vbv = $&vbv"
echo "vbb = $&vbb"
echo "iref = $&iref"
echo "tank = $&tank"
echo "tail = $&tail"
.endc
.end
""")


# the idle state of every perturbation source, and what each case changes
IDLE = {"imdltail": "dc = 0", "vmdlgate": "dc = 0", "rmdlvbv": "= 1e12", "rmdlvbb": "= 1e12"}


def case_lines(case, op, vdd):
    """alter lines that set one case: (kind, size); kind none, tail, gate, vbv, vbb, vdd."""
    kind, size = case
    settings = dict(IDLE)
    settings["vmdlvbv"] = f"dc = {op['vbv']:.6f}"
    settings["vmdlvbb"] = f"dc = {op['vbb']:.6f}"
    settings["vdd"] = f"dc = {vdd}"
    if kind == "tail":
        settings["imdltail"] = f"dc = {size:.6e}"
    elif kind == "gate":
        settings["vmdlgate"] = f"dc = {size:.6e}"
    elif kind in ("vbv", "vbb"):
        # VBB moves VBV through one divider unit at DC, but not past VBV's decoupling at the
        # offsets that matter, so VBV stays held while VBB moves
        settings["rmdlvbv"] = "= 1e-3"
        settings["rmdl" + kind] = "= 1e-3"
        settings["vmdl" + kind] = f"dc = {op[kind] + size:.6f}"
    elif kind == "vdd":
        settings["vdd"] = f"dc = {vdd + size:.6f}"
    elif kind != "none":
        raise ValueError(f"unknown perturbation {kind}")
    return "\n".join(f"alter {name} {value}" for name, value in settings.items())


def transients(header, netlist, root, mode, code, vtune, op, vdd, cases):
    """One deck that runs every case at one operating point; case k writes tran_k.dat."""
    forced = {"vbv": f"{op['vbv']:.6f}", "vbb": f"{op['vbb']:.6f}"}
    body = []
    for index, case in enumerate(cases):
        body.append(f"""{case_lines(case, op, vdd)}
tran 5p {TRAN_STOP} {SAVE_FROM} 5p
let vdiff = v(xdut.tankp) - v(xdut.tankn)
wrdata tran_{index}.dat vdiff
destroy all""")
    return (preamble("cievco24 model: whole-circuit transients", header, netlist, root)
            + circuit(root, mode, code, vtune, forced)
            + "* a few mV of differential charge at 1 ns starts the symmetric circuit\n"
            + "IKICK xdut.tankn xdut.tankp PWL(0 0 1n 0 1.02n 200u 1.04n 200u 1.06n 0)\n"
            + f".control\n{SETUP}save v(xdut.tankp) v(xdut.tankn)\n"
            + "\n".join(body) + "\n.endc\n.end\n")


def drive_lines(amplitude, frequency, tank, label, extra=""):
    """A differential tank sinusoid of peak amplitude (differential) at frequency, recorded."""
    period = 1.0 / frequency
    step = period / DRIVE_STEPS
    stop = DRIVE_SETTLE + DRIVE_CYCLES * period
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


def pair_block(header, blocks, mode, op, points, small_frequency):
    """The pair and its tail unit: small signal, small drive, then each point's drive."""
    drives = [drive_lines(2e-3, small_frequency, op["tank"], "pair_small")]
    for index, (amplitude, frequency) in enumerate(points):
        drives.append(drive_lines(amplitude, frequency, op["tank"], f"pair_{index}"))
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
.control
{SETUP}ac lin 1 {small_frequency:.6e} {small_frequency:.6e}
{SMALL_SIGNAL.format(name='pair_op', frequency=f'{small_frequency:.6e}')}
ac lin 1 10e6 10e6
{SMALL_SIGNAL.format(name='pair_lf', frequency='10e6')}
save v(tankp) v(tankn) i(vtp) i(vtn)
""" + "\n".join(drives) + "\n.endc\n.end\n")


def bank_block(header, blocks, code, op, points):
    drives = [drive_lines(amplitude, frequency, op["tank"], f"bank_{index}")
              for index, (amplitude, frequency) in enumerate(points)]
    return (preamble("cievco24 model: bank driven by a tank sinusoid", header, blocks, "",
                     top=False)
            + f"""VDD vdd 0 {{vdd}}
VBB vbb 0 {op['vbb']:.6f}
VB0 band0_drv 0 {{vdd*{code % 2}}}
RB0 band0_drv band0 1k
VB1 band1_drv 0 {{vdd*{code // 2}}}
RB1 band1_drv band1 1k
{tank_sources(op['tank'])}XBANK tankp tankn band0 band1 vbb vdd 0 mdl_bank
.control
{SETUP}save v(tankp) v(tankn) i(vtp) i(vtn)
""" + "\n".join(drives) + "\n.endc\n.end\n")


def buffer_block(header, netlist, op, points, load):
    drives = [drive_lines(amplitude, frequency, op["tank"], f"buffer_{index}")
              for index, (amplitude, frequency) in enumerate(points)]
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
""" + "\n".join(drives) + "\n.endc\n.end\n")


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
        drives.append(drive_lines(amplitude, frequency, op["tank"], label, extra))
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
               ("vbb", "v(vbb)")]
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
