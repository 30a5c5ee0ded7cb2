"""Writes the benches' copy of the analog top with the macro's wiring between blocks.

top_wires.py TOP MACRO OUT BLOCK=EXTRACTED ...

TOP is the macro's schematic (spice/elkdroopclock.spice), MACRO the macro's flat extraction,
and each BLOCK=EXTRACTED a block's own extraction. A net's wire is the capacitance that touches
it in the macro less what touches the block pins on it in the blocks' own extractions, so that
the wiring inside each block, which the benches simulate already, is not counted twice.
Coupling to another net is counted as if to ground.
"""

import sys

TOP, PATH = "elkdroopclock", "clock_path"
SUPPLIES = {"vdda", "vcore", "vss"}

# the clock path's own wires, counted inside it, so that the benches that simulate the path
# alone see them
PATH_NETS = {"ck", "clk_out"}

# benches' variants: the path without the output divider and buffer, and the loop with that
# path, for the benches that time the ring or the loop alone
VARIANTS = (("ring_path", PATH, {"xodiv", "xobuf"}, None),
            ("loop_alone", TOP, set(), ("xpath", "ring_path")))


def fail(message):
    sys.exit(f"top_wires: {message}")


def read_subcircuits(path):
    """name: (ports, [instance words]) of every .subckt of a hand-written netlist, in order."""
    circuits, current = {}, None
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                circuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is None or words[0][0].lower() != "x":
                fail(f"{path}:{number}: the top holds block instances only, inside subcircuits")
            else:
                circuits[current][1].append(words)
    for name in (TOP, PATH):
        if name not in circuits:
            fail(f"{path}: no .subckt {name}")
    return circuits


def read_extraction(path, name):
    """The ports of .subckt NAME and the total capacitance on each net, in farads."""
    ports, totals, count = None, {}, 0
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
                ports = words[2:]
            if not words or words[0][0].upper() != "C":
                continue
            try:
                value = float(words[3])
            except (IndexError, ValueError):
                fail(f"{path}: unreadable capacitor line: {line.strip()}")
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
            count += 1
    if ports is None:
        fail(f"{path}: no .subckt {name}")
    if not count:
        fail(f"{path}: no capacitor")
    return ports, totals


def flat_users(circuits, blocks):
    """Every net of the macro, named as in its flat extraction, with the block pins on it."""
    users = {}
    path_ports = circuits[PATH][0]
    for words in circuits[TOP][1]:
        nets, cell = words[1:-1], words[-1]
        if cell == PATH:
            outer = dict(zip(path_ports, nets))
            for inner in circuits[PATH][1]:
                names = [outer.get(net, words[0] + "_" + net) for net in inner[1:-1]]
                for net, pin in zip(names, blocks[inner[-1]][0]):
                    users.setdefault(net, []).append((inner[-1], pin))
        else:
            for net, pin in zip(nets, blocks[cell][0]):
                users.setdefault(net, []).append((cell, pin))
    return users


def wires(circuits, macro, blocks):
    """(subcircuit, net): wire capacitance, for every net between blocks."""
    found = {}
    for net, pins in sorted(flat_users(circuits, blocks).items()):
        if net in SUPPLIES:
            continue
        if net not in macro:
            fail(f"net {net} is not in the macro's extraction")
        value = macro[net] - sum(blocks[cell][1].get(pin, 0.0) for cell, pin in pins)
        if value < -0.05e-15:
            fail(f"{net}: the blocks hold {-value * 1e15:.2f} fF more than the macro")
        if net.startswith("xpath_"):
            found[(PATH, net[len("xpath_"):])] = value
        else:
            found[(PATH if net in PATH_NETS else TOP, net)] = value
    return found


def subcircuit(name, ports, instances, scope, found):
    lines = [f".subckt {name} {' '.join(ports)}"]
    lines += [" ".join(words) for words in instances]
    used = {net for words in instances for net in words[1:-1]}
    for (owner, net), value in sorted(found.items()):
        if owner == scope and net in used:
            lines.append(f"cw_{net} {net} vss {max(value, 0.0) * 1e15:.2f}f")
    return lines + [".ends", ""]


def main():
    if len(sys.argv) < 5:
        fail("usage: top_wires.py TOP MACRO OUT BLOCK=EXTRACTED ...")
    top, macro_path, out = sys.argv[1:4]
    circuits = read_subcircuits(top)
    blocks = {}
    for item in sys.argv[4:]:
        name, _, path = item.partition("=")
        if not path:
            fail(f"'{item}' is not BLOCK=EXTRACTED")
        blocks[name] = read_extraction(path, name)
    missing = {words[-1] for _, instances in circuits.values() for words in instances} - set(circuits) - set(blocks)
    if missing:
        fail(f"no extraction given for {', '.join(sorted(missing))}")
    _, macro = read_extraction(macro_path, TOP)
    found = wires(circuits, macro, blocks)

    lines = ["* analog top with the macro's drawn wiring between blocks, for the benches",
             f"* generated by benches/top_wires.py from {macro_path} and each block's own extraction", ""]
    for name, (ports, instances) in circuits.items():
        lines += subcircuit(name, ports, instances, name, found)
    ports_of_variant = {}
    for name, base, dropped, swap in VARIANTS:
        ports, instances = circuits[base]
        kept = []
        for words in instances:
            if words[0] in dropped:
                continue
            if swap and words[0] == swap[0]:
                outer = dict(zip(circuits[words[-1]][0], words[1:-1]))
                words = [words[0]] + [outer[port] for port in ports_of_variant[swap[1]]] + [swap[1]]
            kept.append(words)
        used = {net for words in kept for net in words[1:-1]}
        ports_of_variant[name] = [port for port in ports if port in used]
        lines += subcircuit(name, ports_of_variant[name], kept, base, found)
    with open(out, "w") as stream:
        stream.write("\n".join(lines))


if __name__ == "__main__":
    main()
