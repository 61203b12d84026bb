import json
import os
import re

import pytest

from nyatile.kits import KITS, KitError, get_kit


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        get_kit("nokit")


def test_unknown_rule_and_layer_are_refused(kit):
    with pytest.raises(KitError, match="no rule"):
        kit.rule("poly_spcing")
    with pytest.raises(KitError, match="no layer"):
        kit.layer("metal9")


def statement(text, rule):
    """The statement of a rule deck that names the rule, with continuation lines joined."""
    text = text.replace("\\\n", " ")
    for line in text.splitlines():
        if any(form in line for form in (f'"{rule} ', f"({rule})", f'"{rule}:', f'"{rule}",')):
            yield line


def deck_value(kit, rule):
    """The value that the kit file gives the rule, as text to find in the statement, or the JSON number."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must name the process kits"
    text = (kit.root() / rule.source).read_text(errors="replace")
    if rule.source.endswith(".json"):
        table = json.loads(text)["drc_rules"]
        assert rule.rule in table, f"{rule.rule} is not in {rule.source}"
        return float(table[rule.rule])
    lines = list(statement(text, rule.rule))
    assert lines, f"{rule.rule} is not in {rule.source}"
    return lines


RULES = [(name, rule) for name in KITS for rule in sorted(get_kit(name).rules)]


@pytest.mark.parametrize("kit_name, name", RULES)
def test_rule_values_stand_in_the_kit_files(kit_name, name):
    kit = get_kit(kit_name)
    rule = kit.rules[name]
    found = deck_value(kit, rule)
    if isinstance(found, float):
        assert found == pytest.approx(rule.value), f"{name}: {rule.value} against {rule.rule} = {found}"
        return
    if rule.source.endswith(".tech"):
        value = str(int(round(rule.value * 1000)))
        if rule.rule.startswith("LU."):
            value = f"{rule.value:.1f}um"
    else:
        value = f"{rule.value:g}"
    assert any(re.search(rf"(?<![\d.]){re.escape(value)}(?![\d])", line) for line in found), \
        f"{name}: {value} is not the value of {rule.rule} in {rule.source}"


def test_row_height_is_the_standard_cell_site(kit):
    lef, site = kit.row_site
    text = (kit.root() / lef).read_text()
    found = re.search(rf"SITE\s+{site}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    assert found, f"the {site} site is not in {lef}"
    assert float(found.group(2)) == pytest.approx(kit.row_height)


def layer_properties(kit):
    """Layer names and GDS numbers from the kit's layer properties file, in either of its two forms."""
    text = (kit.root() / kit.layer_file).read_text()
    found = {}
    for name, number, datatype in re.findall(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", text):
        found[name] = (int(number), int(datatype))
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([\w.]+)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            found.setdefault(name.group(1), (int(source.group(1)), int(source.group(2))))
    assert found, f"no layers read from {kit.layer_file}"
    return found


def test_layers_stand_in_the_layer_properties(kit):
    found = layer_properties(kit)
    for name, numbers in kit.layers.items():
        key = kit.layer_names.get(name, f"{name}.drawing")
        assert found.get(key) == numbers, f"{name}: {numbers} against {key} = {found.get(key)}"
    for name, (label, pin) in kit.pin_purpose.items():
        stem = kit.layer_names.get(name, f"{name}.drawing").removesuffix(".drawing")
        label_purpose, pin_purpose = kit.pin_names.get("label", "label"), kit.pin_names.get("pin", "pin")
        assert found.get(f"{stem}.{label_purpose}") == label, name
        assert found.get(f"{stem}.{pin_purpose}") == pin, name


def layer_map(kit):
    """Drawing layers of the kit's stream layer map, where it has one."""
    found = {}
    for line in (kit.root() / kit.layer_map).read_text().splitlines():
        words = line.split()
        if len(words) == 4 and not line.startswith("#") and "NET" in words[1].split(","):
            found[words[0]] = (int(words[2]), int(words[3]))
    return found


def test_metals_stand_in_the_layer_map(ihp):
    found = layer_map(ihp)
    assert found, f"no layers read from {ihp.layer_map}"
    for name, numbers in ihp.layers.items():
        stem = ihp.layer_names[name].removesuffix(".drawing")
        if stem in found:
            assert found[stem] == numbers, f"{name}: {numbers} against {stem} = {found[stem]}"
    assert {"Metal1", "Metal2", "TopMetal2"} <= set(found)
