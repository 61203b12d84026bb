import json

import pytest

from nyatile.comparator.study.static import tables
from nyatile.comparator.study.static.figures import StudyError
from nyatile.comparator.study.static.tables import DATA, describe, load, main, table


def test_the_page_is_the_one_the_records_write():
    assert main(["--check"]) == 0


def test_a_page_that_differs_from_the_records_fails_the_check(tmp_path, monkeypatch):
    page = tmp_path / "comparator_static.rst"
    text = tables.TARGET.read_text()
    changed = text.replace("loads 0.35 by 45", "loads 0.35 by 40", 1)
    assert changed != text
    page.write_text(changed)
    monkeypatch.setattr(tables, "TARGET", page)
    assert main(["--check"]) == 1


def test_a_record_of_another_design_is_refused():
    record = load("sky130A")[1]
    record = dict(record, design=record["design"].replace("w=6.0", "w=3.0", 1))
    with pytest.raises(StudyError, match="not the design"):
        describe(record)


def test_a_missing_record_is_refused(tmp_path):
    with pytest.raises(StudyError):
        load("sky130A", tmp_path)


@pytest.mark.parametrize("text", ["{", "[]", '{"kit": "sky130A"}'])
def test_a_garbled_record_is_refused(tmp_path, text):
    (tmp_path / "study_static_sky130A.json").write_text(text)
    with pytest.raises(StudyError):
        load("sky130A", tmp_path)


def test_the_committed_records_both_load():
    for kit_name in ("sky130A", "ihp-sg13g2"):
        assert 1 in load(kit_name, DATA)


def test_a_table_writes_one_item_per_cell():
    text = table("T", ["a", "b"], [["1", "2 (miss)"]])
    assert text.splitlines()[3:] == ["   * - a", "     - b", "   * - 1", "     - 2 (miss)"]


def test_a_failed_figure_is_marked_a_miss_and_a_met_one_is_not():
    record = json.loads((DATA / "study_static_sky130A.json").read_text())["candidates"]["1"]
    record["operating"]["tau_eq"]["tt"]["pass"] = False
    text = tables.operating_table(record)
    row = text.split("tau_eq (ns), limit 1.7")[1].splitlines()[1:4]
    assert "(miss)" in row[0] and "(miss)" not in row[1] + row[2]
