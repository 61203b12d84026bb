"""The closure study's decks run in parallel, and a deck that ngspice stops on a collapsed time step is run again
whole, first with Gear integration and then, if it stops again, with a shunt of 1e15 ohm from every node to ground
(1 fA at 1 V) in place of Gear; the record names every deck that was run again and what it ran with.

On ihp-sg13g2 a StrongARM with a narrow tail stopped single decks with "timestep too small" in a decision, each
under some sets of solver options and not under others (comparator notes, Closure study, Method). A deck that
stops under all three is a failure.
"""
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

from ..ngspice import SimulationError
from ..static.run import WORKERS, execute

FALLBACKS = {"gear": ".options method=gear\n", "rshunt": ".options rshunt=1e15\n"}
STOP = "timestep too small"


def stopped(error):
    return STOP in str(error).lower()


def again(job, folder, execute):
    """A stopped deck run with each fallback in turn until one runs to its end; its log and the fallback's name."""
    for name, option in FALLBACKS.items():
        kept = folder / job.name / "deck.log"
        if kept.exists():
            kept.rename(kept.with_name(f"stopped_before_{name}.log"))
        try:
            return execute(replace(job, body=option + job.body), folder), name
        except SimulationError as error:
            if not stopped(error) or name == list(FALLBACKS)[-1]:
                raise


def run_part(jobs, folder, workers=WORKERS, execute=execute):
    """Logs and CPU seconds by job name, and the fallback by name of each job that was run again; the CPU seconds
    of a run that stopped are not counted."""
    results, stops = {}, []
    with ProcessPoolExecutor(workers) as pool:
        futures = {job.name: (job, pool.submit(execute, job, folder)) for job in jobs}
        for name, (job, future) in futures.items():
            try:
                results[name] = future.result()
            except SimulationError as error:
                if not stopped(error):
                    raise
                stops.append(job)
    used = {}
    for job in stops:
        results[job.name], used[job.name] = again(job, folder, execute)
    return results, used
