"""Netlist of the drawn pa_core: Magic's capacitance-only extraction plus the output clamp's diode, which Magic cannot extract."""
import argparse
import os
import pathlib
import re
import subprocess
import sys
from collections import defaultdict

import klayout.db as db

MODELS = ("npn13g2", "rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}

# The diode keeps its schematic path, so that benches can probe its current.
CLAMP = "Xclamp.XDup vcc rfout gnd diodevdd_2kv"
MAGIC_SCRIPT = """crashbackups stop
drc off
gds read {gds}
load {top}
select top cell
puts "UNIT [cif scale out]"
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {top}.spice
puts "SCRIPT FINISHED"
quit -noprompt
"""


def flat_copy(source, target):
    """Flatten the layout and put a Metal1 label over each emitter window, as Magic leaves the emitters unconnected."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for index in layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)
    windows = list(db.Region(top.begin_shapes_rec(layout.layer(33, 0))).each_merged())
    bases = list(db.Region(top.begin_shapes_rec(layout.layer(7, 21))).sized(40).each_merged())
    top.flatten(True)
    texts = top.shapes(layout.layer(8, 25))
    for n, window in enumerate(windows):
        texts.insert(db.Text("emitter%d" % n, db.Trans(window.bbox().center().to_v())))
    layout.write(str(target))
    return top.name, windows, bases


def farads(value):
    return float(value.rstrip("afpn")) * SCALE.get(value[-1], 1.0)


def run_magic(folder, gds, top):
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(gds=gds.name, top=top))
    magicrc = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if "SCRIPT FINISHED" not in result.stdout:
        sys.exit("magic stopped early, see %s" % (folder / "extract.log"))
    return float(re.search(r"^UNIT (\S+)", result.stdout, re.M)[1])


class Nets:
    """Magic's aliases. Each net takes a drawn label's name where it has one, since an emitter label may have won."""

    def __init__(self, ext_text):
        self.parent = {}
        for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext_text, re.M):
            self.parent[self.find(a)] = self.find(b)
        groups = defaultdict(list)
        for node in list(self.parent):
            groups[self.find(node)].append(node)
        self.names = {root: min(members, key=lambda node: (node.startswith("emitter"), "#" in node, node))
                      for root, members in groups.items()}

    def find(self, node):
        while self.parent.setdefault(node, node) != node:
            node = self.parent[node]
        return node

    def name(self, node):
        return re.sub(r"[^\w.!\[\]]", "_", self.names.get(self.find(node), node))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("schematic", help="spice/pa_core.spice, for the port order")
    parser.add_argument("output")
    args = parser.parse_args()

    output = pathlib.Path(args.output)
    folder = output.parent / "magic"
    folder.mkdir(parents=True, exist_ok=True)
    flat = folder / "flat.gds"
    top, windows, bases = flat_copy(pathlib.Path(args.gds), flat)
    unit = run_magic(folder, flat, top)
    nets = Nets((folder / (top + ".ext")).read_text())
    ports = re.search(r"(?im)^\.subckt\s+pa_core\s+(.*)$", pathlib.Path(args.schematic).read_text())[1].split()

    lines, total = [], 0.0
    for line in (folder / (top + ".spice")).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "XxCc":
            continue
        if words[0][0] in "Cc":
            a, b = nets.name(words[1]), nets.name(words[2])
            if a != b and farads(words[3]) > 0:
                lines.append("%s %s %s %s" % (words[0], a, b, words[3]))
                total += farads(words[3])
            continue
        index = next(n for n, word in enumerate(words) if word.lower() in MODELS)
        model = words[index]
        nodes, params = words[1:index], words[index + 1:]
        if model.lower() != "npn13g2":
            lines.append(" ".join([words[0]] + [nets.name(node) for node in nodes] + [model] + params))
            continue

        # One npn13G2 for each drawn base, with every emitter window in it.
        place = re.match(r"a_(n?\d+)_(n?\d+)#", nodes[2])
        point = db.Point(*(round(int(part.replace("n", "-")) * unit * 1000) for part in place.groups()))
        base = next(base for base in bases if base.inside(point))
        inside = [n for n, window in enumerate(windows) if base.inside(window.bbox().center())]
        emitter = {nets.name("emitter%d" % n) for n in inside}
        if len(emitter) != 1:
            sys.exit("the emitters of the npn13G2 at %s are on several nets: %s" % (point, sorted(emitter)))
        # The kit's model scales with Nx alone, so Magic's one-emitter le and we are left out.
        lines.append("%s %s %s %s %s npn13G2 Nx=%d" % (words[0], nets.name(nodes[0]), nets.name(nodes[1]), emitter.pop(),
                                                      nets.name(nodes[3]), len(inside)))

    lines.append(CLAMP)

    # A resistor body is a node of its own to Magic. The kit's model already holds its capacitance to bn.
    connected = set(ports) | {node for line in lines if line[0] in "Xx" for node in line.split()[1:5]}
    kept = [line for line in lines if line[0] in "Xx" or set(line.split()[1:3]) <= connected]
    total -= sum(farads(line.split()[3]) for line in lines if line not in kept)
    lines = kept

    output.write_text("\n".join(["* pa_core, Magic's wiring capacitance (%.1f fF) and the clamp's diode" % (total * 1e15),
                                 ".subckt pa_core " + " ".join(ports)] + lines + [".ends pa_core", ""]))
    print("%s: %d lines, %.1f fF of wiring" % (output, len(lines), total * 1e15))


if __name__ == "__main__":
    main()
