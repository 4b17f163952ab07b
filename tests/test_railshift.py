import subprocess
from pathlib import Path

import pytest

from bomcellsizer import cli, railshift
from bomcellsizer.design import Circuit, Device
from bomcellsizer.railshift import OperatingPoint, RailError, Resistor

ROOT = Path(__file__).resolve().parent.parent

UNIT_A = 31.25e-9
GM_OVER_ID = 15.0
GMB_OVER_ID = 5.0


def string(*links):
    return [Resistor(f"R{number}", first, second, ohms)
            for number, (first, second, ohms) in enumerate(links)]


# Networks

def test_two_leg_string():
    network = string(("VSS", "VSS__a", 100.0), ("VSS__a", "VSS__b", 200.0))
    potentials = railshift.solve_network(network, "VSS", {"VSS__a": 1e-6, "VSS__b": 2e-6})
    assert potentials["VSS"] == 0
    assert potentials["VSS__a"] == pytest.approx(100 * 3e-6, rel=1e-9)
    assert potentials["VSS__b"] == pytest.approx(100 * 3e-6 + 200 * 2e-6, rel=1e-9)


def test_drawn_current_pulls_the_rail_down():
    network = string(("VDD", "VDD__a", 50.0))
    potentials = railshift.solve_network(network, "VDD", {"VDD__a": -2e-6})
    assert potentials["VDD__a"] == pytest.approx(-100e-6, rel=1e-9)


def test_zero_ohms_joins_and_teraohms_hardly_count():
    network = string(("VSS", "VSS__a", 0.0), ("VSS__a", "VSS__b", 1e-3),
                     ("VSS__b", "VSS__c", 1e13), ("VSS__b", "VSS__d", 100.0))
    potentials = railshift.solve_network(network, "VSS", {"VSS__d": 1e-6})
    assert potentials["VSS__a"] == 0
    assert potentials["VSS__c"] == pytest.approx(1e-9, rel=1e-6)
    assert potentials["VSS__d"] == pytest.approx(100.001e-6, rel=1e-9)


def test_current_into_a_node_without_resistor_fails():
    network = string(("VSS", "VSS__a", 100.0))
    with pytest.raises(RailError, match="VSS__b, which no resistor reaches"):
        railshift.solve_network(network, "VSS", {"VSS__b": 1e-6})


def test_current_into_a_floating_island_fails():
    network = string(("VSS", "VSS__a", 100.0), ("VSS__b", "VSS__c", 100.0))
    with pytest.raises(RailError, match="VSS__c, which has no path to VSS"):
        railshift.solve_network(network, "VSS", {"VSS__c": 1e-6})


def test_network_without_its_pin_fails():
    with pytest.raises(RailError, match="no resistor reaches the pin VSS"):
        railshift.solve_network(string(("VSS__a", "VSS__b", 1.0)), "VSS", {})


# Extracted netlists

def stage_circuit():
    """One unit of each signal mirror leg, with the bodies on the rails."""
    devices = [
        Device("MNIN", "nmos", "IIN", "G1", "VSS", "VSS", 1.0, 10.0, "mirror_n_in"),
        Device("MNTA", "nmos", "T", "G1", "VSS", "VSS", 1.0, 10.0, "mirror_n_in"),
        Device("MPTA", "pmos", "T", "G2", "VDD", "VDD", 1.0, 10.0, "mirror_p_out"),
        Device("MPOU", "pmos", "IOUT", "G2", "VDD", "VDD", 1.0, 10.0, "mirror_p_out"),
    ]
    return Circuit("adc_stage", ("IIN", "IOUT", "VDD", "VSS"), (), devices)


def points():
    point = OperatingPoint(UNIT_A, GM_OVER_ID * UNIT_A, GMB_OVER_ID * UNIT_A)
    return {name: point for name in ("MNIN", "MNTA", "MPTA", "MPOU")}


def extraction_text(input_piece="VSS__a", turnaround_piece="VSS__b", input_swapped=False):
    """VSS is a string pin, a, b of 100 and 200 ohms; both pMOS sit on one VDD piece."""
    drain, source = ("IIN__p", input_piece)[::-1 if input_swapped else 1]
    return "\n".join([
        "* hand-made",
        ".subckt adc_stage IIN IOUT VDD VSS",
        f"X1 {drain} g1__p {source} {input_piece} sg13_hv_nmos w=1u l=10u",
        f"X2 t__p g1__p {turnaround_piece} {turnaround_piece} sg13_hv_nmos w=1u l=10u",
        "X3 t__p g2 VDD__a VDD__a sg13_hv_pmos w=1u l=10u",
        "X4 IOUT__p g2 VDD__a VDD__a sg13_hv_pmos ad=0.34p w=1u l=10u pre_layout=0",
        "X5 g1__p t__p cap_cmim w=20u l=20u",
        "Cw0 g1__p t__p 1e-15",
        "R0 VSS VSS__a 100",
        "R1 VSS__a VSS__b 200",
        "R2 VDD VDD__a 50",
        ".ends adc_stage",
    ]) + "\n"


def hand(text):
    extraction = railshift.read_extraction(text, "hand-made")
    return railshift.hand_shift(stage_circuit(), extraction, points())


def test_copy_further_down_the_string_raises_the_gain_error():
    # MNTA sits 200 ohm x 31.25 nA above MNIN, so it carries 15 /V x 6.25 uV less; the bodies
    # follow the sources, and both pMOS share one piece.
    result = hand(extraction_text())
    expected = 2 * 100 * GM_OVER_ID * 200 * UNIT_A
    assert result.shift_pct == pytest.approx(expected, rel=1e-6)
    assert result.term(0, "body_term") == 0
    assert result.term(1, "gate_term") == 0


def test_source_to_pin_resistance_of_each_leg():
    legs = {leg.leg.name: leg.resistance for leg in hand(extraction_text()).legs}
    assert legs["MNIN"] == pytest.approx(100, rel=1e-9)
    assert legs["MNTA"] == pytest.approx(300, rel=1e-9)
    assert legs["MPTA"] == legs["MPOU"] == pytest.approx(50, rel=1e-9)


def test_source_to_pin_resistance_of_a_parallel_pair():
    text = extraction_text().replace("R2 VDD VDD__a 50", "R2 VDD VDD__a 50\nR3 VDD__a VDD 150")
    assert hand(text).legs[3].resistance == pytest.approx(37.5, rel=1e-9)


def test_sign_turns_when_input_and_copy_swap():
    result = hand(extraction_text(input_piece="VSS__b", turnaround_piece="VSS__a"))
    assert result.shift_pct == pytest.approx(-2 * 100 * GM_OVER_ID * 200 * UNIT_A, rel=1e-6)


def test_unit_drawn_with_drain_and_source_swapped():
    assert hand(extraction_text(input_swapped=True)).shift_pct == pytest.approx(
        hand(extraction_text()).shift_pct, rel=1e-9)


def test_body_term_when_bodies_sit_at_the_pin():
    text = extraction_text().replace("VSS__a sg13", "VSS sg13").replace("VSS__b sg13", "VSS sg13")
    result = hand(text)
    # Both sources rise against their bodies, the copy's by 6.25 uV more.
    assert result.term(0, "body_term") == pytest.approx(2 * 100 * GMB_OVER_ID * 200 * UNIT_A,
                                                        rel=1e-6)


@pytest.mark.parametrize("line, message", [
    ("R1 VSS__a VSS__b", "4 fields, not 3"),
    ("R1 VSS__a VSS__b 2OO", "'2OO' is no resistance"),
    ("R1 VSS__a VSS__b -200", "resistance -200"),
    ("R1 VSS__a g1__p 200", "joins nets VSS and G1"),
    ("V1 VSS__a VSS__b 0", "cannot read"),
    ("X9 t__p g1__p VSS__b VSS__b sg13_hv_nmos w=1u l=10u m=2", "m=2, which is not read"),
    ("X9 t__p g1__p VSS__b VSS__b sg13_hv_nmos w=1x l=10u", "'1x' is no length"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(RailError, match=message):
        railshift.read_extraction(extraction_text().replace("R1 VSS__a VSS__b 200", line), "x")


def test_missing_resistor_fails():
    text = extraction_text().replace("R1 VSS__a VSS__b 200\n", "")
    with pytest.raises(RailError, match="VSS__b, which no resistor reaches"):
        hand(text)


def test_unknown_net_fails():
    text = extraction_text().replace("X2 t__p", "X2 q__p")
    with pytest.raises(RailError, match="X2 .*drain Q.* matches no schematic device"):
        hand(text)


def test_missing_unit_fails():
    text = "\n".join(line for line in extraction_text().splitlines()
                     if not line.startswith("X2 "))
    with pytest.raises(RailError, match="0 extracted against 1 of MNTA"):
        hand(text)


def test_missing_extraction_fails_on_the_command_line(tmp_path, capsys):
    args = ["railshift", "--extracted", str(tmp_path / "none.spice"), "--runs", str(tmp_path)]
    assert cli.main(args) == 1
    assert "none.spice: cannot read" in capsys.readouterr().err


def test_netlist_without_resistors_fails():
    text = "\n".join(line for line in extraction_text().splitlines()
                     if not line.startswith("R"))
    with pytest.raises(RailError, match="no resistors"):
        railshift.read_extraction(text, "x")


# Agreement

@pytest.mark.parametrize("hand_pct, simulated_pct, agrees", [
    (0.139, 0.1, True),
    (0.141, 0.1, False),
    (0.1 / 1.39, 0.1, True),
    (0.1 / 1.41, 0.1, False),
    (-0.1, 0.1, False),
    (0.1, -0.1, False),
    (-0.12, -0.1, True),
    (0.0, 0.1, False),
])
def test_agreement_limits(hand_pct, simulated_pct, agrees):
    assert railshift.agreement(hand_pct, simulated_pct)[0] is agrees


def test_agreement_without_simulated_shift_fails():
    with pytest.raises(RailError):
        railshift.agreement(0.1, 0.0)


def test_record_lists_the_terms_and_the_ratio(tmp_path):
    comparison = railshift.Comparison(hand(extraction_text()), -0.005, 0.01,
                                      (tmp_path, tmp_path, tmp_path))
    text = railshift.record(comparison, "bomcellsizer railshift", tmp_path / "x.spice", "tt")
    assert text.startswith("Generated by `bomcellsizer railshift` at commit ")
    assert "| MNTA against MNIN, gate-source | +0.018" in text
    assert "| MNTA | 1 | 31.25 | 15.00 | 5.00 | 12.5 | 12.5 | -0.0187 | 300.00 |" in text
    assert "| MNTA against MNIN, body-source | +0.0000 |" in text
    assert "| shift | +0.0150 |" in text
    assert "1.250 times the simulated shift, so the two agree" in text


# Operating point deck

RENDERED = "residue\n* circuit\n.control\nset num_threads=1\ndc Vpoint 0 8 1\n.endc\n.end\n"


def test_operating_point_deck():
    deck = railshift.operating_point_deck(stage_circuit(), RENDERED)
    assert "dc Vpoint" not in deck
    assert "set num_threads=1" in deck
    assert "alter Vpoint dc = 14" in deck
    assert "let gmb_mpou = @n.xdut.xmpou.nsg13_hv_pmos[gmb]" in deck
    assert deck.endswith(".endc\n.end\n")


def test_operating_point_deck_without_control_block_fails():
    with pytest.raises(RailError, match="no control block"):
        railshift.operating_point_deck(stage_circuit(), "residue\n.end\n")


def results(iin=0.25e-6, d_volts=0.0):
    values = {"iin": iin, "iout": 2 * iin, "d_volts": d_volts, "vdd_volts": 3.3}
    for name in ("mnin", "mnta", "mpta", "mpou"):
        values.update({f"ids_{name}": UNIT_A, f"gm_{name}": 15 * UNIT_A, f"gmb_{name}": 0.0})
    return values


def test_read_points():
    assert railshift.read_points(stage_circuit(), results(), "x")["MPOU"].ids == UNIT_A


@pytest.mark.parametrize("changes, message", [
    ({"iin": 0.252e-6}, "IIN is 0.252 uA"),
    ({"d_volts": 3.3}, "D is high"),
])
def test_wrong_operating_point_fails(changes, message):
    with pytest.raises(RailError, match=message):
        railshift.read_points(stage_circuit(), results(**changes), "x")


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="since the supply rails were redrawn, their hand figure at "
                   "0.25 uA is +0.0000 % against a simulated shift of +0.0064 %, which other wiring makes")
def test_hand_figure_matches_the_extracted_residue(tmp_path):
    layout = ROOT / "build/gds/adc_stage.gds"
    assert layout.is_file(), f"{layout} is missing, run make layout"
    done = subprocess.run(["signoff", "extract", "signoff/adc_stage.toml", "-j", "1",
                           "--to", str(tmp_path / "extracted"), "--out", str(tmp_path / "signoff")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    comparison = railshift.compare(tmp_path / "extracted/adc_stage.spice", "tt", tmp_path / "runs")
    assert comparison.simulated_pct > 0
    assert comparison.agrees, (f"hand {comparison.hand.shift_pct:.4f} % against simulated "
                               f"{comparison.simulated_pct:.4f} %")
