"""Placement check of the gm1 array."""

import argparse
import re
import sys

import klayout.db as db

# units in each group, and how the instance names give the group (xf1, xb2u3)
GROUPS = {"f": 4, "b0": 1, "b1": 2, "b2": 4, "b3": 8}
UNIT_NAME = re.compile(r"^x(f|b[0-3]u)(\d+)$")
UNIT_CELL = "gm1_unit"
SLOT_CELLS = ("gm1_unit", "gm1_dummy")
EDGE_PREFIX = "gm1_edge"

# A point-symmetric placement puts every centroid on the centre to within the 5 nm grid, while moving
# one unit of the largest group by one slot moves that group's centroid by a unit width over 8 (3.5 um).
TOLERANCE_UM = 0.05

# An edge dummy may stand this far from the slots or from its neighbour, because cell margins hold no shapes.
EDGE_GAP_UM = 2.0


class PlacementError(Exception):
    pass


def read_top(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PlacementError(f"cannot read {path}: {error}") from None
    if not layout.has_cell(top_name):
        raise PlacementError(f"{path} has no cell {top_name}")
    return layout, layout.cell(top_name)


def instances(top):
    """Each instance of the top cell as name, cell name and box in um."""
    found = []
    for instance in top.each_inst():
        name = instance.property(61)
        box = instance.dbbox()
        found.append((name, instance.cell.name, (box.left, box.bottom, box.right, box.top)))
    return found


def group_of(name):
    match = UNIT_NAME.match(name or "")
    if not match:
        return None
    return match.group(1).rstrip("u")


def covered(intervals, low, high):
    """True if the intervals cover low to high, leaving no gap wider than a cell margin."""
    reach = low
    for start, end in sorted(intervals):
        if start > reach + EDGE_GAP_UM:
            return False
        reach = max(reach, end)
    return reach >= high - EDGE_GAP_UM


def check(path, top_name="gm1"):
    """Returns the list of failures; prints each group's offset and each edge as it goes."""
    _, top = read_top(path, top_name)
    placed = instances(top)
    failures = []

    # units and their groups
    members = {group: [] for group in GROUPS}
    slots = []
    for name, cell, box in placed:
        if cell in SLOT_CELLS:
            slots.append(box)
        if cell != UNIT_CELL:
            continue
        group = group_of(name)
        if group is None:
            failures.append(f"unit instance {name!r} names no group")
            continue
        members[group].append(box)
    if not slots:
        raise PlacementError(f"{top_name} in {path} holds no {UNIT_CELL}")
    for group, count in GROUPS.items():
        if len(members[group]) != count:
            failures.append(f"group {group} has {len(members[group])} units, not {count}")

    # centroids against the centre of the array of slots
    left = min(box[0] for box in slots)
    bottom = min(box[1] for box in slots)
    right = max(box[2] for box in slots)
    top_edge = max(box[3] for box in slots)
    centre = ((left + right) / 2, (bottom + top_edge) / 2)
    print(f"placement: array {right - left:.3f} x {top_edge - bottom:.3f} um, centre ({centre[0]:.3f}, {centre[1]:.3f})")
    for group, boxes in members.items():
        if not boxes:
            continue
        x = sum((box[0] + box[2]) / 2 for box in boxes) / len(boxes)
        y = sum((box[1] + box[3]) / 2 for box in boxes) / len(boxes)
        offset = ((x - centre[0]) ** 2 + (y - centre[1]) ** 2) ** 0.5
        print(f"placement: group {group}, {len(boxes)} units, centroid {offset:.3f} um from the centre")
        if offset > TOLERANCE_UM:
            failures.append(f"group {group} centroid is {offset:.3f} um from the array's centre")

    # dummies along every edge
    edges = [box for name, cell, box in placed if cell.startswith(EDGE_PREFIX)]
    def near(gap):
        return -TOLERANCE_UM <= gap <= EDGE_GAP_UM

    sides = {
        "left": ([(b[1], b[3]) for b in edges if near(left - b[2])], bottom, top_edge),
        "right": ([(b[1], b[3]) for b in edges if near(b[0] - right)], bottom, top_edge),
        "bottom": ([(b[0], b[2]) for b in edges if near(bottom - b[3])], left, right),
        "top": ([(b[0], b[2]) for b in edges if near(b[1] - top_edge)], left, right),
    }
    for side, (intervals, low, high) in sides.items():
        closed = covered(intervals, low, high)
        print(f"placement: {side} edge {'closed' if closed else 'open'} by {len(intervals)} dummies")
        if not closed:
            failures.append(f"the {side} edge of the array is not closed by dummies")
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", default="gm1")
    options = parser.parse_args()
    try:
        failures = check(options.gds, options.top)
    except PlacementError as error:
        print(f"placement: FAIL {error}")
        return 1
    for failure in failures:
        print(f"placement: FAIL {failure}")
    if failures:
        return 1
    print("placement: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
