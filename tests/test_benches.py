"""The bench decks, run through the project's runner on a behavioural stage and on the stage itself."""

import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bomcellsizer import design, evaluate, spice

pytestmark = pytest.mark.sim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
DEFAULTS = "offset=0 gain=2 delay=100n quiescent=5u"


def stage(tmp_path: Path, **changes) -> Path:
    """The behavioural stage with some of its defaults changed."""
    values = dict(item.split("=") for item in DEFAULTS.split())
    values.update({name: str(value) for name, value in changes.items()})
    text = (CASES / "behavioural_stage.spice").read_text()
    text = text.replace(DEFAULTS, " ".join(f"{name}={value}" for name, value in values.items()))
    path = tmp_path / "stage.spice"
    path.write_text(text)
    return path


def run(tmp_path, bench, corner="tt", **changes):
    [(_, _, outcome)] = evaluate.evaluate("adc_stage", [bench], [corner], stage(tmp_path, **changes),
                                          workers=1, runs=tmp_path / "runs")
    return outcome


def figures(tmp_path, bench, corner="tt", **changes):
    outcome = run(tmp_path, bench, corner, **changes)
    if isinstance(outcome, spice.SpiceError):
        raise outcome
    return outcome.figures


def test_residue_of_a_clean_stage(tmp_path):
    result = figures(tmp_path, "residue")
    assert result["bit_errors"] == 0
    assert result["gain_error_pct"] < 0.01
    # 5 uA quiescent, half of IIN and the residue at full scale.
    assert result["supply_ua"] == pytest.approx(5 + 2 + 4, rel=1e-3)


def test_residue_gain_just_past_limit(tmp_path):
    result = figures(tmp_path, "residue", gain=2 * (1 - 0.00401 / 2))
    assert result["gain_error_pct"] == pytest.approx(0.401, abs=0.003)
    assert result["gain_error_pct"] > 0.4


def test_residue_supply_just_past_limit(tmp_path):
    result = figures(tmp_path, "residue", quiescent="9.01u")
    assert result["supply_ua"] == pytest.approx(15.01, rel=1e-4)


def test_residue_planted_wrong_decision(tmp_path):
    # The threshold moves up by 50 nA of IIN, past 2 uA + 31.25 nA and short of 2.25 uA.
    result = figures(tmp_path, "residue", offset="100n")
    assert result["bit_errors"] == 1


def test_residue_runs_at_the_hot_corner(tmp_path):
    result = figures(tmp_path, "residue", corner="ss_hot")
    assert result["bit_errors"] == 0
    assert result["gain_error_pct"] < 0.01


def test_decide_of_a_clean_stage(tmp_path):
    result = figures(tmp_path, "decide")
    # D follows an RC of 100 ns, which crosses VDD/2 after 69 ns.
    assert 0.06 < result["decide_us"] < 0.1


def test_decide_just_past_limit(tmp_path):
    result = figures(tmp_path, "decide", delay="1.45u")
    assert 1.0 < result["decide_us"] < 1.03


def test_decide_with_wrong_final_level_fails(tmp_path):
    outcome = run(tmp_path, "decide", offset="1u")
    assert isinstance(outcome, spice.SpiceError)
    assert "D ends low" in str(outcome)


def test_decide_that_never_decides_in_the_window_fails(tmp_path):
    outcome = run(tmp_path, "decide", delay="10u")
    assert isinstance(outcome, spice.SpiceError)


def test_hold_of_a_clean_stage(tmp_path):
    result = figures(tmp_path, "hold")
    assert result["wrong_steps"] == 0
    assert result["hold_above_8n_last_edge_us"] == 0


@pytest.mark.parametrize("offset, step", [("16n", "above_8n"), ("-16n", "below_8n")])
def test_hold_threshold_just_past_the_nearest_step(tmp_path, offset, step):
    # The threshold moves past 2 IIN - IREF = +/-15.625 nA, so D settles on the wrong side.
    result = figures(tmp_path, "hold", offset=offset)
    assert result["wrong_steps"] == 1
    assert result[f"hold_{step}_wrong"] == 1


def test_powerup_of_a_clean_stage(tmp_path):
    result = figures(tmp_path, "powerup")
    assert result["error_pct"] < 0.01


def test_powerup_just_past_limit(tmp_path):
    result = figures(tmp_path, "powerup", gain=2 * (1 - 0.00402 / 2))
    assert 0.4 < result["error_pct"] < 0.41


def test_powerup_with_wrong_decision_fails(tmp_path):
    # The threshold moves below 1 uA of IIN, so D ends high and no figure is printed.
    outcome = run(tmp_path, "powerup", offset="-3u")
    assert isinstance(outcome, spice.SpiceError)
    assert "error_pct" in str(outcome)


# Lines of the behavioural stage that the powerup_small cases replace, and the deck's inputs
DECIDE_LINE = "Bdecide DSET VSS v = v(VDD) * u(2 * i(Viin) - i(Viref) - offset)"
OUTPUT_LINE = "Bout VDD IOUT i = gain * i(Viin) - i(Viref) * u(v(D) - v(VDD) / 2)"
SMALL_INPUTS = {"0": 0.0, "31n": 31.25e-9, "125n": 125e-9}


def project_limit(row: str) -> float:
    config = tomllib.loads((ROOT / "signoff/adc_stage.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def through_small_inputs(values) -> str:
    """pwl points of IIN that give each small input its value."""
    return ", ".join(f"{iin:g}, {value:g}" for iin, value in zip(SMALL_INPUTS.values(), values))


def powerup_small(tmp_path, errors_na=(0, 0, 0), high=(0, 0, 0), deck_change=None):
    """The powerup_small outcome at tt and its log, on a behavioural stage whose IOUT is 2 IIN plus
    errors_na and whose D ends high where high is 1, at each small input in turn."""
    text = stage(tmp_path).read_text()
    errors = [error * 1e-9 for error in errors_na]
    for old, new in ((DECIDE_LINE, f"Bdecide DSET VSS v = v(VDD) * pwl(i(Viin), {through_small_inputs(high)})"),
                     (OUTPUT_LINE, f"Bout VDD IOUT i = 2 * i(Viin) + pwl(i(Viin), {through_small_inputs(errors)})")):
        assert old in text
        text = text.replace(old, new)
    netlist = tmp_path / "stage.spice"
    netlist.write_text(text)

    deck = (ROOT / "benches/powerup_small.sp").read_text()
    if deck_change:
        old, new = deck_change
        assert old in deck
        deck = deck.replace(old, new)
    deck_path = tmp_path / "powerup_small.sp"
    deck_path.write_text(deck)

    config = evaluate.load_config("adc_stage")
    bench = evaluate.Bench("powerup_small", deck_path, None, config.bench("powerup_small").figures)
    job = evaluate.job("adc_stage", bench, config.corner("tt"), netlist, config, runs=tmp_path / "runs")
    try:
        outcome = spice.run(job)
    except spice.SpiceError as error:
        outcome = error
    return outcome, (job.folder / spice.LOG).read_text()


def test_powerup_small_of_a_clean_stage(tmp_path):
    result = figures(tmp_path, "powerup_small")
    assert result["error_na"] < 0.01


def test_powerup_small_just_past_limit(tmp_path):
    # 6.41 % short of the doubling is 8.01 nA at 0.125 uA.
    result = figures(tmp_path, "powerup_small", gain=2 * (1 - 0.0641 / 2))
    assert 8.0 < result["error_na"] < 8.03


@pytest.mark.parametrize("error, passes", [(7.98, True), (8.01, False)])
def test_powerup_small_limit_at_the_smallest_input(tmp_path, error, passes):
    # The clamp's 3.3 pA of leakage into IIN is doubled into IOUT, so the figure reads 6.6 pA high.
    outcome, _ = powerup_small(tmp_path, (0, error, 0))
    assert not isinstance(outcome, spice.SpiceError), outcome
    assert outcome.figures["error_na"] == pytest.approx(error + 0.0066, abs=0.001)
    assert (outcome.figures["error_na"] <= project_limit("powerup_small")) == passes


@pytest.mark.parametrize("errors_na", [(-6, 2, 4), (2, 6, -4), (2, -4, 6)])
def test_powerup_small_takes_the_worst_input(tmp_path, errors_na):
    outcome, _ = powerup_small(tmp_path, errors_na)
    assert not isinstance(outcome, spice.SpiceError), outcome
    assert outcome.figures["error_na"] == pytest.approx(6, abs=0.01)
    for name, error in zip(SMALL_INPUTS, errors_na):
        assert outcome.figures[f"error_{name}_na"] == pytest.approx(abs(error), abs=0.01)


@pytest.mark.parametrize("high, named", [((1, 0, 0), "IIN = 0"), ((0, 1, 0), "IIN = 31.25 nA"),
                                         ((0, 0, 1), "IIN = 0.125 uA")])
def test_powerup_small_with_d_high_at_one_input_fails(tmp_path, high, named):
    # IOUT is right at every input, so only the check of D keeps the figure out.
    outcome, log = powerup_small(tmp_path, high=high)
    assert isinstance(outcome, spice.SpiceError)
    assert "no figure error_na" in str(outcome)
    assert f"powerup_small: D ends high for {named}\n" in log


@pytest.mark.parametrize("measure", ["find i(Vin_0) at=59u", "find i(Vout_31n) at=59u",
                                     "find v(d_125n) at=59u", "find v(vdd) at=59u"])
def test_powerup_small_with_a_failed_measure_prints_no_figure(tmp_path, measure):
    # A measure past the end of the transient fails. The deck itself must print no worst of the rest.
    outcome, log = powerup_small(tmp_path, deck_change=(measure, measure.replace("59u", "61u")))
    assert isinstance(outcome, spice.SpiceError)
    assert not re.search(r"^\s*error_na\s*=", log, re.MULTILINE)


def test_smallstep_of_a_clean_stage(tmp_path):
    result = figures(tmp_path, "smallstep")
    # IOUT follows the 10 ns input ramp and is within 8 nA of a 10 nA step after 2 ns.
    assert result["recover_62n_us"] == pytest.approx(0.002, abs=1e-4)
    # Only the step down from 4 uA waits for D, which crosses VDD/2 after 69 ns.
    assert 0.07 < result["recover_us"] < 0.09


def test_smallstep_just_past_limit(tmp_path):
    result = figures(tmp_path, "smallstep", delay="5.765u")
    assert 4.0 < result["recover_us"] < 4.01


def test_smallstep_that_never_recovers_fails(tmp_path):
    outcome = run(tmp_path, "smallstep", delay="20u")
    assert isinstance(outcome, spice.SpiceError)
    assert "smallstep_4u_to_16n.txt: IOUT is" in str(outcome)


def apply_fault(copy: Path, patch: str) -> None:
    """A planted patch of tests/faults/ applied to a copy of the project."""
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults" / patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_residue_gain_error_of_a_wide_output_unit_against_the_hand_figure(tmp_path):
    """The planted wide output unit, simulated on the schematic, against the hand figure."""
    sizing = tmp_path / "designs/adc_stage/sizing.toml"
    sizing.parent.mkdir(parents=True)
    sizing.write_text((ROOT / "designs/adc_stage/sizing.toml").read_text())
    apply_fault(tmp_path, "mirror_output_wide.patch")

    record = tomllib.loads(sizing.read_text())
    widths = record["unit"]
    k = widths["pmos_output"]["w"] / widths["pmos"]["w"]
    keepalive = record["stage"]["keepalive"]
    assert k == pytest.approx(2.2)
    netlist = tmp_path / "adc_stage.spice"
    design.write_netlist("adc_stage", sizing, netlist)
    [(_, _, outcome)] = evaluate.evaluate("adc_stage", ["residue"], ["tt"], netlist, workers=1,
                                          runs=tmp_path / "runs")
    if isinstance(outcome, spice.SpiceError):
        raise outcome

    # MPOU gives 2 k (IIN + Ika) and MNKO takes 2 Ika back, so the figure is -200 (k - 1) (IIN + Ika) / IIN,
    # worst at the smallest judged input, IREF/16.
    hand = -200 * (k - 1) * (1 + 16 * keepalive)
    simulated = outcome.figures["gain_error_signed_pct"]
    assert 1 / 1.4 < simulated / hand < 1.4


def startup_netlist(tmp_path: Path, patch: str | None = None) -> Path:
    """The stage's netlist from a copy of the generator, with a planted patch applied if named."""
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "bomcellsizer", copy / "bomcellsizer",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        apply_fault(copy, patch)
    netlist = tmp_path / "adc_stage.spice"
    done = subprocess.run([sys.executable, "-m", "bomcellsizer", "netlist", "adc_stage", "--sizing",
                           str(ROOT / "designs/adc_stage/sizing.toml"), "--out", str(netlist)],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return netlist


# Other dead states of the deck, each a change of its .ic line and a longer window
DEAD_STATES = {
    "G3 alone held, G2 resting on leakage": "v(xdut.g3)=0",
    "G3 held and the input mirror dead": "v(xdut.g3)=0 v(xdut.g2)={vdd} v(xdut.g1)=0",
}


def startup_deck(tmp_path: Path, held: str | None) -> Path:
    text = (ROOT / "benches/startup.sp").read_text()
    if held:
        for old, new in ((".ic v(xdut.g3)=0 v(xdut.g2)={vdd}", f".ic {held}"),
                         ("tran 10n 40u 0 20n", "tran 10n 400u 0 20n"), ("at=39u", "at=399u")):
            assert old in text
            text = text.replace(old, new)
    deck = tmp_path / "startup.sp"
    deck.write_text(text)
    return deck


def startup(tmp_path: Path, patch: str | None = None, held: str | None = None):
    """The startup figures at tt, or the log line of a stage that stays dead."""
    config = evaluate.load_config("adc_stage")
    bench = evaluate.Bench("startup", startup_deck(tmp_path, held), None, ("live_us", "error_pct"))
    job = evaluate.job("adc_stage", bench, config.corner("tt"), startup_netlist(tmp_path, patch), config,
                       runs=tmp_path / "runs")
    try:
        return spice.run(job).figures
    except spice.SpiceError as error:
        log = (job.folder / spice.LOG).read_text()
        dead = [line for line in log.splitlines() if line.startswith("startup: the stage stays dead")]
        assert dead, f"the run failed without reaching the end state: {error}"
        return dead[0]


def test_startup_leaves_the_dead_state(tmp_path):
    result = startup(tmp_path)
    assert isinstance(result, dict), result
    assert 0 < result["live_us"] < 20
    assert result["error_pct"] < 0.4


def test_startup_without_the_startup_device_stays_dead(tmp_path):
    result = startup(tmp_path, "startup_device_removed.patch")
    assert isinstance(result, str), result
    # IREF left on its clamp above VDD, far from VX
    assert float(result.split()[7]) > 2


@pytest.mark.parametrize("held", DEAD_STATES.values(), ids=DEAD_STATES.keys())
def test_startup_leaves_other_dead_states(tmp_path, held):
    result = startup(tmp_path, held=held)
    assert isinstance(result, dict), result
    assert result["error_pct"] < 0.4


@pytest.mark.xfail(strict=True, reason="a second start path: VX, lifted by MPZS and MNZD when G2 rests low "
                   "or by IIN through MPKA and MPX when G1 is low, turns on A3's input device MNA3M "
                   "backwards from A3's tail into G3, and A3's load mirror MPA3O adds as much again")
@pytest.mark.parametrize("held", DEAD_STATES.values(), ids=DEAD_STATES.keys())
def test_startup_without_the_startup_device_stays_dead_from_other_states(tmp_path, held):
    result = startup(tmp_path, "startup_device_removed.patch", held)
    assert isinstance(result, str), result


def test_convert_of_a_clean_stage(tmp_path):
    result = figures(tmp_path, "convert")
    # 5 uA quiescent, half of IIN and the residue, each averaged over 0 and 4 uA
    assert result["supply_avg_ua"] == pytest.approx(5 + (2 + 4) / 2, rel=1e-3)


def test_convert_just_past_limit(tmp_path):
    result = figures(tmp_path, "convert", quiescent="12.01u")
    assert 15.0 < result["supply_avg_ua"] < 15.02


def test_convert_with_a_vdd_pin_that_delivers_current_fails(tmp_path):
    outcome = run(tmp_path, "convert", quiescent="-10u")
    assert isinstance(outcome, spice.SpiceError)
    assert "supply_avg_ua" in str(outcome)
    log = (tmp_path / "runs/adc_stage/convert/tt" / spice.LOG).read_text()
    assert "convert: the VDD pin of the stage delivers -7.0" in log


def test_convert_with_d_that_does_not_follow_fails(tmp_path):
    # 2 IIN - IREF never passes the threshold's 5 uA, so D stays low at 4 uA.
    outcome = run(tmp_path, "convert", offset="5u")
    assert isinstance(outcome, spice.SpiceError)
    log = (tmp_path / "runs/adc_stage/convert/tt" / spice.LOG).read_text()
    assert "convert: D is 0 V at IIN = 4 uA" in log
