"""Stripline cross-section solver"""

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as sparse_linalg

EPSILON_0 = 8.8541878128e-12
MU_0 = 4e-7 * np.pi

# Mesh grading near every edge
STEP_FRACTION = 1 / 60
GROWTH = 1.15
SIDE_MARGIN = 6


def graded_segment(start, end, step_min, step_max):
    """Points from start to end, finest at both ends, growing by GROWTH towards the middle."""
    length = end - start
    steps = []
    step = step_min
    while sum(steps) + step < length / 2:
        steps.append(step)
        step = min(step * GROWTH, step_max)
    offsets = np.concatenate([[0.0], np.cumsum(steps)])
    points = np.unique(np.concatenate([start + offsets, end - offsets]))

    # Drop a sliver left where the two halves meet
    keep = np.concatenate([[True], np.diff(points) > 0.5 * step_min])
    keep[-1] = True
    points = points[keep]
    if len(points) > 2 and points[-1] - points[-2] < 0.5 * step_min:
        points = np.delete(points, -2)
    return points


def graded_axis(edges, step_min, step_max):
    """Mesh lines through every edge, graded between neighbouring edges."""
    edges = np.unique(np.round(np.asarray(edges, dtype=float), 12))
    parts = [graded_segment(a, b, step_min, step_max)[:-1] for a, b in zip(edges[:-1], edges[1:])]
    return np.concatenate(parts + [edges[-1:]])


def laplacian(x, y):
    """Finite-volume Laplacian of a vacuum-filled rectilinear grid, sides insulating."""
    nx, ny = len(x), len(y)
    index = np.arange(nx * ny).reshape(nx, ny)
    dx, dy = np.diff(x), np.diff(y)

    # Flux weights: face length over node distance
    half_dy = np.concatenate([[0.0], dy / 2]) + np.concatenate([dy / 2, [0.0]])
    half_dx = np.concatenate([[0.0], dx / 2]) + np.concatenate([dx / 2, [0.0]])
    weight_x = half_dy[None, :] / dx[:, None]
    weight_y = half_dx[:, None] / dy[None, :]

    first = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    second = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    weight = np.concatenate([weight_x.ravel(), weight_y.ravel()])
    rows = np.concatenate([first, second, first, second])
    cols = np.concatenate([first, second, second, first])
    values = np.concatenate([weight, weight, -weight, -weight])
    return sparse.coo_matrix((values, (rows, cols)), shape=(nx * ny, nx * ny)).tocsr()


def shifted(mask, di, dj):
    """mask[i + di, j + dj], False outside the grid."""
    out = np.zeros_like(mask)
    nx, ny = mask.shape
    out[max(-di, 0):nx - max(di, 0), max(-dj, 0):ny - max(dj, 0)] = \
        mask[max(di, 0):nx - max(-di, 0), max(dj, 0):ny - max(-dj, 0)]
    return out


def surface_lengths(x, y, metal):
    """Length of exposed metal surface that each metal node stands for."""
    open_space = ~metal
    right = np.concatenate([np.diff(x) / 2, [0.0]])
    left = np.concatenate([[0.0], np.diff(x) / 2])
    up = np.concatenate([np.diff(y) / 2, [0.0]])
    down = np.concatenate([[0.0], np.diff(y) / 2])

    # Half intervals along the metal, counted once per exposed direction
    along_x = shifted(metal, 1, 0) * right[:, None] + shifted(metal, -1, 0) * left[:, None]
    along_y = shifted(metal, 0, 1) * up[None, :] + shifted(metal, 0, -1) * down[None, :]
    faces_y = shifted(open_space, 0, 1) | shifted(open_space, 0, -1)
    faces_x = shifted(open_space, 1, 0) | shifted(open_space, -1, 0)
    return metal * (faces_y * along_x + faces_x * along_y)


def solve_stripline(lines, shields, height_total):
    """Vacuum capacitance matrix and node charges of lines between two planes.

    lines and shields are rectangles (x_left, x_right, y_bottom, y_top) in metres. The planes
    lie at y = 0 and y = height_total, and the shields are tied to them.
    """
    rectangles = list(lines) + list(shields)
    x_edges = [r[0] for r in rectangles] + [r[1] for r in rectangles]
    margin = SIDE_MARGIN * height_total
    x_edges += [min(x_edges) - margin, max(x_edges) + margin]
    y_edges = [0.0, height_total] + [r[2] for r in rectangles] + [r[3] for r in rectangles]
    smallest = min(np.diff(np.unique(np.round(x_edges, 12))).min(),
                   np.diff(np.unique(np.round(y_edges, 12))).min())
    step_min = STEP_FRACTION * smallest
    x = graded_axis(x_edges, step_min, height_total / 4)
    y = graded_axis(y_edges, step_min, height_total / 4)

    # Owner of each node: -1 free, 0 ground, k + 1 line k
    tolerance = 1e-3 * step_min
    owner = -np.ones((len(x), len(y)), dtype=int)
    owner[:, 0] = 0
    owner[:, -1] = 0
    for number, (x0, x1, y0, y1) in enumerate(rectangles):
        inside = ((x[:, None] >= x0 - tolerance) & (x[:, None] <= x1 + tolerance)
                  & (y[None, :] >= y0 - tolerance) & (y[None, :] <= y1 + tolerance))
        owner[inside] = number + 1 if number < len(lines) else 0

    # Solve once per line at 1 V, others and ground at 0 V
    stiffness = laplacian(x, y)
    flat_owner = owner.ravel()
    free = np.flatnonzero(flat_owner < 0)
    fixed = np.flatnonzero(flat_owner >= 0)
    factor = sparse_linalg.splu(stiffness[free][:, free].tocsc())
    coupling = stiffness[free][:, fixed]
    count = len(lines)
    capacitance = np.zeros((count, count))
    node_charge = np.zeros((count, len(flat_owner)))
    for line in range(count):
        potential = np.zeros(len(flat_owner))
        potential[flat_owner == line + 1] = 1.0
        potential[free] = factor.solve(-(coupling @ potential[fixed]))
        charge = EPSILON_0 * (stiffness @ potential)
        charge[free] = 0.0
        node_charge[line] = charge
        for other in range(count):
            capacitance[other, line] = charge[flat_owner == other + 1].sum()

    lengths = surface_lengths(x, y, owner >= 0).ravel()
    return {"capacitance_vacuum": capacitance, "node_charge": node_charge, "surface_length": lengths,
            "nodes": (len(x), len(y))}


def inductance_matrix(capacitance_vacuum):
    """External inductance per metre from the vacuum capacitance, L = mu0 eps0 C0^-1."""
    return MU_0 * EPSILON_0 * np.linalg.inv(capacitance_vacuum)


def skin_coefficient(solution, resistivity):
    """High-frequency resistance per metre and root hertz of each line, plane return included.

    A perfect conductor's surface current density follows its surface charge density in the
    vacuum solution, so R = Rsurf * sum(q_n^2 / length_n) for a line carrying unit charge with
    the return in the planes and shields, where Rsurf = sqrt(pi f mu0 rho).
    """
    unit_charge = np.linalg.inv(solution["capacitance_vacuum"])
    exposed = solution["surface_length"] > 0
    lengths = solution["surface_length"][exposed]
    coefficients = []
    for line in range(len(unit_charge)):
        charge = unit_charge[:, line] @ solution["node_charge"]
        coefficients.append(np.sum(charge[exposed] ** 2 / lengths))
    return np.sqrt(np.pi * MU_0 * resistivity) * np.array(coefficients)
