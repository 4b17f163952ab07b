"""Gate steps on stacked units: the settling measure, the decks, the fit and the op-amp asks."""

import math
from pathlib import Path

import pytest

from bomcellsizer import cli, equations, gatestep, spice
from bomcellsizer.gatestep import GateStepError

ROOT = Path(__file__).resolve().parent.parent
START = 62.5e-9
FINAL = 540e-9
BEGIN = 1e-6
END = 4e-6
TAU = 0.2e-6


def waveform(function, points=20001):
    time = [index * END / (points - 1) for index in range(points)]
    return time, [START if when < BEGIN else function(when - BEGIN) for when in time]


def exponential(after):
    return FINAL + (START - FINAL) * math.exp(-after / TAU)


def settle(time, current, share=gatestep.BAND):
    return gatestep.settling_time(time, current, BEGIN, END, START, FINAL, "synthetic", share)


# Settling measure

def test_clean_exponential_settles_at_tau_log_band():
    time, current = waveform(exponential)
    assert settle(time, current) == pytest.approx(TAU * math.log(1 / gatestep.BAND), rel=1e-4)
    assert settle(time, current, gatestep.SETTLE_BAND) == \
        pytest.approx(TAU * math.log(1 / gatestep.SETTLE_BAND), rel=1e-4)


def test_ringing_settles_at_its_last_excursion():
    def ringing(after):
        envelope = (START - FINAL) * math.exp(-after / TAU)
        return FINAL + envelope * math.cos(2 * math.pi * after / 0.15e-6)

    time, current = waveform(ringing, 200001)
    band = gatestep.BAND * (FINAL - START)
    outside = [when for when, value in zip(time, current)
               if when >= BEGIN and abs(value - FINAL) > band]
    measured = settle(time, current)
    assert measured == pytest.approx(outside[-1] - BEGIN, abs=2 * END / 200000)
    # the envelope enters the band later than the last excursion of the wave
    assert measured < TAU * math.log(1 / gatestep.BAND)


def test_slow_tail_outside_the_band_fails():
    def tail(after):
        return exponential(after) + 0.02 * (FINAL - START) * math.exp(-after / 10e-6)

    time, current = waveform(tail)
    with pytest.raises(GateStepError, match="3 us after the step"):
        settle(time, current)


@pytest.mark.parametrize("share, fails", [(0.51, True), (0.49, False)])
def test_tail_just_past_the_end_match_fails(share, fails):
    end_error = share * gatestep.END_MATCH * 2 * gatestep.BAND * (FINAL - START)

    def tail(after):
        return exponential(after) + end_error * (after / (END - BEGIN))

    time, current = waveform(tail)
    if fails:
        with pytest.raises(GateStepError, match="after the step"):
            settle(time, current)
    else:
        assert settle(time, current) > 0


def test_waveform_that_never_settles_fails():
    time, current = waveform(lambda after: FINAL * 1.05)
    with pytest.raises(GateStepError, match="after the step"):
        settle(time, current)


def test_waveform_that_never_leaves_the_band_fails():
    time, current = waveform(lambda after: FINAL)
    current = [FINAL for _ in current]
    with pytest.raises(GateStepError, match="never leaves"):
        settle(time, current)


def test_step_outside_the_data_fails():
    time, current = waveform(exponential)
    with pytest.raises(GateStepError, match="outside the data"):
        gatestep.settling_time(time, current, END + 1e-6, END + 2e-6, START, FINAL, "synthetic")


def test_time_that_does_not_increase_fails():
    time, current = waveform(exponential)
    time[5] = time[4]
    with pytest.raises(GateStepError, match="time does not increase"):
        settle(time, current)


# Tables

def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                       for row in rows) + "\n")


def test_missing_sweep_table_fails(tmp_path):
    case = gatestep.Case(gatestep.Unit("nmos", 1, 200), "tt", (START, FINAL), 0.95)
    with pytest.raises(GateStepError, match="cannot read"):
        gatestep.sweep_gates(case, tmp_path)


def test_garbled_step_table_fails(tmp_path):
    case = gatestep.Case(gatestep.Unit("nmos", 1, 200), "tt", (START, FINAL), 0.95)
    table = "time v(gate) i(vd)\n0 1.1 -6.2e-08\n1e-9 1.1 nan\n"
    (tmp_path / gatestep.STEP_TABLE).write_text(table)
    with pytest.raises(GateStepError, match="i\\(vd\\) is nan"):
        gatestep.read_steps(case, tmp_path, {})


def test_step_table_without_the_drain_current_fails(tmp_path):
    case = gatestep.Case(gatestep.Unit("nmos", 1, 200), "tt", (START, FINAL), 0.95)
    write_table(tmp_path / gatestep.STEP_TABLE, ("time", "v(gate)"), [(0, 1.1), (1e-9, 1.1)])
    with pytest.raises(GateStepError, match="no column i\\(vd\\)"):
        gatestep.read_steps(case, tmp_path, {})


SWEEP = [index * 0.01 for index in range(331)]
EXPONENTIAL_SWEEP = [1e-12 * math.exp(volts / 0.1) for volts in SWEEP]


def test_gate_for_interpolates_log_current():
    target = 1e-12 * math.exp(1.234 / 0.1)
    gate = gatestep.gate_for(SWEEP, EXPONENTIAL_SWEEP, target, "sweep")
    assert gate == pytest.approx(1.234, abs=1e-9)


def test_current_just_past_the_sweep_is_out_of_reach():
    with pytest.raises(gatestep.OutOfReach, match="more than"):
        gatestep.gate_for(SWEEP, EXPONENTIAL_SWEEP, EXPONENTIAL_SWEEP[-1] * 1.001, "sweep")
    assert gatestep.gate_for(SWEEP, EXPONENTIAL_SWEEP, EXPONENTIAL_SWEEP[-1] * 0.999, "sweep") < 3.3


def test_current_below_the_sweep_fails():
    with pytest.raises(GateStepError, match="below the sweep"):
        gatestep.gate_for(SWEEP, EXPONENTIAL_SWEEP, EXPONENTIAL_SWEEP[0] / 2, "sweep")


def test_sweep_that_dips_above_the_current_fails():
    dipping = list(EXPONENTIAL_SWEEP)
    dipping[250] = dipping[249]
    with pytest.raises(GateStepError, match="does not rise"):
        gatestep.gate_for(SWEEP, dipping, dipping[100] * 1.0001, "sweep")


def test_sweep_that_dips_below_the_current_is_read():
    leaking = list(EXPONENTIAL_SWEEP)
    leaking[1] = leaking[0] / 2
    target = 1e-12 * math.exp(1.234 / 0.1)
    assert gatestep.gate_for(SWEEP, leaking, target, "sweep") == pytest.approx(1.234, abs=1e-9)


# Operating points

def op_figures(current_share=1.0, vgt=1.5, vds=0.05):
    figures = {"toxo_factor": 1.0}
    for level, current in enumerate((START, FINAL)):
        figures.update({f"id_{level}": -current * current_share, f"vgt_{level}": vgt,
                        f"vds_{level}": vds, f"gds_{level}": 2e-6, f"cgate_{level}": 1e-12})
    return figures


STACK_CASE = gatestep.Case(gatestep.Unit("nmos", 1, 200), "tt", (START, FINAL, START), 0.95)
GATES = {START: 1.12, FINAL: 2.11}


def test_mobility_from_the_rail_device():
    states = gatestep.read_states(STACK_CASE, spice.Result(Path("."), op_figures(), 1.0), GATES)
    oxide = gatestep.EPSILON_OX / gatestep.TOX_M["nmos"]
    assert states[FINAL].mobility == pytest.approx(2e-6 * 10 / (1 * oxide * 1.45))
    assert states[FINAL].overdrive == 1.5


@pytest.mark.parametrize("share, fails", [(1.0101, True), (1.0099, False), (0.9899, True),
                                          (0.9901, False)])
def test_current_just_past_its_match_fails(share, fails):
    result = spice.Result(Path("."), op_figures(share), 1.0)
    if fails:
        with pytest.raises(GateStepError, match="gives"):
            gatestep.read_states(STACK_CASE, result, GATES)
    else:
        gatestep.read_states(STACK_CASE, result, GATES)


def test_rail_device_out_of_triode_fails():
    with pytest.raises(GateStepError, match="not in triode"):
        result = spice.Result(Path("."), op_figures(vgt=0.3, vds=0.31), 1.0)
        gatestep.read_states(STACK_CASE, result, GATES)


def test_missing_operating_point_figure_fails():
    figures = op_figures()
    del figures["gds_1"]
    with pytest.raises(GateStepError, match="no figure gds_1"):
        gatestep.read_states(STACK_CASE, spice.Result(Path("."), figures, 1.0), GATES)


def test_lone_device_has_no_mobility():
    case = gatestep.Case(gatestep.Unit("nmos", 1, 10), "tt", (START, FINAL), 0.95)
    states = gatestep.read_states(case, spice.Result(Path("."), op_figures(vds=0.95), 1.0), GATES)
    assert states[START].mobility is None
    assert gatestep.estimate(case, gatestep.Step(states[START], states[FINAL], 1e-8, 1e-8)) is None


# Units, cases and decks

@pytest.mark.parametrize("kind, w, l, message", [
    ("bjt", 1, 10, "no device kind"), ("nmos", 0.29, 10, "below 0.3"),
    ("nmos", 1, 0.59, "below 0.6"), ("nmos", 1, 105, "no whole stack"),
])
def test_unit_outside_the_kit_fails(kind, w, l, message):
    with pytest.raises(GateStepError, match=message):
        gatestep.Unit(kind, w, l)


def test_unit_stack_and_sigma():
    unit = gatestep.Unit("pmos", 4, 100)
    assert (unit.devices, unit.device_l_um, unit.area_um2) == (10, 10.0, 400.0)
    assert unit.sigma_vt == pytest.approx(4.5e-3 / 20)
    assert gatestep.Unit("nmos", 1, 5).devices == 1


@pytest.mark.parametrize("currents, message", [
    ((START,), "at least two"), ((START, START), "repeat"), ((0.0, START), "positive"),
])
def test_case_without_a_step_fails(currents, message):
    with pytest.raises(GateStepError, match=message):
        gatestep.Case(gatestep.Unit("nmos", 1, 200), "tt", currents, 0.95)


def test_vx_argument():
    assert gatestep.parse_vx("ss_hot=0.97, tt=0.96")["ss_hot"] == 0.97
    assert gatestep.parse_vx("")["tt"] == gatestep.VX["tt"]
    with pytest.raises(GateStepError, match="no CORNER=VOLTS"):
        gatestep.parse_vx("tt:0.95")
    with pytest.raises(GateStepError, match="outside the supply"):
        gatestep.parse_vx("tt=4")


def test_pmos_deck_stacks_to_the_rail():
    config = gatestep.evaluate.load_config("adc_stage")
    case = gatestep.Case(gatestep.Unit("pmos", 4, 100), "ss_hot", (START, FINAL, START), 0.95)
    deck = gatestep.step_deck(case, config, GATES)
    lines = deck.splitlines()
    assert "Vg rail gate dc 1.12 pwl(" in deck
    assert "Xunit10 drain gate s9 rail sg13_hv_pmos w=4u l=10u ng=1" in lines
    assert "Xunit1 s1 gate rail rail sg13_hv_pmos w=4u l=10u ng=1" in lines
    assert sum(line.startswith("Xunit") for line in lines) == 10
    for needed in ("set num_threads=1", "optran 1 1 1 0 1u 0", ".options method=gear",
                   "Vd drain 0 0.95", "Vtoxo toxo 0 {sg13g2_hv_pmos_toxo}", ".temp 125",
                   ".param vdd=3"):
        assert needed in lines
    assert "mos_ss" in deck
    assert "optran 1 1 1 0 1u 0" in gatestep.dc_deck(case, config).splitlines()


def test_gate_wave_holds_each_current_for_a_phase():
    edge = f"{1e-6 + gatestep.GATE_RISE_S:.6g}"
    assert gatestep.gate_wave([1.0, 2.0], 1e-6) == f"pwl(0 1 1e-06 1 {edge} 2 2e-06 2)"


# Fit and channel delay

def test_channel_delay_is_k_l_squared_over_mu_vov():
    assert equations.channel_delay(200e-6, 0.02, 0.5, k=1.0) == pytest.approx(4e-8 / 0.01)
    assert equations.channel_delay(200e-6, 0.02, 0.5) == \
        pytest.approx(equations.CHANNEL_DELAY_K * 4e-8 / 0.01)


@pytest.mark.parametrize("length, mobility, overdrive", [(0, 0.02, 0.5), (1e-4, -0.02, 0.5),
                                                          (1e-4, 0.02, 0)])
def test_channel_delay_without_a_channel_fails(length, mobility, overdrive):
    with pytest.raises(equations.EquationError, match="not a positive number"):
        equations.channel_delay(length, mobility, overdrive)


def state(current, gate=1.0, mobility=0.02, overdrive=0.5, capacitance=1e-12):
    return gatestep.State(current, gate, overdrive, mobility, capacitance)


def study_result(seconds, gates=(1.0, 2.0, 1.0, 1.5, 2.0, 1.5), capacitances=(1e-12, 2e-12, 3e-12),
                 corner="ss_hot", settle=None):
    """A study GateStep whose steps take the given times."""
    candidate = gatestep.Candidate(gatestep.Unit("nmos", 1, 100), 4)
    case = gatestep.study_case(candidate, corner, 0.95, 0.25e-6)
    levels = {current: state(current, capacitance=capacitance)
              for current, capacitance in zip(case.levels, capacitances)}
    ordered = [gatestep.State(current, gate, 0.5, 0.02, levels[current].capacitance)
               for current, gate in zip(case.currents, gates)]
    steps = tuple(gatestep.Step(ordered[index], ordered[index + 1], value,
                                (settle or seconds)[index]) for index, value in enumerate(seconds))
    return gatestep.GateStep(case, tuple(levels.values()), steps, (), ())


def test_fit_takes_the_geometric_mean():
    bare = equations.channel_delay(100e-6, 0.02, 0.5, k=1.0)
    result = study_result([2 * bare, 0.5 * bare, 2 * bare, 2 * bare, 0.5 * bare])
    tt = study_result([9 * bare] * 5, corner="tt")
    fit = gatestep.fit_constant([result, tt])
    assert fit.k == pytest.approx(2 ** (1 / 5))
    assert len(fit.rises) == 3 and len(fit.falls) == 2
    with pytest.raises(GateStepError, match="no stacked unit"):
        gatestep.fit_constant([tt])


# Op-amp asks

def test_step_of_names_the_study_step():
    result = study_result([1, 2, 3, 4, 5])
    assert gatestep.step_of(result, gatestep.RISE).seconds == 1
    assert gatestep.step_of(result, gatestep.FALL).seconds == 2
    with pytest.raises(GateStepError, match="no step"):
        gatestep.step_of(result, (2e-6, 0.0))


def test_worst_channel_time_in_both_orders():
    decision, settling = gatestep.read_rows()
    # decision steps are 0 to 2 uA (index 2) and 4 to 2 uA (index 4)
    assert gatestep.worst_channel_time(study_result([0, 0, 1e-7, 9, 2e-7]), decision) == 2e-7
    assert gatestep.worst_channel_time(study_result([0, 0, 2e-7, 9, 1e-7]), decision) == 2e-7
    times = [1e-7, 4e-7, 2e-7, 9, 3e-7]
    for settle in ([5e-7, 1e-7, 1e-7, 9, 1e-7], [1e-7, 5e-7, 1e-7, 9, 1e-7]):
        assert gatestep.worst_channel_time(study_result(times, settle=settle), settling) == 5e-7


def test_largest_swing_and_capacitance_in_both_orders():
    decision, _ = gatestep.read_rows()
    times = [1e-7] * 5
    # 0 to 2 uA moves 1.0 to 1.5 V, 4 to 2 uA moves 2.0 to 1.2 V
    later = study_result(times, (1.0, 2.0, 1.0, 1.5, 2.0, 1.2))
    earlier = study_result(times, (1.0, 2.0, 1.0, 1.9, 2.0, 1.5))
    assert gatestep.largest_swing(later, decision) == pytest.approx(0.8)
    assert gatestep.largest_swing(earlier, decision) == pytest.approx(0.9)
    for capacitances in ((3e-12, 1e-12, 2e-12), (1e-12, 2e-12, 3e-12)):
        result = study_result(times, capacitances=capacitances)
        assert gatestep.largest_capacitance(result) == 3e-12


def test_slew_current_and_bandwidth():
    assert gatestep.slew_current(10e-12, 1.0, 0.5e-6) == pytest.approx(20e-6)
    assert gatestep.loop_bandwidth(1e-6, math.exp(-2 * math.pi)) == pytest.approx(1e6)


@pytest.mark.parametrize("capacitance, swing, seconds", [
    (0, 1, 1e-6), (1e-12, 0, 1e-6), (1e-12, 1, 0), (1e-12, 1, -1e-9),
])
def test_slew_current_without_time_or_charge_fails(capacitance, swing, seconds):
    with pytest.raises(GateStepError, match="no slew current"):
        gatestep.slew_current(capacitance, swing, seconds)


@pytest.mark.parametrize("seconds, share", [(0, 0.002), (1e-6, 1.0), (1e-6, 0)])
def test_bandwidth_without_time_fails(seconds, share):
    with pytest.raises(GateStepError, match="no bandwidth"):
        gatestep.loop_bandwidth(seconds, share)


@pytest.mark.parametrize("channel, reachable", [(0.499e-6, True), (0.501e-6, False)])
def test_channel_just_past_the_share_is_out_of_reach(channel, reachable):
    decision, _ = gatestep.read_rows()
    item = gatestep.Ask(gatestep.CANDIDATES[0], "ss_hot", decision, 1e-12, 1.0, channel)
    assert item.share_s == pytest.approx(0.5e-6)
    assert item.reachable == reachable
    if reachable:
        assert item.slew_a == pytest.approx(1e-12 / (0.5 * (0.5e-6 - channel)))
    else:
        with pytest.raises(GateStepError):
            item.slew_a


def test_rows_from_the_locked_limits():
    decision, settling = gatestep.read_rows()
    assert (decision.limit_s, settling.limit_s) == (pytest.approx(1e-6), pytest.approx(4e-6))


def test_garbled_limits_fail(tmp_path):
    (tmp_path / "signoff").mkdir()
    limits = '[[spec]]\nname = "decision"\nmax = "soon"\nunit = "us"\n'
    (tmp_path / "signoff/adc_stage.limits.toml").write_text(limits)
    with pytest.raises(GateStepError, match="row decision has no positive limit"):
        gatestep.read_rows(tmp_path)
    with pytest.raises(GateStepError, match="cannot read"):
        gatestep.read_rows(tmp_path / "nowhere")


def test_keepalive_from_the_sizing(tmp_path):
    assert gatestep.keepalive_current() == pytest.approx(0.25e-6)
    garbled = tmp_path / "sizing.toml"
    garbled.write_text("[stage]\nkeepalive = 2\n")
    with pytest.raises(GateStepError, match="no share"):
        gatestep.keepalive_current(garbled)


def test_spread_in_both_orders():
    assert gatestep.spread([1.0, 3.0, 2.0]) == 3.0
    assert gatestep.spread([3.0, 1.0, 2.0]) == 3.0
    with pytest.raises(GateStepError):
        gatestep.spread([])


def test_unknown_corner_fails(capsys):
    assert cli.main(["gatestep", "--corner", "hot"]) == 1
    assert "no corner hot" in capsys.readouterr().err


# ngspice

@pytest.fixture(scope="module")
def dr21_tt(tmp_path_factory):
    case = gatestep.Case(gatestep.Unit("nmos", 1, 200), "tt", gatestep.DR21_CURRENTS_A,
                         gatestep.VX["tt"])
    return gatestep.run_case(case, tmp_path_factory.mktemp("gatestep"))


@pytest.mark.sim
def test_channel_delay_against_the_gate_step(dr21_tt):
    for step in dr21_tt.steps:
        assert equations.agrees(gatestep.estimate(dr21_tt.case, step), step.seconds)


@pytest.mark.sim
def test_rise_as_design_review_dr21_measured(dr21_tt):
    rise_review, _ = gatestep.DR21[("nmos", 1.0, 200.0, "tt")]
    assert dr21_tt.steps[0].seconds == pytest.approx(rise_review, rel=0.05)


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="measured 2.55 us against the DC final value (design "
                                        "review DR9); the design review's 2.36 us is what the "
                                        "current 3 us after the step gives as the final value "
                                        "(2.37 us)")
def test_fall_as_design_review_dr21_measured(dr21_tt):
    _, fall_review = gatestep.DR21[("nmos", 1.0, 200.0, "tt")]
    assert dr21_tt.steps[1].seconds == pytest.approx(fall_review, rel=0.05)


@pytest.mark.sim
def test_fall_against_the_current_3_us_after_the_step(dr21_tt):
    _, fall_review = gatestep.DR21[("nmos", 1.0, 200.0, "tt")]
    assert gatestep.window_fall(dr21_tt, 2) == pytest.approx(fall_review, rel=0.05)
