# Emetra layout: implant enclosure check

"""Check that each source/drain implant encloses its diffusions and taps by 0.125 um.

The kit's rules nsd.5a and psd.5a, which the sign-off's DRC does not report. Outside the n-well,
diffusion takes n+ (nsdm) and taps p+ (psdm); inside it, the other way round.

    python layout/implant_check.py build/gds/delay_line.gds build/gds/delay_line_half.gds
"""

import os
import sys

import klayout.db as kdb

ENCLOSURE_UM = 0.125
NWELL, DIFF, TAP, NSDM, PSDM = (64, 20), (65, 20), (65, 44), (93, 44), (94, 20)

# Rule, the implant, and what it encloses: (layer, inside the n-well?) pairs
RULES = (
    ("nsd.5a", NSDM, ((DIFF, False), (TAP, True))),
    ("psd.5a", PSDM, ((DIFF, True), (TAP, False))),
)


def misses(path):
    """Each rule's misses in the top cell of a GDS: {rule: [(x um, y um, enclosure um), ...]}.
    Raises ValueError on a file that is missing, unreadable or has no diffusion."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as err:
        raise ValueError(f"{path}: not readable as layout: {err}") from None
    if layout.cells() == 0:
        raise ValueError(f"{path}: no cell")
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).merged()

    if region(DIFF).is_empty():
        raise ValueError(f"{path}: no diffusion in {top.name}")
    nwell = region(NWELL)
    dbu = layout.dbu
    found = {}
    for rule, implant, parts in RULES:
        inner = kdb.Region()
        for layer, in_well in parts:
            inner += region(layer) & nwell if in_well else region(layer) - nwell
        inner.merge()
        outer = region(implant)
        rows = []
        # Parts left outside the implant (enclosure 0), then edges enclosed by less than the rule
        for poly in (inner - outer).each():
            box = poly.bbox()
            rows.append((box.center().x * dbu, box.center().y * dbu, 0.0))
        for pair in outer.enclosing_check(inner, round(ENCLOSURE_UM / dbu)).each():
            gap = pair.distance() * dbu
            box = pair.bbox()
            rows.append((box.center().x * dbu, box.center().y * dbu, gap))
        found[rule] = sorted(rows)
    return found


def main(paths):
    if not paths:
        print("implant_check: no GDS given")
        return 2
    status = 0
    for path in paths:
        try:
            found = misses(path)
        except ValueError as err:
            print(f"implant_check: {err}")
            return 2
        for rule, rows in found.items():
            for x, y, gap in rows:
                print(f"implant_check: {path}: {rule} at ({x:.3f}, {y:.3f}) um: enclosure {gap:.3f} um"
                      f" < {ENCLOSURE_UM} um")
                status = 1
        total = sum(len(rows) for rows in found.values())
        print(f"implant_check: {path}: {total} misses of {', '.join(found)}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
