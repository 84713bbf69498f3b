#!/usr/bin/env python3
"""Read static noise margin from the two half-cell transfer curves of benches/snm.sp.

The butterfly is drawn in the (q, qb) plane. Each curve is mapped to the axes rotated
by 45 degrees (u = q - qb, w = q + qb), where both become single-valued in u. The side
of the largest square in a lobe is half the largest w gap between the curves there,
and the margin is the side of the smaller lobe. Only stretches of u bounded by a crossing
of the curves at both ends count as lobes, so the short tails beyond the stable points are
left out and a cell with a single stable point has a margin of 0.
"""

import os
import sys

import numpy as np

GRID_POINTS = 4001
TOUCH = 1e-6


def read_curve(path):
    """Sweep and response columns of one wrdata file, sweep ascending."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise ValueError(f"{path}: expected two columns and at least 10 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    sweep, response = data[:, 0], data[:, 1]
    if not np.all(np.diff(sweep) > 0):
        raise ValueError(f"{path}: sweep is not strictly ascending")
    return sweep, response


def lobe_squares(q_forced, qb_response, qb_forced, q_response):
    """Sides (V) of the largest squares in the two lobes, the lobe with q high first."""
    # right half: points (q, f(q)); left half: points (g(qb), qb)
    u_right = q_forced - qb_response
    w_right = q_forced + qb_response
    u_left = q_response - qb_forced
    w_left = q_response + qb_forced

    # both halves are monotonic in u; sort so that np.interp sees ascending abscissae
    order_right = np.argsort(u_right)
    order_left = np.argsort(u_left)
    low = max(u_right.min(), u_left.min())
    high = min(u_right.max(), u_left.max())
    if not high > low:
        raise ValueError("the two curves share no range in q - qb")
    u = np.linspace(low, high, GRID_POINTS)
    gap = (np.interp(u, u_right[order_right], w_right[order_right])
           - np.interp(u, u_left[order_left], w_left[order_left]))

    # q high lies at u > 0, where the left half (q = g(qb)) runs outside the right half
    sign = np.where(np.abs(gap) < TOUCH, 0, np.sign(gap))
    q_high_lobe = q_low_lobe = 0.0
    start = 0
    while start < len(u):
        end = start
        while end + 1 < len(u) and sign[end + 1] == sign[start]:
            end += 1
        enclosed = start > 0 and end < len(u) - 1
        if enclosed and sign[start] < 0:
            q_high_lobe = max(q_high_lobe, np.max(-gap[start:end + 1]) / 2)
        if enclosed and sign[start] > 0:
            q_low_lobe = max(q_low_lobe, np.max(gap[start:end + 1]) / 2)
        start = end + 1
    return q_high_lobe, q_low_lobe


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        q_forced, qb_response = read_curve(os.path.join(folder, "snm_right.txt"))
        qb_forced, q_response = read_curve(os.path.join(folder, "snm_left.txt"))
        lobes = lobe_squares(q_forced, qb_response, qb_forced, q_response)
    except ValueError as error:
        print(f"snm_post: {error}", file=sys.stderr)
        return 1
    print(f"read_snm_mv = {1000 * min(lobes):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
