from nyatile.cells import random_draw
from nyatile.cells.spice import subcircuit


def test_draw_covers_every_family(kit):
    drawn = random_draw.choices(kit)
    assert len(drawn) == random_draw.COUNT
    assert {family for family, _ in drawn} == set(random_draw.FAMILIES)


def test_draw_is_repeatable_for_its_seed(kit):
    first = [subcircuit(primitive.circuit) for primitive in random_draw.draw(kit)]
    again = [subcircuit(primitive.circuit) for primitive in random_draw.draw(kit)]
    assert first == again
    assert random_draw.choices(kit, seed=random_draw.SEED + 1) != random_draw.choices(kit)


def test_drawn_cells_are_accepted_and_written(kit, tmp_path, capsys):
    out = tmp_path / "random"
    assert random_draw.main(["--kit", kit.name, "--out", str(out)]) == 0
    names = [parameters["name"] for _, parameters in random_draw.choices(kit)]
    for name in names:
        assert (out / f"{name}.gds").stat().st_size > 0
        assert (out / f"{name}.spice").read_text().startswith(f"* {name} on {kit.name}")
    assert "random_00_mos_array" in (out / "random.toml").read_text()
    assert capsys.readouterr().out.count("drew ") == len(names)
