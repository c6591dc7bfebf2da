#!/usr/bin/env python3
"""Wiring capacitance of chosen nets in an extracted netlist, to quiet nets and to switching ones.

usage: python3 benches/study/wiring.py [NETLIST] [--net NAME ...]   (from the repository root)
"""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from apexcml import Error  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "cml_dff.spice"
NETS = ("Q", "Q_N", "M", "M_N", "CK2", "CKN2")
# Nets that do not move while the cell switches: the supplies, SPICE ground and the bias tracks.
# A capacitor to one of them is ground capacitance, to anything else coupling.
QUIET = ("VCC", "VEE", "0", "VCS", "VBB")
SHOWN_PARTNERS = 3

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpnu]?)f?", re.IGNORECASE)


def net_of(node):
    """Magic names the further pieces of a net NET__something; SPICE names are case-blind."""
    return node.split("__", 1)[0].upper()


def farads(word, number):
    found = VALUE.fullmatch(word)
    if not found:
        raise Error(f"line {number}: {word!r} is not a capacitance")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def statements(text):
    """(line number, words) of every statement, continuation lines joined, comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.split("$", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise Error(f"line {number}: a continuation with nothing to continue")
            found[-1][1].extend(stripped[1:].split())
            continue
        found.append((number, stripped.split()))
    return found


def parse(text):
    """Every capacitor as (net, net, farads), and the set of nets that any statement names."""
    capacitors, nets = [], set()
    for number, words in statements(text):
        head = words[0].lower()
        if head.startswith(".subckt"):
            nets.update(net_of(word) for word in words[2:] if "=" not in word)
            continue
        if head.startswith("."):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        nets.update(net_of(word) for word in nodes)
        if not head.startswith("c"):
            continue
        if len(nodes) < 3:
            raise Error(f"line {number}: capacitor {words[0]} has no value: {' '.join(words)}")
        value = farads(nodes[2], number)
        if value < 0:
            raise Error(f"line {number}: capacitor {words[0]} is negative")
        capacitors.append((net_of(nodes[0]), net_of(nodes[1]), value))
    return capacitors, nets


def totals(capacitors, nets, wanted, quiet=QUIET):
    """For each wanted net: ground and coupling farads, and the coupling to each partner net.

    A capacitor between two pieces of the same net carries no charge when the net moves as one,
    so it is left out.
    """
    quiet = {name.upper() for name in quiet}
    found = {}
    for name in wanted:
        net = name.upper()
        if net not in nets:
            raise Error(f"the netlist has no net {name}")
        ground, partners = 0.0, {}
        for first, second, value in capacitors:
            if first == second or net not in (first, second):
                continue
            other = second if first == net else first
            if other in quiet:
                ground += value
            else:
                partners[other] = partners.get(other, 0.0) + value
        found[name] = {"ground": ground, "coupling": sum(partners.values()), "partners": partners}
    return found


def largest(partners, count=SHOWN_PARTNERS):
    return sorted(partners.items(), key=lambda item: (-item[1], item[0]))[:count]


def report(found):
    lines = [f"{'net':6} {'ground fF':>10} {'coupling fF':>12} {'total fF':>9}  largest couplings (fF)"]
    for name, figures in found.items():
        ground, coupling = figures["ground"] * 1e15, figures["coupling"] * 1e15
        shown = ", ".join(f"{other} {value * 1e15:.2f}" for other, value in largest(figures["partners"]))
        lines.append(f"{name:6} {ground:10.2f} {coupling:12.2f} {ground + coupling:9.2f}  {shown}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(usage="python3 benches/study/wiring.py [NETLIST] [--net NAME ...]")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    parser.add_argument("--net", action="append", dest="nets")
    arguments = parser.parse_args(argv)
    try:
        try:
            text = Path(arguments.netlist).read_text()
        except OSError as error:
            raise Error(f"cannot read {arguments.netlist}: {error.strerror}") from None
        capacitors, nets = parse(text)
        for line in report(totals(capacitors, nets, arguments.nets or NETS)):
            print(line)
    except Error as error:
        raise SystemExit(f"wiring.py: {error}") from None


if __name__ == "__main__":
    main(sys.argv[1:])
