from .string import CLOCK, netlist, tag, threshold
from .sweeps import zero_crossing

TRAN = "tran 10p 4.5n 0 100p"
WINDOW = 0.02               # V either side of the threshold searched
STEPS = 12                  # bisection steps, 10 uV at the end
PERIOD = 10e-9
EDGE_START = 0.5e-9         # s, start of the first rising edge; the clock rises in 50 ps
READ = 3.9e-9               # s after the edge, where a trial is read (architecture note, Benches)


# SEARCHES, EACH TRIAL READ BY THE SIGN OF THE STRONGARM OUTPUTS

def read_lines(k, at):
    return [f"meas tran vp find v(xc{tag(k)}.lp) at={at:.4g}", f"meas tran vn find v(xc{tag(k)}.ln) at={at:.4g}"]


def search(stem, k, window, steps, forced=None, vcm=None):
    """Control lines of one bisection on comparator k, one run from the operating point a trial.

    Each trial prints 'stem index offset lp ln', the offset in V from the nominal threshold and the StrongARM
    outputs at the read time, and leaves the last bracket in lo_stem and hi_stem; the study replays the
    bracket from these lines. With vcm, the input is set on the plain sources vip and vim; without it, on
    the trial and forced sources of the closure benches. With forced, every trial follows a decision at the
    nominal threshold plus forced, one cycle before, so the trial is read at the second edge.
    """
    centre = threshold(k)
    cycles = 1 if forced is None else 2
    at = EDGE_START + (cycles - 1) * PERIOD + READ
    if vcm is not None:
        if forced is not None:
            raise ValueError("a forced decision needs the closure benches' input sources")
        setting = [f"  let plus = {vcm} + input / 2", f"  let minus = {vcm} - input / 2",
                   "  alter vip dc = $&plus", "  alter vim dc = $&minus"]
    else:
        first = f"alter vfc dc = {centre + forced:.9g}" if forced is not None else "alter vfc dc = $&input"
        setting = ["  alter vtr dc = $&input", f"  {first}"]
    return [f"let lo_{stem} = {-window:.9g}", f"let hi_{stem} = {window:.9g}", "let trial = 0",
            f"while trial < {steps}",
            f"  let mid = (lo_{stem} + hi_{stem}) / 2", f"  let input = {centre:.9g} + mid", *setting,
            f"  tran 10p {at + 0.1e-9:.4g} 0 100p", *[f"  {line}" for line in read_lines(k, at)],
            "  let lean = vn - vp", "  set lean = \"$&lean\"", "  set vp0 = \"$&vp\"", "  set vn0 = \"$&vn\"",
            "  destroy $curplot", "  setplot $keep",
            f"  echo \"{stem} $&trial $&mid $vp0 $vn0\"",
            "  if $lean > 0", f"    let hi_{stem} = mid", "  else", f"    let lo_{stem} = mid", "  end",
            "  let trial = trial + 1", "end"]


# OFFSET BY BISECTION

def bisection(string, steps=STEPS, window=WINDOW):
    """Control lines that find the input at which the read comparator turns high, one clock edge a trial.

    The inputs are moved with alter rather than alterparam, because a reset re-evaluates every mismatch
    expression of the kit models and takes several times the transient itself.
    """
    centre, vcm = threshold(string.read), string.candidate.vcm
    lines = ["set keep = $curplot"] + search("search", string.read, window, steps, vcm=vcm)
    return lines + ["let offset = (lo_search + hi_search) / 2", "print offset",
                    f"alter vip dc = {vcm + centre / 2:.6f}", f"alter vim dc = {vcm - centre / 2:.6f}"]


def offset(string, vdd, window=WINDOW):
    """One mismatch sample: the whole comparator's threshold, then the zero crossing of its latch input."""
    lines = [f"set vdd = {vdd}"] + bisection(string, window=window)
    lines += ["setplot $keep"] + zero_crossing(string, "preamp", span=0.025, step=1e-3, around="offset")
    return string.kit.transient_options + netlist(string, clock=CLOCK) + ".control\n" + "\n".join(lines) + "\n.endc\n"


# KICK CHARGES

def kick(string, vdd, state):
    """Charge into the read comparator's taps after the rising edge, the input set by the state."""
    overdrive = {"above": 0.2, "below": -0.2, "balanced": 0.0}[state]
    vin = threshold(string.read) + overdrive
    k = tag(string.read)
    lines = [TRAN, "linearize", f"let qrp = integ(i(vrp{k}))", f"let qrn = integ(i(vrn{k}))",
             f"wrdata {state}.txt qrp qrn"]
    body = string.kit.transient_options + netlist(string, clock=CLOCK, vin=vin)
    return body + ".control\n" + "\n".join(lines) + "\n.endc\n"
