"""The loop bench: the probe's netlist edit, Tian's return ratio and the figures read from it."""

import cmath
import math
import shutil
from pathlib import Path

import pytest

from bomcellsizer import loop, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"

SCHEMATIC = """\
* a two-stage stage
.subckt adc_stage IIN IREF IOUT D VDD VSS
XMPA2M G2 VX A2_TAIL VSS sg13_hv_nmos w=2.00u l=2.00u ng=1
XMPA2O G2 A2_LEFT VDD VDD sg13_hv_pmos w=1.00u l=4.00u ng=1
XMPTA T G2 VDD VDD sg13_hv_pmos w=1.00u l=10.00u ng=1
XCA2 G2 A2_CC cap_cmim w=16.00u l=16.00u
.ends adc_stage
"""

EXTRACTED = """\
* adc_stage, extracted by Magic
.subckt adc_stage IIN IREF IOUT D VDD VSS
X0 g2__a_5739_23430t12 vx a2_tail VSS__label0xt2 sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p
+ ps=2.68u w=2u l=2u
X1 VDD__label1xt7 a2_left g2 VDD__label1xt0 sg13_hv_pmos w=1u l=4u
X2 t g2__a_5739_23430t5 VDD__label1xt7 VDD__label1xt0 sg13_hv_pmos w=1u l=10u
X3 g20 vx t VSS sg13_hv_nmos w=1u l=1u
R0 g2 g2__a_5739_23430t12 12.5
.ends
"""

# The hand loop of tests/cases/tian_loop.sp, T(s) = T0 / ((1 + s/p1) (1 + s/p2)):
# T0 = 100 uS * (100 k || 100 k) * 20 uS * 1 M = 100, p1 = 1 / (50 k * 2 pF), p2 = 1 / (1 M * 10 pF).
# |T| = 1 solves as a quadratic in w^2, and the margin is 180 - atan(w/p1) - atan(w/p2).
HAND_GAIN_DB = 40.0
HAND_UNITY_HZ = 1.2511e6
HAND_MARGIN_DEG = 52.56


def test_schematic_drains_move_to_the_probe():
    text, load = loop.probe_netlist(SCHEMATIC, "adc_stage", "G2")
    assert load == "G2"
    assert ".subckt adc_stage_probed IIN IREF IOUT D VDD VSS loop_drive G2" in text
    assert "XMPA2M loop_drive VX A2_TAIL VSS" in text
    assert "XMPA2O loop_drive A2_LEFT VDD VDD" in text
    # gates and the capacitor stay on the net
    assert "XMPTA T G2 VDD VDD" in text
    assert "XCA2 G2 A2_CC" in text
    assert text.rstrip().endswith(".ends adc_stage_probed")


def test_extracted_pieces_move_and_other_nets_stay():
    text, load = loop.probe_netlist(EXTRACTED, "adc_stage", "G2")
    assert load == "g2__a_5739_23430t12"
    assert "X0 loop_drive vx a2_tail" in text
    # a continuation line is joined, and a source on the net moves as a drain does
    assert "ps=2.68u w=2u l=2u" in text.splitlines()[2]
    assert "X1 VDD__label1xt7 a2_left loop_drive" in text
    assert "X2 t g2__a_5739_23430t5" in text
    assert "X3 g20 vx t" in text
    assert "R0 g2 g2__a_5739_23430t12" in text
    assert ".subckt adc_stage_probed IIN IREF IOUT D VDD VSS loop_drive g2__a_5739_23430t12" in text


@pytest.mark.parametrize("netlist, message", [
    (SCHEMATIC.replace("adc_stage", "other_stage"), "0 definitions"),
    (SCHEMATIC + SCHEMATIC, "2 definitions"),
    (SCHEMATIC.replace(".ends adc_stage\n", ""), "no .ends"),
])
def test_unusable_netlist_fails(netlist, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.probe_netlist(netlist, "adc_stage", "G2")


def test_net_without_drivers_fails():
    with pytest.raises(loop.LoopError, match="no device"):
        loop.probe_netlist(SCHEMATIC, "adc_stage", "A2_CC")


def test_every_loop_net_has_drivers_in_the_stage():
    netlist = ROOT / "build/netlist/adc_stage.spice"
    text = netlist.read_text()
    for net in loop.LOOPS.values():
        probed, load = loop.probe_netlist(text, "adc_stage", net)
        assert load == net
        assert probed.count("loop_drive") >= 3


def test_deck_points_are_read():
    points = loop.deck_points(loop.DECK.read_text())
    assert points[0] == "0" and points[-1] == "4u"
    assert [loop.spice_number(point) for point in points] == sorted(
        loop.spice_number(point) for point in points)


@pytest.mark.parametrize("deck, message", [
    ("loop\n.end\n", "0 'foreach point' lines"),
    ("loop\nforeach point 0 1u\nforeach point 2u\n", "2 'foreach point' lines"),
    ("loop\nforeach point 0 1x\n", "not a SPICE number"),
])
def test_bad_point_line_fails(deck, message):
    with pytest.raises(loop.LoopError, match=message):
        loop.deck_points(deck)


@pytest.mark.parametrize("text, value", [("62.5n", 62.5e-9), ("1.96875u", 1.96875e-6), ("0", 0.0),
                                         ("2meg", 2e6), ("1e-6", 1e-6)])
def test_spice_numbers(text, value):
    assert loop.spice_number(text) == pytest.approx(value)


@pytest.fixture(scope="module")
def hand_loop(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tian")
    spice.run(spice.Job(folder, (CASES / "tian_loop.sp").read_text()))
    return folder


@pytest.mark.sim
def test_return_ratio_of_the_hand_loop(hand_loop):
    frequency, ratio = loop.return_ratio(hand_loop / "tian_voltage_1.txt", hand_loop / "tian_current_1.txt")
    for f, value in zip(frequency, ratio):
        s = 2j * math.pi * f
        hand = 100 / ((1 + s * 50e3 * 2e-12) * (1 + s * 1e6 * 10e-12))
        assert abs(value / hand - 1) < 1e-4


@pytest.mark.sim
def test_figures_of_the_hand_loop(hand_loop):
    [(point, figures)] = loop.folder_figures(hand_loop, ["1"]).items()
    assert figures.gain_db == pytest.approx(HAND_GAIN_DB, abs=0.01)
    assert figures.unity_hz == pytest.approx(HAND_UNITY_HZ, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(HAND_MARGIN_DEG, abs=0.3)


@pytest.mark.sim
def test_current_read_the_other_way_does_not_give_the_hand_loop(hand_loop, tmp_path):
    for run in ("voltage", "current"):
        frequency, voltage, current = loop.read_ac(hand_loop / f"tian_{run}_1.txt")
        lines = [f"{f:.12e} {v.real:.12e} {v.imag:.12e} {-i.real:.12e} {-i.imag:.12e}"
                 for f, v, i in zip(frequency, voltage, current)]
        (tmp_path / f"tian_{run}_1.txt").write_text("\n".join(lines) + "\n")
    try:
        figures = loop.folder_figures(tmp_path, ["1"])["1"]
    except loop.LoopError:
        return
    assert abs(figures.gain_db - HAND_GAIN_DB) > 6 or abs(figures.phase_margin_deg - HAND_MARGIN_DEG) > 10


def synthetic(frequency, transfer):
    return loop.loop_figures(frequency, [transfer(2j * math.pi * f) for f in frequency], "synthetic")


FREQUENCY = [10 ** (k / 20) for k in range(0, 181)]


def two_poles(gain, first_hz, second_hz):
    return lambda s: gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def test_margin_of_a_one_pole_loop_is_ninety():
    figures = synthetic(FREQUENCY, lambda s: 1000 / (1 + s / (2 * math.pi * 1e3)))
    assert figures.gain_db == pytest.approx(60, abs=0.01)
    assert figures.unity_hz == pytest.approx(1e6, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(90.06, abs=0.1)


def test_gain_just_above_unity_has_a_crossing():
    figures = synthetic(FREQUENCY, two_poles(1.01, 1e3, 1e6))
    assert figures.gain_db == pytest.approx(0.0864, abs=0.001)


def test_gain_just_below_unity_fails():
    with pytest.raises(loop.LoopError, match="no unity crossing"):
        synthetic(FREQUENCY, two_poles(0.99, 1e3, 1e6))


def test_gain_above_unity_at_the_end_of_the_sweep_fails():
    with pytest.raises(loop.LoopError, match="end of the sweep"):
        synthetic(FREQUENCY, lambda s: 1e12 / (1 + s / (2 * math.pi * 1e3)))


def test_positive_feedback_fails():
    with pytest.raises(loop.LoopError, match="not a negative-feedback loop"):
        synthetic(FREQUENCY, lambda s: -two_poles(100, 1e3, 1e6)(s))


@pytest.mark.parametrize("phases, margin", [
    # margins 103.1, 70 and 35 at the three crossings
    ([0, -100, -120, -170, -200], 35.0),
    # margins 35.5, 50 and 105
    ([-60, -170, -90, -60, -60], 35.5),
])
def test_least_margin_over_several_crossings(phases, margin):
    # The gain dips below unity, rises above it and falls again.
    frequency = [1, 10, 100, 1000, 10000]
    magnitude = [10, 0.5, 2, 0.5, 0.1]
    ratio = [size * cmath.exp(1j * math.radians(phase)) for size, phase in zip(magnitude, phases)]
    figures = loop.loop_figures(frequency, ratio, "dip")
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.1)
    assert figures.unity_hz == pytest.approx(10 ** (math.log(10) / (math.log(10) - math.log(0.5))), rel=1e-6)


def figures_of(gain, unity, margin):
    return loop.LoopFigures(gain, unity * 1e6, margin)


@pytest.mark.parametrize("order", [("a1", "a2"), ("a2", "a1")])
def test_worst_picks_the_least_of_each_figure_in_either_order(order):
    values = {"a1": {"0": figures_of(100, 2.0, 70), "4u": figures_of(90, 3.0, 30)},
              "a2": {"0": figures_of(60, 0.5, 80), "4u": figures_of(95, 1.0, 50)}}
    results = {name: values[name] for name in order}
    worst = loop.worst(results)
    assert worst["loop_gain_db"] == 60
    assert worst["unity_mhz"] == 0.5
    assert worst["phase_margin_deg"] == 30
    assert worst["phase_margin_a1_deg"] == 30
    assert worst["phase_margin_a2_deg"] == 50
    assert worst["loop_gain_a1_db"] == 90


@pytest.mark.parametrize("points", [["0", "4u"], ["4u", "0"]])
def test_worst_point_in_either_order(points):
    values = {"0": figures_of(100, 2.0, 44.9), "4u": figures_of(100, 2.0, 45.1)}
    worst = loop.worst({"a1": {point: values[point] for point in points}})
    assert worst["phase_margin_deg"] == 44.9


def test_no_results_fail():
    with pytest.raises(loop.LoopError, match="no loop figures"):
        loop.worst({})
    with pytest.raises(loop.LoopError, match="no loop figures"):
        loop.worst({"a1": {}})


ROW = "1.0e+00 1.0e-05 1.0e-10 -1.0e-10 -1.0e-15\n"


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    (ROW, "no data rows"),
    (ROW + "2.0e+00 1.0e-05 x -1.0e-10 -1.0e-15\n", "not a number row"),
    (ROW + "2.0e+00 1.0e-05 1.0e-10 -1.0e-10\n", "4 fields"),
    (ROW + "2.0e+00 1.0e-05 nan -1.0e-10 -1.0e-15\n", "5 fields, expected 5 finite"),
    (ROW + ROW, "frequencies do not rise"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "tian_voltage_0.txt"
    path.write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        loop.read_ac(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="cannot read"):
        loop.read_ac(tmp_path / "tian_voltage_0.txt")


@pytest.mark.sim
def test_missing_point_fails(hand_loop, tmp_path):
    for path in hand_loop.glob("tian_*_1.txt"):
        shutil.copy(path, tmp_path / path.name)
    (tmp_path / "tian_current_1.txt").unlink()
    with pytest.raises(loop.LoopError, match="tian_current_1.txt: cannot read"):
        loop.folder_figures(tmp_path, ["1"])


@pytest.mark.sim
def test_runs_with_other_frequencies_fail(hand_loop, tmp_path):
    shutil.copy(hand_loop / "tian_voltage_1.txt", tmp_path / "tian_voltage_1.txt")
    lines = (hand_loop / "tian_current_1.txt").read_text().splitlines()[:-1]
    (tmp_path / "tian_current_1.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(loop.LoopError, match="different frequencies"):
        loop.folder_figures(tmp_path, ["1"])


@pytest.mark.parametrize("missing", ["SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"])
def test_missing_environment_fails(monkeypatch, tmp_path, missing, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.delenv(missing)
    assert loop.main() == 2
    assert missing in capsys.readouterr().err


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    (tmp_path / "header.spice").write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "nothing.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main() == 1
    assert "nothing.spice" in capsys.readouterr().err
