"""The tables of the closure study, written from its records into doc/comparator_closure.rst.

python -m nyatile.comparator.study.closure.tables [--check]
"""
import json
import math
import sys

from ....kits import KITS
from ...designs import read_design
from ..pages import page_main
from ..provenance import DATA, ROOT
from ..static.figures import GATED, StudyError
from ..static.tables import mark, number, table
from . import figures
from .candidates import candidate
from .run import DELAY_CORNERS, PARTS, POWER_CORNERS, WIDTH_CORNERS

TARGET = ROOT / "doc" / "comparator_closure.rst"
HEAD = """\
.. Written by ``python -m nyatile.comparator.study.closure.tables`` from the study records
   nyatile/comparator/study/data/study_closure_KIT.json, and included in the comparator notes.
   Change the generator or the records, not this file.
"""
NAMES = {"baseline": "the preamp study's design", "buffered": "the StrongARM resized for energy, buffered",
         "bleed": "a bleed beside the loads, more tail current and a StrongARM sized with the preamp",
         "trimmed": "the bleed design at 8.5 uA a tail and 0.68 V",
         "ends": "the trimmed design with two dummies an end and a termination of one resistor"}


def load(kit_name, folder=DATA):
    path = folder / f"study_closure_{kit_name}.json"
    try:
        return json.loads(path.read_text())["designs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: {error}") from None


def run_line(part, entry):
    run = entry["run"]
    dirty = f", with uncommitted changes to {', '.join(run['uncommitted'])}" if run["uncommitted"] else ""
    again = entry.get("run_again")
    rerun = (" Decks run again whole after ngspice stopped them on a time step, with the option that ran to the end: "
             + ", ".join(f"{name} ({option})" for name, option in sorted(again.items())) + ".") if again else ""
    return (f"{part}: ``{run['command']}`` at commit {run['commit']}{dirty}; {entry['wall_s']} s of wall time and "
            f"{entry['cpu_s']} s of CPU time on {entry['workers']} workers.{rerun}")


def checked(kit_name, name, record):
    chosen = candidate(kit_name, name)
    if read_design(record["design"]) != chosen.design or record["dummies"] != chosen.dummies:
        raise StudyError(f"the record of {name} on {kit_name} is not the design that the closure study draws")
    missing = [part for part in PARTS if part not in record]
    if missing:
        raise StudyError(f"the record of {name} on {kit_name} has no {', '.join(missing)} figures")
    return chosen


# TABLES

def power_table(record):
    corners = record["power"]["figures"]["corners"]
    parts = [part for part in ("preamp", "latch", "buffers", "hold", "clock", "reference")
             if part in corners["power_tt"]["parts_uw"]]
    rows = [[name] + [number(corners[f"power_{name}"]["parts_uw"][part]) for part in parts]
            + [number(corners[f"power_{name}"]["array_mw"], 3), number(corners[f"power120_{name}"]["array_mw"], 3)]
            for name in POWER_CORNERS]
    return table("Supply power of one comparator by part (uW), comparator 16 of a middle string crossed by 12.5 mV "
                 "each way every cycle, and the array (mW) at nominal and 120% ibias",
                 ["Corner", *parts, "array", "array at 120%"], rows)


def power_lines(record, kit_name):
    power = record["power"]["figures"]
    array, converter, energy = power["array"], power["converter_120"], power["energy_tt"]
    return [f"- Array at nominal ibias, worst corner {array['worst'][0]}: {number(array['worst'][1], 3)} mW against "
            f"{array['limit_mw']} mW{mark(array['pass'])}.",
            f"- Converter at 120% ibias, worst corner {converter['worst_corner']}: array {number(converter['array_mw'], 3)} mW"
            f" with the ladders' and encoder's budgets ({number(converter['budgets_mw'], 2)} mW), "
            f"{number(converter['total_mw'], 3)} mW against {converter['limit_mw']} mW{mark(converter['pass'])}.",
            f"- StrongARM energy a decision at tt: {number(energy['simulated_fj'], 1)} fJ simulated, "
            f"{number(energy['hand_fj'], 1)} fJ from its switched capacitance, a difference of "
            f"{number(100 * energy['error'], 0)}% against 30%{mark(energy['pass'])}."]


def memory_table(record):
    found = record["memory"]["figures"]
    rows = []
    for k in (16, 31):
        for name in DELAY_CORNERS:
            item = found[f"memory{k}_{name}"]
            rows.append([f"{k}, {name}", number(item["threshold_up_mv"], 3), number(item["threshold_down_mv"], 3),
                         number(item["hysteresis_mv"], 3) + mark(item["pass"]["hysteresis"] or name not in GATED),
                         number(item["delay_small_ps"], 0) + mark(item["pass"]["delay_small"]),
                         number(item["delay_ps"], 0) + mark(item["pass"]["delay"])])
    return table("Thresholds after a forced low and a forced high decision (mV from nominal), hysteresis_mv "
                 "(limit 0.78 at the gated corners), delay_small_ps (limit 4500) and delay_ps (limit 2500)",
                 ["Comparator, corner", "after low", "after high", "hysteresis", "delay_small", "delay"], rows)


def stepping_line(record):
    item = record["memory"]["figures"]["stepping16_tt"]
    return (f"- Stepping comparison, comparator 16 at tt, 0.1 mV a cycle: turns high at "
            f"{number(item['threshold_up_mv'], 2)} mV going up and low at {number(item['threshold_down_mv'], 2)} mV going "
            f"down, a band of {number(item['hysteresis_mv'], 2)} mV against {number(item['bisection_hysteresis_mv'], 3)} mV "
            f"by bisection, agreeing within {item['limit_mv']} mV{mark(item['pass'])}.")


def widths_table(record):
    found = record["widths"]["figures"]
    rows = [[name, number(found[name]["mean_lsb"], 4), number(found[name]["sigma_lsb"], 4),
             number(found[name]["lag_correlation"]["1"], 2), number(found[name]["effective_number"], 0),
             number(found[name]["upper_bound_lsb"], 4) + mark(found[name]["pass"])] for name in WIDTH_CORNERS]
    return table("Inner code widths of comparators 13 to 19 on a middle string, 30 samples (LSB); the one-sided "
                 "90% upper bound of the sigma is held to 0.125",
                 ["Corner", "mean", "sigma", "adjacent correlation", "effective number", "upper bound"], rows)


def margin_lines(record):
    margins = record["margins"]["figures"]
    pull = record["endpull"]["figures"]
    worst = margins["worst"]
    lines = [f"- Least saturation margin over comparators 31 and 1 and the outermost dummy at each end, both pairs "
             f"and the tails, at every gated corner, crossing and ibias point: {number(worst[2], 0)} mV ({worst[1]} at "
             f"{worst[0]}) against 50 mV{mark(margins['pass'])}."]
    if margins.get("bleed_worst"):
        bleed = margins["bleed_worst"]
        lines.append(f"- Least margin of a bleed, at the same places and points, which no rule judges: "
                     f"{number(bleed[2], 0)} mV ({bleed[1]} at {bleed[0]}).")
    lines.append("- End pull of comparator 31 against nine dummies (LSB): "
                 + ", ".join(f"{name} {number(pull[name]['pull_lsb'], 3)}{mark(pull[name]['pass'])}" for name in GATED)
                 + ", limit 0.05.")
    return lines


def op_lines(record):
    op = record["op"]["figures"]
    kick = record["kick"]["figures"]
    lines = ["- G at " + ", ".join(f"{name} {number(op['corners'][name]['gain'])}" for name in GATED) + "."]
    lines.append("- tau_eq with the 5 fF wiring allowance (ns): " + ", ".join(
        f"{name} {number(op['tau_eq_drawn'][name]['value'])}{mark(op['tau_eq_drawn'][name]['pass'])}"
        for name in GATED) + ", limit 1.7.")
    if op.get("bleed_margin"):
        tt = op["corners"]["tt"]
        lines.append(f"- Bleed of one output at tt: {number(tt['bleed_ua'])} uA of the {number(tt['tail_ua'])} uA that "
                     f"the load node collects; pbias branch of the reference {number(tt['reference_branch_ua'])} uA. "
                     f"Least bleed margin of comparator 31 over the corners and ibias points, which no rule judges: "
                     f"{number(op['bleed_margin'][1], 0)} mV ({op['bleed_margin'][0]}).")
    lines.append("- kick_shift_mv: " + ", ".join(
        f"{name} {number(kick[name]['kick_shift_mv']['value'])} at comparator {kick[name]['worst_comparator']}"
        f"{mark(kick[name]['kick_shift_mv']['pass'])}" for name in sorted(kick)) + ", limit 2.5.")
    return lines


def design_section(kit_name, name, record):
    chosen = checked(kit_name, name, record)
    title = f"{kit_name}, {name}: {NAMES.get(name, name)}"
    words = [title + "\n" + "~" * len(title) + "\n",
             f"Design: ``{record['design']}``, {chosen.dummies} {'dummy' if chosen.dummies == 1 else 'dummies'} an end, end termination "
             f"``{record['termination']}``, ibias {number(record['ibias_ua'], 1)} uA, vcm {record['vcm']} V.\n",
             "\n".join(f"- {run_line(part, record[part])}" for part in PARTS) + "\n",
             power_table(record), "\n".join(power_lines(record, kit_name)) + "\n",
             memory_table(record), stepping_line(record) + "\n", widths_table(record),
             "\n".join(margin_lines(record) + op_lines(record)) + "\n"]
    return "\n".join(words)


# DESIGNS SIDE BY SIDE

def worst_of(values, sense):
    """The worst (name, value) of a mapping in the given sense, a stall (None) counting as the slowest."""
    if sense == "max":
        return max(values.items(), key=lambda item: math.inf if item[1] is None else item[1])
    return min(values.items(), key=lambda item: item[1])


def side_rows(record):
    """One column of the side-by-side table: the worst of each figure with its corner."""
    widths, power, memory = record["widths"]["figures"], record["power"]["figures"], record["memory"]["figures"]
    op, kick, pull = record["op"]["figures"], record["kick"]["figures"], record["endpull"]["figures"]
    gated = {name: item for name, item in memory.items() if name.startswith("memory") and name.split("_", 1)[1] in GATED}
    delays = {name: item for name, item in memory.items() if name.startswith("memory")}
    cells = {"width": ", ".join(f"{number(widths[name]['sigma_lsb'], 4)} / {number(widths[name]['upper_bound_lsb'], 4)}"
                                f"{mark(widths[name]['pass'])}" for name in WIDTH_CORNERS),
             "array": f"{number(power['array']['worst'][1], 3)} ({power['array']['worst'][0]}){mark(power['array']['pass'])}",
             "converter": f"{number(power['converter_120']['total_mw'], 3)} ({power['converter_120']['worst_corner']})"
                          f"{mark(power['converter_120']['pass'])}"}
    for key, source, limit in (("hysteresis", gated, "hysteresis_mv"), ("delay_small", delays, "delay_small_ps"),
                               ("delay", delays, "delay_ps")):
        name, value = worst_of({name: item[limit] for name, item in source.items()}, "max")
        passed = value is not None and value <= figures.LIMITS[limit]
        cells[key] = f"{number(value, 3 if key == 'hysteresis' else 0)} ({name.split('_', 1)[1]}){mark(passed)}"
    name, value = worst_of({name: op["tau_eq_drawn"][name]["value"] for name in GATED}, "max")
    cells["tau"] = f"{number(value)} ({name}){mark(value <= 1.7)}"
    cells["gain"] = " / ".join(number(op["corners"][name]["gain"]) for name in ("tt", "ss_hot"))
    name, value = worst_of({name: kick[name]["kick_shift_mv"]["value"] for name in kick}, "max")
    cells["kick"] = f"{number(value)} ({name}){mark(value <= 2.5)}"
    margins = record["margins"]["figures"]
    cells["margin"] = f"{number(margins['worst'][2], 0)} ({margins['worst'][0]}){mark(margins['pass'])}"
    name, value = worst_of({name: abs(pull[name]["pull_lsb"]) for name in GATED}, "max")
    cells["pull"] = f"{number(pull[name]['pull_lsb'], 3)} ({name}){mark(pull[name]['pass'])}"
    energy = power["energy_tt"]
    cells["energy"] = (f"{number(energy['simulated_fj'], 1)} against {number(energy['hand_fj'], 1)} fJ, "
                       f"{number(100 * energy['error'], 0)}%{mark(energy['pass'])}")
    return cells


SIDE = (("width", "code-width sigma / upper bound at tt, ss_hot (LSB, bound 0.125)"),
        ("array", "array at nominal ibias, worst corner (mW, budget 1.05 on sky130A and 1.10 on ihp-sg13g2)"),
        ("converter", "converter estimate at 120% ibias, worst corner (mW, row 1.5)"),
        ("hysteresis", "hysteresis_mv, worst gated corner (0.78)"),
        ("delay_small", "delay_small_ps, worst of the gated corners, ss_cold and sf_cold (4500)"),
        ("delay", "delay_ps, same corners (2500)"),
        ("tau", "tau_eq with the wiring allowance, worst gated corner (ns, 1.7)"),
        ("gain", "G at tt / ss_hot"),
        ("kick", "kick_shift_mv, worst of tt and ss_hot (2.5)"),
        ("margin", "least margin of the pairs and tails (mV, 50)"),
        ("pull", "end pull, worst gated corner (LSB, 0.05)"),
        ("energy", "StrongARM energy at tt against its switched capacitance (30%)"))


def side_table(kit_name, designs):
    names = sorted(designs)
    columns = {name: side_rows(designs[name]) for name in names}
    rows = [[label] + [columns[name][key] for name in names] for key, label in SIDE]
    title = f"{kit_name}, the designs side by side"
    return title + "\n" + "~" * len(title) + "\n\n" + table(
        f"The worst of each figure over the corners of its own table below, with its corner", ["Figure", *names], rows)


def document(records):
    sections = [HEAD]
    for kit_name, designs in records.items():
        sections.append(side_table(kit_name, designs))
        sections += [design_section(kit_name, name, designs[name]) for name in sorted(designs)]
    return "\n".join(sections)


def main(argv=None):
    return page_main("python -m nyatile.comparator.study.closure.tables",
                     lambda: document({name: load(name) for name in KITS}), TARGET, argv)


if __name__ == "__main__":
    sys.exit(main())
