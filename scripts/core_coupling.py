#!/usr/bin/env python3
"""Input coupling symmetry of the drawn core"""

import argparse
import os
import re
import sys
from pathlib import Path

# Mirror of a net
# The sides of the core are named in full here, because a bias net such as VBN or VREFP ends in
# N or P without being a side. A booster's inner nets take their instance's prefix. Every other
# net is its own mirror.
MIRROR_PAIRS = [("INP", "INN"), ("OUTP", "OUTN"), ("SNP", "SNN"), ("SPP", "SPN"), ("GNP", "GNN"),
                ("GPP", "GPN"), ("DRIVE_GNP", "DRIVE_GNN"), ("DRIVE_GPP", "DRIVE_GPN")]
MIRROR_PREFIXES = [("XBNP_", "XBNN_"), ("XBPP_", "XBPN_")]

# Band of a pair, fF
# A pair matches within 10% of its larger coupling or 0.02 fF, whichever is larger.
RELATIVE_BAND = 0.1
ABSOLUTE_BAND_FF = 0.02

# SPICE scale suffixes, longest first
SCALES = [("meg", 1e6), ("mil", 25.4e-6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6),
          ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)]
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$")


class CouplingError(Exception):
    pass


def progress(text):
    print(text, file=sys.stderr, flush=True)


def spice_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise CouplingError(f"not a value: {text}")
    number, suffix = match.groups()
    if not suffix:
        return float(number)
    for name, scale in SCALES:
        if suffix.startswith(name):
            return float(number) * scale
    raise CouplingError(f"not a value: {text}")


def mirror(net):
    for first, second in MIRROR_PAIRS:
        if net == first:
            return second
        if net == second:
            return first
    for first, second in MIRROR_PREFIXES:
        if net.startswith(first):
            return second + net[len(first):]
        if net.startswith(second):
            return first + net[len(second):]
    return net


# Capacitors of one subcircuit
# Returns {frozenset of two nets: farads}, capacitors between the same two nets added. Net names
# are upper case, as SPICE reads them. A resistor means the extraction is not capacitance only,
# and any line not understood stops the reading.
def read_couplings(path, cell):
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path} is missing")

    # Continuation lines joined
    lines = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        text = raw.strip()
        if text.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number, text))

    # Lines of the cell
    couplings = {}
    inside = False
    found = False
    for number, text in lines:
        if not text or text.startswith("*"):
            continue
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == cell.lower()
            found = found or inside
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if head.startswith("c"):
            if len(fields) != 4:
                raise CouplingError(f"{path}:{number}: garbled capacitor line: {text}")
            first, second = fields[1].upper(), fields[2].upper()
            value = spice_value(fields[3])
            if value < 0:
                raise CouplingError(f"{path}:{number}: negative capacitance: {text}")
            if first != second:
                key = frozenset((first, second))
                couplings[key] = couplings.get(key, 0.0) + value
        elif head.startswith("r"):
            raise CouplingError(f"{path}:{number}: a resistor, so the extraction is not capacitance only")
        elif not head.startswith("x"):
            raise CouplingError(f"{path}:{number}: line not understood: {text}")
    if not found:
        raise CouplingError(f"{path} holds no subcircuit {cell}")
    return couplings


# Score of one mirrored pair, fF
# The difference less whatever the pair's 10% band exceeds 0.02 fF, and never below zero, so a
# pair scores at most 0.02 fF exactly when it matches within 10% or 0.02 fF, whichever is larger.
def score(coupling_ff, mirror_ff):
    difference = abs(coupling_ff - mirror_ff)
    band = max(RELATIVE_BAND * max(coupling_ff, mirror_ff), ABSOLUTE_BAND_FF)
    return max(0.0, difference - band + ABSOLUTE_BAND_FF)


# Every coupling of INP and INN against its mirror
# Returns rows of (input, net, coupling fF, mirror input, mirror net, mirror coupling fF, score),
# one row per mirrored pair, worst first. A mirror with no capacitor counts as zero.
def mirrored_pairs(couplings):
    inputs = ("INP", "INN")
    if not any(net in key for key in couplings for net in inputs):
        raise CouplingError("no capacitor touches INP or INN")
    rows = {}
    for key, farads in couplings.items():
        for net in inputs:
            if net not in key:
                continue
            other = next(iter(key - {net}))
            if other in inputs:
                continue
            partner, partner_other = mirror(net), mirror(other)
            partner_farads = couplings.get(frozenset((partner, partner_other)), 0.0)
            pair = frozenset(((net, other), (partner, partner_other)))
            if pair in rows:
                continue
            first, second = sorted([(net, other, farads * 1e15), (partner, partner_other, partner_farads * 1e15)])
            rows[pair] = (*first, *second, score(first[2], second[2]))
    return sorted(rows.values(), key=lambda row: (-row[6], row[0], row[1]))


# Wiring of a net, fF
# Every capacitor on the net added, as in the core's tables of wiring
def wiring(couplings, net):
    return sum(farads for key, farads in couplings.items() if net.upper() in key) * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist, by default $SIGNOFF_NETLIST")
    parser.add_argument("--cell", default="ota_core")
    parser.add_argument("--wiring", nargs="*", default=[], metavar="NET", help="also print these nets' wiring")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.netlist:
            raise CouplingError("no netlist given and $SIGNOFF_NETLIST unset")
        progress(f"reading {arguments.netlist}, cell {arguments.cell}")
        couplings = read_couplings(arguments.netlist, arguments.cell)
        rows = mirrored_pairs(couplings)
    except (CouplingError, OSError, ValueError) as error:
        progress(f"core_coupling failed: {error}")
        return 1

    # Pairs, worst first
    progress(f"{'coupling':<24} {'fF':>8}   {'mirror':<24} {'fF':>8}   {'score':>7}")
    for net, other, value, partner, partner_other, partner_value, pair_score in rows:
        progress(f"{net + '-' + other:<24} {value:8.4f}   {partner + '-' + partner_other:<24} "
                 f"{partner_value:8.4f}   {pair_score:7.4f}")
    net, other, value, partner, partner_other, partner_value, pair_score = rows[0]
    progress(f"worst pair: {net}-{other} {value:.4f} fF against {partner}-{partner_other} {partner_value:.4f} fF, "
             f"difference {abs(value - partner_value):.4f} fF")
    for name in arguments.wiring:
        progress(f"wiring {name.upper()} = {wiring(couplings, name):.1f} fF")
    print(f"core_coupling_mismatch_ff = {pair_score:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
