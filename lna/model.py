# ------------------------------------------------------------------------------
# model.py    Core sweeps and two-tone runs of the transconductance model
# ------------------------------------------------------------------------------
"""The model deck is cells/lna.sp with a model core in place of lna_core:
model/lna_gm.va for M1 and M3, the netlist's own M2, every wiring capacitor
among the nets that remain, and VB1, VB3 and VCAS as their operating voltages
behind the resistance that the core shows at each. The cell's coefficients
come from sweeps of the core netlist made in the same run, at the point that
the header sets: nothing is cached.

With the wiring kept and the bias pins so replaced, M1 and M3 as transistors
in the same deck read within 0.1 dB of the whole extracted core at tt."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from lna import benchlog, devices, gmfit, raw, spectrum, twotone

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "lna_gm.osdi"

#===============================================================================
# Settings
#===============================================================================
F_LO, F_HI     = 2.44e9, 2.48e9
POWER_DBM      = -25.0
START, LENGTH  = 20e-9, 25e-9
SAMPLES        = 2000
# trap at 4 ps agreed with gear at 2 ps within 0.02 dB at codes 0 to 24 in
# half of the time; gear at 5 ps read the IM3 null 6 dB high
MAX_STEP       = 4e-12
WORKERS        = min(4, os.cpu_count() or 1)

# windows: 1.5 times the -25 dBm two-tone peak at each gate, X swings 40 mV
MAIN_SPAN      = 0.15
AUX_SPAN       = 0.12
DRAIN_SPAN     = 0.1
DRAIN_LEVELS   = (-0.1, -0.05, 0.0, 0.05, 0.1)
SOURCE_LEVELS  = (-0.04, 0.0, 0.04)
SWEEP_STEP     = 5e-3
SWEEP_MARGIN   = 0.02
CV_STEP        = 0.0125
AC_FREQUENCY   = 2.44e9
PIN_FREQUENCY  = 1e6
KEPT_NETS      = {"d", "g1", "g3", "s", "x", "vb1", "vb3", "vcas", "vdd", "vss"}
IREF           = 50e-6


class ModelError(RuntimeError):
    pass


class CodePoint(NamedTuple):
    main:   gmfit.Branch
    aux:    gmfit.Branch
    bias:   dict              # vb1, vb3, vcas, iref and x, V
    output: dict              # vb1, vb3 and vcas source resistance, ohm


def point_header(text, temp, vdd):
    """$SIGNOFF_HEADER moved to another temperature and supply."""
    lines = text.splitlines()
    temps = [n for n, line in enumerate(lines) if re.match(r"\s*\.temp\s", line, re.I)]
    supplies = [n for n, line in enumerate(lines) if re.match(r"\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise ModelError(f"the header has {len(temps)} .temp and {len(supplies)} "
                         ".param vdd lines; exactly one of each is needed")
    lines[temps[0]] = f".temp {temp:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def header_supply(text):
    found = re.findall(r"^\s*\.param\s+vdd\s*=\s*(\S+)", text, re.I | re.M)
    if len(found) != 1:
        raise ModelError(f"the header sets vdd {len(found)} times; once is needed")
    return devices.spice_number(found[0])


def code_bits(code):
    return " ".join(f"b{bit}={code >> bit & 1}" for bit in range(5))


def receive_mode():
    """1 in low-power receive, 0 in full receive, as the row's lp sets it."""
    text = os.environ.get("SIGNOFF_LP", "0").strip()
    try:
        mode = float(text)
    except ValueError:
        mode = None
    if mode not in (0.0, 1.0):
        raise ModelError(f"SIGNOFF_LP is '{text}'; 0 or 1 is needed")
    return int(mode)


#===============================================================================
# Core sweeps
#===============================================================================
SWEEP_DECK = """* abb_linear_lna core sweeps for the transconductance model: {what}
.include {header}
.include {netlist}

.param enable=1 lp={lp} {bits}
.include {root}/benches/supply_pins.sp
.include {root}/benches/code_pins.sp
Vd      d    0    dc {{vdd}} ac 0
Vs      s    0    dc 0 ac 0
Vg1     g1   0    dc 0 ac 0
Vg3     g3   0    dc 0 ac 0
{pins}
Xcore   d g1 g3 s iref vb1 vb3 vcas en lp code4 code3 code2 code1 code0 vdd 0 lna_core

.control
set appendwrite
* straight to gmin stepping: the plain Newton start from zero took twice as long
option noopiter
{steps}
.endc
.end
"""
FREE_PINS = """Ivb1    0    vb1  dc 0 ac 0
Ivb3    0    vb3  dc 0 ac 0
Ivcas   0    vcas dc 0 ac 0"""
FORCED_PINS = "Vcas    vcas 0    dc {vcas:.6f}"


def _pin_step(pin):
    return "\n".join([f"alter i{pin} ac = 1",
                      f"ac lin 1 {PIN_FREQUENCY:g} {PIN_FREQUENCY:g}",
                      f"write pins.raw v({pin})",
                      f"alter i{pin} ac = 0"])


def _bias_step(code, vdd):
    """Operating point at a code with each gate at its own bias voltage."""
    bits = "\n".join(f"alter vb{bit} dc = {vdd * (code >> bit & 1):g}" for bit in range(5))
    return f"""{bits}
op
let vb1_bias = v(vb1)
let vb3_bias = v(vb3)
alter vg1 dc = vb1_bias
alter vg3 dc = vb3_bias
op
let bias_vb1 = v(vb1)
let bias_vb3 = v(vb3)
let bias_vcas = v(vcas)
let bias_iref = v(iref)
let bias_x = v(xcore.x)
echo "bias {code:2d}" $&bias_vb1 $&bias_vb3 $&bias_vcas $&bias_iref $&bias_x
{_pin_step("vb3")}"""


def _capacitance_step(gate, point, raw_file):
    """Small-signal runs at one gate voltage, one for each excited terminal."""
    lines = [f"alter {gate} dc = {point:.6f}"]
    for source in (gate, "vs", "vd"):
        lines += [f"alter {source} ac = 1",
                  f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                  f"write {raw_file} i(vg1) i(vg3) v(g1) v(g3) v(s) v(xcore.x)",
                  f"alter {source} ac = 0"]
    return "\n".join(lines)


def _run(folder, what, header, netlist, pins, steps):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.raw"):
        old.unlink()
    deck = SWEEP_DECK.format(what=what, header=header, netlist=netlist, root=ROOT,
                             lp=receive_mode(), bits=code_bits(0), pins=pins, steps=steps)
    return benchlog.run(folder, deck)


def read_bias(text, codes):
    """Bias voltages of each code from the lines that the bias deck echoes."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["bias"]:
            continue
        if len(words) != 7:
            raise ModelError(f"unreadable bias line {line!r}")
        try:
            code = int(words[1])
            volts = [float(word) for word in words[2:]]
        except ValueError as error:
            raise ModelError(f"unreadable bias line {line!r}") from error
        if not all(map(math.isfinite, volts)):
            raise ModelError(f"bias line {line!r} holds a value that is not finite")
        if code in found:
            raise ModelError(f"the bias deck printed code {code} twice")
        found[code] = dict(zip(("vb1", "vb3", "vcas", "iref", "x"), volts))
    missing = [code for code in codes if code not in found]
    if missing:
        raise ModelError(f"the bias deck printed nothing for codes {missing}")
    return found


def _table(path):
    """VGS, VDS, VSB and drain amps of every sweep in a raw file."""
    plots = raw.read_raw(path)
    if not plots:
        raise ModelError(f"{path}: no sweeps")
    columns = [[], [], [], []]
    for plot in plots:
        source = plot.vector("v(s)").real
        columns[0].append(plot.vector("v(v-sweep)").real - source)
        columns[1].append(plot.vector("v(xcore.x)").real - source)
        columns[2].append(source)
        columns[3].append(plot.vector("i(vs)").real)
    return [np.concatenate(column) for column in columns]


def _capacitances(path, number, points, wiring):
    """Cgs, Cgd and Cgb of a gate at each swept voltage, its wiring left out."""
    plots = raw.read_raw(path)
    excited = 3
    if len(plots) != excited * len(points):
        raise ModelError(f"{path}: {len(plots)} small-signal runs, {excited * len(points)} expected")
    columns = []
    for index in range(len(points)):
        runs = []
        for plot in plots[index * excited:(index + 1) * excited]:
            def value(name):
                return complex(plot.vector(name)[0])
            # the source's current flows out of the gate node into the source
            runs.append((-value(f"i(vg{number})"), value(f"v(g{number})"),
                         value("v(s)"), value("v(xcore.x)")))
        cgs, cgd, cgb = gmfit.gate_capacitances(runs, AC_FREQUENCY)
        columns.append((cgs - wiring["s"], cgd - wiring["x"], cgb - wiring["rest"]))
    return np.array(points), np.array(columns)


def _grid(low, high, step):
    count = math.ceil((high - low) / step - 1e-9)
    return [low + step * index for index in range(count + 1)]


def sweep_core(folder, header, netlist, codes):
    """Fitted branches, bias voltages and pin resistances at each code.

    Two decks: the core biasing itself at each code, then gate sweeps at
    several X and S levels with VCAS forced, and gate capacitance sweeps.
    M3's gate sits at VSS while G1 is swept, so that sweep is M1 alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    header_path.write_text(header)
    vdd = header_supply(header)
    netlist_text = Path(netlist).read_text(errors="replace")
    wiring = {gate: wiring_capacitance(netlist_text, gate) for gate in ("g1", "g3")}

    # the core biasing itself
    steps = [_bias_step(code, vdd) for code in codes] + [_pin_step("vb1"), _pin_step("vcas")]
    output = _run(folder / "bias", "bias at each code", header_path, netlist, FREE_PINS,
                  "\n".join(steps))
    bias = read_bias(output, codes)
    pins = raw.read_raw(folder / "bias" / "pins.raw")
    if len(pins) != len(codes) + 2:
        raise ModelError(f"{folder}/bias/pins.raw: {len(pins)} runs, {len(codes) + 2} expected")
    names = ["v(vb3)"] * len(codes) + ["v(vb1)", "v(vcas)"]
    resistance = [float(complex(plot.vector(name)[0]).real) for plot, name in zip(pins, names)]
    vb1_ohm, vcas_ohm = resistance[-2:]

    # gate sweeps with VCAS forced, and capacitance sweeps
    first = bias[codes[0]]
    vb1, vcas = first["vb1"], first["vcas"]
    lowest = min(bias[code]["vb3"] for code in codes)
    highest = max(bias[code]["vb3"] for code in codes)
    steps = ["alter vg3 dc = 0"]
    for source in SOURCE_LEVELS:
        for level in DRAIN_LEVELS:
            steps += [f"alter vs dc = {source:g}", f"alter vcas dc = {vcas + level:.6f}",
                      f"alter vg1 dc = {vb1:.6f}",
                      f"dc vg1 {vb1 + source - MAIN_SPAN - SWEEP_MARGIN:.4f} "
                      f"{vb1 + source + MAIN_SPAN + SWEEP_MARGIN:.4f} {SWEEP_STEP:g}",
                      "write main.raw i(vs) v(s) v(xcore.x)",
                      f"dc vg3 {lowest + source - AUX_SPAN - SWEEP_MARGIN:.4f} "
                      f"{highest + source + AUX_SPAN + SWEEP_MARGIN:.4f} {SWEEP_STEP:g}",
                      "write aux.raw i(vs) v(s) v(xcore.x)"]
    steps += ["alter vs dc = 0", f"alter vcas dc = {vcas:.6f}"]
    main_points = _grid(vb1 - MAIN_SPAN, vb1 + MAIN_SPAN, CV_STEP)
    aux_points = _grid(lowest - AUX_SPAN, highest + AUX_SPAN, CV_STEP)
    steps += [_capacitance_step("vg1", point, "cv1.raw") for point in main_points]
    steps += [f"alter vg1 dc = {vb1:.6f}"]
    steps += [_capacitance_step("vg3", point, "cv3.raw") for point in aux_points]
    _run(folder / "sweeps", "gate sweeps", header_path, netlist,
         FORCED_PINS.format(vcas=vcas), "\n".join(steps))

    sweeps = folder / "sweeps"
    main_table = _table(sweeps / "main.raw")
    gate, drain, bulk, amps = _table(sweeps / "aux.raw")
    main_cv = _capacitances(sweeps / "cv1.raw", "1", main_points, wiring["g1"])
    aux_cv = _capacitances(sweeps / "cv3.raw", "3", aux_points, wiring["g3"])

    points = {}
    for index, code in enumerate(codes):
        here = bias[code]
        main = gmfit.fit_branch(*main_table, here["vb1"], here["x"], MAIN_SPAN, DRAIN_SPAN)
        # the G3 sweeps carry M1, its gate held at VB1, as well
        held = gmfit.drain_current(main, here["vb1"] - bulk, drain, bulk)
        aux = gmfit.fit_branch(gate, drain, bulk, amps - held,
                               here["vb3"], here["x"], AUX_SPAN, DRAIN_SPAN)
        points[code] = CodePoint(_with_charge(main, main_cv, MAIN_SPAN),
                                 _with_charge(aux, aux_cv, AUX_SPAN), here,
                                 {"vb1": vb1_ohm, "vb3": resistance[index], "vcas": vcas_ohm})
    return points


def _with_charge(branch, capacitance, span):
    volts, farads = capacitance
    cgs, cgd, cgb = (gmfit.capacitance_slopes(volts, farads[:, column], branch.vgs, span)
                     for column in range(3))
    return branch._replace(cgs=cgs, cgd=cgd, cgb=cgb)


#===============================================================================
# The model core and its two-tone
#===============================================================================
MODEL_DECK = """* abb_linear_lna model two tones at code {code}
.control
pre_osdi {osdi}
.endc
.include {header}

.subckt lna_core d g1 g3 s iref vb1 vb3 vcas en lp code4 code3 code2 code1 code0 vdd vss
Ngm     x g1 g3 s vss gm
{card}
{kept}
Vvb1    nb1  vss  {vb1:.9g}
Rvb1    nb1  vb1  {rvb1:.6g}
Vvb3    nb3  vss  {vb3:.9g}
Rvb3    nb3  vb3  {rvb3:.6g}
Vvcas   ncas vss  {vcas:.9g}
Rvcas   ncas vcas {rvcas:.6g}
Riref   iref vss  {riref:.6g}
.ends lna_core

.include {root}/cells/inductor_q10.sp
.include {root}/cells/lna.sp

.param enable=1 lp={lp} {bits}
.param tone_lo={amplitude} tone_hi={amplitude} f_lo={f_lo} f_hi={f_hi}
.include {root}/benches/supply_pins.sp
.include {root}/benches/code_pins.sp
.include {root}/benches/two_tones.sp

.control
op
print v(xdut.g1) v(xdut.xstage.g3) v(xdut.xstage.xcore.x)
option method=trap reltol=1e-5
save v(rfout)
tran {sample} {stop} {start} {max_step}
linearize v(rfout)
write tones v(rfout)
.endc
.end
"""


def _wiring(words):
    return (words[0][0].lower() == "c" and len(words) >= 4
            and {words[1].lower(), words[2].lower()} <= KEPT_NETS)


def kept_lines(netlist_text):
    """M2 and the wiring capacitors among the nets that the model keeps."""
    names = {name.lower() for name in
             devices.find(netlist_text, "lna_core", "sg13_lv_nmos", "d", "vcas", "x")}
    return "\n".join(" ".join(words) for words in devices.subckt_lines(netlist_text, "lna_core")
                     if words[0].lower() in names or _wiring(words))


def wiring_capacitance(netlist_text, gate):
    """Wiring capacitance of a gate net to S, to X and to the rest, in F."""
    found = {"s": 0.0, "x": 0.0, "rest": 0.0}
    for words in devices.subckt_lines(netlist_text, "lna_core"):
        if not _wiring(words) or gate not in (words[1].lower(), words[2].lower()):
            continue
        other = words[2].lower() if words[1].lower() == gate else words[1].lower()
        found[other if other in found else "rest"] += devices.spice_number(words[3])
    return found


def two_tone(folder, header_path, kept, point, code):
    """IIP3 in dBm (the lower IM3 side) of the model at one code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make first")
    deck = MODEL_DECK.format(
        code=code, osdi=OSDI, header=header_path, root=ROOT, kept=kept,
        card=gmfit.model_card("gm", point.main, point.aux),
        vb1=point.bias["vb1"], vb3=point.bias["vb3"], vcas=point.bias["vcas"],
        rvb1=point.output["vb1"], rvb3=point.output["vb3"], rvcas=point.output["vcas"],
        riref=point.bias["iref"] / IREF, lp=receive_mode(), bits=code_bits(code),
        amplitude=twotone.source_amplitude(POWER_DBM), f_lo=F_LO, f_hi=F_HI,
        sample=LENGTH / SAMPLES, stop=START + LENGTH, start=START, max_step=MAX_STEP)
    (folder / "run.out").write_text(benchlog.run(folder, deck))
    plot = raw.find_plot(raw.read_raw(folder / "tones"), "Transient Analysis (linearized)")
    time, output = spectrum.window(plot.vector("time").real, plot.vector("v(rfout)").real,
                                   START, LENGTH)
    return twotone.iip3_from_record(time, output, F_LO, F_HI, POWER_DBM).worst


def sweep_codes(folder, header, netlist_path, codes):
    """Model IIP3 at each code, from sweeps of the core at this header's point."""
    folder = Path(folder)
    codes = list(codes)
    points = sweep_core(folder / "sweep", header, netlist_path, codes)
    kept = kept_lines(Path(netlist_path).read_text(errors="replace"))
    header_path = folder / "sweep" / "header.spice"

    def run(code):
        return two_tone(folder / f"code{code:02d}", header_path, kept, points[code], code)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(codes, pool.map(run, codes))), points
