# ----------------------------------------------------------------------------
# spacing.py      Gaps between neighbouring front points
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from lompar.nbi import FrontError

CLUSTER = 0.25          # a gap below this share of the mean gap is clustered


@dataclass
class Spacing:
    name:      str
    indices:   list
    gaps:      np.ndarray
    mean:      float
    ratio:     float
    clustered: list


def spacing(name, indices, values):
    """Gaps between neighbours in normalised objectives.

    With two objectives the points are taken in order of the first and each
    gap lies between neighbours. With more, each point's gap is the distance
    to its nearest other point. A point whose nearest gap is below a quarter
    of the mean gap is clustered.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or len(values) < 3 or len(values) != len(indices):
        raise FrontError(f"{name}: spacing needs three or more points, one value row each")
    if not np.all(np.isfinite(values)):
        raise FrontError(f"{name}: a point has a value that is not finite")
    if values.shape[1] == 2:
        ranked = np.argsort(values[:, 0], kind="stable")
        gaps = np.linalg.norm(np.diff(values[ranked], axis=0), axis=1)
        nearest = np.empty(len(values))
        nearest[ranked] = np.minimum(np.append(gaps, np.inf), np.insert(gaps, 0, np.inf))
    else:
        distance = np.linalg.norm(values[:, None, :] - values[None, :, :], axis=2)
        np.fill_diagonal(distance, np.inf)
        nearest = distance.min(axis=1)
        gaps = nearest
    mean = float(np.mean(gaps))
    smallest = float(np.min(gaps))
    ratio = float(np.max(gaps) / smallest) if smallest > 0 else float("inf")
    clustered = [indices[place] for place in range(len(values))
                 if nearest[place] < CLUSTER * mean]
    return Spacing(name, list(indices), gaps, mean, ratio, sorted(clustered))


def describe(result):
    gaps = " ".join(f"{gap:.4f}" for gap in result.gaps)
    clustered = (f"{len(result.clustered)} clustered (points "
                 + ", ".join(str(index) for index in result.clustered) + ")"
                 if result.clustered else "none clustered")
    return (f"{result.name}: {len(result.indices)} points, gaps {gaps}, mean {result.mean:.4f}, "
            f"largest/smallest {result.ratio:.3g}, {clustered}")
