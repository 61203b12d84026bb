import math

from ...string import LSB, TAP, end_string, tag
from ..sweeps import crossings, weights
from .figures import LIMITS, TABLE, Job, read, verdict


# AVERAGING

def weight_jobs(chosen):
    string = end_string(chosen)
    return [Job(f"weights_{name}", chosen.kit, name, weights(string)) for name in TABLE]


def averaging(chosen, log):
    """Weight of each comparator's pair A and pair B in the read comparator's offset, and their root sum."""
    string = end_string(chosen)
    names = ["d_vip"] + [f"d_vr{pin}{tag(k)}" for k in string.indices for pin in "pn"]
    values = read(log, names)
    result = {}
    for pin, pair in (("p", "a"), ("n", "b")):
        found = {k: values[f"d_vr{pin}{tag(k)}"] / values["d_vip"] for k in string.indices}
        result[f"weights_{pair}"] = {str(k): value for k, value in found.items()}
        result[f"k_{pair}"] = math.sqrt(sum(value**2 for value in found.values()))
    order = list(string.indices)
    pairs = [result["weights_a"][str(k)] for k in order]
    result["neighbour_correlation"] = sum(x * y for x, y in zip(pairs, pairs[1:])) / sum(x * x for x in pairs)
    return result


def end_pull_jobs(chosen):
    jobs = []
    for dummies in range(1, 6):
        string = end_string(chosen, dummies=dummies, below=max(chosen.below, dummies + 2))
        jobs.append(Job(f"endpull_{dummies}", chosen.kit, "tt", crossings(string, [31])))
    reference = end_string(chosen, dummies=9, below=9)
    jobs.append(Job("endpull_reference", chosen.kit, "tt", crossings(reference, [31])))
    return jobs


def end_pull(chosen, logs):
    reference = read(logs["endpull_reference"], ["cross_31"])["cross_31"]
    pulls = {dummies: (read(logs[f"endpull_{dummies}"], ["cross_31"])["cross_31"] - reference) / LSB
             for dummies in range(1, 6)}
    enough = [dummies for dummies, pull in pulls.items() if verdict(abs(pull), "max", LIMITS["end_pull_lsb"][1])]
    return {"pull_lsb": {str(key): value for key, value in pulls.items()},
            "dummies_needed": min(enough) if enough else None,
            "dummies_used": chosen.dummies, "pull_used_lsb": pulls[chosen.dummies],
            "reference_beyond_mv": (chosen.dummies - 1) * TAP * 1e3}
