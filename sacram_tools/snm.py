"""Hold static noise margin from the two transfer curves of one cell."""

import os
import sys

import numpy as np


def read_curves(path):
    """Read the wrdata file of the bench.

    wrdata writes each vector beside its own sweep, so there are eight
    columns: q and qb with q forced, then q and qb with qb forced.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 8:
        raise ValueError(f"{path}: expected at least 10 rows of 8 columns, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-numeric samples")
    return data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def lobes(q_in, qb_out, q_out, qb_in):
    """Side of the largest square in each butterfly lobe, in volts.

    The first curve is qb as a function of a forced q, the second q as a
    function of a forced qb. Both are rotated by 45 degrees, so that the
    diagonal of a square is the vertical gap between them.
    """
    root2 = np.sqrt(2.0)
    u1 = (q_in - qb_out) / root2
    v1 = (q_in + qb_out) / root2
    u2 = (q_out - qb_in) / root2
    v2 = (q_out + qb_in) / root2

    order1 = np.argsort(u1)
    order2 = np.argsort(u2)
    low = max(u1.min(), u2.min())
    high = min(u1.max(), u2.max())
    if not high > low:
        raise ValueError("transfer curves do not overlap")
    u = np.linspace(low, high, 4001)
    gap = np.interp(u, u1[order1], v1[order1]) - np.interp(u, u2[order2], v2[order2])

    # Upper-left lobe holds q low, lower-right lobe holds q high
    return gap.max() / root2, -gap.min() / root2


def snm(q_in, qb_out, q_out, qb_in):
    return min(lobes(q_in, qb_out, q_out, qb_in))


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        path = os.path.join(os.environ["SIGNOFF_DIR"], "butterfly.txt")
    low_lobe, high_lobe = lobes(*read_curves(path))
    print(f"snm_q0_mv = {low_lobe * 1e3:.2f}")
    print(f"snm_q1_mv = {high_lobe * 1e3:.2f}")
    print(f"snm_mv = {min(low_lobe, high_lobe) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
