import hashlib
import json
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "psdm": (94, 20), "licon": (66, 44)}


def cut_substrate_contacts(source, target, cell):
    """Copy of the layout whose p-taps outside the deep n-well have no licon, so that extraction keeps the
    substrate apart from VSS; returns how many contacts were cut."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"cell {cell!r} not in {source}")
    layout.flatten(top.cell_index(), -1, True)
    index = {name: layout.find_layer(*pair) for name, pair in LAYERS.items()}
    # block A has no deep n-well and no n-well
    if any(value is None for name, value in index.items() if name not in ("dnwell", "nwell")):
        raise ValueError(f"{source} lacks one of the layers {sorted(LAYERS)}")

    def region(name):
        return db.Region() if index[name] is None else db.Region(top.shapes(index[name])).merged()

    substrate_taps = (region("tap") & region("psdm")) - region("dnwell") - region("nwell")
    contacts = db.Region(top.shapes(index["licon"]))
    cut = contacts.interacting(substrate_taps)
    if cut.is_empty():
        raise ValueError(f"{cell} has no contact on a substrate tap")
    top.shapes(index["licon"]).clear()
    top.shapes(index["licon"]).insert(contacts - cut)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))
    # the substrate bench takes the flat extraction only of the GDS that signoff extracts
    source_hash = hashlib.sha256(Path(source).read_bytes()).hexdigest()
    Path(target).with_suffix(".json").write_text(json.dumps({"source": str(source), "source_sha256": source_hash,
                                                             "cell": cell}) + "\n")
    return cut.count()


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 3:
        sys.exit("usage: substrate.py SOURCE.gds TARGET.gds CELL")
    try:
        count = cut_substrate_contacts(*arguments)
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"substrate.py: {error}")
    print(f"substrate.py: {count} substrate tap contacts cut in {arguments[1]}")


if __name__ == "__main__":
    main()
