# ------------------------------------------------------------------------------
# devices.py    MOS instances of a netlist found by their nets
# ------------------------------------------------------------------------------
"""Extraction renames devices, so benches look them up by terminals."""

from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


def subckt_lines(text, name):
    """Logical lines of one subcircuit, with '+' continuations joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    body, inside = [], False
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return body
        if inside:
            body.append(words)
    raise NetlistError(f"no complete subcircuit {name!r} in the netlist")


def find(text, subckt, model, drain, gate, source):
    """Names of the MOS instances of subckt with these drain, gate and source nets."""
    found = []
    for words in subckt_lines(text, subckt):
        if words[0][0].lower() != "x":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        if len(nets) != 5 or nets[4].lower() not in MOS_MODELS:
            continue
        if nets[4].lower() != model.lower():
            continue
        terminals = [net.lower() for net in nets[:3]]
        wanted = [drain.lower(), gate.lower(), source.lower()]
        # drain and source are interchangeable in a symmetric MOS
        if terminals == wanted or terminals == [wanted[2], wanted[1], wanted[0]]:
            found.append(words[0])
    if not found:
        raise NetlistError(f"no {model} in {subckt} with drain {drain}, gate {gate}, source {source}")
    return found


def find_in_file(path, subckt, model, drain, gate, source):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    return find(path.read_text(errors="replace"), subckt, model, drain, gate, source)
