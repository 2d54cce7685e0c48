# ------------------------------------------------------------------------------------------
# fit.py  Least-squares spline fits of the AM/AM and AM/PM
# ------------------------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import make_lsq_spline

FIT_DEGREE      = 3
KNOT_SPACING_DB = 3.0


def interior_knots(x, spacing):
    """Knots spaced about spacing apart, each interval holding data."""
    count = max(int(round((x[-1] - x[0]) / spacing)), 1)
    knots = list(np.linspace(x[0], x[-1], count + 1)[1:-1])
    kept = []
    for knot in knots:
        start = kept[-1] if kept else x[0]
        if np.any((x > start) & (x < knot)):
            kept.append(knot)
    if kept and not np.any(x > kept[-1]):
        kept.pop()
    return kept


def fit_curve(x, y, degree=FIT_DEGREE, spacing=KNOT_SPACING_DB):
    """Least-squares spline of y(x) with fewer coefficients than points."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3:
        raise ValueError(f"{len(x)} points are too few for a least-squares fit")

    # Fewer knots, then a lower degree, until the fit has fewer coefficients than points
    inner = interior_knots(x, spacing)
    while inner and len(inner) + degree + 1 >= len(x):
        inner = interior_knots(x, (x[-1] - x[0]) / len(inner))
    degree = min(degree, len(x) - 2)

    knots = np.r_[[x[0]] * (degree + 1), inner, [x[-1]] * (degree + 1)]
    return make_lsq_spline(x, y, knots, k=degree)
