"""Wire loads between blocks, from the drawn macro's extraction."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GROUND = {"vss", "0"}


class WireError(Exception):
    pass


def capacitors(path):
    """Return the ports of the extracted subcircuit and {(net, net): farads}, both orders summed into one key.

    Names are taken in lower case, as ngspice reads them, because Magic writes some nets of a flat
    extraction in the case of the blocks' ports (vdda for VDDA).
    """
    text = Path(path).read_text()
    header = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.M)
    if not header:
        raise WireError(f"{path} holds no .subckt")
    caps = defaultdict(float)
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or len(fields) < 4:
            continue
        try:
            value = float(fields[3])
        except ValueError:
            value = float(fields[3].replace("f", "e-15"))
        caps[tuple(sorted(name.lower() for name in fields[1:3]))] += value
    return [name.lower() for name in header.group(2).split()], caps


def instances(top):
    """Return [(instance, cell, [nets])] of the top netlist's blocks."""
    found = []
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1].startswith("vref_"):
            found.append((fields[0].lower(), fields[-1], [net.lower() for net in fields[1:-1]]))
    return found


def block_loads(top, extracted):
    """Return {(net, net): farads} that the extracted blocks already carry, in the macro's names."""
    carried = defaultdict(float)
    for instance, cell, nets in instances(top):
        # Keep the sequencer's own routing in the loads, since the benches simulate it without wires
        if cell == "vref_seq":
            continue
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise WireError(f"{path} is missing: run signoff extract on the block's configuration")
        ports, caps = capacitors(path)
        if len(ports) != len(nets):
            raise WireError(f"{cell} has {len(ports)} ports in {path} and {len(nets)} nets in {top}")
        names = dict(zip(ports, nets))
        for (first, second), value in caps.items():
            pair = tuple(sorted((names.get(first, f"{instance}_{first}"), names.get(second, f"{instance}_{second}"))))
            carried[pair] += value
    return carried


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vrefmeas.wires", description=__doc__)
    parser.add_argument("macro", help="the macro's flat extraction, build/extracted/vref.spice")
    parser.add_argument("--top", default=str(ROOT / "netlist/vref_top.spice"))
    parser.add_argument("--blocks", default=str(ROOT / "build/extracted"), help="folder of the blocks' own extractions")
    parser.add_argument("--least", type=float, default=0.05, help="smallest coupling to list, fF")
    parser.add_argument("--spice", type=float, metavar="FF",
                        help="also print the loads as cparasitic lines, with the couplings of FF or more")
    args = parser.parse_args(argv)

    # Read the macro and the blocks
    try:
        ports, macro = capacitors(args.macro)
        carried = block_loads(args.top, args.blocks)
        nets = {net for _, _, block_nets in instances(args.top) for net in block_nets} - GROUND
    except (OSError, WireError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    print(f"wires: {len(macro)} capacitors in {args.macro}, inter-block nets {' '.join(sorted(nets))}", file=sys.stderr)

    # Subtract what the blocks carry, net by net
    rows = []
    for net in sorted(nets):
        to_ground = to_inner = 0.0
        couplings = {}
        for pair in set(macro) | set(carried):
            if net not in pair:
                continue
            other = pair[0] if pair[1] == net else pair[1]
            added = (macro.get(pair, 0.0) - carried.get(pair, 0.0)) * 1e15
            if other in GROUND:
                to_ground += added
            elif other in nets:
                couplings[other] = added
            else:
                to_inner += added
        rows.append((net, to_ground, to_inner, couplings))

    # Print the loads and the couplings between inter-block nets
    print(f"{'net':<10} {'to VSS fF':>10} {'to inner nets fF':>17}  couplings to other nets of the top, fF")
    for net, to_ground, to_inner, couplings in rows:
        listed = ", ".join(f"{other} {value:.2f}" for other, value in sorted(couplings.items(), key=lambda item: -abs(item[1]))
                           if abs(value) >= args.least)
        print(f"{net:<10} {to_ground:>10.2f} {to_inner:>17.2f}  {listed}")

    # Print the loads as the top netlist holds them, the inner nets lumped with VSS
    if args.spice is not None:
        names = {}
        for word in Path(args.top).read_text().split():
            if word.lower() not in names or word != word.lower():
                names[word.lower()] = word
        count = 0
        for net, to_ground, to_inner, couplings in rows:
            load = to_ground + to_inner
            if load > 0.005 and net != "vdd":
                count += 1
                print(f"xw{count} {names.get(net, net)} VSS cparasitic C={load:.2f}f")
        seen = set()
        for net, _, _, couplings in rows:
            for other, value in sorted(couplings.items()):
                pair = tuple(sorted((net, other)))
                if value >= args.spice and pair not in seen and "vdd" not in pair:
                    seen.add(pair)
                    count += 1
                    print(f"xw{count} {names.get(pair[0], pair[0])} {names.get(pair[1], pair[1])} cparasitic C={value:.2f}f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
