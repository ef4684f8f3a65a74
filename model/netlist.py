"""Devices of a cell found by their nets, so one probe serves the schematic and the extracted netlist.

Extraction renumbers devices and splits them into fingers but keeps the labelled nets, so M6 of A1
is every lvt nfet with its drain on CMP and its gate on ITP, whatever the netlist calls them.
"""

from dataclasses import dataclass

from model.loop import ModelError


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple
    model: str
    width: float


def _lines(text):
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def devices(text, cell):
    """The subcircuit instances (kit devices) inside .subckt cell."""
    found, inside = [], False
    for line in _lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1].lower() == cell.lower()
            continue
        if keyword == ".ends":
            if inside:
                return found
            continue
        if not inside or keyword[0] != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        width = float(params.get("w", "nan")) * float(params.get("nf", "1")) \
            * float(params.get("m", "1"))
        found.append(Device(words[0].lower(), tuple(net.lower() for net in positional[:-1]),
                            positional[-1].lower(), width))
    if inside:
        return found
    raise ModelError(f"no subcircuit {cell}")


def mosfets(text, cell, model, drain, gate, source=None):
    """MOSFETs of one kind by drain and gate (and source), with drain and source either way round."""
    drain, gate = drain.lower(), gate.lower()
    source = source.lower() if source else None
    chosen = []
    for device in devices(text, cell):
        if device.model != model.lower() or len(device.nets) != 4:
            continue
        d, g, s, _ = device.nets
        if g != gate:
            continue
        if (d == drain and (source is None or s == source)) or \
                (s == drain and (source is None or d == source)):
            chosen.append(device)
    if not chosen:
        raise ModelError(f"{cell}: no {model} from {drain} with its gate on {gate}")
    return chosen


def mosfet_sum(path, chosen, parameter, share=1.0, absolute=False):
    """An ngspice expression for the sum of a parameter over fingers, times share.

    absolute takes each finger's magnitude, for currents of fingers drawn either way round.
    """
    terms = [f"@m.{path}.{device.name}.m{device.model}[{parameter}]" for device in chosen]
    if absolute:
        terms = [f"abs({term})" for term in terms]
    return f"({' + '.join(terms)})*{share:g}"


def between(text, cell, prefix, first, second):
    """Two-terminal kit devices whose model starts with prefix, between two nets either way."""
    pair = {first.lower(), second.lower()}
    chosen = [device for device in devices(text, cell)
              if device.model.startswith(prefix) and set(device.nets[:2]) == pair]
    if not chosen:
        raise ModelError(f"{cell}: no {prefix} between {first} and {second}")
    return chosen


def resistors(text, cell, first, second):
    return between(text, cell, "sky130_fd_pr__res_", first, second)


def resistor_expression(path, device):
    """The resistance of one kit resistor (head and body) as an ngspice expression."""
    # The fixed-width variants that extraction writes wrap the generic model in an x0
    inner = f"{path}.{device.name}"
    if device.model != "sky130_fd_pr__res_high_po":
        inner += ".x0"
    return f"(@r.{inner}.rhead[resistance] + @r.{inner}.rbody[resistance])"


def capacitors(text, cell, first, second):
    return between(text, cell, "sky130_fd_pr__cap_mim", first, second)


def capacitor_sum(path, chosen, share=1.0):
    terms = [f"@c.{path}.{device.name}.c1[capacitance]" for device in chosen]
    return f"({' + '.join(terms)})*{share:g}"
