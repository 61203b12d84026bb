from ..string import TAP, netlist, tag, threshold


# ZERO CROSSINGS

def difference(string, k=None, stage=None):
    k = string.read if k is None else k
    return f"v({string.output(k, 'p', stage)}) - v({string.output(k, 'n', stage)})"


def zero_crossing(string, name, span=0.06, step=2e-3, k=None, around=None):
    """Control lines that sweep vinp alone and print where the latch input of comparator k crosses zero,
    as an input offset from its threshold; around names a vector of the offset expected."""
    k = string.read if k is None else k
    vim = string.candidate.vcm - threshold(string.read) / 2
    centre = string.candidate.vcm + threshold(k) - threshold(string.read) / 2
    sweep = [f"dc vip {centre - span:.6f} {centre + span:.6f} {step:.6g}"]
    if around:
        sweep = [f"let start = {centre - span:.6f} + {around}", f"let stop = {centre + span:.6f} + {around}",
                 f"dc vip $&start $&stop {step:.6g}"]
    return sweep + [
            f"let vd = {difference(string, k)}",
            f"meas dc {name}_at when vd=0",
            f"let {name} = {name}_at - {vim:.6f} - {threshold(k):.6f}",
            f"print {name}"]


def weights(string):
    """Gain of the read comparator's latch input to vinp and to each comparator's rp and rn taps."""
    step = 1e-3
    lines = ["op", f"let base = {difference(string)}"]
    sources = ["vip"] + [f"vr{pin}{tag(k)}" for k in string.indices for pin in "pn"]
    for source in sources:
        lines += [f"alter {source} dc = @{source}[dc] + {step}", "op",
                  f"let d_{source} = ({difference(string)} - op1.base) / {step}",
                  f"print d_{source}", f"alter {source} dc = @{source}[dc] - {step}", "destroy $curplot"]
    return netlist(string) + ".control\n" + "\n".join(lines) + "\n.endc\n"


# COMMON MODE

def margin_lines(string, point):
    names = string.kit.operating_point
    fingers = string.design.stages[0].tail.fingers
    lines = []
    for short, device in (("a", "S1A1"), ("b", "S1B1"), ("c", "S1C1"), ("d", "S1D1"),
                          ("ta", "S1T1"), ("tb", f"S1T{fingers + 1}")):
        path = string.device(device)
        lines += [f"let {short}_{point} = {path}[vds] - {path}[{names['vdsat']}]", f"print {short}_{point}"]
    return lines


def common_mode(string, levels, step=2e-3):
    """Saturation margins of comparator 31 and its gain at each vcm, the references moving with vcm."""
    vt = threshold(string.read)
    lines = []
    for point, vcm in enumerate(levels):
        for k in string.indices:
            lines += [f"alter vrp{tag(k)} dc = {vcm - 0.2 + k * TAP:.6f}", f"alter vrn{tag(k)} dc = {vcm + 0.2 - k * TAP:.6f}"]
        for sign, name in ((1, "up"), (-1, "down")):
            lines += [f"alter vip dc = {vcm + (vt + sign * step) / 2:.6f}", f"alter vim dc = {vcm - (vt + sign * step) / 2:.6f}",
                      "op", f"let {name}_{point} = {difference(string)}", f"print {name}_{point}"]
            if sign == 1:
                lines += margin_lines(string, point)
            lines.append("destroy $curplot")
    return netlist(string) + ".control\n" + "\n".join(lines) + "\n.endc\n"


def crossings(string, ks, span=0.01, step=1e-3):
    """Zero crossings of the latch inputs of several comparators, without mismatch."""
    lines = []
    for k in ks:
        lines += zero_crossing(string, f"cross_{tag(k)}", span=span, step=step, k=k)
    return netlist(string) + ".control\n" + "\n".join(lines) + "\n.endc\n"
