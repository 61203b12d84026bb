import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nyatile.comparator.cell import cells, comparator_cell, reference_cell
from nyatile.comparator.decks import DECKS, offset_deck, timing_deck
from nyatile.comparator.designs import chosen
from nyatile.comparator.readout import (BenchError, OFFSET_STEPS, OFFSET_WINDOW, MEMORY_STEPS, MEMORY_WINDOW, main,
                                        offset_figures, slowest, tau_eq_ns, timing_figures)

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.5


# SYNTHETIC RUNS

def search_lines(stem, found, window, steps):
    """The trial lines of a bisection whose comparator turns high at found V from the nominal threshold."""
    lo, hi, lines = -window, window, []
    for index in range(steps):
        mid = (lo + hi) / 2
        high = mid > found
        lp, ln = (0.03, 1.47) if high else (1.47, 0.03)
        lines.append(f"{stem} {index} {mid:.9g} {lp} {ln}")
        lo, hi = (lo, mid) if high else (mid, hi)
    return lines


def delay_file(path, delay, sense="up"):
    """q and clock of a delay trial: the clock rises at 10.525 ns, q crosses vdd/2 delay later."""
    time = np.linspace(0, 20.5e-9, 4101)
    clock = np.clip((time - 10.5e-9) / 50e-12, 0, 1) * VDD
    clock[time < 1e-9] = np.clip((time[time < 1e-9] - 0.5e-9) / 50e-12, 0, 1) * VDD
    edge = 10.525e-9
    if delay is None:
        q = np.full_like(time, 0.0 if sense == "up" else VDD)
    else:
        rise = np.clip((time - edge - delay + 25e-12) / 50e-12, 0, 1) * VDD
        q = rise if sense == "up" else VDD - rise
    np.savetxt(path, np.column_stack([time, q, time, clock]))


def offset_run(folder, found=1.234e-3, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: * run at tt"] + search_lines("search", found, OFFSET_WINDOW, OFFSET_STEPS) + [extra]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


DELAYS = {"up_small": 880e-12, "down_small": 900e-12, "up_large": 600e-12, "down_large": 610e-12}


def timing_run(folder, delays=DELAYS, measured=None, up=-1.15e-3, down=-1.10e-3, gains=(3.0, 2.84)):
    folder.mkdir(parents=True, exist_ok=True)
    measured = dict(delays, **(measured or {}))
    lines = ["tail_ua = 7.36", f"gain_dc = {gains[0]}", f"gain_nyquist = {gains[1]}"]
    lines += search_lines("up", up, MEMORY_WINDOW, MEMORY_STEPS) + search_lines("down", down, MEMORY_WINDOW, MEMORY_STEPS)
    for name, delay in delays.items():
        delay_file(folder / f"delay_{name}.txt", delay, name.split("_")[0])
        if measured[name] is not None:
            lines.append(f"measured_delay_{name} = {measured[name]:.6e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


# OFFSET

def test_offset_is_the_middle_of_the_last_bracket(tmp_path):
    found = offset_figures(offset_run(tmp_path / "run"))["offset_mv"]
    assert abs(found - 1.234) < 2 * OFFSET_WINDOW / 2**OFFSET_STEPS * 1e3


def test_an_offset_against_the_end_of_the_window_is_refused(tmp_path):
    with pytest.raises(BenchError, match="against the end of the window"):
        offset_figures(offset_run(tmp_path / "run", found=OFFSET_WINDOW + 1e-3))


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1e-09", "Error: no such vector vp",
                                  "run simulation(s) aborted"])
def test_a_run_that_stopped_gives_no_offset(tmp_path, line):
    with pytest.raises(BenchError, match="stopped or failed"):
        offset_figures(offset_run(tmp_path / "run", extra=line))


@pytest.mark.parametrize("extra", ["Warning: singular matrix:  check node a1p_29\nNote: Dynamic gmin stepping completed",
                                   "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                                   "Note: Starting source stepping\nNote: Source stepping completed"])
def test_an_operating_point_that_a_later_method_solves_is_not_a_stop(tmp_path, extra):
    assert offset_figures(offset_run(tmp_path / "run", extra=extra))["offset_mv"] == pytest.approx(1.234, abs=0.01)


def test_a_missing_empty_or_garbled_offset_log_is_refused(tmp_path):
    with pytest.raises(BenchError, match="No such file"):
        offset_figures(tmp_path / "none")
    (tmp_path / "empty").mkdir()
    (tmp_path / "empty" / "run.log").write_text("\n")
    with pytest.raises(BenchError, match="empty"):
        offset_figures(tmp_path / "empty")
    folder = offset_run(tmp_path / "garbled")
    text = (folder / "run.log").read_text().replace("search 5 ", "search 5 x ")
    (folder / "run.log").write_text(text)
    with pytest.raises(BenchError, match="garbled|not a number"):
        offset_figures(folder)


def test_a_search_cut_short_is_refused(tmp_path):
    folder = offset_run(tmp_path / "run")
    lines = (folder / "run.log").read_text().split("\n")
    (folder / "run.log").write_text("\n".join(line for line in lines if not line.startswith("search 12 ")))
    with pytest.raises(BenchError, match="12 trials where the search takes 13"):
        offset_figures(folder)


# TIMING

def test_timing_figures_of_a_clean_run(tmp_path):
    found = timing_figures(timing_run(tmp_path / "run"), VDD)
    assert found["hysteresis_mv"] == pytest.approx(0.05, abs=0.04)
    assert found["delay_ps"] == pytest.approx(610, abs=1) and found["delay_small_ps"] == pytest.approx(900, abs=1)
    assert found["tau_eq_ns"] == pytest.approx(math.sqrt((3.0 / 2.84) ** 2 - 1) / (2 * math.pi * 47.66e6) * 1e9)


def test_tau_eq_against_a_hand_pole():
    # a single pole of 1.7 ns passes 1 / sqrt(1 + (2 pi f tau)^2) of its DC gain
    ratio = 1 / math.sqrt(1 + (2 * math.pi * 47.66e6 * 1.7e-9) ** 2)
    assert tau_eq_ns(2.0, 2.0 * ratio) == pytest.approx(1.7, rel=1e-9)
    assert tau_eq_ns(2.0, 2.0) == 0


def test_a_gain_that_rises_or_vanishes_gives_no_tau(tmp_path):
    with pytest.raises(BenchError, match="rises"):
        tau_eq_ns(2.0, 2.0001)
    with pytest.raises(BenchError, match="no pole"):
        tau_eq_ns(0.0, 1.0)


def test_the_slower_sense_is_kept_in_either_order():
    assert slowest({"up_large": 600.0, "down_large": 610.0}, "large") == 610.0
    assert slowest({"up_large": 610.0, "down_large": 600.0}, "large") == 610.0
    assert slowest({"up_small": 5.0, "up_large": 900.0, "down_small": 4.0}, "small") == 5.0


def test_a_stall_fails_the_delay(tmp_path):
    folder = timing_run(tmp_path / "run", delays=dict(DELAYS, down_large=None))
    with pytest.raises(BenchError, match="down_large stalls"):
        timing_figures(folder, VDD)


def test_the_two_readings_of_a_delay_must_agree_within_2_ps(tmp_path):
    near = timing_run(tmp_path / "near", measured={"up_small": DELAYS["up_small"] + 1.9e-12})
    assert timing_figures(near, VDD)["delay_small_ps"] == pytest.approx(900, abs=1)
    far = timing_run(tmp_path / "far", measured={"up_small": DELAYS["up_small"] + 2.1e-12})
    with pytest.raises(BenchError, match="up_small reads"):
        timing_figures(far, VDD)


def test_a_stall_by_one_reading_alone_is_refused(tmp_path):
    folder = timing_run(tmp_path / "run", measured={"up_large": None})
    with pytest.raises(BenchError, match="up_large reads 60.*None"):
        timing_figures(folder, VDD)


def test_a_missing_waveform_or_gain_is_refused(tmp_path):
    folder = timing_run(tmp_path / "wave")
    (folder / "delay_down_small.txt").unlink()
    with pytest.raises(BenchError, match="delay_down_small"):
        timing_figures(folder, VDD)
    folder = timing_run(tmp_path / "gain")
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("gain_nyquist = 2.84", "gain_nyquist = nan"))
    with pytest.raises(BenchError, match="not a finite number"):
        timing_figures(folder, VDD)


def test_the_post_prints_figures_or_exits_1(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(offset_run(tmp_path / "run")))
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert main("offset") == 0
    assert re.fullmatch(r"offset_mv = 1\.23\d*\n", capsys.readouterr().out)
    monkeypatch.setenv("SIGNOFF_VDD", "")
    assert main("offset") == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.5")
    assert main("kickback") == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert main("offset") == 1


def test_the_post_script_runs_from_the_project_root(tmp_path):
    env = {"SIGNOFF_DIR": str(offset_run(tmp_path / "run")), "SIGNOFF_VDD": "1.5", "PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, "benches/offset/post.py"], cwd=ROOT, capture_output=True, text=True, env=env)
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("offset_mv = ")


# CELLS AND DECKS

def test_the_cells_hold_kit_devices_only(kit):
    for circuit in cells(kit):
        assert {device.kind for device in circuit.devices} <= {"nmos", "pmos", "res"}, circuit.name


def test_the_comparator_cell_has_two_separate_tails_on_the_bias_line_and_no_diode(kit):
    circuit = comparator_cell(kit)
    tails = [device for device in circuit.devices if device.name.startswith("S1T")]
    assert {device.nets["g"] for device in tails} == {"bias"}
    assert {device.nets["d"] for device in tails} == {"ta1", "tb1"}
    assert not [device for device in circuit.devices if device.nets.get("g") == device.nets.get("d") == "bias"]
    diodes = [device for device in reference_cell(kit).devices if device.nets["g"] == device.nets["d"] == "bias"]
    assert len(diodes) == chosen(kit.name).design.stages[0].tail.fingers


@pytest.mark.parametrize("deck", [offset_deck, timing_deck])
def test_a_deck_has_its_title_no_models_and_its_inputs_through_50_ohm(kit, deck):
    text = deck(kit.name)
    assert text.startswith("* comparator ") and text.rstrip().endswith(".end")
    assert not re.search(r"^\.(lib|include|temp)\b", text, re.M | re.I)
    assert "vdd vdda 0 {vdd}" in text and "rip sp vinp 50" in text and "rim sn vinn 50" in text
    assert "ib vdda bias {ibias}" in text
    read = [line for line in text.split("\n") if line.startswith("xc31 ")]
    assert len(read) == 1 and " vss_read " in read[0] and read[0].endswith(" comparator")
    dummy = 31 + chosen(kit.name).dummies
    assert f"xend_top vdda a1n_{dummy} 0 end_termination" in text
    assert not re.search(r"\bm\s*=", text)


def test_the_committed_decks_are_the_generated_ones(kit):
    for bench, deck in DECKS.items():
        assert (ROOT / "benches" / bench / f"{kit.name}.sp").read_text() == deck(kit.name)


def test_the_decks_probe_only_the_named_inner_nets_of_the_cell(kit):
    from nyatile.comparator.cell import PROBED
    for deck in (offset_deck, timing_deck):
        inner = set(re.findall(r"v\(xc\d+\.(\w+)\)", deck(kit.name)))
        assert inner and inner <= set(PROBED), inner
        nets = set(comparator_cell(kit).nets()) - set(comparator_cell(kit).ports)
        assert set(PROBED) <= nets


def test_the_tighter_deck_takes_a_tenth_of_each_step_and_reltol_1e_5():
    from nyatile.comparator.study.cell_checks import tightened
    text = ".option seed=3 reltol=1e-4\n.options klu\n.control\n  tran 10p 4.5e-09 0 100p\ntran 5p 2e-08 0 20p\n.endc"
    tight = tightened(text)
    assert "  tran 1p 4.5e-09 0 10p" in tight and "tran 1p 2e-08 0 10p" in tight
    assert "reltol=1e-4" not in tight and ".options reltol=1e-5\n.options klu" in tight


def test_the_decks_hold_every_sr_latch_while_the_operating_point_is_found(kit):
    for deck in (offset_deck, timing_deck):
        text = deck(kit.name)
        held = re.search(r"^\.ic (.*)$", text, re.M)[1].split()
        hinted = re.search(r"^\.nodeset (.*)$", text, re.M)[1].split()
        first, last = 31 - chosen(kit.name).below, 31 + chosen(kit.name).dummies
        assert len(held) == 2 * (last - first + 1) and all(word.startswith(("v(q", "v(qb")) for word in held)
        assert "v(q31)={vdd}" in held and "v(qb31)=0" in held and f"v(q{last})=0" in held
        assert "v(xc31.lp)=0" in hinted and not [word for word in hinted if word.startswith("v(q")]
