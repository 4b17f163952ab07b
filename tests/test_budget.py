import copy
import math
from pathlib import Path

import pytest

from bomcellsizer import budget, design
from bomcellsizer.budget import (ABOVE_A, SMALL_A, BudgetError, Converting, PointBudget, Term,
                                 largest_term, meets, weights, worst_point, worst_supply)
from device_models import Flat, Garbled

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "adc_stage" / "sizing.toml"
IREF = 4e-6
KEEPALIVE = 0.25e-6
LIMIT = 0.8 / 3


@pytest.fixture
def sizing():
    return design.load_sizing(SIZING)


@pytest.fixture
def flat(sizing):
    return budget.stage_at(sizing, "tt", source=Flat())


def point_of(*percents, iin=SMALL_A):
    return PointBudget(iin, IREF, tuple(Term(f"group{index}", 1.0, value / 100)
                                        for index, value in enumerate(percents)))


# Weights

def test_weights_at_a_quarter_microampere():
    found = weights(SMALL_A, IREF, KEEPALIVE)
    assert found == pytest.approx({"doubling": 4.0, "iref_copy": 0.0, "keepalive": 2.0,
                                   "opamps": 4.0})


def test_weights_just_above_the_threshold():
    found = weights(ABOVE_A, IREF, KEEPALIVE)
    assert found["doubling"] == pytest.approx(2 * 2.28125 / 2.03125)
    assert found["iref_copy"] == pytest.approx(4 / 2.03125)
    assert found["keepalive"] == pytest.approx(0.5 / 2.03125)


def test_half_scale_itself_decides_low():
    assert weights(2e-6, IREF, KEEPALIVE)["iref_copy"] == 0


def test_weights_at_zero_input_fail():
    with pytest.raises(BudgetError, match="no weights"):
        weights(0.0, IREF, KEEPALIVE)


def test_bench_points():
    points = budget.bench_points()
    assert len(points) == 18
    assert points[0] == pytest.approx(SMALL_A)
    assert ABOVE_A in points and 2e-6 - 31.25e-9 in points and points[-1] == pytest.approx(4e-6)


# Limits and reductions

def test_a_sum_just_past_the_limit_fails():
    # 0.2 and 0.18 add to 0.2691 % in quadrature.
    assert not meets(point_of(0.2, 0.18), LIMIT)


def test_a_sum_just_inside_the_limit_passes():
    # 0.2 and 0.176 add to 0.2664 % in quadrature.
    assert meets(point_of(0.2, 0.176), LIMIT)


def test_largest_term_in_both_orders():
    assert largest_term(point_of(0.1, 0.3)).group == "group1"
    assert largest_term(point_of(0.3, 0.1)).group == "group0"


def test_worst_point_in_both_orders():
    low, high = point_of(0.1, iin=1e-6), point_of(0.2, iin=2e-6)
    assert worst_point([low, high]) is high
    assert worst_point([high, low]) is high


def test_worst_supply_in_both_orders():
    assert worst_supply({1e-6: 12e-6, 4e-6: 13e-6}) == (4e-6, 13e-6)
    assert worst_supply({4e-6: 13e-6, 1e-6: 12e-6}) == (4e-6, 13e-6)


def test_empty_reductions_fail():
    with pytest.raises(BudgetError):
        worst_point([])
    with pytest.raises(BudgetError):
        worst_supply({})
    with pytest.raises(BudgetError):
        largest_term(point_of())


def test_a_term_that_is_not_a_number_fails():
    with pytest.raises(BudgetError, match="cannot be summed"):
        point_of(0.1, math.nan).total_pct


def test_limits_of_the_stage():
    limits = budget.read_limits()
    assert limits.sigma_pct == pytest.approx(0.8 / 3)
    assert limits.supply_a == pytest.approx(15e-6)
    assert limits.area_um2 == 40000


def test_missing_limits_fail(tmp_path):
    with pytest.raises(BudgetError, match="cannot read"):
        budget.read_limits(tmp_path)


def test_limits_without_the_mismatch_row_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/adc_stage.limits.toml").write_text(
        '[[spec]]\nname = "supply"\nmax = 15\n[[spec]]\nname = "area"\nmax = 40000\n')
    with pytest.raises(BudgetError, match="mc_gain_error is not a 3-sigma row"):
        budget.read_limits(tmp_path)


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/adc_stage.limits.toml").write_text("[[spec]\nname = ")
    with pytest.raises(BudgetError, match="not a limits file"):
        budget.read_limits(tmp_path)


# Sides of the circuit

def test_sides_follow_the_netlist(sizing):
    circuit = design.stage_circuit(sizing)
    assert budget.side(circuit, "MNIN") == budget.Side("MNIN", "nmos", 1.0, 10.0, 8)
    assert budget.side(circuit, "MNKC") == budget.Side("MNKC", "nmos", 0.97, 80.0, 1)
    assert budget.side(circuit, "MPZS") == budget.Side("MPZS", "pmos", 0.3, 30.0, 1)
    assert budget.side(circuit, "MNX").units == 2


def test_a_stacked_unit_follows_a_changed_sizing(sizing):
    sizing["unit"]["nmos"]["stack"] = 4
    side = budget.side(design.stage_circuit(sizing), "MNTA")
    assert (side.l, side.units) == (40.0, 2)


def test_an_unknown_device_fails(sizing):
    with pytest.raises(BudgetError, match="no device MNXX"):
        budget.side(design.stage_circuit(sizing), "MNXX")


# The budget with a flat gm/ID

def unit_sigma(gm_id, avt, abeta, area):
    return math.hypot(gm_id * avt, abeta) / math.sqrt(area)


def test_doubling_term_at_a_quarter_microampere_by_hand(flat):
    nmos = unit_sigma(10.0, 7e-3, 5e-3, 10.0)
    pmos = unit_sigma(10.0, 4.5e-3, 4e-3, 10.0)
    ratio = math.hypot(nmos * math.sqrt(1 / 8 + 1 / 2), pmos * math.sqrt(1 / 1 + 1 / 8))
    term = flat.point(SMALL_A).term("doubling")
    assert term.weight == pytest.approx(4.0)
    assert term.pct == pytest.approx(400 * ratio, rel=1e-6)


def test_iref_copy_term_just_above_the_threshold_by_hand(flat):
    nmos = unit_sigma(10.0, 7e-3, 5e-3, 10.0)
    term = flat.point(ABOVE_A).term("iref_copy")
    assert term.pct == pytest.approx(100 * 4 / 2.03125 * nmos * math.sqrt(2 / 8), rel=1e-6)
    assert flat.point(SMALL_A).term("iref_copy").pct == 0


def test_keepalive_term_by_hand(flat):
    nmos = unit_sigma(10.0, 7e-3, 5e-3, 10.0)
    # MPPB and MPXS are stacks of two 2 x 10 um units, MPX and MPKA one 1 x 2 um each.
    bias_p = unit_sigma(10.0, 4.5e-3, 4e-3, 40.0)
    twin = unit_sigma(10.0, 4.5e-3, 4e-3, 2.0)
    ratio = math.sqrt(2 * nmos ** 2 + 2 * bias_p ** 2 + (math.sqrt(2) * twin / 2) ** 2)
    term = flat.point(SMALL_A).term("keepalive")
    assert term.weight == pytest.approx(2.0)
    assert term.pct == pytest.approx(200 * ratio, rel=1e-6)


def test_dc_supply_at_full_scale_by_hand(flat):
    # Every copy carries its W/L share: signal (2 + a + 2c) (IIN + Ika), bias legs of IREF/8 and
    # IREF/16, and MPZS a tenth of MPTA. The sizing notes list 13.23 uA.
    signal = 2.5 * 4.25
    bias = 0.5 + 0.25 + 0.25 + 0.5 + 0.5 + 0.25 + 0.25
    assert flat.supply(4e-6) * 1e6 == pytest.approx(signal + bias + 0.25 * 4.25 / 10, rel=1e-6)


def test_dc_supply_with_d_low_adds_the_dump_and_the_second_inverter(flat):
    branches = flat.supply_branches(1e-6)
    assert branches["dump follower MNDF"] == pytest.approx(4e-6, rel=1e-6)
    # MPC2S is three starve sources wide
    assert branches["comparator second inverter MPC2S"] == pytest.approx(0.75e-6, rel=1e-6)
    assert "dump follower MNDF" not in flat.supply_branches(3e-6)


def test_converting_supply_against_dc_plus_c_dv_f(flat):
    model = Flat()
    cmim = budget.read_cmim("typ")
    swing_g1 = abs(model.vgs("nmos", 10, 4.25e-6 / 8, 1) - model.vgs("nmos", 10, 0.25e-6 / 8, 1))
    swing_g2 = abs(model.vgs("pmos", 10, 0.25 * 4.25e-6, 1) - model.vgs("pmos", 10, 0.25 * 0.25e-6, 1))
    ca1 = 1.5e-15 * 26 ** 2 + 40e-18 * 4 * 26
    ca2 = 1.5e-15 * 28 ** 2 + 40e-18 * 4 * 28
    g1 = (10 * 3e-15 * 10 + ca1) * swing_g1
    # MPTA, eight MPOU, MPCM and MPZS, a 0.3 x 30 um stack
    g2 = ((10 * 10 + 9) * 3e-15 + ca2) * swing_g2
    dc = (flat.supply(0.0) + flat.supply(4e-6)) / 2
    found = budget.converting(flat, cmim)
    assert found.dc == pytest.approx(dc, rel=1e-9)
    assert found.average == pytest.approx(dc + (g1 + g2) / 8e-6, rel=1e-6)


def test_converting_average_is_dc_plus_charge_over_the_period():
    found = Converting(10e-6, 14e-6, {"G1": {"swing": 1.0, "MNIN": 4e-12},
                                       "G2": {"swing": 0.5, "MPTA": 2e-12, "CA2": 2e-12}})
    assert found.average == pytest.approx(12e-6 + 8e-12 / 8e-6)


def test_mim_capacitance_from_the_kit():
    assert budget.read_cmim("typ") == pytest.approx((1.5e-15, 40e-18), abs=0)
    assert budget.read_cmim("bcs")[0] == pytest.approx(0.9 * 1.5e-15, abs=0)


def test_mim_of_an_unknown_kit_fails():
    with pytest.raises(BudgetError, match="nokit"):
        budget.read_cmim("typ", kit="nokit")


def test_mim_of_an_unknown_corner_fails():
    with pytest.raises(BudgetError, match="cap_hot"):
        budget.read_cmim("hot")


# Missing or garbled inputs

def test_missing_sizing_key_fails(sizing):
    broken = copy.deepcopy(sizing)
    del broken["unit"]["nmos"]
    with pytest.raises(BudgetError, match="missing key unit.nmos"):
        budget.stage_at(broken, "tt", source=Flat())


def test_garbled_sizing_value_fails(sizing):
    broken = copy.deepcopy(sizing)
    broken["mirror"]["input_units"] = "eight"
    with pytest.raises(BudgetError, match="mirror.input_units"):
        budget.stage_at(broken, "tt", source=Flat())


def test_garbled_table_fails(sizing):
    stage = budget.stage_at(sizing, "tt", source=Garbled())
    with pytest.raises(BudgetError, match="the table gives gm/ID nan"):
        stage.point(SMALL_A)


def test_missing_table_fails(sizing, tmp_path):
    stage = budget.stage_at(sizing, "tt", folder=tmp_path)
    with pytest.raises(BudgetError, match="no table"):
        stage.point(SMALL_A)


def test_unknown_corner_fails(sizing):
    with pytest.raises(BudgetError, match="no corner hot"):
        budget.stage_at(sizing, "hot", source=Flat())


# The inverse

def test_targets_split_the_limit_by_weight():
    found = budget.targets(LIMIT, lambda point: weights(point, IREF, KEEPALIVE), "doubling")
    assert found[SMALL_A] == pytest.approx(math.sqrt(0.6) * LIMIT / 100 / 4)
    assert found[ABOVE_A] == pytest.approx(math.sqrt(0.35) * LIMIT / 100 / (2 * 2.28125 / 2.03125))


def test_a_split_without_a_weighing_group_fails():
    split = {SMALL_A: {"doubling": 1.0}}
    with pytest.raises(BudgetError, match="no share"):
        budget.targets(LIMIT, lambda point: weights(point, IREF, KEEPALIVE), "keepalive", split)


def test_full_scale_of_the_doubling_path_is_iref_and_keepalive_both_ten_percent_high(flat):
    input_mirror, turnaround = budget.group_mirrors(flat)["doubling"]
    full = (flat.iref + flat.ika) * budget.IREF_HIGH_A / flat.iref
    assert input_mirror.full == pytest.approx(full, rel=1e-12, abs=0)
    assert turnaround.full == pytest.approx(flat.a * full, rel=1e-12, abs=0)


def test_ask_takes_the_least_area_that_meets_in_both_orders(flat):
    mirror = budget.group_mirrors(flat)["iref_copy"]
    loose = {ABOVE_A: 5e-2}
    for lengths in ((10.0, 20.0), (20.0, 10.0)):
        found = budget.ask_group(flat, "iref_copy", mirror, loose, lengths)
        assert found.met and found.shapes[0].l == 10.0


def test_ask_takes_the_longer_length_when_only_it_meets_in_both_orders(flat):
    mirror = budget.group_mirrors(flat)["iref_copy"]
    at = {l_um: budget.ask_group(flat, "iref_copy", mirror, {ABOVE_A: 1.0}, (l_um,)).sigma[ABOVE_A]
          for l_um in (10.0, 20.0)}
    assert at[20.0] < at[10.0]
    between = {ABOVE_A: (at[10.0] + at[20.0]) / 2}
    for lengths in ((10.0, 20.0), (20.0, 10.0)):
        found = budget.ask_group(flat, "iref_copy", mirror, between, lengths)
        assert found.met and found.shapes[0].l == 20.0


def test_ask_that_no_length_meets_is_the_nearest_and_not_met(flat):
    mirror = budget.group_mirrors(flat)["iref_copy"]
    reached = budget.ask_group(flat, "iref_copy", mirror, {ABOVE_A: 1.0}, (20.0,)).sigma[ABOVE_A]
    for lengths in ((10.0, 20.0), (20.0, 10.0)):
        found = budget.ask_group(flat, "iref_copy", mirror, {ABOVE_A: reached / 2}, lengths)
        assert not found.met and found.shapes[0].l == 20.0
        assert found.shortfall == pytest.approx(2.0)


def test_a_stack_beyond_the_tables_is_read_by_its_w_over_l():
    class Short(Flat):
        def load(self, kind, corner, temp, folder):
            return {"L": [10.0, 200.0]}

    tables = budget.Tables("tt", 27, source=Short())
    long, short = tables.point("nmos", 400.0, 1e-7, 4.0, 1.0), tables.point("nmos", 200.0, 1e-7, 2.0, 1.0)
    assert long.vgs == pytest.approx(short.vgs) and long.gm_id == pytest.approx(short.gm_id)
    assert long.cgg == pytest.approx(4 * short.cgg, abs=0)
    assert long.gds == pytest.approx(short.gds / 2, abs=0)


def test_near_decision_errors_of_an_offset_at_the_near_points():
    assert budget.near_decision_errors(62.5e-9) == pytest.approx(0.3173, abs=1e-4)
    assert budget.near_decision_errors(1e-9) < 1e-12


def test_near_decision_errors_of_no_offset_fail():
    with pytest.raises(BudgetError, match="no share"):
        budget.near_decision_errors(0.0)


# The command

@pytest.fixture
def fake_tables(monkeypatch):
    from device_models import LongChannel

    monkeypatch.setattr(budget.gmid, "operating_point", LongChannel().operating_point)
    monkeypatch.setattr(budget.gmid, "load", lambda kind, corner, temp, folder=None: {"L": [0.5, 200.0]})


def test_budget_command_writes_the_record(tmp_path, fake_tables, capsys):
    from bomcellsizer import cli

    record = tmp_path / "budget.md"
    assert cli.main(["budget", "--record", str(record)]) == 0
    text = record.read_text()
    assert text.startswith(f"Generated by `python3 -m bomcellsizer budget --record {record}` at commit")
    for heading in ("## Error budget of the hand sizing", "## Comparator offset",
                    "## What the budget asks", "## Supply", "## Cross-checks"):
        assert heading in text
    assert "| 0.25 | 0 |" in text and "| 2.031 | 1 |" in text


def test_budget_command_of_a_missing_sizing_fails(tmp_path, fake_tables, capsys):
    from bomcellsizer import cli

    record = tmp_path / "budget.md"
    assert cli.main(["budget", "--sizing", str(tmp_path / "none.toml"), "--record", str(record)]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not record.exists()


def test_larger_twins_keep_their_w_over_l(sizing):
    found = budget.larger_twins(sizing)
    assert found["comparator"]["inverter_p"] == {"w": 2.0, "l": 4.0}
    assert sizing["comparator"]["inverter_p"] == {"w": 1.0, "l": 2.0}
