import math
import tomllib
from pathlib import Path

import pytest

from bomcellsizer import figures
from bomcellsizer.figures import FigureError

ROOT = Path(__file__).resolve().parent.parent
IREF = 4e-6
HIGH_IREF = 4.4e-6
VDD = 3.3
RESIDUE_COLUMNS = ("v-sweep", "i(Vin)", "i(Vref)", "i(Vout)", "v(d)", "v(vdd)", "i(Vdut)")
DECIDE_COLUMNS = ("time", "i(Vin)", "i(Vref)", "v(d)", "v(vdd)")


def limit(row: str) -> float:
    limits = tomllib.loads((ROOT / "signoff/adc_stage.limits.toml").read_text())
    return next(spec["max"] for spec in limits["spec"] if spec["name"] == row)


def project_limit(row: str) -> float:
    config = tomllib.loads((ROOT / "signoff/adc_stage.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def write_table(path: Path, names, rows) -> Path:
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# Residue

def ideal_row(iin, error_pct=0.0, supply=10e-6, decision=None, iref=IREF):
    """One sweep row of a stage whose gain error at this point is error_pct."""
    bit = 2 * iin > iref if decision is None else decision
    iout = 2 * iin - bit * iref - error_pct / 100 * iin
    return (iin, iin, iref, iout, VDD if bit else 0.0, VDD, -supply)


def residue_rows(errors=None, supplies=None, decisions=None, iref=IREF):
    errors, supplies, decisions = errors or {}, supplies or {}, decisions or {}
    rows = []
    for iin in figures.sweep_inputs(iref):
        key = round(iin * 1e9, 3)
        rows.append(ideal_row(iin, errors.get(key, 0.0), supplies.get(key, 10e-6),
                              decisions.get(key), iref))
    return rows


def pieces(rows, iref=IREF) -> dict[str, list]:
    """The rows of residue_rows split as the deck's five DC runs split them, by position."""
    high, half, low = rows[16:8:-1], [rows[8]], rows[7::-1]
    return dict(zip(figures.RESIDUE_FILES, (high, [rows[18]], half, [rows[17]], low)))


def write_pieces(tmp_path, split) -> None:
    for name, rows in split.items():
        write_table(tmp_path / name, RESIDUE_COLUMNS, rows)


def residue(tmp_path, rows, iref=IREF) -> dict:
    write_pieces(tmp_path, pieces(rows, iref))
    return figures.residue_from_folder(tmp_path)


def test_ideal_stage_has_no_error(tmp_path):
    result = residue(tmp_path, residue_rows())
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)
    assert result["bit_errors"] == 0
    assert result["supply_ua"] == pytest.approx(10)


def test_gain_error_just_past_limit(tmp_path):
    result = residue(tmp_path, residue_rows(errors={250.0: 0.401}))
    assert result["gain_error_pct"] == pytest.approx(0.401)
    assert result["gain_error_pct"] > limit("gain_error")


def test_gain_error_just_inside_limit(tmp_path):
    result = residue(tmp_path, residue_rows(errors={250.0: 0.399}))
    assert result["gain_error_pct"] < limit("gain_error")


@pytest.mark.parametrize("first, second", [(0.3, -0.35), (-0.35, 0.3)])
def test_gain_error_takes_worst_magnitude_in_either_order(tmp_path, first, second):
    result = residue(tmp_path, residue_rows(errors={500.0: first, 3500.0: second}))
    assert result["gain_error_pct"] == pytest.approx(0.35)
    assert result["gain_error_signed_pct"] == pytest.approx(-0.35)


@pytest.mark.parametrize("first, second", [(0.2, 0.25), (0.25, 0.2)])
def test_gain_error_counts_near_points(tmp_path, first, second):
    result = residue(tmp_path, residue_rows(errors={1968.75: first, 2031.25: second}))
    assert result["gain_error_signed_pct"] == pytest.approx(0.25)


def test_gain_error_leaves_out_zero_and_threshold(tmp_path):
    rows = residue_rows(errors={2000.0: 5.0})
    rows[0] = (0.0, 0.0, IREF, 1e-9, 0.0, VDD, -10e-6)
    result = residue(tmp_path, rows)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_zero_point_with_leakage_is_left_out(tmp_path):
    rows = residue_rows()
    rows[0] = (0.0, 4e-12, IREF, 5e-11, 0.0, VDD, -10e-6)
    result = residue(tmp_path, rows)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_input_off_the_sweep_fails(tmp_path):
    rows = residue_rows()
    rows[3] = ideal_row(0.8e-6)
    with pytest.raises(FigureError, match="is no sweep point"):
        residue(tmp_path, rows)


def test_supply_just_past_limit(tmp_path):
    result = residue(tmp_path, residue_rows(supplies={4000.0: 15.01e-6}))
    assert result["supply_ua"] == pytest.approx(15.01)
    assert result["supply_ua"] > limit("supply")


@pytest.mark.parametrize("first, second", [(14e-6, 14.5e-6), (14.5e-6, 14e-6)])
def test_supply_takes_greatest_in_either_order(tmp_path, first, second):
    result = residue(tmp_path, residue_rows(supplies={1750.0: first, 2250.0: second}))
    assert result["supply_ua"] == pytest.approx(14.5)


@pytest.mark.parametrize("k", [0, 8, 16])
def test_supply_counts_zero_threshold_and_full_scale(tmp_path, k):
    result = residue(tmp_path, residue_rows(supplies={k * 250.0: 16e-6}))
    assert result["supply_ua"] == pytest.approx(16)


def test_wrong_decision_is_one_bit_error(tmp_path):
    result = residue(tmp_path, residue_rows(decisions={2031.25: False}))
    assert result["bit_errors"] == 1
    # IOUT follows the stage's own decision, so the gain figure stays clean.
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_threshold_point_has_no_ideal_bit(tmp_path):
    for decision in (False, True):
        result = residue(tmp_path, residue_rows(decisions={2000.0: decision}))
        assert result["bit_errors"] == 0


def test_missing_point_fails(tmp_path):
    split = pieces(residue_rows())
    del split["residue_low.txt"][5]
    write_pieces(tmp_path, split)
    with pytest.raises(FigureError, match="found 0 times"):
        figures.residue_from_folder(tmp_path)


def test_repeated_point_fails(tmp_path):
    split = pieces(residue_rows())
    split["residue_high.txt"].append(split["residue_high.txt"][0])
    write_pieces(tmp_path, split)
    with pytest.raises(FigureError, match="found 2 times"):
        figures.residue_from_folder(tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        figures.residue_from_folder(tmp_path)


def test_missing_column_fails(tmp_path):
    for name, piece in pieces(residue_rows()).items():
        write_table(tmp_path / name, RESIDUE_COLUMNS[:-1], [row[:-1] for row in piece])
    with pytest.raises(FigureError, match="no column i\\(vdut\\)"):
        figures.residue_from_folder(tmp_path)


# Sweep at another IREF

def test_sweep_at_high_iref(tmp_path):
    rows = residue_rows(errors={275.0: -0.3}, supplies={4400.0: 14.9e-6}, iref=HIGH_IREF)
    assert [round(row[1] * 1e9, 3) for row in rows[:3]] == [0.0, 275.0, 550.0]
    result = residue(tmp_path, rows, HIGH_IREF)
    assert result["gain_error_signed_pct"] == pytest.approx(-0.3)
    assert result["bit_errors"] == 0
    assert result["supply_ua"] == pytest.approx(14.9)


@pytest.mark.parametrize("first, second", [(0.2, -0.25), (-0.25, 0.2)])
def test_near_points_follow_iref(tmp_path, first, second):
    rows = residue_rows(errors={2168.75: first, 2231.25: second}, iref=HIGH_IREF)
    result = residue(tmp_path, rows, HIGH_IREF)
    assert result["gain_error_signed_pct"] == pytest.approx(-0.25)


def test_wrong_decision_at_high_iref_near_point(tmp_path):
    rows = residue_rows(decisions={2231.25: False}, iref=HIGH_IREF)
    assert residue(tmp_path, rows, HIGH_IREF)["bit_errors"] == 1


def test_high_iref_threshold_point_has_no_ideal_bit(tmp_path):
    for decision in (False, True):
        rows = residue_rows(decisions={2200.0: decision}, iref=HIGH_IREF)
        assert residue(tmp_path, rows, HIGH_IREF)["bit_errors"] == 0


def test_near_points_of_the_other_iref_fail(tmp_path):
    rows = residue_rows(iref=HIGH_IREF)
    rows[17] = ideal_row(1968.75e-9, iref=HIGH_IREF)
    with pytest.raises(FigureError, match="IIN = 1.96875 uA is no sweep point"):
        residue(tmp_path, rows, HIGH_IREF)


def test_sweep_of_the_other_iref_fails(tmp_path):
    rows = [row[:2] + (HIGH_IREF,) + row[3:] for row in residue_rows()]
    with pytest.raises(FigureError, match="is no sweep point"):
        residue(tmp_path, rows)


def test_supply_just_past_limit_at_high_iref(tmp_path):
    result = residue(tmp_path, residue_rows(supplies={4400.0: 15.01e-6}, iref=HIGH_IREF),
                     HIGH_IREF)
    assert result["supply_ua"] == pytest.approx(15.01)
    assert result["supply_ua"] > project_limit("supply_high")


def test_supply_just_inside_limit_at_high_iref(tmp_path):
    result = residue(tmp_path, residue_rows(supplies={4400.0: 14.99e-6}, iref=HIGH_IREF),
                     HIGH_IREF)
    assert result["supply_ua"] < project_limit("supply_high")


@pytest.mark.parametrize("index, iref", [(4, IREF + 1e-9), (4, IREF - 1e-9),
                                         (0, IREF + 1e-9), (18, IREF - 1e-9)])
def test_iref_differing_between_rows_fails(tmp_path, index, iref):
    rows = residue_rows()
    rows[index] = rows[index][:2] + (iref,) + rows[index][3:]
    with pytest.raises(FigureError, match="IREF differs between rows"):
        residue(tmp_path, rows)


@pytest.mark.parametrize("first, second", [(IREF, HIGH_IREF), (HIGH_IREF, IREF)])
def test_pieces_at_two_irefs_fail(tmp_path, first, second):
    split = pieces(residue_rows(iref=first), first)
    split["residue_half.txt"] = pieces(residue_rows(iref=second), second)["residue_half.txt"]
    write_pieces(tmp_path, split)
    with pytest.raises(FigureError, match="IREF differs between rows"):
        figures.residue_from_folder(tmp_path)


@pytest.mark.parametrize("step, fails", [(1.01e-10, True), (0.99e-10, False)])
def test_iref_tolerance(tmp_path, step, fails):
    rows = residue_rows()
    rows[2] = rows[2][:2] + (IREF + step,) + rows[2][3:]
    if fails:
        with pytest.raises(FigureError, match="IREF differs between rows"):
            residue(tmp_path, rows)
    else:
        assert residue(tmp_path, rows)["bit_errors"] == 0


@pytest.mark.parametrize("iref", [0.0, -IREF])
def test_iref_not_positive_fails(tmp_path, iref):
    rows = [row[:2] + (iref,) + row[3:] for row in residue_rows()]
    with pytest.raises(FigureError, match="IREF is"):
        residue(tmp_path, rows)


def test_missing_iref_column_fails(tmp_path):
    for name, piece in pieces(residue_rows()).items():
        names = RESIDUE_COLUMNS[:2] + RESIDUE_COLUMNS[3:]
        write_table(tmp_path / name, names, [row[:2] + row[3:] for row in piece])
    with pytest.raises(FigureError, match="no column i\\(vref\\)"):
        figures.residue_from_folder(tmp_path)


# Sweep in five pieces

def test_pieces_read_as_one_sweep(tmp_path):
    split = pieces(residue_rows(errors={250.0: -0.3, 1968.75: 0.2}, supplies={4000.0: 14.2e-6}))
    assert [len(rows) for rows in split.values()] == [8, 1, 1, 1, 8]
    write_pieces(tmp_path, split)
    result = figures.residue_from_folder(tmp_path)
    assert result["gain_error_signed_pct"] == pytest.approx(-0.3)
    assert result["supply_ua"] == pytest.approx(14.2)
    assert result["bit_errors"] == 0


@pytest.mark.parametrize("first, second", [(0.3, -0.35), (-0.35, 0.3)])
def test_worst_point_found_in_either_piece(tmp_path, first, second):
    result = residue(tmp_path, residue_rows(errors={3000.0: first, 1000.0: second}))
    assert result["gain_error_signed_pct"] == pytest.approx(-0.35)


@pytest.mark.parametrize("name", figures.RESIDUE_FILES)
def test_missing_piece_fails(tmp_path, name):
    write_pieces(tmp_path, pieces(residue_rows()))
    (tmp_path / name).unlink()
    with pytest.raises(FigureError, match="cannot read"):
        figures.residue_from_folder(tmp_path)


def test_point_repeated_across_pieces_fails(tmp_path):
    split = pieces(residue_rows())
    split["residue_low.txt"].append(split["residue_half.txt"][0])
    write_pieces(tmp_path, split)
    with pytest.raises(FigureError, match="found 2 times"):
        figures.residue_from_folder(tmp_path)


def test_garbled_line_in_a_piece_fails(tmp_path):
    write_pieces(tmp_path, pieces(residue_rows()))
    path = tmp_path / "residue_low.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2][: len(lines[2]) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="values for 7 columns"):
        figures.residue_from_folder(tmp_path)


def test_empty_piece_fails(tmp_path):
    split = pieces(residue_rows())
    split["residue_high.txt"] = []
    write_pieces(tmp_path, split)
    with pytest.raises(FigureError, match="no data rows"):
        figures.residue_from_folder(tmp_path)


def test_pieces_with_other_columns_fail(tmp_path):
    split = pieces(residue_rows())
    write_pieces(tmp_path, split)
    shuffled = (RESIDUE_COLUMNS[0], RESIDUE_COLUMNS[2], RESIDUE_COLUMNS[1], *RESIDUE_COLUMNS[3:])
    write_table(tmp_path / "residue_low.txt", shuffled, split["residue_low.txt"])
    with pytest.raises(FigureError, match="differ from"):
        figures.residue_from_folder(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("v-sweep i(vin)\n", "no data rows"),
    ("a b\n1.0 2.0 3.0\n", "3 values for 2 columns"),
    ("a b\n1.0 abc\n", "not a number"),
    ("a b\n1.0 nan\n", "b is nan"),
    ("a a\n1.0 2.0\n", "repeated column"),
])
def test_garbled_table_fails(tmp_path, text, message):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(FigureError, match=message):
        figures.read_table(tmp_path / "table.txt")


@pytest.mark.parametrize("values, index", [([1.0, -3.0, 2.0], 1), ([2.0, -3.0, 1.0], 1),
                                           ([-3.0, 1.0, 3.0], 0), ([3.0, 1.0, -3.0], 0)])
def test_largest_magnitude(values, index):
    assert figures.largest_magnitude(values) == index


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(FigureError):
        figures.largest_magnitude([])


# Decide

STEP_AT = 100e-9


def decide_rows(final_iin, d_of_time, start_iin, stop=3.2e-6, step=5e-9, step_at=STEP_AT):
    rows = []
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        if time <= step_at:
            iin = start_iin
        elif time >= step_at + 10e-9:
            iin = final_iin
        else:
            iin = start_iin + (final_iin - start_iin) * (time - step_at) / 10e-9
        rows.append((time, iin, IREF, d_of_time(time), VDD))
    return rows


def edge(at, rising=True):
    """D switching linearly within 10 ns, centred on at."""
    def level(time):
        fraction = min(max((time - at) / 10e-9 + 0.5, 0.0), 1.0)
        return VDD * (fraction if rising else 1 - fraction)
    return level


UP = 2e-6 + 7.8125e-9
DOWN = 2e-6 - 7.8125e-9


def decide(tmp_path, up_d, down_d, stop=3.2e-6):
    write_table(tmp_path / "decide_up.txt", DECIDE_COLUMNS, decide_rows(UP, up_d, 0.0, stop))
    write_table(tmp_path / "decide_down.txt", DECIDE_COLUMNS,
                decide_rows(DOWN, down_d, 4e-6, stop))
    return figures.decide_from_folder(tmp_path)


def test_decide_measures_from_the_step(tmp_path):
    result = decide(tmp_path, edge(STEP_AT + 0.3e-6), edge(STEP_AT + 0.5e-6, rising=False))
    assert result["decide_up_us"] == pytest.approx(0.3, abs=1e-3)
    assert result["decide_down_us"] == pytest.approx(0.5, abs=1e-3)
    assert result["decide_us"] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("up, down", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_decide_takes_worst_step_in_either_order(tmp_path, up, down):
    result = decide(tmp_path, edge(STEP_AT + up), edge(STEP_AT + down, rising=False))
    assert result["decide_us"] == pytest.approx(0.6, abs=1e-3)


def test_decide_just_past_limit(tmp_path):
    result = decide(tmp_path, edge(STEP_AT + 1.001e-6), edge(STEP_AT + 0.2e-6, rising=False))
    assert result["decide_us"] == pytest.approx(1.001, abs=1e-4)
    limits = tomllib.loads((ROOT / "signoff/adc_stage.limits.toml").read_text())
    assert result["decide_us"] > next(s["max"] for s in limits["spec"] if s["name"] == "decision")


def test_ringing_d_reports_last_crossing(tmp_path):
    def ringing(time):
        if time < STEP_AT + 0.1e-6:
            return 0.0
        if time < STEP_AT + 0.4e-6:
            return VDD
        if time < STEP_AT + 0.8e-6:
            return 0.2
        return edge(STEP_AT + 0.9e-6)(time)
    result = decide(tmp_path, ringing, edge(STEP_AT + 0.2e-6, rising=False))
    assert result["decide_up_us"] == pytest.approx(0.9, abs=1e-3)


def test_wrong_final_level_fails(tmp_path):
    with pytest.raises(FigureError, match="D ends low"):
        decide(tmp_path, lambda time: 0.0, edge(STEP_AT + 0.3e-6, rising=False))
    with pytest.raises(FigureError, match="D ends high"):
        decide(tmp_path, edge(STEP_AT + 0.3e-6), edge(STEP_AT + 0.3e-6))


def test_late_flip_back_fails(tmp_path):
    def back(time):
        return edge(STEP_AT + 0.2e-6)(time) if time < STEP_AT + 2.9e-6 else 0.0
    with pytest.raises(FigureError, match="D ends low"):
        decide(tmp_path, back, edge(STEP_AT + 0.2e-6, rising=False))


def test_d_that_never_crosses_fails(tmp_path):
    with pytest.raises(FigureError, match="does not cross"):
        decide(tmp_path, lambda time: VDD, edge(STEP_AT + 0.2e-6, rising=False))


def test_short_window_fails(tmp_path):
    with pytest.raises(FigureError, match="data end"):
        decide(tmp_path, edge(STEP_AT + 0.3e-6), edge(STEP_AT + 0.3e-6, rising=False),
               stop=2e-6)


def test_input_without_step_fails(tmp_path):
    write_table(tmp_path / "decide_up.txt", DECIDE_COLUMNS,
                decide_rows(0.0, edge(STEP_AT), 0.0))
    with pytest.raises(FigureError, match="never steps"):
        figures.decision_time(figures.read_table(tmp_path / "decide_up.txt"), "decide_up.txt")


def test_missing_decide_file_fails(tmp_path):
    write_table(tmp_path / "decide_up.txt", DECIDE_COLUMNS,
                decide_rows(UP, edge(STEP_AT + 0.3e-6), 0.0))
    with pytest.raises(FigureError, match="cannot read"):
        figures.decide_from_folder(tmp_path)


# Hold

HOLD_STEP_AT = 1e-6
HOLD_STOP = 17.1e-6
# the first time of the judged span, 11 us after the step
JUDGED_FROM = HOLD_STEP_AT + figures.HOLD_WINDOW_S - figures.HOLD_JUDGED_S
HOLD_INPUTS = {
    "below_8n": (1.5e-6, 2e-6 - 7.8125e-9),
    "below_31n": (1.5e-6, 2e-6 - 31.25e-9),
    "above_8n": (2.5e-6, 2e-6 + 7.8125e-9),
    "above_31n": (2.5e-6, 2e-6 + 31.25e-9),
}


def held(high, wrong_spans=()):
    """D at the level of bit high, and at the other level within each span of time."""
    def level(time):
        wrong = any(start <= time < stop for start, stop in wrong_spans)
        return VDD if high != wrong else 0.0
    return level


def hold_table(rows) -> dict[str, list[float]]:
    return {name.lower(): list(values) for name, values in zip(DECIDE_COLUMNS, zip(*rows))}


def held_decision(step, wrong_spans=(), final_iin=None, stop=HOLD_STOP):
    start_iin, step_iin = HOLD_INPUTS[step]
    final_iin = step_iin if final_iin is None else final_iin
    rows = decide_rows(final_iin, held(2 * final_iin > IREF, wrong_spans), start_iin, stop, step_at=HOLD_STEP_AT)
    return figures.held_decision(hold_table(rows), f"hold_{step}.txt")


def write_hold(tmp_path, wrong_spans=None):
    wrong_spans = wrong_spans or {}
    for step, (start_iin, final_iin) in HOLD_INPUTS.items():
        d = held(2 * final_iin > IREF, wrong_spans.get(step, ()))
        write_table(tmp_path / f"hold_{step}.txt", DECIDE_COLUMNS,
                    decide_rows(final_iin, d, start_iin, HOLD_STOP, step_at=HOLD_STEP_AT))


def test_hold_of_right_steps(tmp_path):
    write_hold(tmp_path)
    result = figures.hold_from_folder(tmp_path)
    assert result == {**{f"hold_{step}_{name}": 0 for step in HOLD_INPUTS
                         for name in ("wrong", "last_edge_us")}, "wrong_steps": 0}


def test_hold_wrong_sample_just_inside_the_judged_span_counts():
    wrong, _ = held_decision("below_8n", [(JUDGED_FROM + 1e-9, JUDGED_FROM + 6e-9)])
    assert wrong


def test_hold_wrong_sample_just_before_the_judged_span_does_not_count():
    wrong, last_edge = held_decision("below_8n", [(JUDGED_FROM - 6e-9, JUDGED_FROM - 1e-9)])
    assert not wrong
    assert last_edge == pytest.approx(10.9975e-6, abs=1e-12)


@pytest.mark.parametrize("settles, wrong", [(10.99e-6, False), (11.01e-6, True)])
def test_hold_crossing_at_the_start_of_the_judged_span(settles, wrong):
    # D falls on the overshoot of the step and comes back high when it settles.
    result = held_decision("above_8n", [(HOLD_STEP_AT + 0.2e-6, HOLD_STEP_AT + settles)])
    assert result[0] == wrong
    assert result[1] == pytest.approx(settles, abs=5e-9)


def test_hold_last_edge_is_the_last_of_several_crossings():
    spans = [(HOLD_STEP_AT + 1e-6, HOLD_STEP_AT + 2e-6), (HOLD_STEP_AT + 3e-6, HOLD_STEP_AT + 5e-6),
             (HOLD_STEP_AT + 16.05e-6, 20e-6)]
    wrong, last_edge = held_decision("below_31n", spans)
    # The span after the window's end is neither judged nor crossed within the window.
    assert not wrong
    assert last_edge == pytest.approx(5e-6, abs=5e-9)


@pytest.mark.parametrize("first, second", [
    ([(JUDGED_FROM + 1e-6, JUDGED_FROM + 1.01e-6)], [(HOLD_STEP_AT + 0.1e-6, 20e-6)]),
    ([(HOLD_STEP_AT + 0.1e-6, 20e-6)], [(JUDGED_FROM + 1e-6, JUDGED_FROM + 1.01e-6)]),
])
def test_hold_counts_wrong_steps_in_either_order(tmp_path, first, second):
    write_hold(tmp_path, {"below_31n": first, "above_8n": second})
    result = figures.hold_from_folder(tmp_path)
    assert result["wrong_steps"] == 2
    assert [result[f"hold_{step}_wrong"] for step in HOLD_INPUTS] == [0, 1, 1, 0]


def test_hold_table_ending_before_the_window_end_fails():
    with pytest.raises(FigureError, match="data end"):
        held_decision("above_31n", stop=16.9e-6)


@pytest.mark.parametrize("offset, fails", [(0.49e-9, True), (-0.49e-9, True), (0.51e-9, False)])
def test_hold_final_input_within_the_threshold_band_fails(offset, fails):
    if fails:
        with pytest.raises(FigureError, match="no ideal bit"):
            held_decision("above_8n", final_iin=2e-6 + offset)
    else:
        assert held_decision("above_8n", final_iin=2e-6 + offset) == (False, 0.0)


@pytest.mark.parametrize("step", HOLD_INPUTS)
def test_missing_hold_file_fails(tmp_path, step):
    write_hold(tmp_path)
    (tmp_path / f"hold_{step}.txt").unlink()
    with pytest.raises(FigureError, match="cannot read"):
        figures.hold_from_folder(tmp_path)


def test_garbled_hold_table_fails(tmp_path):
    write_hold(tmp_path)
    path = tmp_path / "hold_above_31n.txt"
    lines = path.read_text().splitlines()
    lines[2500] = lines[2500][: len(lines[2500]) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="values for 5 columns"):
        figures.hold_from_folder(tmp_path)


# Smallstep

SMALLSTEP_COLUMNS = ("time", "i(Vin)", "i(Vout)", "v(d)", "v(vdd)")
# The operating point's table leads with its plot's first vector.
FINAL_COLUMNS = ("vdd", "i(Vin)", "i(Vout)", "v(d)", "v(vdd)")
SMALLSTEP_INPUTS = {
    "62n": (62.5e-9, 67.5e-9),
    "125n": (125e-9, 130e-9),
    "1969n": (1.96875e-6, 1.97375e-6),
    "4u": (4e-6, 3.995e-6),
    "4u_to_16n": (4e-6, 15.625e-9),
    "0_to_16n": (0.0, 15.625e-9),
}


def project_limit(row: str) -> float:
    config = tomllib.loads((ROOT / "signoff/adc_stage.toml").read_text())
    return next(spec["max"] for spec in config["spec"] if spec["name"] == row)


def final_iout(final_iin: float) -> float:
    return 2 * final_iin - IREF * (2 * final_iin > IREF)


def smallstep_rows(start_iin, final_iin, error_of_time, stop=10.2e-6, step=5e-9):
    """IOUT at its final value plus error_of_time, around an input step at STEP_AT."""
    rows = []
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        fraction = min(max((time - STEP_AT) / 10e-9, 0.0), 1.0)
        iin = start_iin + (final_iin - start_iin) * fraction
        rows.append((time, iin, final_iout(final_iin) + error_of_time(time), 0.0, VDD))
    return rows


def settling(at):
    """An error falling linearly from 16 nA to 0 within 100 ns, through 8 nA at `at` after the step."""
    def error(time):
        return 16e-9 * min(max((STEP_AT + at + 50e-9 - time) / 100e-9, 0.0), 1.0)
    return error


def write_smallstep(tmp_path, errors=None, stop=10.2e-6):
    errors = errors or {}
    for step, (start_iin, final_iin) in SMALLSTEP_INPUTS.items():
        rows = smallstep_rows(start_iin, final_iin, errors.get(step, settling(1e-6)), stop)
        write_table(tmp_path / f"smallstep_{step}.txt", SMALLSTEP_COLUMNS, rows)
        write_table(tmp_path / f"smallstep_{step}_final.txt", FINAL_COLUMNS,
                    [(VDD, final_iin, final_iout(final_iin), 0.0, VDD)])


def smallstep(tmp_path, errors=None, stop=10.2e-6) -> dict:
    write_smallstep(tmp_path, errors, stop)
    return figures.smallstep_from_folder(tmp_path)


def test_recover_measures_from_the_step(tmp_path):
    result = smallstep(tmp_path, {"125n": settling(2.5e-6)})
    assert result["recover_125n_us"] == pytest.approx(2.5, abs=1e-6)
    assert result["recover_62n_us"] == pytest.approx(1.0, abs=1e-6)
    assert result["recover_us"] == pytest.approx(2.5, abs=1e-6)
    assert set(result) == ({f"recover_{step}_us" for step in SMALLSTEP_INPUTS} | {"recover_us"}
                           | {f"overshoot_{step}_pct" for step in figures.LINEAR_STEPS})


def test_recover_just_past_limit(tmp_path):
    result = smallstep(tmp_path, {"4u_to_16n": settling(4.001e-6)})
    assert result["recover_us"] == pytest.approx(4.001, abs=1e-6)
    assert result["recover_us"] > project_limit("recover")


def test_recover_just_inside_limit(tmp_path):
    result = smallstep(tmp_path, {"4u_to_16n": settling(3.999e-6)})
    assert result["recover_us"] == pytest.approx(3.999, abs=1e-6)
    assert result["recover_us"] < project_limit("recover")


@pytest.mark.parametrize("first, second", [(1.5e-6, 2.5e-6), (2.5e-6, 1.5e-6)])
def test_recover_takes_worst_step_in_either_order(tmp_path, first, second):
    result = smallstep(tmp_path, {"62n": settling(first), "0_to_16n": settling(second)})
    assert result["recover_us"] == pytest.approx(2.5, abs=1e-6)


def test_ringing_reports_last_excursion(tmp_path):
    def ringing(time):
        since = time - STEP_AT
        if since <= 0:
            return -10e-9
        amplitude = 20e-9 if since < 3e-6 else 5e-9
        return amplitude * math.sin(2 * math.pi * 1e6 * since)
    result = smallstep(tmp_path, {"1969n": ringing})
    # The last time 20 nA sin(2 pi t / 1 us) is below -8 nA before 3 us
    expected = 3 - math.asin(0.4) / (2 * math.pi)
    assert result["recover_1969n_us"] == pytest.approx(expected, abs=1e-3)


def test_slow_tail_counts_until_it_reaches_the_band(tmp_path):
    tau = 3.3e-6 / math.log(10 / 8)
    def tail(time):
        since = time - STEP_AT
        if since < 0.2e-6:
            return 100e-9
        return 10e-9 * math.exp(-(since - 0.2e-6) / tau)
    result = smallstep(tmp_path, {"4u": tail})
    # Still 5.2 nA from the DC final at the window's end, and still moving
    assert result["recover_4u_us"] == pytest.approx(3.5, abs=1e-3)


def underdamped(damping, output_step):
    """A second-order step response at 1 MHz natural frequency, as an error from the final value."""
    natural = 2 * math.pi * 1e6
    ringing = natural * math.sqrt(1 - damping ** 2)
    angle = math.acos(damping)

    def error(time):
        since = time - STEP_AT
        if since <= 0:
            return -output_step
        decay = math.exp(-damping * natural * since) / math.sqrt(1 - damping ** 2)
        return -output_step * decay * math.sin(ringing * since + angle)
    return error


@pytest.mark.parametrize("damping", [0.3, 0.7])
@pytest.mark.parametrize("step, output_step", [("62n", 10e-9), ("4u", -10e-9)])
def test_overshoot_of_a_second_order_step(tmp_path, damping, step, output_step):
    write_smallstep(tmp_path, {step: underdamped(damping, output_step)})
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert figures.step_overshoot(tmp_path, step) == pytest.approx(expected, rel=0.01)


def test_overshoot_in_the_wrong_sense_is_zero(tmp_path):
    write_smallstep(tmp_path, {"125n": lambda time: -10e-9 * math.exp(-max(time - STEP_AT, 0) / 1e-7)})
    assert figures.step_overshoot(tmp_path, "125n") == 0.0


def test_overshoot_of_no_output_step_fails(tmp_path):
    write_smallstep(tmp_path, {"1969n": lambda time: 0.0})
    with pytest.raises(FigureError, match="too little for an overshoot"):
        figures.step_overshoot(tmp_path, "1969n")


def test_step_that_never_settles_fails(tmp_path):
    with pytest.raises(FigureError, match="from its DC final value 10 us after the step"):
        smallstep(tmp_path, {"0_to_16n": lambda time: -31e-9 if time > STEP_AT else 0.0})


def test_every_failing_step_is_named(tmp_path):
    def never(time):
        return -31e-9 if time > STEP_AT else 0.0
    with pytest.raises(FigureError) as caught:
        smallstep(tmp_path, {"62n": never, "0_to_16n": never, "125n": settling(2e-6)})
    message = str(caught.value)
    assert "smallstep_62n.txt: IOUT is -31 nA" in message
    assert "smallstep_0_to_16n.txt: IOUT is -31 nA" in message
    assert "(recovered 125n in 2 us, 1969n in 1 us, 4u in 1 us, 4u_to_16n in 1 us)" in message


def test_late_departure_fails(tmp_path):
    def departs(time):
        return settling(1e-6)(time) + (20e-9 if time > STEP_AT + 9.9e-6 else 0.0)
    with pytest.raises(FigureError, match="from its DC final value"):
        smallstep(tmp_path, {"125n": departs})


def test_output_that_never_leaves_the_band_fails(tmp_path):
    with pytest.raises(FigureError, match="never leaves"):
        smallstep(tmp_path, {"4u": lambda time: 0.0})


def test_short_smallstep_window_fails(tmp_path):
    with pytest.raises(FigureError, match="data end"):
        smallstep(tmp_path, stop=9e-6)


@pytest.mark.parametrize("suffix", ["", "_final"])
def test_missing_smallstep_table_fails(tmp_path, suffix):
    write_smallstep(tmp_path)
    (tmp_path / f"smallstep_4u{suffix}.txt").unlink()
    with pytest.raises(FigureError, match="cannot read"):
        figures.smallstep_from_folder(tmp_path)


def test_garbled_smallstep_table_fails(tmp_path):
    write_smallstep(tmp_path)
    path = tmp_path / "smallstep_125n.txt"
    lines = path.read_text().splitlines()
    lines[700] = lines[700][: len(lines[700]) // 2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FigureError, match="values for 5 columns"):
        figures.smallstep_from_folder(tmp_path)


@pytest.mark.parametrize("rows, message", [
    ([], "no data rows"),
    ([(VDD, 15.625e-9, 31.25e-9, 0.0, VDD)] * 2, "2 rows, an operating point has one"),
    ([(VDD, 0.0, 0.0, 0.0, VDD)], "the transient ends at 15.625 nA"),
])
def test_missing_or_wrong_dc_final_fails(tmp_path, rows, message):
    write_smallstep(tmp_path)
    write_table(tmp_path / "smallstep_0_to_16n_final.txt", FINAL_COLUMNS, rows)
    with pytest.raises(FigureError, match=message):
        figures.smallstep_from_folder(tmp_path)


def test_dc_final_without_iout_fails(tmp_path):
    write_smallstep(tmp_path)
    write_table(tmp_path / "smallstep_62n_final.txt", ("vdd", "i(Vin)"), [(VDD, 67.5e-9)])
    with pytest.raises(FigureError, match="no column i\\(vout\\)"):
        figures.smallstep_from_folder(tmp_path)


# The post script

def test_post_prints_figures(tmp_path, monkeypatch, capsys):
    residue(tmp_path, residue_rows(errors={1000.0: 0.25}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["residue"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "gain_error_pct = 0.25" in printed
    assert "bit_errors = 0" in printed


def test_post_prints_every_step(tmp_path, monkeypatch, capsys):
    write_smallstep(tmp_path, {"4u": settling(3e-6)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["smallstep"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "recover_us = 3" in printed
    assert len(printed) == len(SMALLSTEP_INPUTS) + 1 + len(figures.LINEAR_STEPS)
    assert "overshoot_62n_pct = 0" in printed


def test_post_prints_hold_figures(tmp_path, monkeypatch, capsys):
    write_hold(tmp_path, {"above_31n": [(JUDGED_FROM + 1e-6, JUDGED_FROM + 1.01e-6)]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["hold"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "wrong_steps = 1" in printed
    assert "hold_above_31n_wrong = 1" in printed
    assert "hold_below_8n_last_edge_us = 0" in printed
    assert len(printed) == 2 * len(HOLD_INPUTS) + 1


def test_post_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert figures.main(["decide"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


def test_post_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["residue"]) == 2
    assert figures.main(["settle"]) == 2
