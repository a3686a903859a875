"""Distance from every part of N+ active outside NWell to a substrate tie (rule LU.b, 20 um).

The kit's KLayout deck passes a FET when any part of it lies within 20 um of a tie; the rule
asks it of every part. This measures every part. It derives the layers as the deck does: N+
active is active under neither pSD nor nSD:block, PWell is all that is not NWell or
PWell:block, and a tie is p+ active in PWell. It grows the ties in 0.5 um octagonal steps, as
the deck does, and reports the N+ active left uncovered at 20 um and the growth that covers
all of it. The deck's tie layer holds the npn13G2 PCell's own p+ ring, which has no contact;
--contacted counts only ties that hold a contact.

    python3 layout/substrate_ties.py build/gds/driver_core.gds [--contacted]

Exit status 0 when every part is within the limit, 1 when a part is not, 2 when the layout
can't be read or holds no N+ active or no tie.
"""
import sys

import klayout.db as db

LIMIT_UM = 20.0
STEP_UM = 0.5
ACTIV, CONT, PSD, NSD_BLOCK = (1, 0), (6, 0), (14, 0), (7, 21)
NWELL, PWELL_BLOCK = (31, 0), (46, 21)


class TieError(Exception):
    pass


def layer(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def measure(path, limit_um=LIMIT_UM, step_um=STEP_UM, contacted=False):
    """Return (far, reach): the N+ active boxes beyond limit_um of a tie, in um, and the
    growth of the ties in um that covers all N+ active."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise TieError(f"can't read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise TieError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]
    activ = layer(layout, top, ACTIV)
    psd = layer(layout, top, PSD)
    pwell = db.Region(top.bbox()) - layer(layout, top, NWELL) - layer(layout, top, PWELL_BLOCK)
    ties = (activ & psd) & pwell
    if contacted:
        ties = ties.interacting(layer(layout, top, CONT))
    n_active = (activ - (psd + layer(layout, top, NSD_BLOCK))) & pwell
    if n_active.is_empty():
        raise TieError(f"{path}: no N+ active outside NWell")
    if ties.is_empty():
        raise TieError(f"{path}: no substrate tie")
    step = int(round(step_um / layout.dbu))
    grown, reach, far = ties, 0.0, None
    while True:
        left = n_active - grown
        if far is None and reach >= limit_um - 1e-9:
            far = [box.to_dtype(layout.dbu) for box in (p.bbox() for p in left.each())]
        if left.is_empty():
            return (far or []), reach
        grown = grown.sized(step, step, 2)
        reach += step_um


def main(argv):
    args = [arg for arg in argv[1:] if arg != "--contacted"]
    contacted = len(args) < len(argv) - 1
    if len(args) != 1 or args[0].startswith("-"):
        print("usage: substrate_ties.py LAYOUT.gds [--contacted]")
        return 2
    try:
        far, reach = measure(args[0], contacted=contacted)
    except TieError as error:
        print(f"FAIL substrate_ties: {error}")
        return 2
    kind = "contacted tie" if contacted else "tie"
    for box in far:
        print(f"  N+ active beyond {LIMIT_UM:g} um of a {kind}: {box}")
    verdict = "PASS" if not far else "FAIL"
    print(f"{verdict} substrate_ties: every part of N+ active within {reach:g} um of a {kind} "
          f"(limit {LIMIT_UM:g} um, ties grown in {STEP_UM:g} um steps)")
    return 0 if not far else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
