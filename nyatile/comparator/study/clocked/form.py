from dataclasses import dataclass

from ...circuit import Device


@dataclass(frozen=True)
class ClockedStage:
    """A cross-paired integrating stage: clocked tails discharge precharged drains, and an inverter on each
    drain hands the faster fall over to the next stage as the faster rise."""
    pair: Device
    tail: Device
    precharge: Device
    inverter_nmos: Device
    inverter_pmos: Device
    biased = False

    def draw(self, builder, index, inputs, outputs):
        clocked_stage(builder, self, index, inputs, outputs)


def integrating_nodes(index):
    return f"i{index}p", f"i{index}n"


def clocked_stage(builder, stage, index, inputs, outputs):
    """i{index}p collects inp and refn and is inverted onto the positive output."""
    inp, inn, refp, refn = inputs
    op, on = outputs
    fall_p, fall_n = integrating_nodes(index)
    tag = f"K{index}"

    # input pairs, each on its own clocked tail
    builder.mos(f"{tag}A", "nmos", stage.pair, fall_p, inp, f"ka{index}")
    builder.mos(f"{tag}A", "nmos", stage.pair, fall_n, refp, f"ka{index}")
    builder.mos(f"{tag}T", "nmos", stage.tail, f"ka{index}", "clk", "vss")

    # a later stage's references are its own inputs crossed, so pair B would only repeat pair A
    if (refp, refn) != (inn, inp):
        builder.mos(f"{tag}B", "nmos", stage.pair, fall_p, refn, f"kb{index}")
        builder.mos(f"{tag}B", "nmos", stage.pair, fall_n, inn, f"kb{index}")
        builder.mos(f"{tag}T", "nmos", stage.tail, f"kb{index}", "clk", "vss")

    # precharge while clk is low
    builder.mos(f"{tag}P", "pmos", stage.precharge, fall_p, "clk", "vdda")
    builder.mos(f"{tag}P", "pmos", stage.precharge, fall_n, "clk", "vdda")

    # hand-over
    for fall, out in ((fall_p, op), (fall_n, on)):
        builder.mos(f"{tag}N", "nmos", stage.inverter_nmos, out, fall, "vss")
        builder.mos(f"{tag}I", "pmos", stage.inverter_pmos, out, fall, "vdda")
