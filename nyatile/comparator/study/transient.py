from ..reading import EDGE_START, PERIOD, READ, search
from ..string import CLOCK, netlist, tag, threshold
from .sweeps import zero_crossing

TRAN = "tran 10p 4.5n 0 100p"
WINDOW = 0.02               # V either side of the threshold searched
STEPS = 12                  # bisection steps, 10 uV at the end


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
