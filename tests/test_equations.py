import math
import shutil

import pytest

from bomcellsizer import cli, equation_cases, equations, spice
from bomcellsizer.equation_cases import MISSES, CaseRun, Comparison
from bomcellsizer.equations import EquationError, Mismatch
from bomcellsizer.spice import SpiceError

NMOS = Mismatch("nmos", 7e-9, 5e-9)


# Agreement

@pytest.mark.parametrize("equation", [1.4, 1 / 1.4, 1.0, 1.39999])
def test_ratio_within_the_bound_agrees(equation):
    assert equations.agrees(equation, 1.0)


@pytest.mark.parametrize("equation", [1.4 * 1.0001, 1 / (1.4 * 1.0001), 2.0, 0.5])
def test_ratio_just_past_the_bound_misses(equation):
    assert not equations.agrees(equation, 1.0)


def test_ratio_of_negative_figures():
    assert equations.ratio(-2e-3, -1e-3) == pytest.approx(2)


@pytest.mark.parametrize("equation, simulated", [(1.0, 0.0), (1.0, -1.0), (-1.0, 1.0),
                                                 (math.nan, 1.0), (1.0, math.inf)])
def test_no_ratio_of_zero_opposite_or_unfinished_figures(equation, simulated):
    with pytest.raises(EquationError):
        equations.ratio(equation, simulated)


# Each equation on values worked out beside it

def test_simple_mirror_pole():
    assert equations.simple_mirror_pole(10e-6, 100e-15) == pytest.approx(1e8)


def test_active_mirror_load_as_the_thesis_writes_it():
    load = equations.active_mirror_load(c_gs=50e-15, c_gb=5e-15, c_gd=1e-15, open_loop_gain=100)
    assert load == pytest.approx(150e-15 + 15e-15 + 1.01e-15, abs=0)


def test_active_mirror_pole_from_its_parts_and_whole():
    whole = equations.active_mirror_pole(gm=4e-6, g_out=1e-9, c_gd=1e-15, c_pm2=100e-15)
    assert whole == pytest.approx(math.sqrt(4e-15 / 1e-28))
    parts = equations.active_mirror_pole_thesis(4e-6, 1e-9, 1e-15, c_gs=30e-15, c_gb=3e-15,
                                                open_loop_gain=1000)
    assert parts == pytest.approx(equations.active_mirror_pole(4e-6, 1e-9, 1e-15, 100.001e-15))


def test_nodal_natural_frequency():
    # Without drain capacitance or gds: wn^2 = gm Gm / (Cgd Cg), Ao times Equation 1.27's
    # square when Cg is its Cpm2.
    nodal = equations.active_mirror_natural_frequency(gm=4e-6, gds=0, g_amp=1e-6, g_out=1e-9,
                                                      c_gd=1e-15, c_drain=0, c_gate=100e-15)
    thesis = equations.active_mirror_pole(4e-6, 1e-9, 1e-15, 100e-15)
    assert nodal == pytest.approx(thesis * math.sqrt(1000))
    loaded = equations.active_mirror_natural_frequency(4e-6, 0, 1e-6, 1e-9, 1e-15, 1e-15,
                                                       100e-15)
    assert loaded == pytest.approx(math.sqrt(4e-12 / (100e-30 + 101e-30)))


def test_harmonic_distortion():
    assert equations.harmonic_distortion(vm=0.1, vi=1.5, vt=0.5) == pytest.approx(0.025)


@pytest.mark.parametrize("vi, vt", [(0.5, 0.5), (0.4, 0.5), (math.nan, 0.5)])
def test_harmonic_distortion_needs_a_gate_above_threshold(vi, vt):
    with pytest.raises(EquationError, match="not above"):
        equations.harmonic_distortion(0.1, vi, vt)


def test_device_sigma_in_quadrature():
    # 1 x 10 um: 7 mV um / sqrt(10 um2) = 2.214 mV and 0.5 % um / sqrt(10 um2) = 0.158 %
    sigma = equations.device_current_sigma(NMOS, gm_over_id=12.0, w=1e-6, l=10e-6)
    assert sigma == pytest.approx(math.hypot(0.005 / math.sqrt(10), 12 * 0.007 / math.sqrt(10)))


def test_a_stack_counts_as_one_device_of_its_area():
    stacked = equations.device_current_sigma(NMOS, 6.0, w=1e-6, l=20 * 10e-6)
    assert stacked == pytest.approx(equations.device_current_sigma(NMOS, 6.0, 10e-6, 20e-6))


def test_mirror_sides_add_in_quadrature_each_with_its_gm_over_id():
    one = equations.device_current_sigma(NMOS, 12.0, 1e-6, 10e-6)
    two = equations.device_current_sigma(NMOS, 8.0, 1e-6, 10e-6)
    sigma = equations.mirror_error_sigma(NMOS, 1e-6, 10e-6, 4, 8, 12.0, 8.0)
    assert sigma == pytest.approx(math.sqrt(one ** 2 / 4 + two ** 2 / 8))
    swapped = equations.mirror_error_sigma(NMOS, 1e-6, 10e-6, 4, 8, 8.0, 12.0)
    assert swapped == pytest.approx(math.sqrt(two ** 2 / 4 + one ** 2 / 8))


def test_architecture_figure_of_the_lone_mirror():
    # The architecture's 1 x 10 um nMOS 1:2 mirror with 4 input units: 9.9 % at 3 sigma of
    # 200 times the ratio error, at gm/ID of about 12.2 /V.
    sigma = equations.mirror_error_sigma(NMOS, 1e-6, 10e-6, 4, 8, 12.2, 12.2)
    assert 600 * sigma == pytest.approx(9.9, abs=0.1)


def test_thesis_form_is_the_square_law_gm_over_id():
    beta, current = 10e-6, 62.5e-9
    assert equations.thesis_mirror_error(0.002, 1e-3, beta, current) == pytest.approx(
        0.002 - 1e-3 * math.sqrt(2 * beta / current))
    assert equations.thesis_mirror_sigma(NMOS, 1e-6, 10e-6, 4, 8, beta, current) == \
        pytest.approx(equations.mirror_error_sigma(NMOS, 1e-6, 10e-6, 4, 8,
                                                   math.sqrt(2 * beta / current),
                                                   math.sqrt(2 * beta / current)))


def test_finite_impedance_error():
    assert equations.finite_impedance_error(gm=10e-6, ro=1e9) == pytest.approx(1e-4)
    assert equations.finite_impedance_error(10e-6, 1e9, gain=100) == pytest.approx(1e-6)
    assert equations.finite_impedance_error_exact(10e-6, 1e9) == pytest.approx(1e5 / (1e9 + 1e5))


def test_slides_rail_figures():
    # The slides: 100 legs of 1 mA on 20 mohm segments drop 0.1 V at the far leg.
    assert equations.string_far_drop(100, 0.02, 1e-3) == pytest.approx(0.1)
    assert equations.string_far_drop_exact(100, 0.02, 1e-3) == pytest.approx(0.101)
    drops = equations.string_drops([1e-3] * 100, 0.02)
    assert drops[-1] == pytest.approx(0.101)
    assert drops[0] == pytest.approx(100 * 0.02 * 1e-3)
    assert equations.tree_drop(2.0, 1e-3) == pytest.approx(2e-3)


def test_string_drops_with_unequal_legs_and_segments():
    drops = equations.string_drops([1.0, 2.0, 3.0], [1.0, 10.0, 100.0])
    assert drops == pytest.approx([6.0, 6.0 + 50.0, 6.0 + 50.0 + 300.0])
    reversed_drops = equations.string_drops([3.0, 2.0, 1.0], [1.0, 10.0, 100.0])
    assert reversed_drops == pytest.approx([6.0, 6.0 + 30.0, 6.0 + 30.0 + 100.0])


def test_tree_drops_of_unequal_legs():
    assert equations.tree_drops([1.0, 3.0, 2.0], 2.0) == pytest.approx([2.0, 6.0, 4.0])
    assert equations.tree_drops([1.0, 3.0], [3.0, 1.0]) == pytest.approx([3.0, 3.0])


@pytest.mark.parametrize("drops, leg", [([1.0, 5.0, 3.0], 1), ([3.0, 5.0, 1.0], 1),
                                        ([1.0, 2.0, 7.0], 2), ([7.0, 2.0, 1.0], 0),
                                        ([2.0, -6.0, 4.0], 1), ([4.0, -6.0, 2.0], 1)])
def test_worst_leg_in_either_order(drops, leg):
    assert equations.worst_leg(drops) == (leg, drops[leg])


def test_worst_leg_of_a_string_with_a_sourcing_leg():
    # A leg that returns current can put the worst drop inside the string.
    drops = equations.string_drops([0.0, 3.0, -2.0], 1.0)
    assert drops == pytest.approx([1.0, 2.0, 0.0])
    assert equations.worst_leg(drops) == (1, pytest.approx(2.0))


@pytest.mark.parametrize("call, message", [
    (lambda: equations.worst_leg([]), "no legs"),
    (lambda: equations.string_drops([], 1.0), "0 legs"),
    (lambda: equations.string_drops([1.0, 1.0], [1.0]), "1 segment resistances for 2 legs"),
    (lambda: equations.string_drops([1.0], -1.0), "segment resistances"),
    (lambda: equations.tree_drops([math.nan], 1.0), "currents"),
    (lambda: equations.string_far_drop(0, 1.0, 1.0), "0 legs"),
    (lambda: equations.simple_mirror_pole(0.0, 1e-15), "gm"),
    (lambda: equations.device_current_sigma(NMOS, 10.0, 0.0, 1e-6), "w"),
    (lambda: equations.mirror_ratio_sigma(0.01, 0, 0.01, 1), "0 input"),
    (lambda: equations.finite_impedance_error(1e-6, 1e9, gain=0.0), "gain"),
])
def test_unusable_inputs_fail(call, message):
    with pytest.raises(EquationError, match=message):
        call()


# The kit's mismatch file

def test_kit_mismatch_coefficients():
    mismatch = equations.read_mismatch()
    assert mismatch["nmos"] == Mismatch("nmos", pytest.approx(7e-9, abs=0), pytest.approx(5e-9, abs=0))
    assert mismatch["pmos"] == Mismatch("pmos", pytest.approx(4.5e-9, abs=0), pytest.approx(4e-9, abs=0))


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A kit folder in tmp_path with the real .spiceinit and mismatch file, PDK_ROOT on it."""
    models = equations.mismatch_path().parent
    ngspice = tmp_path / spice.KIT / "libs.tech/ngspice"
    (ngspice / "models").mkdir(parents=True)
    shutil.copyfile(models.parent / ".spiceinit", ngspice / ".spiceinit")
    shutil.copyfile(models / equations.MISMATCH_LIB, ngspice / "models" / equations.MISMATCH_LIB)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return ngspice / "models" / equations.MISMATCH_LIB


def test_copied_kit_file_reads_alike(kit_copy):
    assert equations.mismatch_path() == kit_copy
    assert equations.read_mismatch()["nmos"].avt == pytest.approx(7e-9, abs=0)


def test_missing_mismatch_file_fails(kit_copy):
    kit_copy.unlink()
    with pytest.raises(EquationError, match="cannot read the kit's mismatch file"):
        equations.read_mismatch()


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = 0.0x7",
     "sg13g2_hv_nmos_delvto_mm = 0.0x7 is no positive number"),
    ("sg13g2_hv_pmos_factuo_mm  = 0.004", "sg13g2_hv_pmos_factuo_mm  = -0.004",
     "is no positive number"),
    ("sg13g2_hv_nmos_factuo_mm  = 0.005", "sg13g2_hv_nmos_factuo_mm  = nan",
     "is no positive number"),
    (".param sg13g2_hv_pmos_delvto_mm  = 0.0045", ".param sg13g2_hv_pmos_delvto_mm",
     "is no .param line of sg13g2_hv_pmos_delvto_mm"),
    (".param sg13g2_hv_pmos_delvto_mm  = 0.0045", ".param sg13g2_hv_pmos_delvto_mm = 0.0045 x=1",
     "is no .param line"),
    (".param sg13g2_hv_nmos_factuo_mm  = 0.005", "* no factor", "no sg13g2_hv_nmos_factuo_mm"),
    (".param sg13g2_hv_nmos_delvto_mm  = 0.007",
     ".param sg13g2_hv_nmos_delvto_mm  = 0.007\n.param sg13g2_hv_nmos_delvto_mm = 0.008",
     "sg13g2_hv_nmos_delvto_mm is set twice"),
])
def test_garbled_mismatch_file_fails(kit_copy, old, new, message):
    text = kit_copy.read_text()
    assert text.count(old) == 1
    kit_copy.write_text(text.replace(old, new))
    with pytest.raises(EquationError, match=message):
        equations.read_mismatch()


def test_empty_mismatch_file_fails(kit_copy):
    kit_copy.write_text("")
    with pytest.raises(EquationError, match="no sg13g2_hv_nmos_delvto_mm"):
        equations.read_mismatch()


def test_made_up_kit_is_refused():
    with pytest.raises(SpiceError, match="nokit"):
        equations.read_mismatch("nokit")


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        equations.read_mismatch()


# The Monte Carlo deck's seed

def test_seed_line_is_set():
    text = equation_cases.seeded(equation_cases.deck(equation_cases.PELGROM), 17)
    assert ".option seed=17\n" in text
    assert equation_cases.SEED_LINE not in text.splitlines()


@pytest.mark.parametrize("text", ["title\n.end\n", "title\n.option seed=1\n.option seed=1\n"])
def test_deck_without_one_seed_line_fails(text):
    with pytest.raises(equation_cases.CaseError, match="not one"):
        equation_cases.seeded(text, 2)


# The ngspice cases

def comparison(case: CaseRun, key: str) -> Comparison:
    [found] = [c for c in case.comparisons if c.key == key]
    return found


def agreement(found: Comparison) -> None:
    assert found.agrees, (f"{found.key}: the equation gives {found.equation_value:.4g}, the "
                          f"simulation {found.simulated:.4g}, ratio {found.ratio:.3g}")


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("equations")


@pytest.fixture(scope="module")
def simple_mirror(runs):
    return equation_cases.simple_mirror(runs)


@pytest.fixture(scope="module")
def active_mirror(runs):
    return equation_cases.active_mirror(runs)


@pytest.fixture(scope="module")
def distortion(runs):
    return equation_cases.harmonic_distortion(runs)


@pytest.fixture(scope="module")
def pelgrom(runs):
    return equation_cases.pelgrom_mirror(runs)


@pytest.fixture(scope="module")
def impedance(runs):
    return equation_cases.finite_impedance(runs)


@pytest.fixture(scope="module")
def rail(runs):
    return equation_cases.rail_drop(runs)


@pytest.mark.sim
def test_simple_mirror_pole_against_its_3db_frequency(simple_mirror):
    agreement(comparison(simple_mirror, "simple_mirror"))


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="measured ratio 0.041 (0.47 MHz against 11.6 MHz): "
                   + MISSES["active_mirror_thesis"])
def test_active_mirror_pole_as_the_thesis_writes_it(active_mirror):
    agreement(comparison(active_mirror, "active_mirror_thesis"))


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="measured ratio 0.040 (0.47 MHz against 11.6 MHz): "
                   + MISSES["active_mirror_direct"])
def test_active_mirror_pole_with_the_load_from_the_operating_point(active_mirror):
    agreement(comparison(active_mirror, "active_mirror_direct"))


@pytest.mark.sim
def test_active_mirror_nodal_natural_frequency(active_mirror):
    agreement(comparison(active_mirror, "active_mirror_nodal"))


@pytest.mark.sim
def test_active_mirror_is_stable_and_held_at_its_reference(active_mirror):
    # Its operating point is the one the nodeset points to, not the gate far above any supply.
    assert active_mirror.figures["vi_volts"] == pytest.approx(1.65, abs=0.01)


@pytest.mark.sim
def test_harmonic_distortion_against_the_fourier_analysis(distortion):
    agreement(comparison(distortion, "harmonic_distortion"))
    # The device is in strong inversion and saturation.
    f = distortion.figures
    assert f["vi_volts"] - f["vm_volts"] - f["vt_volts"] > 0.5
    assert 1.65 > f["vi_volts"] + f["vm_volts"] - f["vt_volts"]


@pytest.mark.sim
def test_pelgrom_estimate_against_40_samples(pelgrom):
    agreement(comparison(pelgrom, "pelgrom"))


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="measured ratio 1.46 (2.41 % against 1.64 %): "
                   + MISSES["pelgrom_thesis"])
def test_pelgrom_in_the_thesis_strong_inversion_form(pelgrom):
    agreement(comparison(pelgrom, "pelgrom_thesis"))


@pytest.mark.sim
def test_monte_carlo_samples_differ_by_seed(runs):
    samples, _ = equation_cases.pelgrom_samples(runs / "seeds", seeds=range(1, 4))
    errors = [sample.ratio_error for sample in samples]
    assert len(set(errors)) == 3
    assert all(abs(error) < 0.2 for error in errors)


@pytest.mark.sim
@pytest.mark.parametrize("key", ["finite_impedance_simple", "finite_impedance_active"])
def test_finite_impedance_error_against_the_current_division(impedance, key):
    agreement(comparison(impedance, key))


@pytest.mark.sim
def test_active_input_loses_less_than_the_simple_one(impedance):
    assert impedance.figures["error_active"] < impedance.figures["error_simple"] / 10


@pytest.mark.sim
@pytest.mark.parametrize("key", ["rail_string", "rail_tree"])
def test_rail_drop_against_the_ladder(rail, key):
    agreement(comparison(rail, key))


@pytest.mark.sim
def test_string_drops_at_each_printed_leg(rail):
    f = rail.figures
    drops = equations.string_drops([f["leg_amps"]] * round(f["legs"]), f["segment_ohms"])
    for leg in equation_cases.STRING_LEGS:
        assert f[f"string_leg_{leg}"] == pytest.approx(drops[leg - 1], rel=1e-6)
    assert f["string_leg_100"] > 40 * f["tree_leg_100"]


# The record and its command

def canned(agrees_thesis: bool = False) -> list[CaseRun]:
    def made(key, equation_value, simulated):
        return Comparison(key, "equation_case", f"equation of {key}", "quantity", "MHz", 1e6,
                          equation_value, simulated, f"inputs of {key}")
    thesis = 11e6 if agrees_thesis else 0.5e6
    return [CaseRun("equation_case", (made("simple_mirror", 9e6, 8.5e6),
                                      made("active_mirror_thesis", thesis, 11.6e6)), {}, 0.1)]


def test_record_marks_listed_misses():
    text = equation_cases.record(canned(), "python3 -m bomcellsizer equations")
    assert text.splitlines()[0].startswith("Generated by `python3 -m bomcellsizer equations` "
                                           "at commit ")
    assert "| equation_case | equation of simple_mirror | quantity (MHz) | 9 | 8.5 | 1.06 | yes |" \
        in text
    assert "| 0.5 | 11.6 | 0.0431 | no, a listed miss |" in text
    assert f"- active_mirror_thesis, ratio 0.0431: {MISSES['active_mirror_thesis']}." in text


def test_equations_command_writes_the_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(equation_cases, "run_all", lambda runs: canned())
    record = tmp_path / "record.md"
    assert cli.main(["equations", "--record", str(record), "--runs", str(tmp_path)]) == 0
    first = record.read_text().splitlines()[0]
    assert first.startswith(f"Generated by `python3 -m bomcellsizer equations --record {record} "
                            f"--runs {tmp_path}` at commit ")


def test_equations_command_fails_when_a_listed_miss_agrees(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(equation_cases, "run_all", lambda runs: canned(agrees_thesis=True))
    assert cli.main(["equations", "--runs", str(tmp_path)]) == 1
    assert "active_mirror_thesis gives a ratio of 0.948, listed as a miss" in \
        capsys.readouterr().err
