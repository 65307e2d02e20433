# ------------------------------------------------------------------------------
# margin.py    VDS over VDSAT of M1 and M2 at three codes
# ------------------------------------------------------------------------------
"""Command bench: includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, finds M1 and
M2 in the core by their nets (extraction renames them) and prints the least
margin of each over codes 0, 16 and 31."""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lna import benchlog, devices  # noqa: E402

CODES = (0, 16, 31)
CORE = "xdut.xstage.xcore"
TERMINALS = {"m1": ("x", "g1", "s"), "m2": ("d", "vcas", "x")}

DECK = """* abb_linear_lna margin bench: VDS over VDSAT of M1 and M2
.include {header}
.include {netlist}
.include {root}/cells/inductor_q10.sp
.include {root}/cells/lna.sp

.param enable=1 lp={lp} b4=0 b3=0 b2=0 b1=0 b0=0
.include {root}/benches/supply_pins.sp
.include {root}/benches/code_pins.sp
Rsource rfin 0    50
Rload   rfout 0   50
Xdut    rfin rfout vdd 0 iref en lp code4 code3 code2 code1 code0 lna

.control
{steps}
.endc
.end
"""


def step(code, names):
    lines = [f"alterparam b{bit}={code >> bit & 1}" for bit in range(5)]
    lines += ["reset", "op"]
    for role, instances in names.items():
        for index, name in enumerate(instances):
            device = f"@n.{CORE}.{name.lower()}.nsg13_lv_nmos"
            lines.append(f"let {role}_{index}_c{code} = {device}[vds] - {device}[vdss]")
            lines.append(f"print {role}_{index}_c{code}")
    return "\n".join(lines)


def read_margins(text, names):
    """VDS - VDSAT of every piece of M1 and M2 at each code, keyed (role, piece, code)."""
    values = {}
    for role, instances in names.items():
        for index in range(len(instances)):
            for code in CODES:
                found = re.findall(rf"^{role}_{index}_c{code}\s*=\s*(\S+)", text, re.M)
                if len(found) != 1:
                    raise RuntimeError(f"{role} piece {index}, code {code}: no margin in the log")
                try:
                    value = float(found[0])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise RuntimeError(f"{role} piece {index}, code {code}: margin "
                                       f"{found[0]!r} is not a number")
                values[(role, index, code)] = value
    return values


def margin_figures(values):
    """Least margin of each role at each code, and the printed least of each role and of both."""
    by_code, figures = {}, {}
    for role in TERMINALS:
        for code in CODES:
            by_code[(role, code)] = min(value for key, value in values.items()
                                        if key[0] == role and key[2] == code)
        figures[f"margin_{role}_v"] = min(value for key, value in values.items()
                                          if key[0] == role)
    figures["margin_min_v"] = min(values.values())
    return by_code, figures


def main():
    netlist = os.environ["SIGNOFF_NETLIST"]
    names = {role: devices.find_in_file(netlist, "lna_core", "sg13_lv_nmos", *nets)
             for role, nets in TERMINALS.items()}

    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist, root=ROOT, lp=0,
                       steps="\n\n".join(step(code, names) for code in CODES))
    text = benchlog.run(folder, deck)

    by_code, figures = margin_figures(read_margins(text, names))
    for role in TERMINALS:
        for code in CODES:
            print(f"  {role} code {code:2d}: {by_code[(role, code)]:.4f} V")
        print(f"margin_{role}_v = {figures[f'margin_{role}_v']:.4f}")
    print(f"margin_min_v = {figures['margin_min_v']:.4f}")


if __name__ == "__main__":
    main()
