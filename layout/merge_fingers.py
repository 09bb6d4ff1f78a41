#!/usr/bin/env python3
"""Merge the fingers of a Magic extraction into one device each, for the whole channel's benches.

Magic extracts every finger of a drawn transistor as a device of its own: the feed sources alone
are hundreds. The channel benches simulate pam4_th from this netlist instead, in which the
fingers of one transistor, the devices of one model and one finger size between the same gate,
bulk and source-drain pair, become one device with nf fingers and the summed junction areas and
perimeters, and the wiring capacitances between the same two nets are summed. Nothing else
changes: the MIM and resistor devices and every capacitance are kept. Each block's own
configuration keeps simulating Magic's netlist as it is.

    python3 layout/merge_fingers.py build/extracted/CELL.spice build/merged/CELL.spice
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "k": 1e3}


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number: plain, or with one scale letter (Magic writes a perimeter over 1000 um as 4.04876k)."""
    scale = SCALE.get(text[-1:].lower(), 1.0)
    return float(text[:-1] if scale != 1.0 else text) * scale


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parameters(tokens, line):
    values = {}
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"not a parameter: {token!r} in {line!r}")
        key, value = token.split("=", 1)
        try:
            values[key.lower()] = number(value)
        except ValueError:
            raise NetlistError(f"not a number: {token!r} in {line!r}") from None
    return values


def merge(text):
    """The merged netlist, and the device counts before and after."""
    head, tail, others = [], [], []
    devices = OrderedDict()
    capacitances = OrderedDict()
    seen_subckt = seen_ends = False
    count_in = 0
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            (tail if seen_ends else head).append(line)
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            if seen_subckt:
                raise NetlistError("more than one subcircuit")
            seen_subckt = True
            head.append(line)
        elif word == ".ends":
            seen_ends = True
            tail.append(line)
        elif not seen_subckt or seen_ends:
            raise NetlistError(f"outside the subcircuit: {line!r}")
        elif word.startswith("x"):
            count_in += 1
            models = [i for i, token in enumerate(tokens) if token.startswith("sky130_")]
            if len(models) != 1:
                raise NetlistError(f"no single kit model in {line!r}")
            at = models[0]
            if not MOS.match(tokens[at]):
                others.append(line)
                continue
            if at != 5:
                raise NetlistError(f"a transistor without four terminals: {line!r}")
            drain, gate, source, bulk = tokens[1:5]
            values = parameters(tokens[at + 1:], line)
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in values:
                    raise NetlistError(f"no {key} in {line!r}")
            if values.get("nf", 1) != 1 or values.get("m", 1) != 1 or values.get("mult", 1) != 1:
                raise NetlistError(f"already merged: {line!r}")
            key = (tokens[at], gate, bulk, frozenset((drain, source)), values["w"], values["l"])
            entry = devices.setdefault(key, {"drain": drain, "source": source, "nf": 0,
                                             "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0})
            same = drain == entry["drain"]
            entry["nf"] += 1
            entry["ad"] += values["ad" if same else "as"]
            entry["as"] += values["as" if same else "ad"]
            entry["pd"] += values["pd" if same else "ps"]
            entry["ps"] += values["ps" if same else "pd"]
        elif word.startswith("c"):
            count_in += 1
            if len(tokens) != 4:
                raise NetlistError(f"not a two-terminal capacitance: {line!r}")
            try:
                value = number(tokens[3])
            except ValueError:
                raise NetlistError(f"not a capacitance: {line!r}") from None
            pair = tuple(sorted(tokens[1:3]))
            capacitances[pair] = capacitances.get(pair, 0.0) + value
        else:
            raise NetlistError(f"not a device the merge knows: {line!r}")
    if not (seen_subckt and seen_ends):
        raise NetlistError("no complete subcircuit")
    if not devices:
        raise NetlistError("no transistors")
    body = []
    for index, (key, entry) in enumerate(devices.items()):
        model, gate, bulk, _, width, length = key
        body.append(f"Xm{index} {entry['drain']} {gate} {entry['source']} {bulk} {model} "
                    f"w={width * entry['nf']:.6g} l={length:.6g} nf={entry['nf']} "
                    f"ad={entry['ad']:.6g} as={entry['as']:.6g} pd={entry['pd']:.6g} ps={entry['ps']:.6g}")
    body += others
    for index, ((a, b), value) in enumerate(capacitances.items()):
        body.append(f"Cm{index} {a} {b} {value:.6g}")
    note = "* Fingers merged by layout/merge_fingers.py from Magic's extraction (generated: do not edit)."
    count_out = len(devices) + len(others) + len(capacitances)
    return "\n".join(head[:1] + [note] + head[1:] + body + tail) + "\n", count_in, count_out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            merged, count_in, count_out = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    print(f"{argv[1]}: {count_in} devices and capacitances merged into {count_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
