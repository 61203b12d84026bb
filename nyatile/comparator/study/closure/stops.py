"""Clocked decks of the chosen ihp-sg13g2 comparator run under named option sets, each read for a stop on a
collapsed time step: where it stopped, in which trial, on which node, and the CPU seconds.

python -m nyatile.comparator.study.closure.stops --options base,nodeset --parts widths --corners tt --seeds 5,11
"""
import argparse
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy

from ....kits import get_kit
from ....kits.models import corner, header, pdk_root, spiceinit
from ..ngspice import ERROR
from ..provenance import DATA, ProvenanceError, provenance
from ..static.figures import vdd
from ...string import threshold
from .candidates import candidate
from .run import memory_jobs, power_jobs, width_jobs

RUNS = Path("build/study/stops")
KIT = "ihp-sg13g2"
DESIGN = "trimmed"
PARTS = {"widths": width_jobs, "memory": memory_jobs, "power": power_jobs}
END = "stops: deck ran to its end"
KLU = ".options klu\n"


class StopsError(RuntimeError):
    pass


# OPTION SETS

def solver(line):
    def change(body):
        if KLU not in body:
            raise StopsError("the deck has no KLU line to change")
        return body.replace(KLU, line, 1)
    return change


def nodesets(body):
    """The SR latch states hinted by nodesets alone, as the decks were before they were held with .ic."""
    held = re.search(r"^\.ic (.*)$", body, re.M)
    hints = re.search(r"^\.nodeset (.*)$", body, re.M)
    if not held or not hints:
        raise StopsError("the deck holds no latch states to release")
    body = body.replace(held[0] + "\n", "", 1)
    return body.replace(hints[0], f"{hints[0]} {held[1]}", 1)


OPTION_SETS = {
    "base": (),
    "pivrel": (solver(".options klu pivrel=0.1\n"),),
    "sparse": (solver(".options sparse\n"),),
    "gear": (solver(".options klu method=gear\n"),),
    "nodeset": (nodesets,),
    "nodeset_pivrel": (nodesets, solver(".options klu pivrel=0.1\n")),
    "nodeset_sparse": (nodesets, solver(".options sparse\n")),
}


def prepared(body, name):
    for change in OPTION_SETS[name]:
        body = change(body)
    at = body.rfind(".endc")
    if at < 0:
        raise StopsError("the deck has no control block")
    return body[:at] + f'echo "{END}"\n' + body[at:]


# LOG READING

TRIAL = re.compile(r"^([a-z]\w*) (\d+) ([-+0-9.eE]+)(?: +([-+0-9.eE]+) +([-+0-9.eE]+))? *$")
STOP = re.compile(r'timestep too small; time = (\S+), timestep = (\S+): trouble with node "([^"]*)"', re.I)


def read_log(text):
    """Whether the deck ran to its end, or where it first stopped; no trial after a stop is read."""
    lines = text.split("\n")
    if not text.strip():
        raise StopsError("empty log")
    trials = [(number, match) for number, line in enumerate(lines) if (match := TRIAL.match(line))]
    stops = [(number, match) for number, line in enumerate(lines) if (match := STOP.search(line))]
    if not stops:
        if any("simulation(s) aborted" in line for line in lines):
            raise StopsError("a run was aborted without a stop message")
        errors = [line.strip() for line in lines if ERROR.search(line)]
        if errors:
            raise StopsError(f"ngspice failed: {errors[0]}")
        if END not in lines:
            raise StopsError("the log ends before the deck does")
        unread = [match for _, match in trials if match[4] is None]
        if unread:
            raise StopsError(f"trial {unread[0][1]} {unread[0][2]} has no reading and no stop")
        return {"ran": True, "trials": len(trials)}

    first, match = stops[0]
    earlier = [line.strip() for line in lines[:first] if ERROR.search(line)]
    if earlier:
        raise StopsError(f"ngspice failed before the stop: {earlier[0]}")
    read = [trial for number, trial in trials if number < first]
    if any(trial[4] is None for trial in read):
        raise StopsError("a trial before the stop has no reading")
    found = {"ran": False, "trials": len(read), "time_s": float(match[1]), "step_s": float(match[2]),
             "node": match[3], "stops": len(stops), "trial": None}
    following = [trial for number, trial in trials if number > first]
    if following:
        trial = following[0]
        if trial[4] is not None:
            raise StopsError(f"the trial after the stop, {trial[1]} {trial[2]}, has a reading")
        found["trial"] = {"stem": trial[1], "index": int(trial[2]), "offset_v": float(trial[3])}
    elif trials:
        found["trial"] = "after the searches"
    return found


# RUNS

def simulate(job, folder, timeout=1800):
    """One ngspice run with its output and errors in one log, in order; the log and the run's CPU seconds."""
    kit = get_kit(job.kit)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(f"* deck on {kit.name} at {job.corner}\n"
                                    f"{header(kit, corner(job.corner), job.seed)}{job.body}\n.end\n")
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "SPICE_USERINIT_DIR": str(folder.resolve()),
                   "PDK_ROOT": str(pdk_root()), "PDK": kit.name, "HOME": str(folder.resolve())}

    # stdbuf keeps ngspice's output line-buffered, so a stop message lands ahead of the trial it ended
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "deck.log").read_text()
    if process.returncode:
        text += f"\nError: ngspice exited with {process.returncode}\n"
    return text, usage.ru_utime + usage.ru_stime


def balanced_latches(text, vdd):
    """The SR latches whose outputs both lie within the middle half of the supply in the first solution that
    ngspice printed, the operating point of the deck's first transient."""
    levels = {}
    for line in text.split("\n"):
        words = line.split()
        if len(words) == 2 and re.fullmatch(r"qb?m?\d+", words[0]):
            levels.setdefault(words[0], float(words[1]))
        elif levels and not words and len(levels) > 1:
            break
    middle = lambda level: vdd / 4 < level < 3 * vdd / 4
    return sorted(int(name[1:].replace("m", "-")) for name in levels
                  if name.startswith("q") and not name.startswith("qb") and middle(levels[name])
                  and middle(levels.get("qb" + name[1:], 0.0)))


def run_one(job, option_set, root):
    folder = root / option_set / job.name
    body = prepared(job.body, option_set)
    start = time.monotonic()
    text, cpu = simulate(replace(job, body=body), folder)
    try:
        found = read_log(text)
    except StopsError as error:
        found = {"ran": False, "failed": str(error)}
    found["balanced_latches"] = balanced_latches(text, vdd(job.kit, job.corner))
    return found | {"cpu_s": round(cpu, 1), "wall_s": round(time.monotonic() - start, 1)}


def chosen_jobs(parts, corners, seeds, names=None):
    design = candidate(KIT, DESIGN)
    jobs = [job for part in parts for job in PARTS[part](design)]
    jobs = [job for job in jobs if job.corner in corners and (job.seed is None or job.seed in seeds)]
    if names:
        missing = sorted(set(names) - {job.name for job in jobs})
        if missing:
            raise StopsError(f"no deck {missing[0]!r} among the chosen parts, corners and seeds")
        jobs = [job for job in jobs if job.name in names]
    return jobs


def run_all(jobs, option_sets, workers, root=RUNS):
    results = {name: {} for name in option_sets}
    with ProcessPoolExecutor(workers) as pool:
        futures = {(name, job.name): pool.submit(run_one, job, name, root) for name in option_sets for job in jobs}
        for (name, deck), future in futures.items():
            results[name][deck] = future.result()
    return results


# ONE TRIAL

COUNTS = re.compile(r"^Transient (iterations|timepoints) = (\d+)", re.M)
ENTRY = re.compile(r"^Row: (\d+)\tCol: (\d+)\tValue: (\S+)$", re.M)


def trial_body(body, stem, offset, until, dump):
    """One trial of a code-width search, its input as its log gave it, run to until; ngspice's counts and, with
    dump, the matrix of the last time point are written to the log."""
    at = body.find(".control")
    if not re.fullmatch(r"c\d+", stem) or at < 0:
        raise StopsError(f"no code-width search {stem!r} in the deck")
    value = threshold(int(stem[1:])) + offset
    lines = [f"alter vtr dc = {value:.9g}", f"alter vfc dc = {value:.9g}", f"tran 10p {until:.6g} 0 100p",
             "rusage all"] + (["mdump"] if dump else [])
    return body[:at] + ".control\n" + "\n".join(lines) + "\n.endc\n"


def node_names(text):
    """The nodes in the order of the first solution that ngspice printed, which is the order of the equations."""
    names, listing = [], False
    for line in text.split("\n"):
        words = line.split()
        if "Initial Transient Solution" in line:
            listing = True
        elif listing and len(words) == 2 and words[0] not in ("Node", "----"):
            names.append(words[0])
        elif listing and names and not words:
            break
    return names


def conditioning(text, count=6):
    """The least singular value of the dumped matrix, its condition number and the nodes that carry most of the
    least singular vector; equations past the printed nodes are the devices' own."""
    entries = [(int(row), int(column), float(value)) for row, column, value in ENTRY.findall(text)]
    if not entries:
        raise StopsError("the log holds no matrix")
    size = max(max(row, column) for row, column, _ in entries)
    matrix = numpy.zeros((size, size))
    for row, column, value in entries:
        matrix[row - 1, column - 1] += value
    if not numpy.isfinite(matrix).all():
        raise StopsError("the dumped matrix is not finite")
    _, singular, right = numpy.linalg.svd(matrix)
    names = node_names(text)
    vector = right[-1]
    largest = numpy.argsort(-abs(vector))[:count]
    return {"size": size, "least_s": float(singular[-1]), "condition": float(singular[0] / singular[-1]),
            "nodes": [(names[index] if index < len(names) else f"internal {index + 1}", round(float(vector[index]), 3))
                      for index in largest]}


def run_trial(job, option_set, stem, offset, until, dump, root=RUNS):
    folder = root / option_set / f"{job.name}_{stem}_{offset * 1e3:+.4f}mV_{until * 1e12:.0f}ps"
    body = trial_body(prepared(job.body, option_set), stem, offset, until, dump)
    text, cpu = simulate(replace(job, body=body), folder)
    counts = {name: int(value) for name, value in COUNTS.findall(text)}
    if len(counts) != 2:
        raise StopsError(f"{folder}: ngspice printed no counts")
    stop = STOP.search(text)
    found = {"iterations": counts["iterations"], "timepoints": counts["timepoints"], "cpu_s": round(cpu, 1),
             "stopped": bool(stop), "time_s": float(stop[1]) if stop else None}
    if dump:
        found |= conditioning(text)
    return found


# REPORT AND RECORD

def describe(found):
    if found["ran"]:
        return "ran to its end"
    if "failed" in found:
        return f"failed: {found['failed']}"
    trial = found["trial"]
    where = (f"trial {trial['stem']} {trial['index']} at {trial['offset_v'] * 1e3:+.4f} mV" if isinstance(trial, dict)
             else trial or "no trials")
    return f"stopped in {where}, t = {found['time_s'] * 1e9:.4f} ns, node {found['node']}"


def summary(decks):
    ran = [found for found in decks.values() if found["ran"]]
    return {"decks": len(decks), "ran": len(ran), "stopped": sorted(name for name, found in decks.items()
                                                                      if not found["ran"] and "failed" not in found),
            "failed": sorted(name for name, found in decks.items() if "failed" in found),
            "cpu_s": round(sum(found["cpu_s"] for found in decks.values()), 1),
            "cpu_s_ran": round(sum(found["cpu_s"] for found in ran), 1)}


def report(results):
    for name, decks in results.items():
        for deck, found in decks.items():
            print(f"{name:15s} {deck:18s} {found['cpu_s']:7.1f} s  {describe(found)}")
        totals = summary(decks)
        print(f"{name:15s} {totals['ran']} of {totals['decks']} ran to their end, "
              f"{len(totals['stopped'])} stopped, {len(totals['failed'])} failed, {totals['cpu_s']:.0f} s of CPU")


def save(results, run_by, workers, folder=DATA):
    path = folder / f"study_stops_{KIT}.json"
    whole = json.loads(path.read_text()) if path.exists() else {"kit": KIT, "design": DESIGN, "runs": []}
    for name, decks in results.items():
        whole["runs"].append({"run": run_by, "option_set": name, "workers": workers, "summary": summary(decks),
                              "decks": decks})
    path.write_text(json.dumps(whole, indent=1, sort_keys=True) + "\n")
    return path


def numbers(text):
    found = set()
    for piece in text.split(","):
        low, _, high = piece.partition("-")
        found.update(range(int(low), int(high or low) + 1))
    return found


def lone_trial(args):
    try:
        deck, stem, offset = args.trial.split(",")
        job = chosen_jobs(["widths"], ["tt", "ss_hot"], numbers("1-30"), [deck])[0]
        with ProcessPoolExecutor(min(args.workers, len(args.options.split(",")))) as pool:
            futures = {name: pool.submit(run_trial, job, name, stem, float(offset) * 1e-3, args.until * 1e-9,
                                         args.dump) for name in args.options.split(",")}
            found = {name: future.result() for name, future in futures.items()}
    except (StopsError, ValueError, KeyError) as refusal:
        print(f"stops: {refusal}", file=sys.stderr)
        return 2
    for name, item in found.items():
        figures = ", ".join(f"{key} {value}" for key, value in item.items())
        print(f"{name:15s} {args.trial} to {args.until} ns: {figures}")
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m nyatile.comparator.study.closure.stops")
    parser.add_argument("--options", default="base")
    parser.add_argument("--parts", default="widths")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--seeds", default="1-30")
    parser.add_argument("--names", default="")
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--no-record", action="store_true")
    parser.add_argument("--trial", default="", help="DECK,STEM,OFFSET_MV: one trial of a code-width deck alone")
    parser.add_argument("--until", type=float, default=4.5, help="ns, the end of the lone trial")
    parser.add_argument("--dump", action="store_true", help="the lone trial's last matrix and its conditioning")
    args = parser.parse_args(argv)
    option_sets = args.options.split(",")
    unknown = [name for name in option_sets if name not in OPTION_SETS] + \
              [part for part in args.parts.split(",") if part not in PARTS]
    if unknown or not 1 <= args.workers <= 3:
        print(f"stops: no option set or part {unknown[0]!r}" if unknown else "stops: one to three workers",
              file=sys.stderr)
        return 2
    if args.trial:
        return lone_trial(args)
    try:
        run_by = provenance("nyatile.comparator.study.closure.stops", argv)
        jobs = chosen_jobs(args.parts.split(","), args.corners.split(","), numbers(args.seeds),
                           [name for name in args.names.split(",") if name])
        results = run_all(jobs, option_sets, args.workers)
    except (StopsError, ProvenanceError, ValueError) as refusal:
        print(f"stops: {refusal}", file=sys.stderr)
        return 2
    report(results)
    if not args.no_record:
        print(f"wrote {save(results, run_by, args.workers)}")
    return 0 if all(found["ran"] for decks in results.values() for found in decks.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
