import re
import tomllib
from pathlib import Path

import pytest

from bomcellsizer import spice
from bomcellsizer.spice import Job, SpiceError

DIVIDER = """divider
V1 top 0 3.3
R1 top mid 1k
R2 mid 0 2k
.control
op
let ratio = v(mid) / v(top)
echo "ratio = $&ratio"
{extra}
.endc
.end
"""


def deck(extra: str = "") -> str:
    return DIVIDER.format(extra=extra)


# Figures and errors in a log

def test_read_figures():
    text = "Circuit: divider\nratio = 0.666\nv(mid) = 2.2\ncount = 3\n"
    assert spice.read_figures(text, "log") == {"ratio": 0.666, "count": 3.0}


@pytest.mark.parametrize("text, message", [
    ("ratio = failed\n", "not a number"),
    ("ratio = nan\n", "ratio = nan"),
    ("ratio = 1\nratio = 2\n", "printed twice"),
])
def test_garbled_figure_fails(text, message):
    with pytest.raises(SpiceError, match=message):
        spice.read_figures(text, "log")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: x1 a b nosuch",
    "  error on line 3",
    "doAnalyses: TRAN:  Timestep too small; dc simulation(s) aborted",
    "Fatal error in model evaluation",
])
def test_error_lines_found(line):
    assert spice.error_lines(f"Note: fine\n{line}\n") == [line.strip()]


def test_notes_and_warnings_are_no_errors():
    assert spice.error_lines("Note: Starting dynamic gmin stepping\n"
                             "Warning: Dynamic gmin stepping failed\n") == []


# The kit

def test_made_up_kit_is_refused():
    with pytest.raises(SpiceError, match="nokit"):
        spice.kit_root("nokit")


def test_made_up_kit_is_refused_before_running(tmp_path):
    with pytest.raises(SpiceError, match="nokit"):
        spice.run(Job(tmp_path / "run", deck(), kit="nokit"))
    assert not (tmp_path / "run").exists()


def test_missing_pdk_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpiceError, match="PDK_ROOT"):
        spice.kit_root(spice.KIT)


# Runs

@pytest.mark.sim
def test_run_gives_figures(tmp_path):
    result = spice.run(Job(tmp_path / "run", deck(), expect=("ratio",)))
    assert result.figures["ratio"] == pytest.approx(2 / 3)
    assert result.seconds > 0


@pytest.mark.sim
def test_run_folder_holds_kit_init_and_deck(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    folder = spice.run(Job(tmp_path / "run", deck())).folder
    kit_init = (spice.kit_root(spice.KIT) / "libs.tech/ngspice/.spiceinit").read_text()
    init = (folder / ".spiceinit").read_text()
    assert init.startswith(kit_init)
    assert "set num_threads=1" in init.splitlines()
    assert (folder / spice.DECK).read_text() == deck()
    assert "ratio = " in (folder / spice.LOG).read_text()


@pytest.mark.sim
def test_kit_devices_load_whatever_the_default_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    models = spice.models_dir(spice.KIT)
    text = f"""hv nmos
.lib {models / 'cornerMOShv.lib'} mos_tt
Vd d 0 1.0
Vg g 0 1.0
XM1 d g 0 0 sg13_hv_nmos w=1u l=1u ng=1
.control
op
let current = -i(Vd)
echo "current = $&current"
.endc
.end
"""
    result = spice.run(Job(tmp_path / "run", text, expect=("current",)))
    assert result.figures["current"] > 1e-6


@pytest.mark.sim
def test_nonzero_exit_fails_even_with_figures(tmp_path):
    with pytest.raises(SpiceError, match="exited with 3"):
        spice.run(Job(tmp_path / "run", deck("quit 3"), expect=("ratio",)))


@pytest.mark.sim
def test_printed_error_fails(tmp_path):
    with pytest.raises(SpiceError, match="(?i)error"):
        spice.run(Job(tmp_path / "run", deck("let other = v(nowhere)"), expect=("ratio",)))


@pytest.mark.sim
def test_netlist_error_fails(tmp_path):
    text = deck().replace("R2 mid 0 2k", "X2 mid 0 nosuchcell")
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.run(Job(tmp_path / "run", text))


@pytest.mark.sim
def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="no figure gain"):
        spice.run(Job(tmp_path / "run", deck(), expect=("ratio", "gain")))


@pytest.mark.sim
def test_deck_without_figures_fails(tmp_path):
    text = deck().replace('echo "ratio = $&ratio"', "")
    with pytest.raises(SpiceError, match="no figure ratio"):
        spice.run(Job(tmp_path / "run", text, expect=("ratio",)))


@pytest.mark.sim
def test_post_adds_figures(tmp_path):
    post = "test -f \"$SIGNOFF_DIR/run.log\" && echo \"gain = 2.5\""
    result = spice.run(Job(tmp_path / "run", deck(), expect=("ratio", "gain"), post=post,
                           post_cwd=tmp_path))
    assert result.figures["gain"] == 2.5


@pytest.mark.sim
def test_failing_post_fails(tmp_path):
    post = "echo 'gain = 2.5'; echo 'no data' >&2; exit 1"
    with pytest.raises(SpiceError, match="exited with 1: no data"):
        spice.run(Job(tmp_path / "run", deck(), expect=("ratio", "gain"), post=post,
                      post_cwd=tmp_path))


@pytest.mark.sim
def test_post_repeating_a_deck_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="by the deck and the post"):
        spice.run(Job(tmp_path / "run", deck(), post="echo 'ratio = 1'", post_cwd=tmp_path))


@pytest.mark.sim
def test_run_many_keeps_order_and_failures(tmp_path):
    jobs = [Job(tmp_path / "good", deck(), expect=("ratio",)),
            Job(tmp_path / "bad", deck("quit 1"), expect=("ratio",)),
            Job(tmp_path / "also_good", deck().replace("2k", "1k"), expect=("ratio",))]
    outcomes = spice.run_many(jobs, workers=2)
    assert outcomes[0].figures["ratio"] == pytest.approx(2 / 3)
    assert isinstance(outcomes[1], SpiceError)
    assert outcomes[2].figures["ratio"] == pytest.approx(1 / 2)


@pytest.mark.sim
def test_rerun_starts_from_an_empty_folder(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "residue.txt").write_text("stale")
    spice.run(Job(folder, deck()))
    assert not (folder / "residue.txt").exists()


# One thread a run in every deck and in signoff

ROOT = Path(__file__).resolve().parent.parent
CONTROL = re.compile(r"^\.control\b(.*?)^\.endc\b", re.MULTILINE | re.DOTALL | re.IGNORECASE)


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_every_control_block_sets_one_thread(path):
    blocks = CONTROL.findall(path.read_text())
    assert blocks, f"{path.name} has no control block"
    for block in blocks:
        assert "set num_threads=1" in [line.strip() for line in block.splitlines()]


def test_signoff_runs_set_one_thread():
    config = tomllib.loads((ROOT / "signoff/adc_stage.toml").read_text())
    assert "set num_threads=1" in config["spice"]["init"]


def test_control_block_pattern_finds_a_block_without_the_line():
    blocks = CONTROL.findall(deck())
    assert len(blocks) == 1
    assert "set num_threads=1" not in blocks[0]


TRANSIENT = re.compile(r"^\s*tran\b", re.MULTILINE | re.IGNORECASE)
TRANSIENT_DECKS = [path for path in sorted((ROOT / "benches").glob("*.sp")) if TRANSIENT.search(path.read_text())]


def test_transient_decks_are_found():
    assert {path.name for path in TRANSIENT_DECKS} >= {"decide.sp", "powerup.sp", "smallstep.sp"}


@pytest.mark.parametrize("path", TRANSIENT_DECKS, ids=lambda path: path.name)
def test_every_transient_deck_integrates_with_gear(path):
    options = re.findall(r"^\.options?\s+(.*)$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    assert any(re.search(r"\bmethod\s*=\s*gear\b", line, re.IGNORECASE) for line in options)
