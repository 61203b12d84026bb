from pathlib import Path

import pytest

from nyatile.comparator.study.closure.solver import FALLBACKS, run_part
from nyatile.comparator.study.ngspice import SimulationError
from nyatile.comparator.study.static.figures import Job

STOPPED = "ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1e-09"


def fake(job, folder):
    """Stands for ngspice. A body names the options under which it stops: 'stops plain' stops without a fallback,
    'stops gear' with Gear as well, 'stops rshunt' with the shunt as well; 'fails' fails otherwise."""
    (Path(folder) / job.name).mkdir(parents=True, exist_ok=True)
    (Path(folder) / job.name / "deck.log").write_text(job.body)
    if "fails" in job.body:
        raise SimulationError(f"{job.name}: ngspice failed: Error: no such vector")
    option = next((name for name, line in FALLBACKS.items() if job.body.startswith(line)), "plain")
    order = ["plain", *FALLBACKS]
    stops = [name for name in order if f"stops {name}" in job.body]
    if stops and order.index(option) <= order.index(stops[-1]):
        raise SimulationError(f"{job.name}: {STOPPED}")
    return job.body, 1.0


def jobs(*bodies):
    return [Job(f"j{index}", "ihp-sg13g2", "tt", body) for index, body in enumerate(bodies)]


def test_a_deck_stopped_on_its_time_step_is_run_again_with_gear_and_named(tmp_path):
    logs, used = run_part(jobs("fine", "stops plain"), tmp_path, 2, fake)
    assert used == {"j1": "gear"}
    assert logs["j0"] == ("fine", 1.0)
    assert logs["j1"][0] == FALLBACKS["gear"] + "stops plain"
    assert (tmp_path / "j1" / "stopped_before_gear.log").read_text() == "stops plain"


def test_a_deck_that_stops_with_gear_runs_with_the_shunt(tmp_path):
    logs, used = run_part(jobs("stops plain, stops gear"), tmp_path, 2, fake)
    assert used == {"j0": "rshunt"}
    assert logs["j0"][0].startswith(FALLBACKS["rshunt"])
    assert (tmp_path / "j0" / "stopped_before_rshunt.log").read_text().startswith(FALLBACKS["gear"])


def test_decks_that_run_are_not_run_again(tmp_path):
    assert run_part(jobs("fine", "also fine"), tmp_path, 2, fake)[1] == {}


def test_a_deck_that_stops_under_every_option_fails(tmp_path):
    with pytest.raises(SimulationError, match="Timestep too small"):
        run_part(jobs("fine", "stops plain, stops gear, stops rshunt"), tmp_path, 2, fake)


def test_any_other_failure_is_not_run_again(tmp_path):
    with pytest.raises(SimulationError, match="no such vector"):
        run_part(jobs("fails", "stops plain"), tmp_path, 2, fake)
