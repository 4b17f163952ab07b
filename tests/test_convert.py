import math
from pathlib import Path

import pytest

from bomcellsizer import cli, convert, design, evaluate
from bomcellsizer.convert import ConvertError, Point, Stage, Transistor

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two devices and a MIM
.subckt adc_stage IIN IREF IOUT D VDD VSS
XMN1 IIN G1 VSS VSS sg13_hv_nmos w=1.00u l=10.00u ng=1
XMP1 IOUT G2 VDD VDD sg13_hv_pmos w=1.00u
+ l=10.00u ng=1
XC1 G1 CC cap_cmim w=10.00u l=10.00u
.ends adc_stage
"""
DECK = """convert
.param iin_low=0 iin_high=4u
Xdut iin iref iout d vdd 0 adc_stage
.control
tran 10n 80u 0 20n
.endc
.end
"""
PORTS = {"IIN": "iin", "IREF": "iref", "IOUT": "iout", "D": "d", "VDD": "vdd", "VSS": "0"}
CMIM = (1e-15, 0.0)


def stage_of(text: str = NETLIST) -> Stage:
    return convert.read_stage(text, "test.spice")


# Netlist

def test_reads_devices_ports_and_continuations():
    stage = stage_of()
    assert stage.ports == ("IIN", "IREF", "IOUT", "D", "VDD", "VSS")
    assert [t.name for t in stage.transistors] == ["XMN1", "XMP1"]
    assert stage.transistors[1] == Transistor("XMP1", "sg13_hv_pmos", "IOUT", "G2", "VDD", "VDD")
    [capacitor] = stage.capacitors
    assert (capacitor.d, capacitor.s, capacitor.w, capacitor.l) == ("G1", "CC", 10.0, 10.0)


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace("XMN1 IIN G1 VSS VSS", "XMN1 IIN G1 VSS"), "cannot read"),
    (NETLIST.replace("sg13_hv_nmos", "nokit_nmos"), "cannot read"),
    (NETLIST.replace("XC1 G1 CC", "R1 G1 CC 1k\nXC1 G1 CC"), "cannot read"),
    (NETLIST.replace(" w=10.00u l=10.00u", " l=10.00u"), "no w"),
    (NETLIST.replace("w=10.00u l=10.00u", "w=ten l=10.00u"), "no length"),
    (NETLIST.replace("w=1.00u\n+", "w=1.00u m=2\n+"), "m=2"),
    (NETLIST.replace("l=10.00u\n.ends", "l=10.00u m=2\n.ends"), "m=2"),
    (NETLIST.replace("XMN1 IIN G1", "XMN1 IIN G1#a"), "not a plain name"),
    (NETLIST.replace(".ends adc_stage\n", ""), "ending in .ends"),
    (NETLIST.replace("adc_stage", "bias_gen"), "no subcircuit adc_stage"),
    ("", "no subcircuit adc_stage"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ConvertError, match=message):
        stage_of(text)


def test_subcircuit_without_transistors_fails():
    with pytest.raises(ConvertError, match="no transistors"):
        stage_of(".subckt adc_stage IIN IREF IOUT D VDD VSS\n.ends\n")


# Operating-point deck

def test_deck_prints_both_points_after_the_input_moves():
    deck, names = convert.operating_point_deck(DECK, stage_of())
    assert "tran 10n" not in deck
    assert deck.index("let low_iin") < deck.index("alterparam iin_low=4e-06") < deck.index("let high_iin")
    assert "let low_cgs_xmn1 = @n.xdut.xmn1.nsg13_hv_nmos[cgs]" in deck
    assert "let high_v_g1 = v(xdut.g1)" in deck
    assert "let low_v_iout = v(iout)" in deck
    assert "low_v_vss" not in names
    assert len(names) == len(set(names))


@pytest.mark.parametrize("deck, message", [
    (DECK.replace(".control", "*"), "no control block"),
    (DECK.replace("iin_low=0 ", ""), "no iin_low"),
    (DECK.replace("Xdut", "Xother"), "0 instances"),
    (DECK.replace("vdd 0 adc_stage", "vdd adc_stage"), "5 nodes for 6 ports"),
])
def test_deck_it_cannot_rewrite_fails(deck, message):
    with pytest.raises(ConvertError, match=message):
        convert.operating_point_deck(deck, stage_of())


# Operating points

def results(stage: Stage, point: str, iin: float, supply: float = 10e-6, d: float | None = None,
            volts: dict | None = None, capacitance: float = 1e-12) -> dict[str, float]:
    found = {f"{point}_iin": iin, f"{point}_supply": supply, f"{point}_vdd": 3.3,
             f"{point}_d": (3.3 if 2 * iin > 4e-6 else 0.0) if d is None else d}
    for net in stage.nets():
        if net != "VSS":
            found[f"{point}_v_{net.lower()}"] = (volts or {}).get(net, 1.0)
    for transistor in stage.transistors:
        for quantity in convert.QUANTITIES:
            found[f"{point}_{quantity}_{transistor.name.lower()}"] = capacitance / 6
    return found


def point(stage: Stage, name: str, **values) -> Point:
    iin = convert.POINTS[name]
    return convert.read_point(results(stage, name, iin, **values), stage, PORTS, name, "run.log")


def test_reads_a_point():
    stage = stage_of()
    found = point(stage, "high", volts={"G2": 2.0})
    assert found.supply == 10e-6
    assert found.volts["G2"] == 2.0
    assert found.volts["VSS"] == 0.0
    assert math.fsum(found.capacitances["XMP1"].values()) == pytest.approx(1e-12)


@pytest.mark.parametrize("change, message", [
    ({"iin": 2e-9}, "IIN is 0.002 uA"),
    ({"d": 3.3}, "D is high"),
    ({"supply": -10e-6}, "takes -10 uA"),
    ({"supply": 0.0}, "takes 0 uA"),
    ({"capacitance": 0.0}, "gate capacitance of 0"),
])
def test_wrong_low_point_fails(change, message):
    stage = stage_of()
    values = results(stage, "low", change.pop("iin", 0.0), **change)
    with pytest.raises(ConvertError, match=message):
        convert.read_point(values, stage, PORTS, "low", "run.log")


def test_high_point_with_d_low_fails():
    stage = stage_of()
    with pytest.raises(ConvertError, match="D is low"):
        convert.read_point(results(stage, "high", 4e-6, d=0.0), stage, PORTS, "high", "run.log")


def test_missing_value_fails():
    stage = stage_of()
    values = results(stage, "low", 0.0)
    del values["low_cgdol_xmp1"]
    with pytest.raises(ConvertError, match="no value low_cgdol_xmp1"):
        convert.read_point(values, stage, PORTS, "low", "run.log")


# Charge

def lines_by_name(stage, low, high):
    lines = convert.gate_lines(stage, low, high) + convert.capacitor_lines(stage, low, high, CMIM)
    return {line.name: line for line in lines}


def test_rising_nmos_line_and_falling_pmos_line_both_move_charge():
    stage = stage_of()
    low = point(stage, "low", volts={"G1": 0.5, "G2": 2.5, "CC": 1.0})
    high = point(stage, "high", volts={"G1": 1.5, "G2": 1.0, "CC": 1.0})
    lines = lines_by_name(stage, low, high)
    assert lines["G1"].charge == pytest.approx(1e-12 * 1.0)
    assert lines["G2"].charge == pytest.approx(1e-12 * 1.5)
    assert lines["G2"].swing == pytest.approx(-1.5)
    # 10 x 10 um at 1 fF/um2, across 0.5 V then 0.5 V the other way
    assert lines["XC1"].charge == pytest.approx(100e-15 * 1.0)


def test_capacitance_is_the_mean_of_unequal_points():
    stage = stage_of()
    low = point(stage, "low", volts={"G1": 0.0}, capacitance=1e-12)
    high = point(stage, "high", volts={"G1": 1.0}, capacitance=3e-12)
    assert lines_by_name(stage, low, high)["G1"].charge == pytest.approx(2e-12)
    low = point(stage, "low", volts={"G1": 0.0}, capacitance=3e-12)
    high = point(stage, "high", volts={"G1": 1.0}, capacitance=1e-12)
    assert lines_by_name(stage, low, high)["G1"].charge == pytest.approx(2e-12)


def test_source_that_follows_its_gate_moves_less():
    text = NETLIST.replace("XMN1 IIN G1 VSS VSS", "XMN1 VDD G1 IIN VSS")
    stage = stage_of(text)
    low = point(stage, "low", volts={"G1": 1.0, "IIN": 0.0})
    high = point(stage, "high", volts={"G1": 2.0, "IIN": 1.0})
    # Only the gate-drain and gate-body shares, four of the six equal values, see the swing.
    assert lines_by_name(stage, low, high)["G1"].charge == pytest.approx(1e-12 * 4 / 6)


def test_mim_whose_plates_move_together_moves_nothing():
    stage = stage_of()
    low = point(stage, "low", volts={"G1": 0.5, "CC": 0.5})
    high = point(stage, "high", volts={"G1": 1.5, "CC": 1.5})
    assert lines_by_name(stage, low, high)["XC1"].charge == 0


# Comparison

def comparison(low_supply=8e-6, high_supply=12e-6, charge=8e-12, simulated=11e-6):
    stage = stage_of()
    low = point(stage, "low", supply=low_supply)
    high = point(stage, "high", supply=high_supply)
    lines = [convert.Line("G1", "gate", 1e-12, 1.0, charge)]
    return convert.Comparison("tt", low, high, lines, simulated, (ROOT / "a", ROOT / "b"))


def test_hand_figure_is_the_mean_of_the_points_plus_c_dv_f():
    found = comparison()
    assert found.dc == pytest.approx(10e-6)
    assert found.gate == pytest.approx(1e-6)
    assert found.hand == pytest.approx(11e-6)
    assert found.agrees


@pytest.mark.parametrize("simulated, agrees", [
    (11e-6 * 1.39, True), (11e-6 / 1.39, True), (11e-6 * 1.41, False), (11e-6 / 1.41, False),
    (22e-6, False), (5.5e-6, False)])
def test_factor_of_two_either_way_disagrees(simulated, agrees):
    assert comparison(simulated=simulated).agrees is agrees


@pytest.mark.parametrize("simulated", [-11e-6, 0.0, math.nan])
def test_bench_figure_of_the_wrong_sign_or_none_fails(simulated):
    with pytest.raises(ConvertError, match="no ratio"):
        comparison(simulated=simulated).agrees


def test_record_says_it_is_generated_and_by_which_command():
    text = convert.record(comparison(), "python3 -m bomcellsizer convert", ROOT / "n.spice")
    lines = text.splitlines()
    assert lines[0].startswith("Generated by `python3 -m bomcellsizer convert` at commit ")
    assert "| hand figure | 11.000 |" in lines
    assert "C dV f is 1.00 times the bench's excess" in text


def test_command_with_a_garbled_netlist_fails(tmp_path, capsys):
    netlist = tmp_path / "adc_stage.spice"
    netlist.write_text(NETLIST.replace("XMN1 IIN G1 VSS VSS", "XMN1 IIN G1 VSS"))
    record = tmp_path / "convert.md"
    assert cli.main(["convert", "--netlist", str(netlist), "--record", str(record)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not record.exists()


# The stage on the schematic

@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("convert")
    netlist = folder / "adc_stage.spice"
    design.write_netlist("adc_stage", ROOT / "designs/adc_stage/sizing.toml", netlist)
    return convert.compare(netlist, "tt", folder / "runs", 2)


@pytest.mark.sim
def test_schematic_agrees_with_its_hand_figure(schematic):
    assert schematic.agrees, f"ratio {schematic.ratio:.3f}"
    assert schematic.low.supply < schematic.high.supply


@pytest.mark.sim
def test_schematic_charge_term_within_a_factor_of_two_of_the_excess(schematic):
    assert 0.5 < schematic.gate / schematic.excess < 2
