import statistics

import pytest

from nyatile.comparator.study.fault_samples import offsets, summary
from nyatile.comparator.study.static.figures import StudyError


def sim_folder(root, values):
    runs = root / "build/signoff/flash_ihp.sim.offset/spec/offset"
    for seed, value in values.items():
        folder = runs / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("" if value is None else f"offset_mv = {value}\n")
    return root


def test_the_offsets_of_all_30_samples_are_read(tmp_path):
    values = {seed: seed * 0.1 - 1.5 for seed in range(1, 31)}
    assert offsets(sim_folder(tmp_path, values), "ihp-sg13g2") == pytest.approx(values)


@pytest.mark.parametrize("broken", [{7: None}, {30: None}])
def test_a_sample_without_an_offset_fails(tmp_path, broken):
    values = {seed: 1.0 for seed in range(1, 31)} | broken
    with pytest.raises(StudyError, match=f"sample {next(iter(broken))} printed no offset_mv"):
        offsets(sim_folder(tmp_path, values), "ihp-sg13g2")


def test_a_missing_sample_fails(tmp_path):
    values = {seed: 1.0 for seed in range(1, 30)}
    with pytest.raises(StudyError, match="sample 30"):
        offsets(sim_folder(tmp_path, values), "ihp-sg13g2")


def test_the_summary_is_the_mean_and_three_sigma_either_side():
    values = [-1.0, 0.0, 2.0, 3.0]
    sigma = statistics.stdev(values)
    found = summary(values)
    assert found["mean_mv"] == 1.0 and found["sigma_mv"] == pytest.approx(sigma)
    assert found["low_mv"] == pytest.approx(1.0 - 3 * sigma) and found["high_mv"] == pytest.approx(1.0 + 3 * sigma)
