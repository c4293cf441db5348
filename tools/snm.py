"""Hold static-noise margin of the Blarik bit cell from its butterfly curves.

The margin is that of Seevinck, List and Lohstroh ("Static-noise margin analysis of MOS SRAM cells",
IEEE JSSC 22(5), 1987): the side of the largest square nested in each lobe of the butterfly. With the
plane (x, y) = (V(Q), V(QB)) rotated by 45 degrees, u = (x - y)/sqrt(2) and v = (x + y)/sqrt(2), each
transfer curve is a function v(u); a square whose diagonal runs from one curve to the other along
+45 degrees has side |vQ(u) - vQB(u)|/sqrt(2), vQ being the curve that forces Q and vQB the one that
forces QB. The curves cross at the stable points and at the metastable point between them; each
stretch between crossings is a region where vQ - vQB keeps its sign, and its margin is the largest
side in it.

The lobe of a stored 0 (Q low, QB high: the lower u) is a region where vQ lies above vQB, and the
lobe of a stored 1 is a region beyond it where vQ lies below: in a bistable cell the sign runs
(-) + - (+) along u, the bracketed ones being the tails between a stable point and the ends of the
curves, which are no lobes (a stable point's loop gain below 1 gives its tail the sign opposite to
its lobe's; a tail may be missing where a stable point lies on or past an end). So the two lobes
are the + region and the later - region whose smaller margin is the largest of all such pairs, and
a cell with no such pair is not bistable (it has flipped): both margins are 0.

Butterfly file (as ngspice's wrdata writes it with wr_vecnames and wr_singlescale, twice appended):
  - blank lines, and lines starting with '#' or '*', are ignored;
  - a line whose first field is not a number is a header: it names the columns of the rows below it,
    and starts a curve. Names are taken case-insensitively, with any v( ) and instance prefix
    removed: v(xc.qb) is qb. Each curve has one column named q and one named qb; the one of them
    named first is the forced node (the input of the inverter whose transfer curve this is);
    other columns, such as the sweep, are ignored;
  - every row has as many numbers as its header has names;
  - two curves: one forcing q, one forcing qb, in either order, each swept either way across the
    whole supply (0 to the cell supply, which is the largest forced voltage in the file).

Command line: python3 tools/snm.py FILE prints "snm_mv = X", the smaller lobe in mV; on a missing,
empty, truncated or garbled file it prints the reason on stderr, prints no figure, and exits 1.
"""

import math
import sys

SQRT2 = math.sqrt(2.0)

# A forced node must reach within this share of the supply of both rails.
SPAN_TOLERANCE = 0.01
# Curve separations at most this share of the supply count as a crossing (touching curves).
ZERO_TOLERANCE = 1e-9


class ButterflyError(ValueError):
    """The butterfly file can't give a margin: missing, empty, truncated or garbled."""


def _node_name(column):
    name = column.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def _number(field, where):
    try:
        value = float(field)
    except ValueError:
        raise ButterflyError(f"{where}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise ButterflyError(f"{where}: '{field}' is not a finite number")
    return value


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def parse_butterfly(text, source="butterfly"):
    """Read the two transfer curves from the text of a butterfly file.

    Returns {forced node: [(v_q, v_qb), ...]} with the keys 'q' and 'qb', points in file order.
    """
    curves = []  # [forced node, index of q, index of qb, column count, points, header line number]
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        where = f"{source}, line {number}"
        if not fields or fields[0].startswith(("#", "*")):
            continue
        if not _is_number(fields[0]):
            names = [_node_name(field) for field in fields]
            if names.count("q") != 1 or names.count("qb") != 1:
                raise ButterflyError(f"{where}: a header must name one column q and one qb, got '{line.strip()}'")
            iq, iqb = names.index("q"), names.index("qb")
            curves.append(["q" if iq < iqb else "qb", iq, iqb, len(fields), [], number])
            continue
        if not curves:
            raise ButterflyError(f"{where}: numbers before any header naming the columns")
        forced, iq, iqb, width, points, _ = curves[-1]
        if len(fields) != width:
            raise ButterflyError(f"{where}: {len(fields)} columns where the header names {width}")
        values = [_number(field, where) for field in fields]
        points.append((values[iq], values[iqb]))

    if not curves:
        raise ButterflyError(f"{source}: no curve in the file (empty or no header)")
    for forced, _, _, _, points, number in curves:
        if len(points) < 2:
            raise ButterflyError(f"{source}, line {number}: the curve forcing {forced} has {len(points)} rows")
    forced_nodes = sorted(curve[0] for curve in curves)
    if forced_nodes != ["q", "qb"]:
        raise ButterflyError(
            f"{source}: need one curve forcing q and one forcing qb, found curves forcing {', '.join(forced_nodes)}"
        )
    return {curve[0]: curve[4] for curve in curves}


def _rotated(forced, points, supply):
    """One curve as (u, v) lists, u strictly rising; checks that it is a whole transfer curve."""
    index = 0 if forced == "q" else 1
    inputs = [point[index] for point in points]
    if inputs[-1] < inputs[0]:
        points = points[::-1]
        inputs = inputs[::-1]
    if any(later < earlier for earlier, later in zip(inputs, inputs[1:])):
        raise ButterflyError(f"the curve forcing {forced} is not a sweep: its forced voltage turns back")
    tolerance = SPAN_TOLERANCE * supply
    if inputs[0] > tolerance or inputs[-1] < supply - tolerance:
        raise ButterflyError(
            f"the curve forcing {forced} spans {inputs[0]:.4g} V to {inputs[-1]:.4g} V, "
            f"not the supply 0 to {supply:.4g} V: truncated"
        )
    outputs = [point[1 - index] for point in points]
    if min(outputs) < -tolerance or max(outputs) > supply + tolerance:
        raise ButterflyError(
            f"the curve forcing {forced} reads {min(outputs):.4g} V to {max(outputs):.4g} V, "
            f"outside the supply 0 to {supply:.4g} V: the sweep is truncated or the columns are garbled"
        )
    u = [(q - qb) / SQRT2 for q, qb in points]
    v = [(q + qb) / SQRT2 for q, qb in points]
    if forced == "qb":  # u falls as V(QB) rises
        u.reverse()
        v.reverse()
    for k in range(1, len(u)):
        if not u[k] > u[k - 1]:
            raise ButterflyError(
                f"the curve forcing {forced} is no inverter transfer curve: its output rises as fast as its "
                f"input near V(Q) = {points[k][0]:.4g} V, V(QB) = {points[k][1]:.4g} V"
            )
    return u, v


def _interpolate(us, vs, at):
    """Piecewise-linear v at each of the rising abscissae at (all within us)."""
    out = []
    k = 0
    for x in at:
        while k < len(us) - 2 and us[k + 1] < x:
            k += 1
        u0, u1 = us[k], us[k + 1]
        out.append(vs[k] + (vs[k + 1] - vs[k]) * (x - u0) / (u1 - u0))
    return out


def lobe_margins(curves):
    """Both lobes' margins in volts, (stored 0, stored 1), from parse_butterfly's curves.

    Both are 0 when the cell is not bistable.
    """
    supply = max(point[0 if forced == "q" else 1] for forced, points in curves.items() for point in points)
    if not supply > 0:
        raise ButterflyError("the forced voltages never rise above 0 V")
    ua, va = _rotated("q", curves["q"], supply)
    ub, vb = _rotated("qb", curves["qb"], supply)

    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    grid = sorted({low, high} | {u for u in ua + ub if low < u < high})
    gap = [a - b for a, b in zip(_interpolate(ua, va, grid), _interpolate(ub, vb, grid))]

    # Regions of one sign between crossings, in rising u: [sign, largest separation].
    zero = ZERO_TOLERANCE * supply
    regions = []
    previous = 0
    for d in gap:
        sign = 0 if abs(d) <= zero else (1 if d > 0 else -1)
        if sign and sign == previous:
            regions[-1][1] = max(regions[-1][1], abs(d))
        elif sign:
            regions.append([sign, abs(d)])
        previous = sign

    best = None
    for k, (sign, held0) in enumerate(regions):
        if sign > 0:
            for later, held1 in regions[k + 1:]:
                if later < 0 and (best is None or min(held0, held1) > min(best)):
                    best = (held0, held1)
    if best is None:
        return 0.0, 0.0
    return best[0] / SQRT2, best[1] / SQRT2


def read_margins(path):
    """Both lobes' margins in volts, (stored 0, stored 1), from a butterfly file."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise ButterflyError(f"{path}: can't be read ({error.strerror})") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise ButterflyError(f"{path}: not a text file") from None
    return lobe_margins(parse_butterfly(text, path))


def main(argv):
    args = argv[1:]
    name = "snm_mv"
    if len(args) == 3 and args[0] == "--name" and args[1].isidentifier():
        name = args[1]
        args = args[2:]
    if len(args) != 1:
        print("usage: python3 tools/snm.py [--name FIGURE] BUTTERFLY_FILE", file=sys.stderr)
        return 2
    try:
        stored0, stored1 = read_margins(args[0])
    except ButterflyError as error:
        print(f"snm.py: error: {error}", file=sys.stderr)
        return 1
    print(f"# lobes: stored 0 holds {stored0 * 1e3:.2f} mV, stored 1 holds {stored1 * 1e3:.2f} mV")
    print(f"{name} = {min(stored0, stored1) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
