"""CDL of the sequencer to an ngspice subcircuit"""

import argparse
import re
import sys


def joined(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def plain(name):
    # Flatten bus bits, escapes and the flow's $ in names, which ngspice can
    # take for XSPICE vectors or parameters
    name = re.sub(r"\[(\d+)\]", r"_\1", name.replace("\\", ""))
    return re.sub(r"\W", "_", name)


def convert(lines, name):
    header = None
    body = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].upper()
        if key == ".SUBCKT":
            if words[1] != name:
                sys.exit(f"unexpected subcircuit {words[1]}")
            header = words[2:]
        elif key.startswith("."):
            continue
        else:
            words = [word for word in words if word != "/"]
            names = [plain(word) for word in words[:-1]]
            body.append(" ".join([*names, words[-1]]))
    if header is None:
        sys.exit(f"no .SUBCKT {name} in the CDL")
    return header, body


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--name", default="vref_seq")
    parser.add_argument("--title", required=True)
    parser.add_argument("--ports", nargs="+", required=True)
    parser.add_argument("--supplies", nargs=2, required=True, metavar=("POWER", "GROUND"))
    arguments = parser.parse_args()

    header, body = convert(joined(arguments.source), arguments.name)
    missing = set(arguments.ports) - set(header)
    if missing:
        sys.exit(f"ports missing from the CDL: {sorted(missing)}")
    if not any(re.match(r"^X\S+", line, re.I) for line in body):
        sys.exit("no instances in the CDL")

    # Check that every cell sits on the named rails
    for line in body:
        nets = line.split()[1:-1]
        if not set(arguments.supplies) <= set(nets):
            sys.exit(f"instance off the rails {' '.join(arguments.supplies)}: {line}")

    with open(arguments.target, "w") as out:
        out.write(f"* {arguments.title}\n")
        out.write(f"* written by flow/cdl_spice.py from {arguments.source}\n")
        out.write(f".subckt {arguments.name} {' '.join(arguments.ports + arguments.supplies)}\n")
        out.write("\n".join(body) + "\n")
        out.write(f".ends {arguments.name}\n")
    print(f"wrote {arguments.target} with {len(body)} instances")


if __name__ == "__main__":
    main()
