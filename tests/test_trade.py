"""The trade over the matched unit length: the bound, the row marks and the record's inputs."""

import copy
import math
from pathlib import Path

import pytest

from bomcellsizer import budget, design, equations, gatestep, trade
from bomcellsizer.budget import SMALL_A
from bomcellsizer.trade import (BoundMirror, Figures, Failed, Speed, TimedStep, TradeError,
                                VARIANTS)
from device_models import Flat

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests/cases/gmid_fixture"
SIZING = ROOT / "designs/adc_stage/sizing.toml"
LIMITS = budget.Limits(0.8 / 3, 15e-6, 40000.0)
NMOS = equations.Mismatch("nmos", 7e-9, 5e-9)
COX = 4.65e-3
K = equations.CHANNEL_DELAY_K


# The closed form

def square_law_device(current, length, overdrive, mobility=0.02):
    """W of a device carrying current at an overdrive by I = (mu Cox / 2) (W/L) Vov^2."""
    return 2 * current * length / (mobility * COX * overdrive ** 2)


@pytest.mark.parametrize("length", [50e-6, 400e-6])
def test_time_times_sigma_squared_by_hand(length):
    current, overdrive, mobility = 1e-6, 0.5, 0.02
    width = square_law_device(current, length, overdrive, mobility)
    seconds = equations.channel_delay(length, mobility, overdrive)
    threshold_only = equations.Mismatch("nmos", NMOS.avt, 0.0)
    sigma = equations.device_current_sigma(threshold_only, 2 / overdrive, width, length)
    assert seconds * sigma ** 2 == pytest.approx(
        trade.current_product(K, NMOS.avt, COX, current, overdrive), rel=1e-12, abs=0)
    assert seconds * (NMOS.avt / math.sqrt(width * length)) ** 2 == pytest.approx(
        trade.threshold_product(K, NMOS.avt, COX, current, overdrive), rel=1e-12, abs=0)


def test_side_variance_is_the_device_that_fits_the_time():
    seconds, mobility = 2e-6, 0.02
    timed_current, timed_overdrive = 0.25e-6, 0.2
    length = math.sqrt(seconds * mobility * timed_overdrive / K)
    width = square_law_device(timed_current, length, timed_overdrive, mobility)
    current = 0.5e-6
    overdrive = timed_overdrive * math.sqrt(current / timed_current)
    sigma = equations.device_current_sigma(NMOS, 2 / overdrive, width, length)
    assert trade.side_variance(NMOS, K, COX, current, timed_current, timed_overdrive, seconds) == \
        pytest.approx(sigma ** 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_closed_form_without_a_device_fails(value):
    with pytest.raises(TradeError, match="not a positive number"):
        trade.threshold_product(K, NMOS.avt, COX, value, 0.5)
    with pytest.raises(TradeError):
        trade.side_variance(NMOS, K, COX, 1e-6, 1e-6, 0.5, value)


MIRROR = BoundMirror("nmos", 1.0, 0.25, 0.85, 5e-6)
SLOW = TimedStep("settling", 2e-6, 4e-6, 0.0)
FAST = TimedStep("decision", 0.5e-6, 0.0, 2e-6)
closed = lambda kind, step: K


def test_mirror_variance_by_hand():
    keepalive = 0.25e-6
    found, step = trade.mirror_variance(MIRROR, NMOS, COX, closed, keepalive, [SLOW])
    timed = MIRROR.overdrive * math.sqrt(keepalive / MIRROR.held_full)
    held = SMALL_A + keepalive
    hand = sum(trade.side_variance(NMOS, K, COX, share * held, share * keepalive, timed, 2e-6)
               for share in (1.0, 0.25))
    assert found == pytest.approx(hand, rel=1e-12, abs=0) and step == SLOW


def test_binding_step_in_both_orders():
    keepalive = 0.25e-6
    one = trade.mirror_variance(MIRROR, NMOS, COX, closed, keepalive, [SLOW, FAST])
    other = trade.mirror_variance(MIRROR, NMOS, COX, closed, keepalive, [FAST, SLOW])
    assert one == other
    alone = {step: trade.mirror_variance(MIRROR, NMOS, COX, closed, keepalive, [step])[0]
             for step in (SLOW, FAST)}
    assert one[0] == max(alone.values()) and alone[SLOW] != alone[FAST]


def test_a_step_to_no_current_is_left_out_and_alone_fails():
    found, step = trade.mirror_variance(MIRROR, NMOS, COX, closed, 0.0, [SLOW, FAST])
    assert step == FAST
    with pytest.raises(TradeError, match="no step leaves current"):
        trade.mirror_variance(MIRROR, NMOS, COX, closed, 0.0, [SLOW])


def test_doubling_bound_weighs_the_sum():
    mirrors = [MIRROR, BoundMirror("pmos", 0.25, 8.0, 1.5, 1.25e-6)]
    mismatch = {"nmos": NMOS, "pmos": equations.Mismatch("pmos", 4.5e-9, 4e-9)}
    cox = {"nmos": COX, "pmos": COX}
    for keepalive, weight in ((0.25e-6, 4.0), (0.0, 2.0)):
        found, binding = trade.doubling_bound(mirrors, mismatch, cox, closed, keepalive, [FAST])
        variance = sum(trade.mirror_variance(mirror, mismatch[mirror.kind], COX, closed, keepalive,
                                             [FAST])[0] for mirror in mirrors)
        assert found == pytest.approx(300 * weight * math.sqrt(variance), rel=1e-12)
        assert binding == {"nmos": FAST, "pmos": FAST}


# Against the gate-step record

@pytest.fixture(scope="module")
def products():
    return {(item.label, item.corner): item for item in trade.read_products()}


@pytest.fixture(scope="module")
def fixture_tables():
    return budget.Tables("tt", 27, FIXTURE)


def pmos_cox():
    return trade.oxide_capacitance("tt", "pmos")


def test_closed_form_against_the_measured_rise(products, fixture_tables):
    # The fixture's drain voltages stop at 2 V, below the record's 2.35 V, where the unit is
    # saturated all the same.
    found = trade.compare(products[("pMOS 4 x 100 um", "tt")], True, fixture_tables, 4.5e-9,
                          pmos_cox(), 2.0)
    assert found.saturated
    assert equations.agrees(found.closed, found.measured)


@pytest.mark.xfail(strict=True, reason="measured 0.50 times the closed form on the fall to "
                                       "125 nA, which settles faster than its final state")
def test_closed_form_against_the_measured_fall(products, fixture_tables):
    found = trade.compare(products[("nMOS 2 x 100 um", "tt")], False, fixture_tables, 7e-9,
                          trade.oxide_capacitance("tt", "nmos"), 0.95)
    assert found.saturated
    assert equations.agrees(found.closed, found.measured)


def test_measured_ratio_is_the_geometric_mean_of_saturated_steps(products):
    product = products[("pMOS 4 x 100 um", "tt")]
    items = [trade.Comparison(product, True, 1e-6, 1.0, 2.35, product.rise / ratio)
             for ratio in (0.5, 2.0)]
    items.append(trade.Comparison(product, True, 1e-6, 3.0, 2.35, product.rise / 100))
    assert trade.measured_ratios(items) == {("tt", "pmos", True): pytest.approx(1.0)}


def test_oxide_of_the_kit():
    assert trade.oxide_capacitance("tt", "nmos") == pytest.approx(
        gatestep.EPSILON_OX / gatestep.TOX_M["nmos"], rel=1e-12, abs=0)
    assert trade.oxide_capacitance("ss", "pmos") == pytest.approx(
        gatestep.EPSILON_OX / (gatestep.TOX_M["pmos"] * 1.04), rel=1e-12, abs=0)


def test_oxide_of_an_unknown_kit_fails():
    with pytest.raises(TradeError, match="nokit"):
        trade.oxide_capacitance("tt", "nmos", kit="nokit")


@pytest.mark.parametrize("text, message", [
    (".LIB mos_tt\n.param sg13g2_hv_nmos_toxo = thick\n.ENDL mos_tt\n", "no positive number"),
    (".LIB mos_ss\n.param sg13g2_hv_nmos_toxo = 1.04\n.ENDL mos_ss\n", "no sg13g2_hv_nmos_toxo")])
def test_garbled_oxide_fails(tmp_path, monkeypatch, text, message):
    (tmp_path / trade.CORNER_LIB).write_text(text)
    monkeypatch.setattr(trade.spice, "models_dir", lambda kit: tmp_path)
    with pytest.raises(TradeError, match=message):
        trade.oxide_capacitance("tt", "nmos")


def write_record(path, rows):
    header = ("| unit | inputs | corner | unit current at IIN = 0, 2, 4 uA, nA | gate area, um2 | "
              "sigma_VT, mV | rise, us | fall, us | channel_delay rise, fall, us | "
              "measured / estimate | rise x sigma^2, us mV2 | fall x sigma^2, us mV2 |")
    path.write_text("\n".join(["# Gate steps", "", header, "|---|" * 12, *rows, ""]))
    return path


GOOD_ROW = ("| pMOS 4 x 100 um | 4 | tt | 62.5, 562.5, 1062 | 400 | 0.225 | 1.3 | 2.95 | 1.05, 4.3 | "
            "1.23, 0.69 | 0.0659 | 0.149 |")


def test_products_from_a_record(tmp_path):
    lone = ("| pMOS 1 x 10 um | 4 | tt | 62.5, 562.5, 1062 | 10 | 1.42 | 0.0104 | 0.0104 | "
            "lone device |  | 0.021 | 0.021 |")
    out = ("| nMOS 1 x 200 um | 4 | ss_hot | 62.5, 562.5, 1062 | 200 | 0.495 | cannot carry its "
           "current | | | | | |")
    found = trade.read_products(write_record(tmp_path / "record.md", [GOOD_ROW, lone, out]))
    assert len(found) == 1
    assert (found[0].kind, found[0].w, found[0].l, found[0].corner) == ("pmos", 4.0, 100.0, "tt")
    assert found[0].rise == pytest.approx(0.0659e-12, rel=1e-9, abs=0)
    assert found[0].currents[0] == pytest.approx(62.5e-9, rel=1e-9, abs=0)


@pytest.mark.parametrize("rows, message", [
    ([GOOD_ROW.replace("0.0659", "fast")], "is no number"),
    ([GOOD_ROW.replace("| 0.149 |", "|")], "cells, not"),
    ([GOOD_ROW.replace("pMOS 4 x 100 um", "pMOS four")], "is no unit"),
    ([GOOD_ROW.replace("0.0659", "-0.0659")], "not positive"),
    ([], "no stacked unit")])
def test_garbled_record_fails(tmp_path, rows, message):
    with pytest.raises(TradeError, match=message):
        trade.read_products(write_record(tmp_path / "record.md", rows))


def test_missing_record_fails(tmp_path):
    with pytest.raises(TradeError, match="cannot read"):
        trade.read_products(tmp_path / "none.md")
    (tmp_path / "empty.md").write_text("# Gate steps\n")
    with pytest.raises(TradeError, match="0 candidate tables"):
        trade.read_products(tmp_path / "empty.md")


# Row marks

def speeds(decision_channel=0.3e-6, settling_channel=1e-6, left_out=()):
    rows = {row.name: row for row in gatestep.read_rows()}
    candidate = gatestep.CANDIDATES[0]
    found = []
    for opamp in trade.OPAMPS:
        for name, channel in (("decision", decision_channel), ("settling", settling_channel)):
            if (opamp, name) in left_out:
                continue
            ask = None if channel is None else gatestep.Ask(candidate, "ss_hot", rows[name], 1e-12,
                                                            1.0, channel)
            found.append(Speed(opamp, name, channel, 1e-12, 1.0, ask))
    return tuple(found)


def figures(**changes):
    values = dict(length=40.0, corner="ss_hot", variant=VARIANTS[0], small_pct=0.7, above_pct=0.3,
                  comparator_a=10e-9, matched_area=20000.0, area=30000.0, dc_supply=14e-6,
                  converting=13e-6, speeds=speeds())
    values.update(changes)
    return Figures(**values)


def test_every_row_holds_inside_its_limit():
    assert all(trade.marks(figures(), LIMITS).values())


@pytest.mark.parametrize("change, row", [
    ({"small_pct": 0.8001}, "mc_gain_error"), ({"above_pct": 0.8001}, "mc_gain_error"),
    ({"comparator_a": 15.626e-9}, "comparator"), ({"area": 40001.0}, "area"),
    ({"dc_supply": 15.001e-6}, "supply"), ({"converting": 15.001e-6}, "supply"),
    ({"speeds": speeds(decision_channel=0.501e-6)}, "decision"),
    ({"speeds": speeds(settling_channel=2.001e-6)}, "settling")])
def test_a_row_just_past_its_limit_fails_alone(change, row):
    found = trade.marks(figures(**change), LIMITS)
    assert not found[row]
    assert all(value for name, value in found.items() if name != row)


@pytest.mark.parametrize("change, row", [
    ({"small_pct": 0.7999}, "mc_gain_error"), ({"comparator_a": 15.62e-9}, "comparator"),
    ({"area": 39999.0}, "area"), ({"converting": 14.999e-6}, "supply"),
    ({"speeds": speeds(decision_channel=0.499e-6)}, "decision"),
    ({"speeds": speeds(settling_channel=1.999e-6)}, "settling")])
def test_a_row_just_inside_its_limit_holds(change, row):
    assert trade.marks(figures(**change), LIMITS)[row]


def test_a_speed_row_without_an_estimate_or_an_op_amp_fails():
    assert not trade.marks(figures(speeds=speeds(settling_channel=None)), LIMITS)["settling"]
    assert not trade.marks(figures(speeds=speeds(left_out=[("A2", "decision")])),
                           LIMITS)["decision"]


def test_a_speed_row_without_an_estimate_is_marked_none():
    found = figures(speeds=speeds(settling_channel=None))
    assert trade.mark_cell(found, "settling", LIMITS) == "none"
    assert trade.mark_cell(found, "decision", LIMITS) == "yes"
    assert trade.mark_cell(figures(area=40001.0), "area", LIMITS) == "no"


def test_failed_figures_hold_no_row():
    assert not any(trade.marks(Failed(40.0, "tt", VARIANTS[0], "no table"), LIMITS).values())


def test_a_row_holds_only_where_it_holds_at_every_corner():
    held = trade.held_rows([figures(), figures(corner="tt", area=40001.0)], LIMITS)
    assert "area" not in held and "supply" in held


# Picks

def test_least_gain_error_in_both_orders():
    low, high = figures(small_pct=0.5, length=60.0), figures(small_pct=0.6, above_pct=0.65)
    assert trade.best_gain([low, high]) is low
    assert trade.best_gain([high, low]) is low
    # the worse of the two points counts
    above = figures(small_pct=0.1, above_pct=0.7)
    assert trade.best_gain([above, low]) is low


def test_worst_corner_in_both_orders():
    low, high = figures(small_pct=0.5), figures(corner="tt", small_pct=0.6)
    assert trade.worst_corner([low, high]) is high
    assert trade.worst_corner([high, low]) is high


def test_empty_picks_fail():
    with pytest.raises(TradeError):
        trade.best_gain([])
    with pytest.raises(TradeError):
        trade.worst_corner([])


def test_rows_that_no_length_holds_together():
    held = {20.0: {"area", "decision"}, 200.0: {"area", "comparator"}}
    assert trade.apart(held) == [("comparator", "decision")]
    assert trade.apart({200.0: {"area", "comparator"}, 20.0: {"area", "decision"}}) == \
        [("comparator", "decision")]


# Group lengths

@pytest.fixture
def flat_stage():
    return budget.stage_at(design.load_sizing(SIZING), "tt", source=Flat())


def shapes_up_to(longest_twin):
    """mirror_shapes for a stage whose twins MPX and MPKA fit up to a length."""

    def shapes(stage, mirror, l_um, vx):
        if mirror.first == "MPX" and l_um > longest_twin:
            raise budget.BudgetError("out of range")

    return shapes


def test_a_group_takes_the_swept_length_where_it_fits(flat_stage, monkeypatch):
    monkeypatch.setattr(trade.budget, "mirror_shapes", shapes_up_to(math.inf))
    assert set(trade.group_lengths(flat_stage, 50.0).values()) == {(50.0,)}


@pytest.mark.parametrize("candidates", [(10.0, 20.0, 100.0), (100.0, 20.0, 10.0)])
def test_a_group_that_does_not_fit_takes_the_longest_shorter_length(flat_stage, monkeypatch,
                                                                     candidates):
    monkeypatch.setattr(trade.budget, "mirror_shapes", shapes_up_to(20.0))
    found = trade.group_lengths(flat_stage, 200.0, candidates)
    assert found["keepalive"] == (20.0,) and found["doubling"] == (200.0,)


def test_a_group_that_fits_no_length_fails(flat_stage, monkeypatch):
    def shapes(stage, mirror, l_um, vx):
        raise budget.BudgetError("out of range")

    monkeypatch.setattr(trade.budget, "mirror_shapes", shapes)
    with pytest.raises(TradeError, match="no length up to 50 um keeps the doubling path"):
        trade.group_lengths(flat_stage, 50.0)


# Variants

def test_variants_leave_out_the_chain(flat_stage):
    built = trade.variant_point(flat_stage, VARIANTS[0], SMALL_A)
    removal = trade.variant_point(flat_stage, VARIANTS[1], SMALL_A)
    assert built.term("keepalive").pct > 0 and removal.term("keepalive").pct == 0
    assert removal.term("doubling") == built.term("doubling")
    assert trade.variant_comparator(flat_stage, VARIANTS[1]) < \
        trade.variant_comparator(flat_stage, VARIANTS[0])


def test_variant_without_keepalive_weighs_the_doubling_path_once(flat_stage):
    model = trade.variant_stage(flat_stage.sizing, flat_stage.tables, flat_stage.vdd, VARIANTS[2],
                                flat_stage.mismatch)
    found = trade.variant_point(model, VARIANTS[2], SMALL_A)
    assert found.term("doubling").weight == pytest.approx(2.0)
    assert found.term("keepalive").weight == 0
    assert model.comparator_offset()["keepalive"] == 0
    assert model.supply(0.0) < flat_stage.supply(0.0)


# Missing or garbled inputs

def test_a_garbled_sizing_fails_every_variant(flat_stage):
    broken = copy.deepcopy(flat_stage.sizing)
    broken["mirror"]["input_units"] = "eight"
    inputs = trade.CornerInputs(flat_stage.tables, flat_stage.vdd, (1.5e-15, 40e-18))
    found = trade.length_figures(trade.Sizing(40.0, broken, {}), "tt", inputs, flat_stage.mismatch,
                                 gatestep.read_rows(), {})
    assert len(found) == len(VARIANTS)
    assert all(isinstance(item, Failed) and "mirror.input_units" in item.reason for item in found)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(TradeError, match="no table"):
        trade.run(LIMITS, (40.0,), ("tt",), folder=tmp_path, states=lambda *args: [])


def test_no_lengths_fail():
    with pytest.raises(TradeError, match="no lengths"):
        trade.run(LIMITS, ())


def test_a_unit_without_operating_points_has_no_channel_time(flat_stage):
    decision, _ = gatestep.read_rows()
    unit, _ = trade.unit_of(flat_stage, "MNIN")
    seconds, reason = trade.channel_time(unit, gatestep.OutOfReach("deck: 2 uA is more than 1 uA"),
                                         flat_stage, "MNIN", decision)
    assert seconds is None and "more than" in reason


def test_a_lone_unit_takes_no_channel_time(flat_stage):
    decision, _ = gatestep.read_rows()
    unit, _ = trade.unit_of(flat_stage, "MNIN")
    states = {current: gatestep.State(current, 1.0, 0.5, None, 1e-12)
              for current in trade.state_currents(flat_stage, "MNIN", (decision,))}
    assert trade.channel_time(unit, states, flat_stage, "MNIN", decision) == (0.0, "")


# The command

def fake_states(cases, runs, workers):
    return [{current: gatestep.State(current, 1.0, 0.5, 0.02, 1e-12) for current in case.levels}
            for case in cases]


def test_trade_command_writes_the_record(tmp_path, monkeypatch, capsys):
    from bomcellsizer import cli
    from device_models import LongChannel

    monkeypatch.setattr(budget.gmid, "operating_point", LongChannel().operating_point)
    monkeypatch.setattr(budget.gmid, "load",
                        lambda kind, corner, temp, folder=None: {"L": [0.5, 200.0]})
    monkeypatch.setattr(gatestep, "run_states", fake_states)
    record = tmp_path / "trade.md"
    assert cli.main(["trade", "--length", "20", "--length", "100", "--record", str(record)]) == 0
    text = record.read_text()
    assert text.startswith("Generated by `python3 -m bomcellsizer trade --length 20 --length 100 "
                           f"--record {record}` at commit")
    for heading in ("## Sizing at each length", "## Matching", "## Speed", "## Supply",
                    "## Rows held", "## The bound"):
        assert heading in text
    assert "| 20 | " in text and "| 100 | " in text


def test_trade_command_of_an_unknown_table_folder_fails(tmp_path, capsys):
    from bomcellsizer import cli

    assert cli.main(["trade", "--length", "20", "--tables", str(tmp_path),
                     "--record", str(tmp_path / "trade.md")]) == 1
    assert "no table" in capsys.readouterr().err
    assert not (tmp_path / "trade.md").exists()


# ngspice

def test_state_deck_has_no_step():
    config = gatestep.evaluate.load_config("adc_stage")
    case = gatestep.Case(gatestep.Unit("nmos", 2, 100), "tt", (125e-9, 2125e-9), 0.95)
    deck = gatestep.state_deck(case, config, {125e-9: 0.9, 2125e-9: 1.9})
    lines = deck.splitlines()
    assert not any(line.startswith("tran") for line in lines)
    for needed in ("set num_threads=1", "alter Vg dc = 0.9", "alter Vg dc = 1.9",
                   "Vtoxo toxo 0 {sg13g2_hv_nmos_toxo}", "print toxo_factor"):
        assert needed in lines


@pytest.mark.sim
def test_operating_points_give_the_gate_step_record_estimate(tmp_path):
    # runs/adc_stage_gatestep.md gives channel_delay of 0.263 us on the rise to 2125 nA and
    # 1.22 us on the fall to 125 nA for this unit at tt.
    case = gatestep.Case(gatestep.Unit("nmos", 2, 100), "tt", (125e-9, 2125e-9), gatestep.VX["tt"])
    found = gatestep.run_states([case], tmp_path, workers=1)[0]
    delays = [equations.channel_delay(100e-6, found[current].mobility, found[current].overdrive)
              for current in (2125e-9, 125e-9)]
    assert delays == [pytest.approx(0.263e-6, rel=0.01), pytest.approx(1.22e-6, rel=0.01)]
