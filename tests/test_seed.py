import tomllib
from fractions import Fraction
from pathlib import Path

import pytest

from bomcellsizer import budget, cli, design, gmid, seed
from bomcellsizer.budget import ABOVE_A, SMALL_A, Limits, PointBudget, Term
from bomcellsizer.seed import SeedError
from device_models import LongChannel

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "designs" / "adc_stage" / "sizing.toml"
LIMITS = Limits(0.8 / 3, 15e-6, 40000.0)


@pytest.fixture(scope="module")
def derived():
    return seed.derive(LIMITS, source=LongChannel())


@pytest.fixture
def fake_tables(monkeypatch):
    monkeypatch.setattr(gmid, "operating_point", LongChannel().operating_point)
    monkeypatch.setattr(gmid, "load", lambda kind, corner, temp, folder=None: {"L": [0.5, 200.0]})


# Topology

def test_topology_takes_the_largest_scale_that_fits():
    found = seed.topology(LIMITS)
    assert (found.a, found.c, found.keepalive) == (Fraction(1, 4), Fraction(1, 8), Fraction(1, 16))
    assert (found.input_units, found.turnaround_units) == (8, 1)
    assert found.supply_estimate < 15e-6


def test_a_looser_supply_takes_a_larger_scale():
    assert seed.topology(Limits(LIMITS.sigma_pct, 18e-6, LIMITS.area_um2)).a == Fraction(1, 2)


def test_a_supply_no_scale_fits_fails():
    with pytest.raises(SeedError, match="no turnaround scale"):
        seed.topology(Limits(LIMITS.sigma_pct, 10e-6, LIMITS.area_um2))


def test_whole_count():
    assert seed.whole_count(Fraction(1, 4), Fraction(1, 8), Fraction(1, 8)) == 8
    assert seed.whole_count(Fraction(8), Fraction(1)) == 1


# Equations 2.13 and 2.14

def test_inverters_of_the_thesis():
    # The thesis's Table 2.5 at 1 pF and 1 ns, VDD = 5 V, with its level-3 models' VTO and KP.
    assert seed.inverter_ratio(1e-12, 1e-9, 75.564e-6, 0.6897, 5.0) == pytest.approx(3.72, rel=5e-3)
    assert seed.inverter_ratio(1e-12, 1e-9, 21.562e-6, 0.7574, 5.0) == pytest.approx(13.45, rel=5e-3)


@pytest.mark.parametrize("values", [(float("nan"), 1e-9, 1e-4, 0.7), (1e-12, 1e-9, -1e-4, 0.7),
                                    (1e-12, 0.0, 1e-4, 0.7)])
def test_garbled_inverter_inputs_fail(values):
    with pytest.raises(SeedError, match="is not a positive number"):
        seed.inverter_ratio(*values, 3.3)


def test_a_threshold_above_half_the_supply_fails():
    with pytest.raises(SeedError, match="leaves no drive"):
        seed.inverter_ratio(1e-12, 1e-9, 1e-4, 1.8, 3.3)


# Shapes

def test_shapes_snap_to_the_grid_and_stack_above_ten_micrometres():
    assert seed.shape(1.234, 2.0, "nmos") == {"w": 1.23, "l": 2.0}
    assert seed.shape(0.1, 0.2, "pmos") == {"w": 0.3, "l": 0.5}
    assert seed.shape(5.0, 200.0, "nmos") == {"w": 5.0, "l": 10.0, "stack": 20}


def test_a_narrow_ratio_stacks_longer():
    found = seed.ratio_shape(0.3 / 40, "pmos")
    assert found == {"w": 0.3, "l": 10.0, "stack": 4}


# Shortfalls

def budget_of(small, above):
    def point(iin, value):
        return PointBudget(iin, 4e-6, tuple(Term(group, 1.0, value / 100 if group == "doubling" else 0.0)
                                            for group in budget.GROUPS))
    return budget.Budget("tt", [point(SMALL_A, small), point(ABOVE_A, above)], {}, LIMITS)


def test_shortfall_takes_the_worse_point_in_both_orders():
    share_small = (0.6 ** 0.5) * LIMITS.sigma_pct
    share_above = (0.35 ** 0.5) * LIMITS.sigma_pct
    low_first = seed.shortfalls(budget_of(share_small, 2 * share_above), LIMITS)
    high_first = seed.shortfalls(budget_of(2 * share_small, share_above), LIMITS)
    assert low_first["doubling"] == pytest.approx(2.0)
    assert high_first["doubling"] == pytest.approx(2.0)


# The derived sizing

def test_seed_is_accepted_by_the_netlist_generator(derived):
    circuit = design.stage_circuit(derived.sizing)
    assert {device.name.split("_")[0] for device in circuit.devices} >= {"MNIN", "MPOU", "MNKC"}


def test_first_sizing_is_a_dict_the_generator_takes():
    found = seed.first_sizing(LIMITS, source=LongChannel())
    assert isinstance(found, dict)
    assert design.stage_circuit(found).name == "adc_stage"


def test_seed_has_every_key_of_the_hand_sizing(derived):
    hand = seed.flatten(design.load_sizing(SIZING))
    found = seed.flatten(derived.sizing)
    missing = [key for key in hand if key not in found and not key.endswith(".stack")]
    assert not missing


def test_seed_devices_lie_within_the_kit_bounds(derived):
    for device in design.stage_circuit(derived.sizing).devices:
        if device.kind == "cmim":
            assert device.w >= 7.0, device
            continue
        assert device.w >= design.W_MIN_UM, device
        assert design.L_MIN_UM[device.kind] <= device.l <= design.L_MAX_UM, device
        for value in (device.w, device.l):
            assert abs(value / design.GRID_UM - round(value / design.GRID_UM)) < 1e-6, device


def test_seed_meets_the_budget_with_the_long_channel_model(derived):
    assert derived.budget.met


def test_seed_toml_reads_back(derived):
    text = seed.to_toml(derived.sizing, "generated by a test")
    assert text.splitlines()[0] == "# generated by a test"
    assert tomllib.loads(text) == derived.sizing


def test_toml_of_a_value_that_is_not_a_number_fails():
    with pytest.raises(SeedError, match="is not a number"):
        seed.to_toml({"stage": {"a": True}})


def test_seed_command_writes_the_sizing_and_the_record(tmp_path, fake_tables, capsys):
    out, record = tmp_path / "seed.toml", tmp_path / "seed.md"
    assert cli.main(["seed", "--out", str(out), "--record", str(record)]) == 0
    assert out.read_text().splitlines()[0] == (
        f"# generated by python3 -m bomcellsizer seed --out {out} --record {record}")
    design.stage_circuit(design.load_sizing(out))
    text = record.read_text()
    assert text.startswith("Generated by `python3 -m bomcellsizer seed")
    assert "| unit.nmos.w | 1.0 |" in text and "| comparator.output_n.w |" in text


def test_seed_without_tables_fails(tmp_path, capsys):
    assert cli.main(["seed", "--out", str(tmp_path / "seed.toml"), "--tables", str(tmp_path)]) == 1
    assert "no table" in capsys.readouterr().err
    assert not (tmp_path / "seed.toml").exists()
