# ------------------------------------------------------------------------------------------
# rc_nets.py  Net groups of the array's RC extraction
# ------------------------------------------------------------------------------------------
import re
import sys
from collections import defaultdict

UNITS     = 16
MOST_S    = 900                              # one ngspice set takes under 1000 words

# group code, net name pattern, nets expected
GROUPS = {
    "vss":  (1, r"vss",           1),
    "g":    (2, r"xu\d+_x[ab]_g", 2 * UNITS),
    "x":    (3, r"xu\d+_x[ab]_x", 2 * UNITS),
    "vcas": (4, r"vcas",          1),
}


# ------------------------------------------------------------------------------------------
# Extracted array
# ------------------------------------------------------------------------------------------
# Magic names the other pieces of a net NET__something.
def net_of(node):
    return node.split("__")[0]


def read(path):
    with open(path, encoding="utf-8", errors="replace") as netlist:
        text = netlist.read().replace("\n+", " ")
    body = re.search(r"^\.subckt erdix_array .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        sys.exit(f"rc_nets: no subcircuit erdix_array in {path}")
    return [line.split() for line in body.group(0).lower().splitlines()[1:-1] if line.strip()]


def scan(lines):
    resistors = defaultdict(list)
    pieces = defaultdict(set)
    gates = set()
    for words in lines:
        if words[0].startswith("r"):
            first, second = words[1:3]
            if net_of(first) != net_of(second):
                sys.exit(f"rc_nets: {words[0]} joins two nets: {first} {second}")
            resistors[net_of(first)].append(words[0])
            pieces[net_of(first)].update((first, second))
        elif words[0].startswith("x"):
            model = next((i for i, word in enumerate(words) if word.startswith("sky130_")), None)
            if model is None:
                continue
            for node in words[1:model]:
                pieces[net_of(node)].add(node)

            # replica CS: the thin nfet between xr and vss with its gate on vbias
            if words[model] == "sky130_fd_pr__nfet_01v8":
                drain, gate, source = words[1:4]
                if net_of(gate) == "vbias" and "xr" in (net_of(drain), net_of(source)):
                    gates.add(gate)
    return resistors, pieces, gates


# ------------------------------------------------------------------------------------------
# Groups
# ------------------------------------------------------------------------------------------
def numbered(resistors):
    numbers = {}
    for name in (r for names in resistors.values() for r in names):
        found = re.fullmatch(r"rw(\d+)", name)
        if not found:
            sys.exit(f"rc_nets: resistor {name} is not named rw<number>")
        numbers[name] = int(found.group(1))
    if sorted(numbers.values()) != list(range(len(numbers))):
        sys.exit("rc_nets: the resistors are not numbered rw0 to rw<count - 1>")
    return numbers


# Every group must be found in full, or the deck would short less than it reports.
def group_codes(resistors, numbers):
    codes = {}
    for group, (code, pattern, expected) in GROUPS.items():
        nets = [name for name in resistors if re.fullmatch(pattern, name)]
        if len(nets) != expected:
            sys.exit(f"rc_nets: {len(nets)} {group} nets with resistors, {expected} expected")
        for name in nets:
            codes.update((numbers[r], code) for r in resistors[name])
    return codes


def s_pieces(pieces):
    nodes = []
    for k in range(UNITS):
        unit = sorted(pieces.get(f"xu{k}_s", ()))
        if not unit:
            sys.exit(f"rc_nets: no piece of xu{k}_s")
        nodes += unit
    if len(nodes) > MOST_S:
        sys.exit(f"rc_nets: {len(nodes)} pieces of the s nets, more than one set can hold")
    return nodes


# ------------------------------------------------------------------------------------------
# Control block for the deck
# ------------------------------------------------------------------------------------------
# ngspice reads "$" in an included file as a comment, so no list can be extended there. The
# resistors go to the deck as one vector of group codes, indexed by their number.
def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rc_nets.py EXTRACTED_NETLIST")
    resistors, pieces, gates = scan(read(sys.argv[1]))
    numbers = numbered(resistors)
    codes = group_codes(resistors, numbers)
    nodes = s_pieces(pieces)
    if len(gates) != 1:
        sys.exit(f"rc_nets: {len(gates)} replica gate nodes, one expected")

    total = len(numbers)
    lines = [".control", f"let rc_count = {total}", f"let rc_net = vector({total})*0"]
    lines += [f"let rc_net[{n}] = {codes[n]}" for n in sorted(codes)]
    lines += [f"set rc_s = ( {' '.join(nodes)} )", f"set rc_gate = {gates.pop()}", ".endc"]
    print("\n".join(lines))

    counts = ", ".join(f"{group} {list(codes.values()).count(code)}"
                       for group, (code, _, _) in GROUPS.items())
    print(f"rc_nets: {total} resistors ({counts}), {len(nodes)} s pieces", file=sys.stderr)


if __name__ == "__main__":
    main()
