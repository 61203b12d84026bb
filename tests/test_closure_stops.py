import pytest

from nyatile.comparator.study.closure.stops import (END, StopsError, balanced_latches, conditioning, nodesets, prepared,
                                                    read_log, trial_body)

TRIALS = ["c13 0 0 1.07589 0.0475223", "c13 1 0.008 0.0321981 1.0778"]
STOP = 'doAnalyses: TRAN:  Timestep too small; time = 1.049e-09, timestep = 1.25e-22: trouble with node "bias"'
AFTER = ["tran simulation(s) aborted", "Error: measure  vp  find(AT) : out of interval", "c13 2 0.004  ",
         "c13 3 0.006 0.0327867 1.0777", 'doAnalyses: TRAN:  Timestep too small; time = 2e-09, timestep = 1e-22: '
         'trouble with node "pbias"', "c13 4 0.005  "]


def log(*lines):
    return "\n".join(["Circuit: * deck on ihp-sg13g2 at tt", "vdda   1.08", *lines]) + "\n"


def test_a_stop_names_its_trial_time_and_node_and_nothing_after_it_is_read():
    found = read_log(log(*TRIALS, STOP, *AFTER, END))
    assert found["ran"] is False
    assert found["trial"] == {"stem": "c13", "index": 2, "offset_v": 0.004}
    assert (found["time_s"], found["node"], found["trials"], found["stops"]) == (1.049e-9, "bias", 2, 2)


def test_a_stop_outside_any_trial_and_one_in_a_deck_without_trials():
    assert read_log(log(*TRIALS, STOP, END))["trial"] == "after the searches"
    assert read_log(log(STOP))["trial"] is None


def test_a_clean_log_ran_to_its_end():
    assert read_log(log(*TRIALS, "measured_delay_up_small = 1.2e-09", END)) == {"ran": True, "trials": 2}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n \n", "empty"),
    (log(*TRIALS), "ends before"),
    (log(*TRIALS, "c13 2 0.004", END), "no reading and no stop"),
    (log(*TRIALS, "tran simulation(s) aborted", END), "aborted without a stop"),
    (log(*TRIALS, "Error: no such vector vp", END), "ngspice failed"),
    (log("Error: no such vector vp", STOP, END), "before the stop"),
    (log(*TRIALS, STOP, "c13 2 0.004 0.03 1.07", END), "has a reading"),
    (log(*TRIALS, 'Timestep too small; time = 1e-9, trouble with node "bias"', "tran simulation(s) aborted", END),
     "aborted without a stop"),
])
def test_a_garbled_or_empty_log_is_refused(text, message):
    with pytest.raises(StopsError, match=message):
        read_log(text)


def test_the_option_sets_change_only_what_they_name():
    body = ".options klu\nx1 a b c\n.nodeset v(xc1.lp)=0\n.ic v(q1)=1.08 v(qb1)=0\n.control\ntran 10p 1n\n.endc\n"
    released = nodesets(body)
    assert ".ic" not in released and ".nodeset v(xc1.lp)=0 v(q1)=1.08 v(qb1)=0\n" in released
    assert prepared(body, "pivrel").startswith(".options klu pivrel=0.1\n")
    assert prepared(body, "base").endswith(f'tran 10p 1n\necho "{END}"\n.endc\n')
    with pytest.raises(StopsError, match="no KLU line"):
        prepared(body.replace(".options klu\n", ""), "sparse")
    with pytest.raises(StopsError, match="no latch states"):
        nodesets(body.replace(".ic", "*"))


def test_the_conditioning_names_the_nodes_of_the_weakest_mode():
    text = log("Initial Transient Solution", "", "Node   Voltage", "----   -------", "a   1.0", "b   0.5", "",
               "Row: 1\tCol: 1\tValue: 1", "Row: 2\tCol: 2\tValue: 1e-9", "Row: 3\tCol: 3\tValue: 2")
    found = conditioning(text, count=1)
    assert found["nodes"] == [("b", 1.0)] and found["least_s"] == pytest.approx(1e-9)
    assert found["size"] == 3 and found["condition"] == pytest.approx(2e9)
    with pytest.raises(StopsError, match="no matrix"):
        conditioning(log(*TRIALS))
    with pytest.raises(StopsError, match="not finite"):
        conditioning(text.replace("Value: 2", "Value: nan"))


def test_a_lone_trial_is_taken_from_a_code_width_search_only():
    body = ".options klu\nx1 a b c\n.control\nlet x = 1\n.endc\n"
    lone = trial_body(body, "c19", 0.004, 1e-9, True)
    assert "alter vtr dc = 0.079\n" in lone and lone.endswith("tran 10p 1e-09 0 100p\nrusage all\nmdump\n.endc\n")
    with pytest.raises(StopsError, match="no code-width search"):
        trial_body(body, "up", 0.004, 1e-9, False)


def test_balanced_latches_are_read_from_the_first_solution_only():
    text = log("Initial Transient Solution", "", "q10   0.544", "qb10   0.536", "q11   1.08", "qb11   2e-07", "",
               "q10   1.08", "qb10   0")
    assert balanced_latches(text, 1.08) == [10]
    assert balanced_latches(log(*TRIALS), 1.08) == []
