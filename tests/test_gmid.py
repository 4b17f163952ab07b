import math
import pickle
import shutil
from pathlib import Path

import numpy as np
import pytest

from bomcellsizer import gmid, spice
from bomcellsizer.gmid import GmidError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests/cases/gmid_fixture"

# A small table on the full VGS grid, with L, VDS and VSB nodes around the points checked
SMALL_GRID = gmid.Grid(
    lengths={"nmos": (3.0, 5.0, 100.0, 200.0), "pmos": (3.0, 5.0, 100.0, 200.0)},
    vgs=gmid.GRID.vgs,
    vds=(0.8, 1.0),
    vsb=(0.0, 0.5),
)


@pytest.fixture(scope="module")
def small_tables(tmp_path_factory) -> Path:
    folder = tmp_path_factory.mktemp("gmid")
    gmid.build(corners=("tt",), temps=(27,), grid=SMALL_GRID, out=folder / "tables",
               runs=folder / "runs", workers=2)
    return folder / "tables"


def direct_sweep(folder: Path, kind: str, l_um: float, vds: float, vsb: float,
                 analysis: str = "dc vg 0.2 3.2 0.001") -> dict[str, np.ndarray]:
    """One device or stack of W = 1 um swept directly, its current and gm/ID at each VGS."""
    count = gmid.stack_count(l_um)
    sign = 1 if kind == "nmos" else -1
    lines = ["direct sweep", f".lib {spice.models_dir(spice.KIT) / 'cornerMOShv.lib'} mos_tt",
             ".temp 27", ".options abstol=1e-15",
             "vg g 0 0", f"vd d 0 {sign * vds}", f"vb b 0 {-sign * vsb}", "vs d n0 0"]
    for level in range(count):
        bottom = "0" if level == count - 1 else f"n{level + 1}"
        lines.append(f"x{level} n{level} g {bottom} b {gmid.MODEL[kind]} w=1u "
                     f"l={gmid.device_length(l_um):g}u ng=1")
    start, stop, step = (float(part) for part in analysis.split()[2:])
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"dc vg {sign * start} {sign * stop} {sign * step}",
              "let current = abs(i(vs))", "let slope = abs(deriv(current))",
              "wrdata sweep.txt current slope", ".endc", ".end"]
    result = spice.run(spice.Job(folder, "\n".join(lines) + "\n"))
    data = np.loadtxt(result.folder / "sweep.txt")
    vgs = np.abs(data[:, 0])
    return {"vgs": vgs, "id": data[:, 1], "gm_id": data[:, 2] / data[:, 1]}


def at_current(sweep: dict[str, np.ndarray], current: float) -> tuple[float, float]:
    vgs = float(np.interp(math.log(current), np.log(sweep["id"]), sweep["vgs"]))
    return vgs, float(np.interp(vgs, sweep["vgs"], sweep["gm_id"]))


# Lookups against direct runs

@pytest.mark.sim
@pytest.mark.parametrize("kind, l_um", [("nmos", 3.7), ("pmos", 3.7), ("nmos", 150.0)])
def test_operating_point_off_grid_matches_a_direct_run(small_tables, tmp_path, kind, l_um):
    point = gmid.operating_point(kind, l_um, 0.25e-6, 1.0, 0.95, 0.25, folder=small_tables)
    vgs, gm_id = at_current(direct_sweep(tmp_path / "run", kind, l_um, 0.95, 0.25), 0.25e-6)
    assert point.vgs == pytest.approx(vgs, rel=0.02, abs=0)
    assert point.gm_id == pytest.approx(gm_id, rel=0.02, abs=0)


@pytest.mark.sim
@pytest.mark.parametrize("kind", gmid.KINDS)
def test_current_density_at_a_gm_id_matches_a_direct_run(small_tables, tmp_path, kind):
    looked_up = gmid.lookup(kind, "ID_W", 8.0, 3.7, 0.95, 0.25, folder=small_tables)
    sweep = direct_sweep(tmp_path / "run", kind, 3.7, 0.95, 0.25)
    falling = slice(int(np.argmax(sweep["gm_id"])), None)
    density = np.interp(8.0, sweep["gm_id"][falling][::-1], sweep["id"][falling][::-1])
    assert looked_up == pytest.approx(density, rel=0.02, abs=0)


# Stacks and the PSP sign convention against an AC run

def ac_values(folder: Path, kind: str, l_um: float, vgs: float, vds: float) -> dict[str, float]:
    """Low-frequency gm, gds, Cgg, Cgd and Cdd of a device or stack, from two AC runs."""
    count = gmid.stack_count(l_um)
    sign = 1 if kind == "nmos" else -1
    frequency = 1e3
    lines = ["ac values", f".lib {spice.models_dir(spice.KIT) / 'cornerMOShv.lib'} mos_tt",
             ".temp 27", f"vg g 0 dc {sign * vgs} ac 0", f"vd d 0 dc {sign * vds} ac 0",
             "vs d n0 0"]
    for level in range(count):
        bottom = "0" if level == count - 1 else f"n{level + 1}"
        lines.append(f"x{level} n{level} g {bottom} 0 {gmid.MODEL[kind]} w=1u "
                     f"l={gmid.device_length(l_um):g}u ng=1")
    lines += [".control", "set num_threads=1", "op",
              "alter vg ac = 1", f"ac lin 1 {frequency} {frequency}",
              "let gm = abs(real(i(vs)))", "let cgg = abs(imag(i(vg))) / (2 * pi * 1e3)",
              "print gm cgg",
              "alter vg ac = 0", "alter vd ac = 1", f"ac lin 1 {frequency} {frequency}",
              "let gds = abs(real(i(vs)))", "let cgd = abs(imag(i(vg))) / (2 * pi * 1e3)",
              "let cdd = abs(imag(i(vd))) / (2 * pi * 1e3)",
              "print gds cgd cdd", ".endc", ".end"]
    return spice.run(spice.Job(folder, "\n".join(lines) + "\n", expect=("gm", "gds", "cgg"))).figures


AC_CASES = [("nmos", 3.0, 1.0), ("pmos", 3.0, 1.2), ("nmos", 100.0, 1.5), ("pmos", 200.0, 2.0)]


@pytest.mark.sim
@pytest.mark.parametrize("kind, l_um, vgs", AC_CASES)
@pytest.mark.parametrize("name", ["gm", "gds", "cgg", "cgd"])
def test_table_matches_ac_small_signal(small_tables, tmp_path, kind, l_um, vgs, name):
    table = gmid.load(kind, folder=small_tables)
    ac = ac_values(tmp_path / "run", kind, l_um, vgs, 1.0)
    value = float(table.look_up(name.upper(), VGS=vgs, L=l_um, VDS=1.0, VSB=0.0))
    assert value > 0
    assert value == pytest.approx(ac[name], rel=0.03, abs=0)


@pytest.mark.sim
@pytest.mark.parametrize("kind, l_um, vgs", [
    case if case[1] <= gmid.UNIT_L_UM else pytest.param(*case, marks=pytest.mark.xfail(
        strict=True, reason="a stack's CDD leaves out its internal nodes, which charge through "
                            "the top device: 0.732 fF against 1.018 fF from AC for the "
                            "nMOS 100 um stack at VGS = 1.5 V"))
    for case in AC_CASES])
def test_drain_capacitance_matches_ac(small_tables, tmp_path, kind, l_um, vgs):
    table = gmid.load(kind, folder=small_tables)
    ac = ac_values(tmp_path / "run", kind, l_um, vgs, 1.0)
    value = float(table.look_up("CDD", VGS=vgs, L=l_um, VDS=1.0, VSB=0.0))
    assert value == pytest.approx(ac["cdd"], rel=0.03, abs=0)


def test_long_stack_in_saturation_has_about_two_thirds_of_its_triode_gate_capacitance():
    # A plain sum of the devices' own cgg would give each lower device in triode its full
    # channel, about the triode value. The overlaps lift the ratio a little above 2/3.
    table = gmid.load("nmos", folder=FIXTURE)
    saturated = float(table.look_up("CGG", VGS=1.2, L=200.0, VDS=2.0, VSB=0.0))
    triode = float(table.look_up("CGG", VGS=3.3, L=200.0, VDS=0.3, VSB=0.0))
    assert 0.6 < saturated / triode < 0.8


# Stack values on known conductances

def uniform_stack(count: int, gm: float, gds: float) -> tuple[list[dict], dict]:
    ones = np.ones(1)
    device = {"gm": gm * ones, "gds": gds * ones, "gmb": 0 * ones, "cgg": 1e-15 * ones,
              "cgs": 1e-15 * ones, "cgd": 0 * ones, "cgsol": 0 * ones, "cgdol": 0 * ones,
              "lp_cgbov": 0 * ones}
    top = {"cdd": 0 * ones, "cds": 0 * ones, "cjd": 0 * ones}
    return [dict(device) for _ in range(count)], top


def test_single_device_keeps_its_own_values():
    devices, top = uniform_stack(1, 2e-6, 1e-8)
    values = gmid.stack_values(devices, top)
    assert values["GM"][0] == pytest.approx(2e-6, abs=0)
    assert values["GDS"][0] == pytest.approx(1e-8, abs=0)
    assert values["CGG"][0] == pytest.approx(1e-15, abs=0)


def test_two_triode_devices_in_series_halve_the_conductance():
    # Devices in deep triode with no transconductance act as resistors in series.
    devices, top = uniform_stack(2, 0.0, 1e-6)
    assert gmid.stack_values(devices, top)["GDS"][0] == pytest.approx(0.5e-6, abs=0)


def test_saturated_top_device_sets_the_stack_gm_by_degeneration():
    # The top device's gm is degenerated by the lower one's conductance, gm/(1 + gm/g).
    devices, top = uniform_stack(2, 1e-6, 1e-9)
    devices[0] = dict(devices[0], gm=np.zeros(1), gds=np.full(1, 4e-6))
    expected = 1e-6 / (1 + 1e-6 / 4e-6)
    assert gmid.stack_values(devices, top)["GM"][0] == pytest.approx(expected, rel=1e-2, abs=0)


# Grid and bounds

def test_stack_count():
    assert gmid.stack_count(0.6) == 1
    assert gmid.stack_count(10.0) == 1
    assert gmid.stack_count(200.0) == 20


def test_length_that_is_not_a_whole_stack_fails():
    with pytest.raises(GmidError, match="whole stack"):
        gmid.stack_count(15.0)


@pytest.mark.parametrize("l_um", [0.59, 200.1])
def test_length_just_outside_the_table_fails(l_um):
    with pytest.raises(GmidError, match="L = "):
        gmid.operating_point("nmos", l_um, 0.25e-6, 1.0, 1.0, folder=FIXTURE)


def test_current_outside_the_table_fails():
    with pytest.raises(GmidError, match="ID/W"):
        gmid.operating_point("nmos", 10.0, 1.0, 1.0, 1.0, folder=FIXTURE)


def test_gm_id_just_above_the_largest_fails_and_just_below_gives_a_value():
    table = gmid.load("nmos", folder=FIXTURE)
    peak = float(np.max(table.look_up("GM_ID", VGS=table["VGS"], L=10.0, VDS=1.0, VSB=0.0)))
    assert gmid.lookup("nmos", "ID_W", 0.99 * peak, 10.0, 1.0, folder=FIXTURE) > 0
    with pytest.raises(GmidError, match="largest"):
        gmid.lookup("nmos", "ID_W", 1.01 * peak, 10.0, 1.0, folder=FIXTURE)


@pytest.mark.parametrize("low, high", [(0.2, 0.3), (0.3, 0.2)])
def test_blend_weights_each_node_in_either_order(low, high):
    nodes = [(0.25, {"vgs": low, "gm_id": low}), (0.75, {"vgs": high, "gm_id": high})]
    assert gmid._blend(nodes, "vgs") == pytest.approx(0.25 * low + 0.75 * high)
    assert gmid._blend(nodes, "gm_id") == pytest.approx(low ** 0.25 * high ** 0.75)


def test_fixture_point_lies_between_its_neighbouring_lengths():
    short = gmid.operating_point("pmos", 10.0, 0.25e-6, 1.0, 1.0, folder=FIXTURE)
    middle = gmid.operating_point("pmos", 14.0, 0.25e-6, 1.0, 1.0, folder=FIXTURE)
    long = gmid.operating_point("pmos", 20.0, 0.25e-6, 1.0, 1.0, folder=FIXTURE)
    assert short.vgs < middle.vgs < long.vgs
    assert short.gm_id > middle.gm_id > long.gm_id
    assert short.cgg < middle.cgg < long.cgg


def test_width_scales_the_capacitance_not_gm_id():
    one = gmid.operating_point("nmos", 10.0, 0.25e-6, 1.0, 1.0, folder=FIXTURE)
    two = gmid.operating_point("nmos", 10.0, 0.5e-6, 2.0, 1.0, folder=FIXTURE)
    assert two.gm_id == pytest.approx(one.gm_id, abs=0)
    assert two.cgg == pytest.approx(2 * one.cgg, abs=0)
    assert two.gm == pytest.approx(2 * one.gm, abs=0)


# Missing and garbled tables

def test_missing_table_fails_and_names_the_command(tmp_path):
    with pytest.raises(GmidError, match="bomcellsizer tables"):
        gmid.load("nmos", folder=tmp_path)


def copy_fixture(tmp_path: Path, change) -> Path:
    table = pickle.loads((FIXTURE / "nmos_tt_27.pkl").read_bytes())
    change(table)
    (tmp_path / "nmos_tt_27.pkl").write_bytes(pickle.dumps(table))
    return tmp_path


@pytest.mark.parametrize("change, message", [
    (lambda table: table.pop("GM"), "no GM"),
    (lambda table: table.update(CGG=table["CGG"][:, :-1]), "shape"),
    (lambda table: table["ID"].__setitem__((0, 5, 0, 0), np.nan), "not finite"),
    (lambda table: table.update(VDS=table["VDS"][::-1]), "does not rise"),
])
def test_garbled_table_fails(tmp_path, change, message):
    with pytest.raises(GmidError, match=message):
        gmid.load("nmos", folder=copy_fixture(tmp_path, change))


def leakage_floor(table):
    table["ID"][:, 0] = 1.5 * table["ID"][:, 2]


def test_leakage_floor_at_the_lowest_vgs_leaves_the_rising_part(tmp_path):
    floored = copy_fixture(tmp_path, leakage_floor)
    kept = gmid.operating_point("nmos", 10.0, 1e-7, 1.0, 1.0, folder=FIXTURE)
    found = gmid.operating_point("nmos", 10.0, 1e-7, 1.0, 1.0, folder=floored)
    assert found.vgs == pytest.approx(kept.vgs, rel=1e-9)
    assert found.gm_id == pytest.approx(kept.gm_id, rel=1e-9)


def test_density_within_the_leakage_floor_fails(tmp_path):
    floored = copy_fixture(tmp_path, leakage_floor)
    table = gmid.load("nmos", folder=floored)
    rising_from = float(table.look_up("ID_W", VGS=table["VGS"][1], L=10.0, VDS=1.0, VSB=0.0))
    with pytest.raises(GmidError, match="does not rise with VGS up to"):
        gmid.operating_point("nmos", 10.0, rising_from / 1.1, 1.0, 1.0, folder=floored)


def test_table_that_is_not_a_pickle_fails(tmp_path):
    (tmp_path / "nmos_tt_27.pkl").write_bytes(b"L VGS VDS\n0.6 0 0\n")
    with pytest.raises(GmidError, match="not a table"):
        gmid.load("nmos", folder=tmp_path)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                     b"\t0\tv(v-sweep)\tvoltage\n\t1\ti(vs0)\tcurrent\nBinary:\n" + bytes(40))
    with pytest.raises(GmidError, match="not 3 points"):
        gmid.read_raw(path)


def test_unknown_kind_and_corner_fail():
    with pytest.raises(GmidError, match="kind"):
        gmid.sweep_deck("nfet", "tt", 27, gmid.FIXTURE_GRID)
    with pytest.raises(GmidError, match="corner"):
        gmid.sweep_deck("nmos", "typical", 27, gmid.FIXTURE_GRID)


def test_made_up_kit_is_refused_before_any_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="nokit"):
        gmid.build(kinds=("nmos",), corners=("tt",), temps=(27,), grid=gmid.FIXTURE_GRID,
                   out=tmp_path / "tables", runs=tmp_path / "runs", kit="nokit")
    assert not (tmp_path / "runs").exists()


# The deck and the plot

def test_deck_mirrors_every_voltage_of_a_pmos():
    deck = gmid.sweep_deck("pmos", "tt", 27, gmid.FIXTURE_GRID)
    assert "dc vg -3.3 0 0.05" in deck
    assert "alter vb dc = 1" in deck
    assert "set num_threads=1" in deck


def test_deck_stacks_ten_micron_devices_above_ten_microns():
    deck = gmid.sweep_deck("nmos", "ss", 125, gmid.FIXTURE_GRID)
    assert deck.count("sg13_hv_nmos w=1u l=10u") == 1 + 2 + 10 + 20
    assert "mos_ss" in deck and ".temp 125" in deck


def test_plot_draws_the_five_corners(tmp_path):
    for corner in gmid.CORNERS:
        for kind in gmid.KINDS:
            shutil.copyfile(FIXTURE / f"{kind}_tt_27.pkl", tmp_path / f"{kind}_{corner}_27.pkl")
    out = gmid.plot(tmp_path / "gmid.png", folder=tmp_path, note="test")
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# The built tables of make tables

SLOW_FIRST = {"nmos": ("ss", "sf", "tt", "fs", "ff"), "pmos": ("ss", "fs", "tt", "sf", "ff")}


@pytest.mark.parametrize("kind", gmid.KINDS)
@pytest.mark.parametrize("temp", gmid.TEMPS)
def test_built_tables_order_the_corners_by_threshold(kind, temp):
    vgs = [gmid.operating_point(kind, 10.0, 0.25e-6, 1.0, 1.0, corner=corner, temp=temp).vgs
           for corner in SLOW_FIRST[kind]]
    assert vgs == sorted(vgs, reverse=True)


@pytest.mark.parametrize("kind", gmid.KINDS)
def test_built_tables_need_less_gate_voltage_when_hot_below_threshold(kind):
    cold, room, hot = (gmid.operating_point(kind, 10.0, 0.25e-6, 1.0, 1.0, temp=temp).vgs
                       for temp in gmid.TEMPS)
    assert cold > room > hot
