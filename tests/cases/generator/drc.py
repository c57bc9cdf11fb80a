"""Kit DRC of generator variants, placed apart in one GDS, with each marker mapped to its variant"""

import os
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

# Space between variants. The longest reach of a rule in these decks is
# LU.b's 20 um, so no variant's ties can serve another.
GAP = 25.0
TOP = "generator"

KIT_DRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc")

# The kit's main deck with every rule group on, and its maximal deck
DECKS = [
    ("kit", "ihp-sg13g2.drc", {"run_mode": "deep"}),
    ("maximal", os.path.join("rule_decks", "sg13g2_maximal.drc"), {"run_mode": "flat"}),
]


class Failure(Exception):
    pass


def place(folder, names, gds_out, placement_out):
    """Copy each variant, flattened, into one top cell, stacked in y"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    lines = ["# Written by tests/cases/generator/drc.py: name, offset and region (um) of each variant"]
    y = 0.0
    for name in names:
        path = os.path.join(folder, "gds", name + ".gds")
        if not os.path.isfile(path):
            raise Failure(f"no GDS for {name}: {path}")
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            raise Failure(f"{path} has no cell {name}")
        box = cell.dbbox()
        if box.empty():
            raise Failure(f"cell {name} in {path} is empty")
        copy = layout.create_cell(name)
        copy.copy_tree(cell)
        dx = 0.0
        dy = round(y - box.bottom, 3)
        top.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(dx, dy)))
        half = GAP / 2.0
        region = (box.left + dx - half, box.bottom + dy - half, box.right + dx + half, box.top + dy + half)
        lines.append(" ".join([name, f"{dx:.3f}", f"{dy:.3f}"] + [f"{v:.3f}" for v in region]))
        y = box.top + dy + GAP
    top.flatten(True)
    layout.write(gds_out)
    with open(placement_out, "w") as out:
        out.write("\n".join(lines) + "\n")


def read_placement(path):
    placed = []
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 7:
                raise Failure(f"{path}:{number}: expected NAME DX DY X1 Y1 X2 Y2")
            try:
                numbers = [float(word) for word in words[1:]]
            except ValueError:
                raise Failure(f"{path}:{number}: not a number in '{line.strip()}'")
            placed.append((words[0], numbers[0], numbers[1], numbers[2:]))
    if not placed:
        raise Failure(f"{path} places no variant")
    return placed


def value_box(value):
    for kind in ("polygon", "edge_pair", "box", "edge", "path", "text"):
        if getattr(value, "is_" + kind)():
            return getattr(value, kind)().bbox()
    return None


def markers(path):
    """(rule, x, y) of every item of a report, centre of its shapes in um"""
    if not os.path.isfile(path):
        raise Failure(f"no report {path}")
    report = rdb.ReportDatabase("")
    try:
        report.load(path)
    except Exception as error:
        raise Failure(f"report {path} cannot be read: {error}")
    found = []
    for item in report.each_item():
        rule = report.category_by_id(item.category_id()).name().replace(" ", "_")
        box = db.DBox()
        for value in item.each_value():
            shape = value_box(value)
            if shape is not None:
                box += shape
        if box.empty():
            raise Failure(f"report {path}: a {rule} marker has no shape to place")
        found.append((rule, box.center().x, box.center().y))
    return found


# "DRC NAME RULE X Y" with X Y in the variant's own um, "UNPLACED RULE X Y"
# for a marker near no variant, and "CHECKED N" last
def map_markers(placed, reports):
    lines = []
    for path in reports:
        for rule, x, y in markers(path):
            owner = [p for p in placed if p[3][0] <= x <= p[3][2] and p[3][1] <= y <= p[3][3]]
            if owner:
                name, dx, dy, _ = owner[0]
                lines.append(f"DRC {name} {rule} {x - dx:.3f} {y - dy:.3f}")
            else:
                lines.append(f"UNPLACED {rule} {x:.3f} {y:.3f}")
    lines.append(f"CHECKED {len(placed)}")
    return lines


def run_decks(work, gds):
    reports = []
    for tag, deck, switches in DECKS:
        report = os.path.join(work, tag + ".lyrdb")
        if os.path.exists(report):
            os.remove(report)
        command = ["klayout", "-b", "-r", os.path.join(KIT_DRC, deck)]
        settings = {"input": gds, "report": report, "top_cell": TOP, "topcell": TOP, "thr": "1",
                    "threads": "1", "log": "/dev/null", "no_recommended": "false"}
        settings.update(switches)
        for key, value in settings.items():
            command += ["-rd", f"{key}={value}"]
        with open(os.path.join(work, tag + ".log"), "w") as log:
            log.write("# " + " ".join(command) + "\n")
            log.flush()
            try:
                done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
            except OSError as error:
                raise Failure(f"klayout did not start: {error}")
        if done.returncode != 0:
            raise Failure(f"{tag} deck exited with {done.returncode}, see {work}/{tag}.log")
        reports.append(report)
    return reports


def main(argv):
    if len(argv) >= 3 and argv[0] == "check":
        folder, names = os.path.abspath(argv[1]), argv[2:]
        work = os.path.join(folder, "drc")
        os.makedirs(work, exist_ok=True)
        gds = os.path.join(work, "placed.gds")
        placement = os.path.join(work, "placement.txt")
        place(folder, names, gds, placement)
        reports = run_decks(work, gds)
    elif len(argv) >= 3 and argv[0] == "map":
        placement, reports = argv[1], argv[2:]
    else:
        raise Failure("usage: drc.py check FOLDER NAME... | drc.py map PLACEMENT REPORT...")
    print("\n".join(map_markers(read_placement(placement), reports)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Failure as failure:
        print(f"ERROR {failure}", file=sys.stderr)
        sys.exit(1)
