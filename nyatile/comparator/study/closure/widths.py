"""The code-width sigma of inner code widths and its one-sided upper bound (architecture note, Latch).

Adjacent widths share a threshold, so they are correlated and 30 samples of six widths hold fewer than 180
independent readings. The effective number counts them: for a variance, n_eff = n^2 / sum over pairs of rho^2,
with each lag's correlation measured within the samples and pairs of different samples independent.
"""
import math

from scipy.stats import chi2

CONFIDENCE = 0.90


class WidthError(ValueError):
    pass


def checked(samples):
    if not samples or any(not isinstance(sample, (list, tuple)) for sample in samples):
        raise WidthError("the code widths come as one list of widths a sample")
    count = len(samples[0])
    if count < 2 or any(len(sample) != count for sample in samples):
        raise WidthError("every sample needs the same number of widths, at least two")
    for sample in samples:
        for value in sample:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise WidthError(f"a code width of {value!r} is not a number")
    if len(samples) < 2:
        raise WidthError("a spread needs at least two samples")
    return count


def lag_correlations(samples, mean):
    """The correlation of widths lag places apart within a sample, pooled over the samples, for each lag."""
    count = len(samples[0])
    variance = sum((value - mean) ** 2 for sample in samples for value in sample) / (len(samples) * count)
    if variance <= 0:
        raise WidthError("every width is the same, so no correlation can be read")
    found = {}
    for lag in range(1, count):
        products = [(sample[index] - mean) * (sample[index + lag] - mean)
                    for sample in samples for index in range(count - lag)]
        found[lag] = sum(products) / len(products) / variance
    return found


def width_statistics(samples):
    """Mean, sigma, lag correlations and effective number of the widths of all samples."""
    count = checked(samples)
    values = [value for sample in samples for value in sample]
    total = len(values)
    mean = sum(values) / total
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (total - 1))
    rho = lag_correlations(samples, mean)
    pairs = count + 2 * sum((count - lag) * value**2 for lag, value in rho.items())
    effective = len(samples) * count**2 / pairs
    return {"mean_lsb": mean, "sigma_lsb": sigma, "widths": total, "samples": len(samples),
            "lag_correlation": {str(lag): value for lag, value in rho.items()}, "effective_number": effective}


def upper_bound(sigma, effective, confidence=CONFIDENCE):
    """The one-sided upper confidence bound of a sigma read from an effective number of readings."""
    if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
        raise WidthError(f"a sigma of {sigma!r} has no bound")
    if not (isinstance(effective, (int, float)) and math.isfinite(effective) and effective > 2):
        raise WidthError(f"an effective number of {effective!r} readings gives no bound")
    freedom = effective - 1
    return sigma * math.sqrt(freedom / chi2.ppf(1 - confidence, freedom))
