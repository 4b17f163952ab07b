from pathlib import Path

import pytest

from bomcellsizer import evaluate, spice
from bomcellsizer.evaluate import ConfigError, Corner

SS_HOT = Corner("ss_hot", "ss", 3.0, 125, "wcs", "wcs")
DECK = """residue: a bench
.lib cornerMOShv.lib mos_ff
.include build/netlist/adc_stage.spice
.subckt adc_stage IIN IREF IOUT D VDD VSS
R1 IIN VSS 1k
.ends adc_stage
.subckt helper A B
R1 A B 1k
.ends helper
Vdd vdd 0 {vdd}
Xdut iin iref iout d vdd 0 adc_stage
.end
"""


def test_corners_come_from_the_locked_limits():
    config = evaluate.load_config("adc_stage")
    assert config.kit == spice.KIT
    assert [corner.name for corner in config.corners] == ["tt", "ss_hot", "ff_cold", "sf", "fs"]
    assert config.corner("ss_hot") == SS_HOT


def test_benches_expect_the_figures_of_the_specification():
    config = evaluate.load_config("adc_stage")
    assert config.bench("residue").figures == (
        "gain_error_pct", "gain_error_signed_pct", "bit_errors", "supply_ua")
    assert config.bench("decide").figures == ("decide_us",)
    assert config.bench("decide").post == "python3 -m bomcellsizer.figures decide"


def test_benches_expect_the_figures_of_the_projects_own_rows():
    assert evaluate.load_config("adc_stage").bench("powerup").figures == ("error_pct",)


def test_unknown_corner_and_bench_fail():
    config = evaluate.load_config("adc_stage")
    with pytest.raises(ConfigError, match="no corner hot"):
        config.corner("hot")
    with pytest.raises(ConfigError, match="no bench ring"):
        config.bench("ring")


def test_render_supplies_the_corner_and_drops_the_decks_copies():
    text = evaluate.render(DECK, SS_HOT, Path("/x/adc_stage.spice"), spice.KIT, ("adc_stage",))
    lines = text.splitlines()
    models = spice.models_dir(spice.KIT)
    assert lines[0] == "residue: a bench"
    assert lines[1:8] == [
        f".lib {models / 'cornerMOShv.lib'} mos_ss",
        f".lib {models / 'cornerRES.lib'} res_wcs",
        f".lib {models / 'cornerCAP.lib'} cap_wcs",
        ".option seed=1",
        ".temp 125",
        ".param vdd=3",
        ".include /x/adc_stage.spice",
    ]
    assert "mos_ff" not in text
    assert "build/netlist" not in text
    assert "R1 IIN VSS 1k" not in text
    assert ".subckt helper A B" in lines
    assert "Xdut iin iref iout d vdd 0 adc_stage" in lines


@pytest.mark.parametrize("line", [".temp 85", ".options temp=85", ".param vdd=3.6"])
def test_render_refuses_what_signoff_supplies(line):
    with pytest.raises(ConfigError, match="sets what signoff supplies"):
        evaluate.render(DECK.replace("Vdd vdd", f"{line}\nVdd vdd"), SS_HOT,
                        Path("n.spice"), spice.KIT, ("adc_stage",))


def test_render_needs_a_title():
    with pytest.raises(ConfigError, match="title"):
        evaluate.render("\n" + DECK, SS_HOT, Path("n.spice"), spice.KIT, ("adc_stage",))


def test_render_refuses_a_made_up_kit():
    with pytest.raises(spice.SpiceError, match="nokit"):
        evaluate.render(DECK, SS_HOT, Path("n.spice"), "nokit", ("adc_stage",))


def test_limits_with_a_made_up_kit_are_refused(tmp_path):
    root = Path(evaluate.ROOT)
    (tmp_path / "signoff").mkdir()
    limits = (root / "signoff/adc_stage.limits.toml").read_text()
    (tmp_path / "signoff/adc_stage.limits.toml").write_text(
        limits.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    (tmp_path / "signoff/adc_stage.toml").write_text(
        (root / "signoff/adc_stage.toml").read_text())
    (tmp_path / "benches").mkdir()
    for deck in ("residue.sp", "decide.sp"):
        (tmp_path / "benches" / deck).write_text((root / "benches" / deck).read_text())
    netlist = tmp_path / "stage.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(spice.SpiceError, match="nokit"):
        evaluate.evaluate("adc_stage", ["residue"], ["tt"], netlist, root=tmp_path,
                          runs=tmp_path / "runs")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ConfigError, match="no netlist"):
        evaluate.evaluate("adc_stage", ["residue"], ["tt"], tmp_path / "none.spice")
