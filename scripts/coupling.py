#!/usr/bin/env python3
"""Coupling between the output side and the loop side of the extracted core"""

import argparse
import re
import sys

OUTPUT_SIDE = ["OUTB", "RN1"]
LOOP_SIDE = ["FB", "LN1", "INM"]
ALSO = [("OUTA", "OUTB"), ("LN1", "RN1")]


def couplings(path):
    """Sum the extracted capacitors between each pair of nets, by upper-case name"""
    values = {}
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C"):
                continue
            if len(fields) < 4:
                sys.exit(f"coupling: unread capacitor line: {line.strip()}")
            first, second, value = fields[1].upper(), fields[2].upper(), fields[3]
            match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", value)
            if not match:
                sys.exit(f"coupling: unread capacitor value: {line.strip()}")
            farad = float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9}[match[2]]
            key = frozenset((first, second))
            values[key] = values.get(key, 0.0) + farad
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    args = parser.parse_args()
    values = couplings(args.netlist)
    nets = {net for key in values for net in key}

    # Refuse a netlist that lost a net
    for net in OUTPUT_SIDE + LOOP_SIDE + ["OUTA"]:
        if net not in nets:
            sys.exit(f"coupling: net {net} has no capacitor in {args.netlist}")

    # Print each pair and the sum across the sides
    total = 0.0
    for out in OUTPUT_SIDE:
        for loop in LOOP_SIDE:
            farad = values.get(frozenset((out, loop)), 0.0)
            total += farad
            print(f"coupling {out}-{loop}: {farad * 1e15:.3f} fF")
    print(f"coupling output side to loop side: {total * 1e15:.3f} fF")
    for first, second in ALSO:
        print(f"coupling {first}-{second}: {values.get(frozenset((first, second)), 0.0) * 1e15:.3f} fF")
    for net in ["OUTA", "OUTB", "FB", "INM"]:
        whole = sum(value for key, value in values.items() if net in key)
        print(f"capacitance of {net} in all: {whole * 1e15:.2f} fF")


if __name__ == "__main__":
    main()
