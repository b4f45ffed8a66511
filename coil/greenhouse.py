"""Segment inductances by Greenhouse's sum."""

import functools

import numpy as np

MU0_4PI = 1e-7       # H/m
UM = 1e-6
GMD_SELF = 0.2235    # of (width + thickness), a bar's own geometric mean distance


def segments(points):
    """Straight pieces of a Manhattan polyline as rows (axis, offset, start, end).

    Axis 0 runs along x at y = offset, axis 1 along y at x = offset; a piece
    runs from start to end, so its sign is its current's direction."""
    points = np.asarray(points, dtype=float)
    rows = []
    for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]):
        if x0 == x1 and y0 == y1:
            continue
        if y0 == y1:
            rows.append((0, y0, x0, x1))
        elif x0 == x1:
            rows.append((1, x0, y0, y1))
        else:
            raise ValueError(f"piece from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
    return np.array(rows, dtype=float).reshape(-1, 4)


def neumann(a1, a2, b1, b2, distance):
    """Neumann's double integral of 1/r over two parallel filaments, in um."""
    def primitive(u):
        return u * np.arcsinh(u / distance) - np.sqrt(u * u + distance * distance)
    return primitive(a2 - b1) - primitive(a1 - b1) - primitive(a2 - b2) + primitive(a1 - b2)


def strip_gmd(distance, width):
    """Geometric mean distance of two equal side-by-side strips, centres apart by distance.

    Greenhouse's series in (width / distance), used where the strips do not overlap."""
    ratio = (width / distance) ** 2
    series = ratio * (1 / 12 + ratio * (1 / 60 + ratio * (1 / 168 + ratio * (1 / 360
                                                                            + ratio / 660))))
    return distance * np.exp(-series)


def partial_matrix(rows, width, thickness):
    """Partial self and mutual inductances (H) of every pair of pieces, signed.

    rows may carry leading batch axes, (..., pieces, 4)."""
    axis, offset, start, end = np.moveaxis(rows, -1, 0)
    low = np.minimum(start, end)
    high = np.maximum(start, end)
    sign = np.sign(end - start)
    own = GMD_SELF * (width + thickness)

    def pair(values):
        return values[..., :, None], values[..., None, :]

    # distance between centre-lines, raised to the GMD of the strips
    first, second = pair(offset)
    apart = np.abs(first - second)
    wide = apart >= width
    distance = np.where(wide, strip_gmd(np.where(wide, apart, width), width), own)
    distance = np.maximum(distance, own)

    first_axis, second_axis = pair(axis)
    low_a, low_b = pair(low)
    high_a, high_b = pair(high)
    sign_a, sign_b = pair(sign)
    integral = neumann(low_a, high_a, low_b, high_b, distance)
    return np.where(first_axis == second_axis, MU0_4PI * UM * integral * sign_a * sign_b, 0.0)


@functools.lru_cache(maxsize=64)
def plan(axes, counts, mirrored):
    """Pairs of pieces along the same axis, each pair once, with their weights and the
    block of the matrix (first part, second part) each pair falls in."""
    axis = np.frombuffer(axes, dtype=float)
    owner = np.repeat(np.arange(len(counts)), counts)
    pairs = []
    for direction in (0, 1):
        members = np.flatnonzero(axis == direction)
        one, two = np.triu_indices(len(members))
        one, two = members[one], members[two]

        # a mirrored second half has the first half's own inductance
        keep = ~((owner[one] == 1) & (owner[two] == 1)) if mirrored \
            else np.ones(len(one), dtype=bool)
        one, two = one[keep], two[keep]
        weight = np.where(one == two, 1.0, 2.0)
        blocks = {(first, second): (owner[one] == first) & (owner[two] == second)
                  for first in range(len(counts)) for second in range(first, len(counts))}
        pairs.append((one, two, weight, blocks))
    return pairs


def matrix(parts, width, thickness, mirrored=False):
    """Self and mutual inductances (H) of any number of pieces of winding, (..., n, n).

    Every part may carry the same leading batch axes, with every batch member sharing
    one order of axes. Perpendicular pieces have no mutual inductance, so only pairs
    along the same axis are summed, each pair once. With mirrored, the second of two
    parts is the first's mirror image and its own inductance is not summed again."""
    if mirrored and len(parts) != 2:
        raise ValueError(f"mirrored needs two parts, not {len(parts)}")
    rows = np.concatenate(parts, axis=-2)
    counts = tuple(part.shape[-2] for part in parts)
    axes = np.ascontiguousarray(rows.reshape(-1, rows.shape[-2], 4)[0, :, 0]).tobytes()
    own = GMD_SELF * (width + thickness)
    size = len(parts)
    found = [[0.0] * size for _ in range(size)]
    for one, two, weight, blocks in plan(axes, counts, mirrored):
        a, b = rows[..., one, :], rows[..., two, :]

        # distance between centre-lines, raised to the GMD of the strips
        apart = np.abs(a[..., 1] - b[..., 1])
        wide = apart >= width
        distance = np.where(wide, strip_gmd(np.where(wide, apart, width), width), own)
        distance = np.maximum(distance, own)
        a_low, a_high = np.minimum(a[..., 2], a[..., 3]), np.maximum(a[..., 2], a[..., 3])
        b_low, b_high = np.minimum(b[..., 2], b[..., 3]), np.maximum(b[..., 2], b[..., 3])
        sign = np.sign(a[..., 3] - a[..., 2]) * np.sign(b[..., 3] - b[..., 2])
        terms = MU0_4PI * UM * weight * sign * neumann(a_low, a_high, b_low, b_high, distance)
        for (first, second), block in blocks.items():
            share = 1.0 if first == second else 0.5
            found[first][second] = found[first][second] + share * terms[..., block].sum(axis=-1)
    if mirrored:
        found[1][1] = found[0][0]
    for first in range(size):
        for second in range(first):
            found[first][second] = found[second][first]
    return np.stack([np.stack(np.broadcast_arrays(*row), axis=-1) for row in found], axis=-2)


def halves(first, second, width, thickness, mirrored=False):
    """Self inductance of each of two pieces of winding and their mutual inductance."""
    found = matrix((first, second), width, thickness, mirrored)
    return found[..., 0, 0], found[..., 1, 1], found[..., 0, 1]


def total(rows, width, thickness):
    return partial_matrix(rows, width, thickness).sum()


def square_spiral(outer, width, spacing, turns):
    """Centre-line of a plain square spiral wound inwards from its outer corner."""
    pitch = width + spacing
    side = outer - width
    x, y = -side / 2, -side / 2
    points = [(x, y)]
    lengths = [side, side, side]
    for index in range(3, 4 * turns):
        lengths.append(side - ((index - 1) // 2) * pitch)
    directions = [(1, 0), (0, 1), (-1, 0), (0, -1)]
    for index, length in enumerate(lengths):
        if length <= 0:
            raise ValueError(f"{turns} turns of {width} um do not fit in {outer} um")
        dx, dy = directions[index % 4]
        x, y = x + dx * length, y + dy * length
        points.append((x, y))
    return points
