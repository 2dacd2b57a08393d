# ----------------------------------------------------------------------------
# window_measure.py : sel edges against the ring's crossings
# ----------------------------------------------------------------------------
import numpy as np


def _edges(values, name):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name} holds no edge")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds an edge that is not a number")
    return np.sort(edges)


def nearest_distance(edges, crossings, name="crossings"):
    """Distance of each edge from the nearest crossing, in the units given."""
    edges = _edges(edges, "edges")
    crossings = _edges(crossings, name)
    return np.min(np.abs(edges[:, None] - crossings[None, :]), axis=1)


def delay_after(edges, crossings, name="crossings"):
    """Time from the last crossing before each edge to that edge.

    An edge with no crossing ahead of it has no delay, so it is an error."""
    edges = _edges(edges, "edges")
    crossings = _edges(crossings, name)
    index = np.searchsorted(crossings, edges) - 1
    if np.any(index < 0):
        raise ValueError(f"an edge at {edges[index < 0][0]:.6g} s comes before every crossing")
    return edges - crossings[index]


def select_margins(opening, closing, stage1, feedback, period):
    """Least distances of the sel edges from the ring's crossings.

    Returns the least distance in seconds from either crossing set, the least
    distance from the feedback crossings as a share of the period, and the
    shortest and longest delay from the last stage-1 crossing to a sel edge."""
    if not period > 0:
        raise ValueError(f"period must be positive, got {period}")
    edges = np.concatenate([_edges(opening, "opening edges"), _edges(closing, "closing edges")])
    from_stage1 = nearest_distance(edges, stage1, "stage-1 crossings")
    from_feedback = nearest_distance(edges, feedback, "feedback crossings")
    delays = delay_after(edges, stage1, "stage-1 crossings")
    return {"margin": float(min(from_stage1.min(), from_feedback.min())),
            "feedback_margin_t": float(from_feedback.min() / period),
            "delay_min": float(delays.min()), "delay_max": float(delays.max())}
