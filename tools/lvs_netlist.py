"""Write the netlist that LVS compares a drawn block with.

A loop-break probe is a 0 V source named Vloop in the schematic, which the
layout draws as one wire. The probe is dropped and its second net takes the
name of its first, so the layout's single net matches.
"""

import argparse
import re
import sys
from pathlib import Path

PROBE = re.compile(r"^Vloop\s+(\S+)\s+(\S+)\s+(?:dc\s+)?0\s*$", re.I)


def without_probes(text):
    lines = text.splitlines()
    renames = {}
    kept = []
    for line in lines:
        found = PROBE.match(line)
        if found:
            first, second = found.groups()
            if second in renames or first == second:
                raise ValueError(f"probe {line!r} joins a net twice")
            renames[second] = first
            continue
        if line.lower().startswith("vloop"):
            raise ValueError(f"unread probe line {line!r}")
        kept.append(line)
    if not renames:
        return text
    for second in renames:
        if any(re.match(rf"^\.subckt\s.*\s{re.escape(second)}(\s|$)", line, re.I) for line in kept):
            raise ValueError(f"probe net {second} is a port")
    pattern = re.compile(r"(?<=\s)(" + "|".join(map(re.escape, renames)) + r")(?=\s|$)")
    kept = [line if line.startswith("*") else pattern.sub(lambda m: renames[m.group(1)], line) for line in kept]
    return "\n".join(kept) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args()
    try:
        text = without_probes(args.netlist.read_text())
    except ValueError as error:
        print(f"{args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
