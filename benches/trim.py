# ------------------------------------------------------------------------------
# trim.py    Production two-tone trim search on transistors
# ------------------------------------------------------------------------------
"""Runs under signoff as a command bench: it includes $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in its own decks. The search starts from the model's
32-code sweep at the same point (lna/model.py), because the IM3 null can be
one code wide, and it then compares the model with the transistors at code 0
and at the four codes either side of the best one. TRIM_SWEEP=FILE runs all 32 codes instead
of the search and writes them to FILE as CSV, and TRIM_CODE=N,M runs the codes
listed, for the make targets. A TRIM_CODE entry SEED:N runs only in the mismatch
sample of that seed. TRIM_SPACING_HZ=F moves the upper tone to 2.44 GHz + F,
with a window of 1/F after the bias settling. TRIM_ENVELOPE=1 adds the least
VDS of M1 and M2 over the window beside their VDSAT at the bias point.
TRIM_POWERS=P,Q runs the TRIM_CODE codes at each per-tone input power and
prints the output tone and IM3 powers; with TRIM_TONES=1 it runs one tone and
prints the gain and the input 1 dB compression point. TRIM_SWEEP also runs the
model's 32 codes and prints the CPU time of each sweep. The search ends with the
trimmed code at -40, -30 and -20 dBm per tone beside the -25 dBm of the trim.

The decks read the netlist with each device's parallel fingers folded into one
instance with m (lna/devices.py, merge_parallel): the extracted core has 441
finger instances and 62 distinct ones, and the transient runs about six times
faster on the folded form (one code at tt: 3 min 23 s unfolded, 32 s folded,
one core each). The two forms gave the same figure at each of the 15 searched
codes at tt (runs/trim_tt_extracted.log unfolded, runs/trim_tt_folded.log)."""

import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lna import raw, spectrum, twotone, benchlog, devices, model, compress  # noqa: E402

F_LO, F_HI = 2.44e9, 2.48e9
POWER_DBM = -25.0
START, LENGTH, SAMPLES = 20e-9, 25e-9, 2000
# reltol 1e-5: at 1e-4 the IM3 near the null moved by up to 1 dB with the step
MAX_STEP = 2e-12
WORKERS = min(4, os.cpu_count() or 1)
STEP_AGREEMENT_DB = 0.2
COARSE = [0, 4, 8, 12, 16, 20, 24, 28, 31]
MAX_SEARCH_RUNS = 18
COMPARED = (1, 2, 3, 4)
HELD_POWERS = (-40.0, -30.0, -20.0)

# VCAS has about 80 ns on its 48 pF at tt (1.65 kohm, corner at 1.9 MHz), so a
# spaced run waits six of those, rounded up to whole windows.
SETTLING = 500e-9
SPACING = float(os.environ.get("TRIM_SPACING_HZ") or 0)
if SPACING:
    STEP = LENGTH / SAMPLES
    F_HI = F_LO + SPACING
    LENGTH = 1 / SPACING
    START = LENGTH * math.ceil(SETTLING / LENGTH - 1e-9)
    SAMPLES = round(LENGTH / STEP)

ENVELOPE = os.environ.get("TRIM_ENVELOPE") == "1"
CORE = "xdut.xstage.xcore"
TERMINALS = {"m1": ("x", "g1", "s"), "m2": ("d", "vcas", "x")}
NETS = {"x": f"v({CORE}.x)", "s": "v(xdut.xstage.s)", "d": "v(xdut.d)"}

DECK = """* abb_linear_lna trim bench: two tones at code {code}
.include {header}
.include {netlist}
.include {root}/cells/inductor_q10.sp
.include {root}/cells/lna.sp

.param enable=1 lp={lp} {bits}
.param tone_lo={amplitude} tone_hi={amplitude_hi} f_lo={f_lo} f_hi={f_hi}
.include {root}/benches/supply_pins.sp
.include {root}/benches/code_pins.sp
.include {root}/benches/two_tones.sp

.control
foreach state 0 1
  alterparam enable=$state
  reset
  op
  let idd = -i(vdd)
  let v_iref = v(iref)
  let v_g1 = v(xdut.g1)
  let v_g3 = v(xdut.xstage.g3)
  print idd v_iref v_g1 v_g3
end
{probes}
option method=gear reltol=1e-5
save {saved}
tran {sample} {stop} {start} {max_step}
linearize {saved}
write tones {saved}
.endc
.end
"""


def folded_netlist():
    """Where $SIGNOFF_NETLIST with its parallel fingers folded lies; main() writes it."""
    return Path(os.environ["SIGNOFF_DIR"]) / "cells.folded.spice"


def write_folded_netlist():
    """Written once, before any worker starts, so that no deck reads a part of it."""
    devices.write_folded(os.environ["SIGNOFF_NETLIST"], folded_netlist(), "benches/trim.py")


def probes():
    """Drain current of M1 and M3 and gm/ID of M3, summed over their pieces."""
    netlist = folded_netlist()
    lines = []
    for role, gate in (("m1", "g1"), ("m3", "g3")):
        names = devices.find_in_file(netlist, "lna_core", "sg13_lv_nmos", "x", gate, "s")
        paths = [f"@n.xdut.xstage.xcore.{name.lower()}.nsg13_lv_nmos" for name in names]
        lines.append(f"let i_{role} = " + " + ".join(f"{path}[ids]" for path in paths))
        lines.append(f"let gm_{role} = " + " + ".join(f"{path}[gm]" for path in paths))
    lines.append("let gm_id_m3 = gm_m3 / i_m3")
    lines.append("print i_m1 i_m3 gm_id_m3")
    if ENVELOPE:
        for role, nets in TERMINALS.items():
            names = devices.find_in_file(netlist, "lna_core", "sg13_lv_nmos", *nets)
            for index, name in enumerate(names):
                path = f"@n.{CORE}.{name.lower()}.nsg13_lv_nmos"
                lines.append(f"let vds_{role}_{index} = {path}[vds]")
                lines.append(f"let vdsat_{role}_{index} = {path}[vdss]")
                lines.append(f"print vds_{role}_{index} vdsat_{role}_{index}")
    return "\n".join(lines)


def saved():
    return " ".join(["v(rfout)"] + (list(NETS.values()) if ENVELOPE else []))


def simulate(code, max_step=MAX_STEP, label="", power=POWER_DBM, tones=2):
    """IIP3 in dBm of each IM3 side at one code, from a run in its own folder."""
    time, output = record(code, max_step, label, power, tones)
    return twotone.iip3_from_record(time, output, F_LO, F_HI, power)


def record(code, max_step=MAX_STEP, label="", power=POWER_DBM, tones=2):
    """The output window of one run at a code, per-tone input power and tone count."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"code{code:02d}{label}"
    folder.mkdir(parents=True, exist_ok=True)
    amplitude = twotone.source_amplitude(power)
    deck = DECK.format(code=code, header=os.environ["SIGNOFF_HEADER"],
                       netlist=folded_netlist(), root=ROOT,
                       lp=model.receive_mode(), bits=model.code_bits(code), probes=probes(), saved=saved(),
                       amplitude=amplitude, amplitude_hi=amplitude if tones == 2 else 0,
                       f_lo=F_LO, f_hi=F_HI, sample=LENGTH / SAMPLES,
                       stop=START + LENGTH, start=START, max_step=max_step)
    (folder / "run.out").write_text(benchlog.run(folder, deck))

    plot = raw.find_plot(raw.read_raw(folder / "tones"), "Transient Analysis (linearized)")
    return spectrum.window(plot.vector("time").real, plot.vector("v(rfout)").real,
                           START, LENGTH)


def output_dbm(amplitude):
    """Power of a tone of this amplitude into the 50 ohm load."""
    return 10 * math.log10(amplitude ** 2 / (2 * twotone.SOURCE_OHM) / 1e-3)


def levels(codes, powers):
    """Output tone and IM3 powers and IIP3 at each code and per-tone input power."""
    jobs = [(code, power) for code in codes for power in powers]

    def run(job):
        code, power = job
        return level_figures(*record(code, label=f"_{power:+g}dbm", power=power), power)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    print("  code   Pin/tone   Pout/tone   IM3 out    IIP3     (dBm)")
    for (code, power), (fundamental, im3, iip3) in sorted(results.items()):
        print(f"  {code:4d}   {power:8.2f}   {fundamental:9.3f}   {im3:8.3f}   {iip3:7.3f}")
        name = f"code{code:02d}_{'m' if power < 0 else 'p'}{abs(power):g}dbm".replace(".", "p")
        print(f"pout_{name} = {fundamental:.4f}")
        print(f"im3_{name} = {im3:.4f}")
    for code in codes:
        low = min(powers)
        fundamental, im3, _ = results[(code, low)]
        print(f"iip3_small_signal_code{code:02d}_dbm = "
              f"{small_signal_iip3(low, fundamental, im3):.4f}")


def level_figures(time, output, power):
    """Output power of the lower tone and of the larger IM3 product, and the
    worst IIP3, of one two-tone window, in dBm."""
    tones = spectrum.record_amplitudes(time, output, (F_LO, F_HI, 2 * F_LO - F_HI,
                                                      2 * F_HI - F_LO))
    intercept = twotone.iip3_from_record(time, output, F_LO, F_HI, power)
    return output_dbm(tones[0]), output_dbm(max(tones[2], tones[3])), intercept.worst


def small_signal_iip3(power, fundamental, im3):
    """IIP3 extrapolated from one level: the tone rises 1 dB and IM3 3 dB per dB."""
    return power + (fundamental - im3) / 2


def compression(code, powers):
    """Gain of one tone at each input power, and the input 1 dB compression point."""
    def run(power):
        return tone_gain(*record(code, label=f"_single{power:+g}dbm", power=power, tones=1),
                         power)

    with ThreadPoolExecutor(WORKERS) as pool:
        gains = dict(zip(powers, pool.map(run, powers)))
    for power, gain in sorted(gains.items()):
        print(f"  code {code:2d}  Pin {power:7.2f} dBm  gain {gain:7.3f} dB")
    print(f"gain_small_signal_db = {gains[min(powers)]:.4f}")
    print(f"p1db_in_dbm = {compress.input_p1db(sorted(gains), [gains[p] for p in sorted(gains)]):.4f}")


def tone_gain(time, output, power):
    """Gain in dB from the available power of one tone to its power in the load."""
    return output_dbm(spectrum.record_amplitudes(time, output, (F_LO,))[0]) - power


def envelope(code):
    """Least VDS of M1 and M2 over the window and their bias VDS and VDSAT, in V."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / f"code{code:02d}"
    text = (folder / "run.out").read_text(errors="replace")
    plot = raw.find_plot(raw.read_raw(folder / "tones"), "Transient Analysis (linearized)")
    time = plot.vector("time").real
    nets = {name: spectrum.window(time, plot.vector(vector).real, START, LENGTH)[1]
            for name, vector in NETS.items()}
    swings = {"m1": nets["x"] - nets["s"], "m2": nets["d"] - nets["x"]}
    try:
        return envelope_figures(text, swings)
    except RuntimeError as error:
        raise RuntimeError(f"code {code}: {error} in {folder}/run.log") from None


def envelope_figures(text, swings):
    """Per role, the least bias VDS over the pieces, the least VDS over the
    window, the largest VDSAT and the margin of the least VDS over that VDSAT."""
    figures = {}
    for role in TERMINALS:
        bias = {}
        for name in ("vds", "vdsat"):
            found = re.findall(rf"^{name}_{role}_\d+\s*=\s*(\S+)", text, re.M)
            if not found:
                raise RuntimeError(f"no {name} of {role}")
            bias[name] = [float(value) for value in found]
        least = float(swings[role].min())
        vdsat = max(bias["vdsat"])
        figures[role] = (min(bias["vds"]), least, vdsat, least - vdsat)
    return figures


def listed_codes(text):
    """Codes of TRIM_CODE that this run holds: plain ones, and SEED:N of its own seed."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    codes = []
    for entry in text.split(","):
        sample, _, code = entry.strip().rpartition(":")
        if not sample or sample == seed:
            codes.append(int(code))
    return list(dict.fromkeys(codes))


def run_codes(codes, results, sides=None):
    # The coarse grid and the model's neighbours can share a code, and two runs
    # of one code would write the same folder at once.
    todo = [code for code in dict.fromkeys(codes) if code not in results]
    with ThreadPoolExecutor(WORKERS) as pool:
        for code, intercept in zip(todo, pool.map(simulate, todo)):
            results[code] = intercept.worst
            if sides is not None:
                sides[code] = intercept


def search(model_best):
    """Coarse grid and the model's best code with its neighbours, then the
    neighbours of the best point: 18 runs at most."""
    results = {}
    run_codes(COARSE + within(model_best + step for step in (-1, 0, 1)), results)
    best = best_code(results)
    run_codes(within(range(best - 3, best + 4)), results)
    best = best_code(results)
    if len(results) > MAX_SEARCH_RUNS:
        raise RuntimeError(f"the search took {len(results)} runs")
    return best, results


def within(codes):
    return [code for code in codes if 0 <= code <= 31]


def model_curve():
    """The model's IIP3 at all 32 codes, from sweeps of this run's netlist."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    results, _ = model.sweep_codes(Path(os.environ["SIGNOFF_DIR"]) / "model", header,
                                   folded_netlist(), range(32))
    return results


def best_code(results):
    """Code of the highest IIP3, the first one run on a tie."""
    return max(results, key=results.get)


def trim_figures(results, best):
    """Trimmed code, its IIP3, code 0's IIP3 and the boost between them."""
    return {"best_code": best, "iip3_dbm": results[best], "iip3_code0_dbm": results[0],
            "boost_db": results[best] - results[0]}


def print_trim(figures):
    print(f"best_code = {figures['best_code']}")
    for name in ("iip3_dbm", "iip3_code0_dbm", "boost_db"):
        print(f"{name} = {figures[name]:.4f}")


def model_errors(results, modelled, best, compared):
    """Model less transistors at the best code, and the largest error over the compared codes."""
    errors = {code: modelled[code] - results[code] for code in [*compared, best]}
    return {"model_err_best_db": errors[best],
            "model_err_db": max(abs(errors[code]) for code in compared)}


def held_figures(held):
    """IIP3 of the trimmed code at each per-tone input power, and the least of them."""
    figures = {f"iip3_at_m{abs(power):g}dbm_dbm": value for power, value in sorted(held.items())}
    figures["iip3_levels_min_dbm"] = min(held.values())
    return figures


def main():
    write_folded_netlist()
    if SPACING:
        if abs(F_LO * LENGTH - round(F_LO * LENGTH)) > 1e-6:
            raise RuntimeError(f"{F_LO:g} Hz is off the grid of a {LENGTH:g} s window")
        print(f"spacing_mhz = {SPACING / 1e6:g}")
        print(f"window_ns = {LENGTH * 1e9:g}")
        print(f"settling_ns = {START * 1e9:g}")

    if os.environ.get("TRIM_POWERS"):
        codes = listed_codes(os.environ.get("TRIM_CODE", ""))
        powers = [float(power) for power in os.environ["TRIM_POWERS"].split(",")]
        if os.environ.get("TRIM_TONES") == "1":
            for code in codes:
                compression(code, powers)
        else:
            levels(codes, powers)
        return

    if os.environ.get("TRIM_CODE"):
        results = {}
        run_codes(listed_codes(os.environ["TRIM_CODE"]), results)
        for code, value in sorted(results.items()):
            print(f"iip3_code{code:02d}_dbm = {value:.4f}")
        if ENVELOPE:
            for code in sorted(results):
                for role, (bias, least, vdsat, margin) in envelope(code).items():
                    print(f"  code {code:2d} {role}: VDS {bias:.4f} V at bias, "
                          f"{least:.4f} V least, VDSAT {vdsat:.4f} V")
                    print(f"vds_{role}_code{code:02d}_v = {bias:.4f}")
                    print(f"vds_min_{role}_code{code:02d}_v = {least:.4f}")
                    print(f"vdsat_{role}_code{code:02d}_v = {vdsat:.4f}")
                    print(f"margin_{role}_code{code:02d}_v = {margin:.4f}")
        return

    if os.environ.get("TRIM_SWEEP"):
        results, sides = {}, {}
        start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        modelled = model_curve()
        middle = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        run_codes(range(32), results, sides)
        end = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        print(f"model_cpu_s = {middle - start:.1f}")
        print(f"transistor_cpu_s = {end - middle:.1f}")
        print(f"speed_ratio = {(end - middle) / (middle - start):.2f}")
        lines = ["code,iip3_dbm,low_side_dbm,high_side_dbm,model_dbm"] + [
            f"{code},{sides[code].worst:.4f},{sides[code].low_side:.4f},{sides[code].high_side:.4f},"
            f"{modelled[code]:.4f}" for code in range(32)]
        Path(os.environ["TRIM_SWEEP"]).write_text("\n".join(lines) + "\n")
        print_trim(trim_figures(results, best_code(results)))
        return

    modelled = model_curve()
    model_best = best_code(modelled)
    best, results = search(model_best)
    runs = len(results) + 1
    fine = simulate(best, MAX_STEP / 2, "_half").worst
    if abs(fine - results[best]) > STEP_AGREEMENT_DB:
        raise RuntimeError(f"code {best}: {results[best]:.2f} dBm at the normal step, "
                           f"{fine:.2f} dBm at half of it")

    # model against transistors
    compared = [0] + within(best + sign * step for step in COMPARED for sign in (-1, 1))
    run_codes(compared, results)

    print("  code   transistors   model")
    for code in sorted(results):
        mark = "  compared" if code in compared else ""
        print(f"  {code:4d}   {results[code]:8.3f}   {modelled[code]:8.3f}{mark}")
    print(f"step_check_db = {fine - results[best]:.4f}")
    print(f"runs = {runs}")
    print(f"model_best_code = {model_best}")
    print_trim(trim_figures(results, best))
    for name, value in model_errors(results, modelled, best, compared).items():
        print(f"{name} = {value:.4f}")

    # trimmed code over input level
    held = {POWER_DBM: results[best]}
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = pool.map(lambda power: simulate(best, label=f"_{power:+g}dbm", power=power).worst,
                        HELD_POWERS)
        held.update(zip(HELD_POWERS, runs))
    for name, value in held_figures(held).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
