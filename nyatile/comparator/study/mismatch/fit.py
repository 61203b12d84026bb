import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from ....kits import get_kit
from ..provenance import DATA


# sigma^2 in mV^2 from W and L in um
FORMS = {
    "pelgrom": ("sigma^2 = A^2/(W L)", None, ""),
    "width": ("sigma^2 = A^2/(W L) + B^2/(W^2 L)", lambda w, l: 1 / (w * w * l), "mV um^1.5"),
    "length": ("sigma^2 = A^2/(W L) + B^2/(W L^2)", lambda w, l: 1 / (w * l * l), "mV um^1.5"),
}

# A second term is kept only if it lowers chi-square by more than this, the 1% point of
# chi-square with one degree of freedom, so that sampling noise alone keeps it about one time in a hundred.
KEEP_SECOND_TERM = 6.63

# the two readings of the check pair must agree this closely
AGREEMENT = 0.20


class FitError(ValueError):
    pass


# POINTS

def finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FitError(f"{name} = {value!r} is refused: it must be a finite number")
    return float(value)


def spread(name, values):
    """Sample standard deviation of a list of numbers, refusing fewer than two or any that is not finite."""
    values = [finite(name, value) for value in values]
    if len(values) < 2:
        raise FitError(f"{name} has {len(values)} samples: a sigma needs at least 2")
    return float(np.std(values, ddof=1))


def point(w, l, offsets_mv):
    sigma = spread(f"offset of W {w} L {l}", offsets_mv)
    return {"w": w, "l": l, "area": round(w * l, 6), "sigma_mv": sigma, "samples": len(offsets_mv),
            "mean_mv": float(np.mean(offsets_mv))}


def check_point(index, record):
    if not isinstance(record, dict):
        raise FitError(f"point {index} is refused: {record!r} is not a record")
    missing = {"w", "l", "sigma_mv", "samples"} - set(record)
    if missing:
        raise FitError(f"point {index} is refused: it lacks {', '.join(sorted(missing))}")
    for name in ("w", "l", "sigma_mv"):
        if finite(f"point {index} {name}", record[name]) <= 0:
            raise FitError(f"point {index} {name} = {record[name]} is refused: it must be above zero")
    samples = record["samples"]
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise FitError(f"point {index} samples = {samples!r} is refused: it must be a whole number of at least 2")
    return record


def check_points(points):
    if not isinstance(points, list):
        raise FitError(f"the points are refused: {points!r} is not a list")
    for index, record in enumerate(points):
        check_point(index, record)
    areas = {round(record["w"] * record["l"], 6) for record in points}
    if len(areas) < 2:
        raise FitError(f"the points span {len(areas)} gate area: the fit needs at least 2")
    return points


# FIT

def columns(points):
    return [np.array([record[key] for record in points], dtype=float) for key in ("w", "l", "sigma_mv", "samples")]


def fit_form(points, form):
    """Least squares on sigma^2 with coefficients of at least zero, each point weighted by its sampling error.

    The weights are taken from the data first and then once more from the fit, because a sample sigma
    that came out low would otherwise pull the fit down.
    """
    w, l, sigma, samples = columns(points)
    term = FORMS[form][1]
    design = np.column_stack([1 / (w * l)] + ([term(w, l)] if term else []))
    target = sigma ** 2
    relative = np.sqrt(2 / (samples - 1))

    model = target
    for _ in range(2):
        error = model * relative
        coefficients = nnls(design / error[:, None], target / error)[0]
        model = design @ coefficients
        if np.any(model <= 0):
            raise FitError(f"the {form} fit gives no mismatch at some point")

    chi2 = float(np.sum(((target - model) / (model * relative)) ** 2))
    result = {"A_mv_um": float(math.sqrt(coefficients[0])), "chi2": chi2,
              "worst_residual": float(np.max(np.abs(np.sqrt(model) / sigma - 1)))}
    if term:
        result["B"] = float(math.sqrt(coefficients[1]))
    return result


def choose(chi2):
    """The form with the second term that lowers chi-square most, if it lowers it past the rule."""
    best = min(("width", "length"), key=lambda form: (chi2[form], form))
    return best if chi2["pelgrom"] - chi2[best] > KEEP_SECOND_TERM else "pelgrom"


def fit(points):
    points = check_points(points)
    forms = FORMS if len(points) > 2 else {"pelgrom": FORMS["pelgrom"]}
    candidates = {form: fit_form(points, form) for form in forms}
    if len(candidates) == 1:
        form = "pelgrom"
    else:
        form = choose({name: candidate["chi2"] for name, candidate in candidates.items()})
    equation, _, unit = FORMS[form]
    chosen = candidates[form]
    return {"form": form, "equation": equation, "A_mv_um": chosen["A_mv_um"], "B": chosen.get("B", 0.0),
            "B_unit": unit, "rule": f"second term kept if it lowers chi-square by more than {KEEP_SECOND_TERM}",
            "candidates": candidates, "points": points}


def sigma_mv(fit, w, l):
    """Input-referred offset sigma in mV of a pair of W by L um from a fit record."""
    w, l = finite("w", w), finite("l", l)
    if w <= 0 or l <= 0:
        raise FitError(f"W {w} L {l} is refused: sizes must be above zero")
    form = fit.get("form")
    if form not in FORMS:
        raise FitError(f"form {form!r} is refused: known forms are {', '.join(FORMS)}")
    term = FORMS[form][1]
    variance = finite("A_mv_um", fit.get("A_mv_um")) ** 2 / (w * l)
    if term:
        variance += finite("B", fit.get("B")) ** 2 * term(w, l)
    return math.sqrt(variance)


# SECOND READING

def compare_readings(threshold_mv, search_mv):
    """Sigma of the threshold difference against sigma of the searched offset, sample by sample."""
    if len(threshold_mv) != len(search_mv):
        raise FitError(f"{len(threshold_mv)} threshold samples against {len(search_mv)} searched ones")
    threshold, search = spread("threshold difference", threshold_mv), spread("searched offset", search_mv)
    if search == 0:
        raise FitError("the searched offset does not vary over the samples")
    ratio = threshold / search
    return {"threshold_sigma_mv": threshold, "search_sigma_mv": search, "ratio": ratio,
            "agree": abs(ratio - 1) <= AGREEMENT, "limit": AGREEMENT,
            "correlation": float(np.corrcoef(threshold_mv, search_mv)[0, 1]), "samples": len(search_mv)}


# RECORDS

def path(kit_name, folder=DATA):
    return Path(folder) / f"pelgrom_{get_kit(kit_name).name}.json"


def save_fit(record, folder=DATA):
    target = path(record["kit"], folder)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")
    return target


def load_fit(kit, folder=DATA):
    """The fit of a kit by name, checked as it is read."""
    source = path(kit, folder)
    if not source.exists():
        raise FitError(f"{source} is missing: make pelgrom writes it")
    try:
        record = json.loads(source.read_text())
    except json.JSONDecodeError as error:
        raise FitError(f"{source} is garbled: {error}") from None
    if not isinstance(record, dict) or record.get("kit") != kit:
        raise FitError(f"{source} is not a fit record of {kit}")
    check_points(record.get("points"))
    sigma_mv(record, 1.0, 1.0)
    return record
