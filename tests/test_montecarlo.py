import pytest

from bomcellsizer import cli, montecarlo
from bomcellsizer.montecarlo import MonteCarloError
from bomcellsizer.spice import SpiceError

FIGURE = "gain_error_signed_pct"
OP_FAILED = "Error: The operating point could not be simulated successfully."


def sample(folder, corner, number, value=None, bit_errors=0, run_log="Note: done\n", post=None):
    path = folder / f"{corner}_sample_{number}"
    path.mkdir(parents=True)
    if run_log is not None:
        (path / "run.log").write_text(run_log)
    if post is None and value is not None:
        post = f"gain_error_pct = {abs(value)}\n{FIGURE} = {value}\nbit_errors = {bit_errors}\n"
    if post is not None:
        (path / "post.log").write_text(post)
    return path


def samples(folder, corner, values):
    for number, value in enumerate(values, start=1):
        sample(folder, corner, number, value)


def only_corner(folder, count=None):
    corners = montecarlo.read_corners(folder, FIGURE, count)
    assert len(corners) == 1
    return corners[0]


def test_mean_and_sigma_of_known_values(tmp_path):
    samples(tmp_path, "tt", [1.0, 2.0, 3.0, 4.0])
    corner = only_corner(tmp_path)
    assert corner.mean == pytest.approx(2.5)
    assert corner.sigma == pytest.approx(1.2910, abs=1e-4)


@pytest.mark.parametrize("values", [[-2.0, 0.5, 3.0], [3.0, 0.5, -2.0]])
def test_least_and_greatest_in_either_order(tmp_path, values):
    samples(tmp_path, "tt", values)
    text = montecarlo.record(montecarlo.read_corners(tmp_path, FIGURE), "test", tmp_path, FIGURE)
    row = next(line for line in text.splitlines() if line.startswith("| tt |"))
    assert row.split(" | ")[-2:] == ["-2", "3 |"]


def test_failed_sample_is_left_out_and_listed(tmp_path):
    samples(tmp_path, "tt", [1.0, 2.0, 3.0])
    sample(tmp_path, "tt", 4, 100.0, run_log=f"{OP_FAILED}\n")
    corner = only_corner(tmp_path)
    assert corner.values == [1.0, 2.0, 3.0]
    assert [failed.number for failed in corner.failed] == [4]
    text = montecarlo.record([corner], "test", tmp_path, FIGURE)
    assert "| tt | 3 of 4 | 4 | 2 | 1 |" in text
    assert f"- tt_sample_4: {OP_FAILED}" in text


def test_sample_without_the_figure_fails(tmp_path):
    samples(tmp_path, "tt", [1.0, 2.0])
    sample(tmp_path, "tt", 3, post="supply_ua = 14\n")
    corner = only_corner(tmp_path)
    assert corner.failed[0].failure == f"no {FIGURE} in post.log"


def test_sample_without_post_log_fails(tmp_path):
    samples(tmp_path, "tt", [1.0, 2.0])
    sample(tmp_path, "tt", 3)
    assert only_corner(tmp_path).failed[0].failure == "no post.log"


def test_count_takes_samples_above_zero(tmp_path):
    sample(tmp_path, "tt", 1, 1.0, bit_errors=0)
    sample(tmp_path, "tt", 2, 2.0, bit_errors=1)
    sample(tmp_path, "tt", 3, 3.0, bit_errors=2)
    sample(tmp_path, "tt", 4, 4.0, bit_errors=5, run_log=f"{OP_FAILED}\n")
    text = montecarlo.record(montecarlo.read_corners(tmp_path, FIGURE, "bit_errors"), "test",
                             tmp_path, FIGURE, "bit_errors")
    assert "| bit_errors > 0 |" in text
    row = next(line for line in text.splitlines() if line.startswith("| tt |"))
    assert row.startswith("| tt | 3 of 4 | 4 |")
    assert row.endswith("| 2 |")


def test_sample_without_the_count_fails(tmp_path):
    samples(tmp_path, "tt", [1.0, 2.0])
    sample(tmp_path, "tt", 3, post=f"{FIGURE} = 3\n")
    corner = only_corner(tmp_path, "bit_errors")
    assert corner.failed[0].failure == "no bit_errors in post.log"


def test_corners_and_nominal_folders(tmp_path):
    samples(tmp_path, "ss_hot", [1.0, 2.0])
    samples(tmp_path, "tt", [5.0, 7.0])
    (tmp_path / "tt").mkdir()
    (tmp_path / "ss_hot").mkdir()
    corners = montecarlo.read_corners(tmp_path, FIGURE)
    assert [(corner.name, corner.mean) for corner in corners] == [("ss_hot", 1.5), ("tt", 6.0)]


def test_gap_and_repeat_are_reported(tmp_path):
    sample(tmp_path, "tt", 1, 1.0)
    sample(tmp_path, "tt", "01", 2.0)
    sample(tmp_path, "tt", 4, 3.0)
    text = montecarlo.record(montecarlo.read_corners(tmp_path, FIGURE), "test", tmp_path, FIGURE)
    assert "| tt | 3 of 3 | none |" in text
    assert "- tt: 3 samples numbered 1 to 4, missing numbers 2, 3, repeated numbers 1" in text


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MonteCarloError, match="no such folder"):
        montecarlo.read_corners(tmp_path / "residue", FIGURE)


def test_folder_without_samples_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(MonteCarloError, match="no folders named"):
        montecarlo.read_corners(tmp_path, FIGURE)


def test_sample_without_run_log_fails(tmp_path):
    samples(tmp_path, "tt", [1.0, 2.0])
    sample(tmp_path, "tt", 3, 3.0, run_log=None)
    with pytest.raises(MonteCarloError, match="tt_sample_3: no run.log"):
        montecarlo.read_corners(tmp_path, FIGURE)


@pytest.mark.parametrize("post, message", [
    (f"{FIGURE} = abc\n", "is not a number"),
    (f"{FIGURE} = nan\n", f"{FIGURE} = nan"),
    (f"{FIGURE} = 1\n{FIGURE} = 2\n", "printed twice"),
])
def test_garbled_post_log_fails(tmp_path, post, message):
    samples(tmp_path, "tt", [1.0, 2.0])
    sample(tmp_path, "tt", 3, post=post)
    with pytest.raises(SpiceError, match=message):
        montecarlo.read_corners(tmp_path, FIGURE)


def test_one_converged_sample_fails(tmp_path):
    samples(tmp_path, "ss_hot", [1.0, 2.0])
    sample(tmp_path, "tt", 1, 1.0)
    sample(tmp_path, "tt", 2, 2.0, run_log=f"{OP_FAILED}\n")
    with pytest.raises(MonteCarloError, match="1 of 2 samples at tt converged"):
        montecarlo.read_corners(tmp_path, FIGURE)


@pytest.mark.parametrize("name", ["tt_sample_x", "tt_sample_", "_sample_3", "tt_sample_3.old"])
def test_unparsed_sample_name_fails(tmp_path, name):
    samples(tmp_path, "tt", [1.0, 2.0])
    (tmp_path / name).mkdir()
    with pytest.raises(MonteCarloError, match="not named CORNER_sample_NUMBER"):
        montecarlo.read_corners(tmp_path, FIGURE)


def test_command_prints_and_records_the_table(tmp_path, capsys):
    folder = tmp_path / "residue"
    samples(folder, "tt", [1.0, 2.0, 3.0, 4.0])
    record = tmp_path / "runs/mc.md"
    args = ["montecarlo", str(folder), "--figure", FIGURE, "--count", "bit_errors",
            "--record", str(record)]
    assert cli.main(args) == 0
    printed = capsys.readouterr().out
    assert printed == record.read_text()
    first = printed.splitlines()[0]
    assert first.startswith("Generated by `bomcellsizer montecarlo ")
    assert first.endswith(f"from the sample folders in {folder}.")
    assert "| tt | 4 of 4 | none | 2.5 | 1.291 | -1.373 | 6.373 | 1 | 4 | 0 |" in printed


def test_command_fails_on_a_missing_folder(tmp_path, capsys):
    assert cli.main(["montecarlo", str(tmp_path / "residue"), "--figure", FIGURE]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no such folder" in captured.err


def test_command_fails_on_a_garbled_post_log(tmp_path, capsys):
    samples(tmp_path, "tt", [1.0, 2.0])
    sample(tmp_path, "tt", 3, post=f"{FIGURE} = abc\n")
    assert cli.main(["montecarlo", str(tmp_path), "--figure", FIGURE]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "is not a number" in captured.err
