import json
import sys

from ....kits import KITS
from ...designs import read_design
from ..pages import page_main
from ..provenance import DATA, ROOT
from .candidates import candidate
from .figures import GATED, POWER_MW, SHARE_MV, TABLE, StudyError
from .offset import rest

TARGET = ROOT / "doc" / "comparator_static.rst"
NAMES = {1: "one averaged static stage", 2: "an averaged static stage and a second static stage"}
HEAD = """\
.. Written by ``python -m nyatile.comparator.study.static.tables`` from the study records
   nyatile/comparator/study/data/study_static_KIT.json, and included in the comparator notes.
   Change the generator or the records, not this file.
"""


def load(kit_name, folder=DATA):
    path = folder / f"study_static_{kit_name}.json"
    try:
        whole = json.loads(path.read_text())
        return {int(number): record for number, record in whole["candidates"].items()}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path}: {error}") from None


# CELLS

def number(value, digits=2):
    if value is None:
        return "none"
    return f"{value:.{digits}f}"


def mark(passed):
    return "" if passed else " (miss)"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(row)]
    return "\n".join(lines) + "\n"


def corner_rows(record, pick, corners=TABLE):
    return [pick(record, name) for name in corners]


# ONE CANDIDATE

def size(device):
    fingers = f", {device.fingers} fingers" if device.fingers > 1 else ""
    return f"W {device.w:g} L {device.l:g}{fingers}"


def describe(record):
    """The design in words, from the candidate that the record's design string names."""
    chosen = candidate(record["kit"], record["candidate"])
    if read_design(record["design"]) != chosen.design:
        raise StudyError(f"the record of candidate {chosen.number} on {chosen.kit} is not the design candidates.py draws")
    words = []
    for index, stage in enumerate(chosen.design.stages, 1):
        load = stage.load
        average = f", averaging resistors {stage.average.w:g} by {stage.average.l:g}" if stage.average else ""
        words.append(f"stage {index}: inputs {size(stage.pair)}, tails {size(stage.tail)}, "
                     f"loads {load.w:g} by {load.l:g}{average}")
    latch, hold = chosen.design.latch, chosen.design.hold
    words.append(f"StrongARM: pair {size(latch.pair)}, tail {size(latch.tail)}, cross-coupled NMOS {size(latch.nmos)} "
                 f"and PMOS {size(latch.pmos)}, reset {size(latch.reset)}")
    words.append(f"SR latch: NMOS {size(hold.nmos)}, PMOS {size(hold.pmos)}")
    words.append(f"ibias {record['ibias_ua']:g} uA, vcm {record['vcm']:g} V, {record['dummies']} dummies per end")
    return "Design, sizes in um:\n\n" + "".join(f"- {line}\n" for line in words)


def run_line(record):
    run = record.get("run")
    if not run:
        return f"Run: ``{record['command']}``, at no named commit; wall time {record['wall_s']} s."
    dirty = f", with uncommitted changes to {', '.join(run['uncommitted'])}" if run["uncommitted"] else ""
    return f"Run: ``{run['command']}`` at commit {run['commit']}{dirty}; wall time {record['wall_s']} s."


def operating_table(record):
    corners = record["operating"]["corners"]
    op = record["operating"]
    rows = [["G, DC gain to the latch input"] + [number(corners[name]["gain"]) for name in GATED],
            ["tau_eq (ns), limit 1.7"] + [number(op["tau_eq"][name]["value"]) + mark(op["tau_eq"][name]["pass"])
                                         for name in GATED],
            ["tau_eq with the 5 fF wiring allowance (ns)"] + [number(op["tau_eq_drawn"][name]["value"])
                                                             + mark(op["tau_eq_drawn"][name]["pass"]) for name in GATED],
            ["hand tau from R_load and C_out (ns)"] + [number(corners[name]["hand_tau_ns"]) for name in GATED],
            ["power of every preamp stage with dummies (mW)"]
            + [number(op["power"][name]["value"], 3) + mark(op["power"][name]["pass"]) for name in GATED],
            ["tail current, each tail (uA)"] + [number(corners[name]["tail_ua"]) for name in GATED]]
    for index in range(len(corners["tt"]["stages"])):
        rows.append([f"stage {index + 1} load drop (V)"]
                    + [number(corners[name]["stages"][index]["drop_v"], 3) for name in GATED])
        rows.append([f"stage {index + 1} R_load, read at the operating point (kohm)"]
                    + [number(corners[name]["stages"][index]["r_load_kohm"], 1) for name in GATED])
    rows.append(["saturation margin of pair A, B, tail (mV)"]
                + ["{:.0f}, {:.0f}, {:.0f}".format(*(corners[name][f"margin_{part}_mv"] for part in ("pair_a", "pair_b", "tail")))
                   for name in GATED])
    power_limit = POWER_MW[record["kit"]]
    return table(f"Operating figures (power limit {power_limit} mW)", ["Figure", *GATED], rows)


def capacitance_table(record):
    corners = record["operating"]["corners"]
    rows = []
    for index, stage in enumerate(corners["tt"]["stages"], 1):
        for part in stage["c_out_ff"]:
            rows.append([f"stage {index}, {part}"] + [number(corners[name]["stages"][index - 1]["c_out_ff"][part], 1)
                                                     for name in TABLE])
        rows.append([f"stage {index}, sum"] + [number(sum(corners[name]["stages"][index - 1]["c_out_ff"].values()), 1)
                                              for name in TABLE])
        for part, value in stage["c_extra_ff"].items():
            rows.append([f"stage {index}, {part} (not in the sum)", number(value, 1), number(value, 1)])
    return table("C_out by part, fF on one output", ["Part", *TABLE], rows)


def rest_cell(shares, mc):
    counted = sum(shares[key] ** 2 for key in ("pair_a_mv", "pair_b_mv", "loads_mv"))
    left = rest(mc["preamp_mv"], counted)
    return number(left) if left is not None else "not resolved, the counted shares exceed the preamp spread"


def shares_table(record):
    budget = SHARE_MV[record["kit"]]
    shares, mc = record["shares"], record["monte_carlo"]
    rows = [[f"pair A, limit {budget['pair']}"] + [number(shares[name]["pair_a_mv"]) + mark(shares[name]["pass"]["pair_a"])
                                                   for name in TABLE],
            [f"pair B, limit {budget['pair']}"] + [number(shares[name]["pair_b_mv"]) + mark(shares[name]["pass"]["pair_b"])
                                                   for name in TABLE],
            [f"loads, limit {budget['loads']}"] + [number(shares[name]["loads_mv"]) + mark(shares[name]["pass"]["loads"])
                                                   for name in TABLE],
            ["tails and the rest of the preamp"] + [rest_cell(shares[name], mc[name]) for name in TABLE],
            [f"StrongARM and SR latch over G, limit {budget['latch']}"]
            + [number(shares[name]["latch_over_g_mv"]) + mark(shares[name]["pass"]["latch"]) for name in TABLE],
            ["root sum of the shares"] + [number(shares[name]["root_sum_mv"]) for name in TABLE],
            ["preamp alone, Monte Carlo"] + [number(mc[name]["preamp_mv"]) for name in TABLE],
            ["Monte Carlo total, 30 samples, design target 2.5 at tt"]
            + [number(mc[name]["total_mv"]) + mark(shares[name]["pass"]["total"]) for name in TABLE],
            ["Monte Carlo mean"] + [number(mc[name]["mean_mv"]) for name in TABLE],
            ["one pair alone, measured, before averaging"] + [number(shares[name]["pair_alone_mv"]) for name in TABLE],
            ["one pair by the mismatch fit at 4 uA and tt"] + [number(shares[name]["pair_fit_mv"]) for name in TABLE],
            ["averaging weight of pair A, of pair B"]
            + [f"{record['averaging'][name]['k_a']:.3f}, {record['averaging'][name]['k_b']:.3f}" for name in TABLE]]
    return table("Offset shares, sigma in mV, input-referred", ["Share", *TABLE], rows)


def kick_table(record):
    kick = record["kick"]
    rows = [["kick_shift_mv, limit 2.5"] + [number(kick[name]["kick_shift_mv"]["value"])
                                             + mark(kick[name]["kick_shift_mv"]["pass"]) for name in TABLE],
            ["comparator with the largest shift"] + [str(kick[name]["worst_comparator"]) for name in TABLE]]
    for k in ("31", "16", "1"):
        rows.append([f"comparator {k}, largest charge at rp (fC)"]
                    + [number(max(state["rp"] for state in kick[name]["peak_charge_fc"][k].values()), 1) for name in TABLE])
    return table("Kick through the two-string ladder model (32 segments of 100 ohm, 0.25 pF a tap)",
                 ["Figure", *TABLE], rows)


def rest_table(record):
    op, ends, faults, ci = record["operating"], record["end_pull"], record["faults"], record["ci"]
    pulls = ", ".join(f"{count}: {float(value):.3f}" for count, value in ends["pull_lsb"].items())
    offset_fault, dnl_fault = faults["half_width_input_offset"], faults["half_width_input_dnl"]
    rows = [["hand tau against tau_eq at tt, limit 30%", f"{100 * op['hand_tau_tt']['value']:.1f}%"],
            ["tail current spread over the corners, limit 1.2", number(op["tail_spread"]["value"], 3)],
            ["least saturation margin of comparator 31 over the corners, limit 50 mV",
             f"{op['margin']['value']:.1f} mV ({op['margin']['worst'][0]})"],
            ["load drop at 120% ibias, worst", f"{op['load_drop_120']['worst'][1]:.3f} V ({op['load_drop_120']['worst'][0]}),"
             f" limit {op['load_drop_120']['limit_v']} V"],
            ["end pull on comparator 31 by dummies per end (LSB), limit 0.05", pulls],
            ["dummies per end, needed and used", f"{ends['dummies_needed']}, {ends['dummies_used']}"],
            ["references of the top dummy beyond vrefp", f"{ends['reference_beyond_mv']:.1f} mV"],
            ["S1A at half width in every comparator, offset shift at comparator 31", f"{offset_fault['shift_mv']:.2f} mV"],
            ["half-width fault, mean plus 3 sigma against 12 mV",
             f"{offset_fault['mean_plus_3_sigma_mv']:.2f} mV, "
             f"{'fails' if offset_fault['fails_row'] else 'does not fail'} offset_spread"],
            ["half-width pair device in comparator 16, largest code width change",
             f"{dnl_fault['largest_lsb']:.3f} LSB against a code width sigma of {dnl_fault['code_width_sigma_lsb']:.3f}"],
            ["chance that 30 samples catch it past 0.5 LSB", f"{dnl_fault['chance_caught']:.4f}"],
            ["CI cost of the comparator lines",
             f"{ci['cpu_minutes']:.1f} CPU minutes ({ci['runs']} runs of {ci['cpu_s_per_sample']:.1f} s)"]]
    return table("Figures over the corners", ["Figure", "Value"], rows)


def vcm_table(record):
    rows = [[name, number(item["low"], 3), number(item["high"], 3),
             number(max(point["gain"] for point in item["points"]))] for name, item in record["vcm_sweeps"].items()]
    proposal = record["vcm_proposal"]
    rows.append(["common span and proposal", number(proposal["low"], 3), number(proposal["high"], 3),
                 f"vcm {number(proposal['vcm'], 3)}, ceiling {number(proposal['ceiling'], 3)}"])
    return table("vcm span per corner, where every margin of comparator 31 holds 50 mV and G 0.9 of its peak (V)",
                 ["Corner", "Low", "High", "Peak G"], rows)


def candidate_section(record):
    number_ = record["candidate"]
    title = f"{record['kit']}, candidate {number_}: {NAMES.get(number_, 'candidate')}"
    parts = [title + "\n" + '"' * len(title) + "\n", describe(record), run_line(record) + "\n",
             operating_table(record)]
    if record.get("quick"):
        parts.append("This candidate ran with ``--quick``: operating point, gain and power only.\n")
        return "\n".join(parts)
    parts += [capacitance_table(record), shares_table(record), kick_table(record), rest_table(record)]
    if "run" in record["faults"]:
        parts.append("The fault figures are from their own run, on the Monte Carlo figures above. "
                     + run_line(record["faults"]) + "\n")
    parts.append(vcm_table(record))
    return "\n".join(parts)


def document(records):
    sections = [HEAD]
    for kit_name, candidates in records.items():
        sections += [candidate_section(candidates[number_]) for number_ in sorted(candidates)]
    return "\n".join(sections)


def main(argv=None):
    return page_main("python -m nyatile.comparator.study.static.tables",
                     lambda: document({name: load(name) for name in KITS}), TARGET, argv)


if __name__ == "__main__":
    sys.exit(main())
