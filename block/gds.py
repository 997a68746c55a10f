import argparse
import sys
from pathlib import Path

import klayout.db as db

parser = argparse.ArgumentParser(description="Stream a routed DEF to GDS with the cells' own layouts.")
parser.add_argument("--def", dest="def_file", required=True)
parser.add_argument("--map", required=True)
parser.add_argument("--lef", nargs="+", required=True)
parser.add_argument("--gds", nargs="+", required=True)
parser.add_argument("--top", required=True)
parser.add_argument("--out", required=True)
args = parser.parse_args()

# routed block
config = db.LEFDEFReaderConfiguration()
config.map_file = args.map
config.lef_files = [str(Path(path).resolve()) for path in args.lef]
config.read_lef_with_def = False
config.dbu = 0.001
config.produce_pins = True
config.produce_labels = True
config.produce_cell_outlines = False
config.produce_placement_blockages = False
config.produce_regions = False
config.produce_obstructions = False
config.produce_blockages = False
options = db.LoadLayoutOptions()
options.lefdef_config = config
layout = db.Layout()
layout.read(args.def_file, options)
top = layout.cell(args.top)
if top is None:
    sys.exit(f"gds: {args.def_file} has no cell {args.top}")

# cell layouts
# The reader draws every master from its LEF. Those abstracts are emptied and
# the cells' GDS is read on top, which fills each cell of the same name.
masters = {layout.cell(index).name for index in top.called_cells()}
for name in masters:
    if not name.startswith("VIA_"):
        layout.cell(name).clear()
for path in args.gds:
    layout.read(path)

empty = sorted(name for name in masters if layout.cell(name).bbox().empty())
if empty:
    sys.exit(f"gds: no layout for {', '.join(empty)}")

# labels
# The map file puts each port's pin shape on datatype 2 and its name on 25,
# which is where the kit's LVS and signoff look for it.
ports = set()
with open(args.def_file) as text:
    inside = False
    for line in text:
        words = line.split()
        if words[:1] == ["PINS"]:
            inside = True
        elif words[:2] == ["END", "PINS"]:
            break
        elif inside and words[:1] == ["-"]:
            ports.add(words[1].replace("\\", ""))
labelled = set()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    metal = db.Region(top.shapes(layout.layer(info.layer, 0)))
    for shape in top.shapes(index).each():
        if shape.is_text() and metal.interacting(db.Region(db.Box(shape.text.x - 1, shape.text.y - 1, shape.text.x + 1, shape.text.y + 1))).count():
            labelled.add(shape.text.string)
missing = sorted(ports - labelled)
if missing:
    sys.exit(f"gds: no label on metal for {', '.join(missing)}")

# one tree, without the unused library cells
out = db.Layout()
out.dbu = layout.dbu
out.create_cell(args.top).copy_tree(top)
options = db.SaveLayoutOptions()
options.format = "GDS2"
options.write_context_info = False
out.write(args.out, options)
print(f"gds: {args.out} holds {len(masters)} masters and {len(ports)} labelled ports")
