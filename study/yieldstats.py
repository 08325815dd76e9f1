"""Yield of a cell at a corner from its Monte Carlo samples, shown by margin."""

import math

import numpy as np
from scipy import stats

from spice import StudyError

YIELD = 0.9987
CONFIDENCE = 0.95
NORMAL_ALPHA = 0.01

# the figures whose rows make up the yield, and the row each is judged by
YIELD_FIGURES = (
    ("vdd_min_v", "{key}_flip"),
    ("rise_frac", "{key}_rise_threshold"),
    ("fall_frac", "{key}_fall_threshold"),
)
DELAY_FIGURE = ("tp_max_ps", "{key}_speed")


def share_z(rows=len(YIELD_FIGURES), yield_=YIELD):
    """Standard deviations each row needs so that the rows together keep the yield, with the
    failing share split evenly over the rows (a union bound)."""
    if rows < 1 or not 0 < yield_ < 1:
        raise StudyError(f"no share of yield {yield_} over {rows} rows")
    return float(stats.norm.isf((1 - yield_) / rows))


def tolerance_factor(count, z=None, confidence=CONFIDENCE):
    """One-sided normal tolerance factor: with this confidence, mean + k s bounds the share of
    the population below z standard deviations, for a sample of count."""
    z = share_z() if z is None else z
    if count < 3:
        raise StudyError(f"{count} samples give no tolerance factor")
    root = math.sqrt(count)
    return float(stats.nct.ppf(confidence, count - 1, z * root) / root)


def tolerance_factor_approx(count, z=None, confidence=CONFIDENCE):
    """The closed form of the NIST/SEMATECH e-Handbook of Statistical Methods, section 7.2.6.3,
    kept as a second opinion on the exact factor."""
    z = share_z() if z is None else z
    zc = float(stats.norm.isf(1 - confidence))
    a = 1 - zc * zc / (2 * (count - 1))
    b = z * z - zc * zc / count
    return (z + math.sqrt(z * z - a * b)) / a


def failure_bound(failures, count, confidence=CONFIDENCE):
    """Clopper-Pearson upper bound on the failing share."""
    if count < 1 or not 0 <= failures <= count:
        raise StudyError(f"{failures} failures of {count} samples")
    if failures == count:
        return 1.0
    return float(stats.beta.ppf(confidence, failures + 1, count - failures))


def limit_of(limits, row_name):
    """The row's bound and its sense: ('max', value) or ('min', value)."""
    found = [row for row in limits.get("spec", []) if row.get("name") == row_name]
    if len(found) != 1:
        raise StudyError(f"row {row_name} is not in the specification")
    row = found[0]
    bounds = [(sense, row[sense]) for sense in ("max", "min") if sense in row]
    if len(bounds) != 1:
        raise StudyError(f"row {row_name} has {len(bounds)} bounds, not one")
    return bounds[0]


def passes(value, bound):
    sense, limit = bound
    return value <= limit if sense == "max" else value >= limit


def margin(values, bound):
    """Distance of the mean from the bound in sample standard deviations, negative past it."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise StudyError(f"{values.size} values give no margin")
    if not np.all(np.isfinite(values)):
        raise StudyError("a value is not finite")
    spread = float(values.std(ddof=1))
    if spread == 0:
        raise StudyError("every sample gave the same value, so mismatch did not act")
    sense, limit = bound
    distance = limit - values.mean() if sense == "max" else values.mean() - limit
    return float(distance / spread)


def normality(values):
    """Shapiro-Wilk p-value of the sample."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise StudyError(f"{values.size} values give no normality test")
    return float(stats.shapiro(values).pvalue)


def least(margins):
    """The name and value of the least margin, the first of equals."""
    if not margins:
        raise StudyError("no margins to choose from")
    name = min(margins, key=lambda key: margins[key])
    return name, margins[name]


def judge(records, limits, key):
    """Judge one cell at one corner. A sample whose run failed counts as failing every row."""
    if not records:
        raise StudyError(f"no samples of {key}")
    bounds = {figure: limit_of(limits, row.format(key=key)) for figure, row in YIELD_FIGURES}
    delay_figure, delay_row = DELAY_FIGURE
    delay_bound = limit_of(limits, delay_row.format(key=key))

    failing = []
    for record in records:
        reasons = [f"{bench}: {error}" for bench, error in sorted(record["errors"].items())]
        for figure, bound in bounds.items():
            if figure in record["figures"] and not passes(record["figures"][figure], bound):
                reasons.append(f"{figure} = {record['figures'][figure]:.6g} past {bound[0]} {bound[1]}")
        if reasons:
            failing.append({"seed": record["seed"], "figures": record["figures"], "reasons": reasons})

    count = len(records)
    k = tolerance_factor(count)
    figures = {}
    for figure, bound in bounds.items():
        values = [record["figures"][figure] for record in records if figure in record["figures"]]
        entry = {"row": bound, "count": len(values)}
        if len(values) >= 3:
            entry.update(mean=float(np.mean(values)), sd=float(np.std(values, ddof=1)),
                         least=float(np.min(values)), greatest=float(np.max(values)),
                         margin=margin(values, bound), normal_p=normality(values))
        figures[figure] = entry

    delays = [record["figures"][delay_figure] for record in records if delay_figure in record["figures"]]
    delay = {"row": delay_bound, "count": len(delays)}
    if delays:
        delay.update(mean=float(np.mean(delays)), sd=float(np.std(delays, ddof=1)) if len(delays) > 1 else 0.0,
                     least=float(np.min(delays)), greatest=float(np.max(delays)),
                     past=sum(1 for value in delays if not passes(value, delay_bound)))

    reasons = []
    errors = sum(1 for record in records if record["errors"])
    if errors:
        reasons.append(f"{errors} samples did not run")
    for figure, entry in figures.items():
        if "margin" not in entry:
            reasons.append(f"{figure} has {entry['count']} values")
            continue
        if entry["margin"] < k:
            reasons.append(f"{figure} margin {entry['margin']:.2f} sd under {k:.2f}")
        if entry["normal_p"] < NORMAL_ALPHA:
            reasons.append(f"{figure} is not normal (Shapiro-Wilk p {entry['normal_p']:.3g})")
    margins = {figure: entry["margin"] for figure, entry in figures.items() if "margin" in entry}
    return {
        "key": key,
        "count": count,
        "factor": k,
        "figures": figures,
        "delay": delay,
        "least": least(margins) if margins else None,
        "failing": failing,
        "bound": failure_bound(len(failing), count),
        "shown": not reasons,
        "reasons": reasons,
    }
