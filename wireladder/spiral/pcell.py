# ============================================================================
# pcell.py  Centre lines of the kit's inductor pcells
# ============================================================================

# Runs under $PYTHON_EXE, whose klayout module draws the kit's pcells.
# Only the standard library is imported besides pya.

import argparse
import math
import os
import sys

LIBRARY   = "SG13_dev"
LEVELS    = ("TopMetal2", "TopMetal1")
VIA       = "TopVia2"
PURPOSE   = "drawing"
PIN       = "pin"
TOLERANCE = 0.005
COMMAND   = "$PYTHON_EXE wireladder/spiral/pcell.py {device} --out tests/fixtures/pcell_{device}.csv"


class PcellError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit pcells
# ----------------------------------------------------------------------------

def kit_library():
    root = os.environ.get("PDK_ROOT", "")
    base = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(base):
        raise PcellError(f"the kit's klayout python folder is not at {base}")
    sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api", "source", "python")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers the library
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise PcellError(f"the kit's pcell library {LIBRARY} did not register")
    return pya, library


def draw(device):
    pya, library = kit_library()
    declaration = library.layout().pcell_declaration(device)
    if declaration is None:
        raise PcellError(f"the kit's pcell library has no device '{device}'")
    defaults = {p.name: p.default for p in declaration.get_parameters()}
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(device, LIBRARY, {})
    shapes = {}
    for index in layout.layer_indexes():
        name = layout.get_info(index).name
        found = []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_polygon() or shape.is_box() or shape.is_path():
                polygon = shape.polygon.transformed(iterator.trans())
                found.append([(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.each_point_hull()])
            iterator.next()
        if found:
            shapes[name] = found
    return defaults, shapes


def micron(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    text = str(text).strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


# ----------------------------------------------------------------------------
# Plane geometry
# ----------------------------------------------------------------------------

def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


def to_segment(point, a, b):
    dx, dy = b[0] - a[0], b[1] - a[1]
    span = dx * dx + dy * dy
    share = 0.0 if span == 0 else max(0.0, min(1.0, ((point[0] - a[0]) * dx + (point[1] - a[1]) * dy) / span))
    return distance(point, (a[0] + share * dx, a[1] + share * dy)), share


def inside(point, polygon):
    edges = list(zip(polygon, polygon[1:] + polygon[:1]))
    if any(to_segment(point, a, b)[0] <= TOLERANCE for a, b in edges):
        return True
    crossings = 0
    for (x1, y1), (x2, y2) in edges:
        if (y1 > point[1]) != (y2 > point[1]):
            if point[0] < x1 + (point[1] - y1) * (x2 - x1) / (y2 - y1):
                crossings += 1
    return crossings % 2 == 1


def crossing(a, b, c, d):
    # Intersection of the lines through a-b and c-d, or None where parallel
    r = (b[0] - a[0], b[1] - a[1])
    s = (d[0] - c[0], d[1] - c[1])
    cross = r[0] * s[1] - r[1] * s[0]
    if abs(cross) < 1e-9 * math.hypot(*r) * math.hypot(*s):
        return None
    share = ((c[0] - a[0]) * s[1] - (c[1] - a[1]) * s[0]) / cross
    return (a[0] + share * r[0], a[1] + share * r[1])


# ----------------------------------------------------------------------------
# Centre line of one band polygon
# ----------------------------------------------------------------------------

def centre_line(points, width, label):
    # The pcell draws each trace as one side, an end cap, the other side and
    # the other cap, so pairing the two sides vertex by vertex gives the centre.
    n = len(points)
    caps = [k for k in range(n) if abs(distance(points[k], points[(k + 1) % n]) - width) <= 2 * TOLERANCE]
    found = []
    for first in caps:
        for second in caps:
            if second <= first:
                continue
            one = [points[(k) % n] for k in range(first + 1, second + 1)]
            other = [points[k % n] for k in range(second + 1, first + n + 1)][::-1]
            if len(one) == len(other) and len(one) >= 2:
                found.append([((p[0] + q[0]) / 2, (p[1] + q[1]) / 2) for p, q in zip(one, other)])
    if len(found) != 1:
        raise PcellError(f"{label}: {len(found)} ways to read the polygon as a band of width {width:g} um")
    line = found[0]
    # A band may step back along its own cap, which leaves a zero-length leg
    cleaned = [line[0]]
    for point in line[1:]:
        if distance(point, cleaned[-1]) > TOLERANCE:
            cleaned.append(point)
    return cleaned


# ----------------------------------------------------------------------------
# Joints between traces
# ----------------------------------------------------------------------------

class Trace:
    def __init__(self, level, polygon, line):
        self.level = level
        self.polygon = polygon
        self.line = line

    def end(self, side):
        return self.line[0] if side == 0 else self.line[-1]

    def leg(self, side):
        return (self.line[0], self.line[1]) if side == 0 else (self.line[-1], self.line[-2])

    def move(self, side, point):
        self.line[0 if side == 0 else -1] = point


def via_clusters(rectangles):
    clusters = []
    for rectangle in rectangles:
        xs, ys = [p[0] for p in rectangle], [p[1] for p in rectangle]
        box = [min(xs), min(ys), max(xs), max(ys)]
        for cluster in clusters:
            if box[0] <= cluster[2] + 1.5 and box[2] >= cluster[0] - 1.5 \
                    and box[1] <= cluster[3] + 1.5 and box[3] >= cluster[1] - 1.5:
                cluster[:] = [min(cluster[0], box[0]), min(cluster[1], box[1]),
                              max(cluster[2], box[2]), max(cluster[3], box[3])]
                break
        else:
            clusters.append(box)
    return clusters


def covered(point, clusters):
    return any(c[0] - TOLERANCE <= point[0] <= c[2] + TOLERANCE and
               c[1] - TOLERANCE <= point[1] <= c[3] + TOLERANCE for c in clusters)


def join(traces, clusters, device):
    vias = []
    done = set()
    for i, trace in enumerate(traces):
        for side in (0, 1):
            point = trace.end(side)
            for j, other in enumerate(traces):
                if j == i or (i, side, j) in done or not inside(point, other.polygon):
                    continue
                ends = [s for s in (0, 1) if inside(other.end(s), trace.polygon)]
                if ends:
                    other_side = min(ends, key=lambda s: distance(other.end(s), point))
                    a, b = trace.leg(side)
                    c, d = other.leg(other_side)
                    joint = crossing(a, b, c, d)
                    if joint is None:
                        joint = ((point[0] + other.end(other_side)[0]) / 2,
                                 (point[1] + other.end(other_side)[1]) / 2)
                else:
                    a, b = trace.leg(side)
                    best = min(range(len(other.line) - 1),
                               key=lambda k: to_segment(point, other.line[k], other.line[k + 1])[0])
                    joint = crossing(a, b, other.line[best], other.line[best + 1])
                    if joint is None:
                        raise PcellError(f"{device}: a trace meets another along its length, not across it")
                # Traces of two levels that overlap without a via only cross
                if trace.level != other.level and not covered(joint, clusters):
                    continue
                trace.move(side, joint)
                if ends:
                    other.move(other_side, joint)
                    done.add((j, other_side, i))
                else:
                    other.line.insert(best + 1, joint)
                done.add((i, side, j))
                if trace.level != other.level:
                    vias.append((joint, trace.level, other.level))
    return vias


# ----------------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------------

def extract(device):
    defaults, shapes = draw(device)
    width = micron(defaults["w"])
    traces = []
    for level in LEVELS:
        for k, polygon in enumerate(shapes.get(f"{level}.{PURPOSE}", [])):
            traces.append(Trace(level, polygon, centre_line(polygon, width, f"{device} {level} polygon {k}")))
    if not traces:
        raise PcellError(f"{device}: the pcell drew nothing on {', '.join(LEVELS)}")
    clusters = via_clusters(shapes.get(f"{VIA}.{PURPOSE}", []))
    vias = join(traces, clusters, device)

    ports = []
    for level in LEVELS:
        for rectangle in shapes.get(f"{level}.{PIN}", []):
            xs, ys = [p[0] for p in rectangle], [p[1] for p in rectangle]
            box = (min(xs), min(ys), max(xs), max(ys))
            centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            ends = [t.end(s) for t in traces if t.level == level for s in (0, 1)
                    if box[0] - TOLERANCE <= t.end(s)[0] <= box[2] + TOLERANCE
                    and box[1] - TOLERANCE <= t.end(s)[1] <= box[3] + TOLERANCE]
            if len(ends) != 1:
                raise PcellError(f"{device}: {level} pin at {centre} holds {len(ends)} trace ends")
            ports.append((level, ends[0]))
    return defaults, traces, vias, ports


def render(device, defaults, traces, vias, ports):
    rows = [f"# Generated by wireladder/spiral/pcell.py from the kit's {device} pcell at its default",
            "# parameters. Do not edit, rerun:",
            "# " + COMMAND.format(device=device)]
    for key in ("w", "s", "d", "nr_r", "lEstim", "rEstim"):
        rows.append(f"# parameter {key} = {defaults[key]}")
    rows.append("kind,level,x1_um,y1_um,x2_um,y2_um,width_um")
    width = micron(defaults["w"])
    for trace in traces:
        for a, b in zip(trace.line, trace.line[1:]):
            rows.append(f"segment,{trace.level},{a[0]:.4f},{a[1]:.4f},{b[0]:.4f},{b[1]:.4f},{width:.4f}")
    for point, upper, lower in vias:
        rows.append(f"via,{upper}:{lower},{point[0]:.4f},{point[1]:.4f},,,")
    for level, point in sorted(ports, key=lambda p: p[1][0]):
        rows.append(f"port,{level},{point[0]:.4f},{point[1]:.4f},,,")
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="$PYTHON_EXE wireladder/spiral/pcell.py")
    parser.add_argument("device", choices=("inductor2", "inductor3"))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = render(args.device, *extract(args.device))
    except PcellError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    partial = args.out + ".partial"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
