import os
import re
from pathlib import Path

import pytest

from nyatile.kits import KitError, get_kit


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_unknown_rule_and_layer_are_refused(sky130):
    with pytest.raises(KitError, match="no rule"):
        sky130.rule("poly_spcing")
    with pytest.raises(KitError, match="no layer"):
        sky130.layer("metal9")


def statement(text, rule):
    """The statement of a rule deck that names the rule, with continuation lines joined."""
    text = text.replace("\\\n", " ")
    for line in text.splitlines():
        if f'"{rule} ' in line or f"({rule})" in line or f'"{rule}:' in line:
            yield line


@pytest.mark.parametrize("name", sorted(get_kit("sky130A").rules))
def test_rule_values_stand_in_the_kit_files(sky130, name):
    rule = sky130.rules[name]
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the process kits"
    text = (sky130.root() / rule.source).read_text(errors="replace")
    lines = list(statement(text, rule.rule))
    assert lines, f"{rule.rule} is not in {rule.source}"
    if rule.source.endswith(".tech"):
        value = str(int(round(rule.value * 1000)))
        if rule.rule.startswith("LU."):
            value = f"{rule.value:.1f}um"
    else:
        value = f"{rule.value:g}"
    assert any(re.search(rf"(?<![\d.]){re.escape(value)}(?![\d])", line) for line in lines), \
        f"{name}: {value} is not the value of {rule.rule} in {rule.source}"


def test_row_height_is_the_standard_cell_site(sky130):
    lef = sky130.root() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    site = re.search(r"SITE unithd.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    assert site, "the unithd site is not in the technology LEF"
    assert float(site.group(2)) == pytest.approx(sky130.row_height)


def layer_properties(kit):
    text = (kit.root() / kit.layer_file).read_text()
    found = {}
    for name, number, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found[name] = (int(number), int(datatype))
    assert found, f"no layers read from {kit.layer_file}"
    return found


def test_layers_stand_in_the_layer_properties(sky130):
    found = layer_properties(sky130)
    for name, numbers in sky130.layers.items():
        key = sky130.layer_names.get(name, f"{name}.drawing")
        assert found.get(key) == numbers, f"{name}: {numbers} against {key} = {found.get(key)}"
    for name, (label, pin) in sky130.pin_purpose.items():
        assert found.get(f"{name}.label") == label and found.get(f"{name}.pin") == pin, name
