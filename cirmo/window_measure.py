# ----------------------------------------------------------------------------
# window_measure.py : sel edges against the ring's crossings
# ----------------------------------------------------------------------------
import numpy as np


def _edges(values, name, ordered=True):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError(f"{name} holds no edge")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds an edge that is not a number")
    if ordered and np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def nearest_distance(edges, crossings, name="crossings"):
    """Distance of each edge from the nearest crossing, in the units given."""
    edges = _edges(edges, "edges", ordered=False)
    crossings = _edges(crossings, name)
    return np.min(np.abs(edges[:, None] - crossings[None, :]), axis=1)


def delay_after(edges, crossings, name="crossings"):
    """Time from the last crossing before each edge to that edge.

    An edge with no crossing ahead of it has no delay, so it is an error."""
    edges = _edges(edges, "edges", ordered=False)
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


def pair_windows(rises, falls, after=0.0):
    """(opening, closing) of each window that opens after `after` and closes in the record.

    A fall ahead of the first rise closes a window opened before `after`, so
    it is dropped."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1:
        raise ValueError("sel edges must be 1-D")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise ValueError("a sel edge is not a number")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0):
        raise ValueError("sel edges are not strictly increasing")
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError(f"no window opens after {after:.6g} s")
    falls = falls[falls > rises[0]]
    count = min(rises.size, falls.size)
    if count == 0:
        raise ValueError("no window closes after it opens")
    rises, falls = rises[:count], falls[:count]
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise ValueError("sel rises and falls do not alternate")
    return rises, falls


def nearest_reference(opening, closing, references):
    """Index of the reference edge nearest the centre of each window."""
    opening = _edges(opening, "opening edges")
    closing = _edges(closing, "closing edges")
    references = _edges(references, "reference edges")
    if opening.size != closing.size:
        raise ValueError(f"{opening.size} openings for {closing.size} closings")
    centre = (opening + closing) / 2
    return np.abs(centre[:, None] - references[None, :]).argmin(axis=1)


def sample_after(closing, samples):
    """The first sample time after each window's closing edge.

    A window with no sample after it has no reading, so it is an error."""
    closing = _edges(closing, "closing edges")
    samples = _edges(samples, "sample times")
    index = np.searchsorted(samples, closing, side="right")
    if np.any(index >= samples.size):
        raise ValueError(f"no sample after the window that closes at "
                         f"{closing[index >= samples.size][0]:.6g} s")
    return samples[index]


def within_spans(opening, closing, spans):
    """Whether each window opens and closes inside one (start, stop) span."""
    opening = _edges(opening, "opening edges")
    closing = _edges(closing, "closing edges")
    if opening.size != closing.size:
        raise ValueError(f"{opening.size} openings for {closing.size} closings")
    spans = np.asarray(spans, dtype=float)
    if spans.ndim != 2 or spans.shape[0] == 0 or spans.shape[1] != 2:
        raise ValueError("spans must be (start, stop) pairs")
    if not np.all(np.isfinite(spans)) or np.any(spans[:, 1] <= spans[:, 0]):
        raise ValueError("a span is not a number or ends before it starts")
    inside = ((spans[None, :, 0] <= opening[:, None]) & (closing[:, None] <= spans[None, :, 1]))
    return inside.any(axis=1)
