"""Extracted wiring capacitance of the ring nodes and bank plates, from a netlist's capacitors, by the far net."""

import re
import sys
from collections import defaultdict

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "": 1e15}


def femtofarads(word):
    number, unit = re.fullmatch(r"([-+\d.eE]+)([afpn]?)\w*", word.lower()).groups()
    return float(number) * SCALE[unit]


def main(path):
    caps = defaultdict(lambda: defaultdict(float))
    for line in open(path):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and not words[0].lower().startswith("c_"):
            a, b, value = words[1], words[2], femtofarads(words[3])
            caps[a][b] += value
            caps[b][a] += value
    nets = sorted(net for net in caps if re.fullmatch(r"out\d|bp\d\d", net))
    if not nets:
        sys.exit(f"no ring node or bank plate in {path}")
    for net in nets:
        parts = sorted(caps[net].items(), key=lambda item: -item[1])
        listed = ", ".join(f"{other} {value:.2f}" for other, value in parts if value >= 0.1)
        print(f"{net}: {sum(caps[net].values()):.2f} fF ({listed})")


if __name__ == "__main__":
    main(sys.argv[1])
