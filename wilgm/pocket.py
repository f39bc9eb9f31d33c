import argparse
from pathlib import Path

import klayout.db as db

from wilgm.kit import DEEP_NWELL, NWELL


EDGE_UM = 0.01  # width of the deep n-well edge that the ring must cover


class PocketError(RuntimeError):
    pass


def _region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def read_top(gds_path, cell):
    path = Path(gds_path)
    if not path.is_file():
        raise PocketError(f"GDS missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PocketError(f"cannot read {path}: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise PocketError(f"cell {cell!r} not in {path}")
    return layout, top


def ring_closed(outline, nwell, dbu):
    """Whether n-well covers the whole edge of a deep n-well outline."""
    edge = outline - outline.sized(-max(1, round(EDGE_UM / dbu)))
    return (edge - nwell).is_empty()


def measure(gds_path, cell):
    layout, top = read_top(gds_path, cell)

    deep = _region(layout, top, DEEP_NWELL)
    nwell = _region(layout, top, NWELL)
    if deep.is_empty():
        raise PocketError(f"cell {cell!r} has no deep n-well pocket")

    # One pocket per merged deep n-well polygon, ordered by lower left corner
    dbu = layout.dbu
    pockets = []
    for polygon in sorted(deep.each(), key=lambda item: (item.bbox().left, item.bbox().bottom)):
        box = polygon.bbox().to_dtype(dbu)
        where = f"deep n-well at ({box.left:g}, {box.bottom:g}) um"

        # Without a ring on its whole edge the p-well is not isolated, and its area would be the whole deep n-well
        outline = db.Region(polygon)
        if not ring_closed(outline, nwell, dbu):
            raise PocketError(f"{where} has no closed n-well ring along its edge")
        pwell = (outline - nwell).merged()
        if pwell.is_empty():
            raise PocketError(f"{where} holds no p-well")
        pockets.append((pwell.area() * dbu * dbu, pwell.perimeter() * dbu))
    return pockets


def deep_nwell(gds_path, cell):
    """Area (um2) and perimeter (um) of each merged deep n-well, ordered by lower left corner."""
    layout, top = read_top(gds_path, cell)
    deep = _region(layout, top, DEEP_NWELL)
    if deep.is_empty():
        raise PocketError(f"cell {cell!r} has no deep n-well")
    dbu = layout.dbu
    polygons = sorted(deep.each(), key=lambda item: (item.bbox().left, item.bbox().bottom))
    return [(polygon.area() * dbu * dbu, polygon.perimeter() * dbu) for polygon in polygons]


def main(argv=None):
    parser = argparse.ArgumentParser(description="p-well area and perimeter of each deep n-well pocket")
    parser.add_argument("gds")
    parser.add_argument("cell")
    options = parser.parse_args(argv)
    try:
        pockets = measure(options.gds, options.cell)
    except PocketError as error:
        parser.exit(1, f"error: {error}\n")
    print("pocket area_um2 perimeter_um")
    for number, (area, perimeter) in enumerate(pockets, 1):
        print(f"{number} {area:.4f} {perimeter:.4f}")


if __name__ == "__main__":
    main()
