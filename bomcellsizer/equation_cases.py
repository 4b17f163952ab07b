"""The ngspice cases of the hand equations, shared by tests/test_equations.py and the record.

Each case is a static deck of tests/cases/ built for one equation. Its runner takes the
equation's inputs from the run's own operating point and gives the equation's value against the
simulated one.
"""

from __future__ import annotations

import math
import statistics
import time
from collections.abc import Callable
from dataclasses import dataclass, field
from pathlib import Path

from bomcellsizer import equations, evaluate, spice

CASES = evaluate.ROOT / "tests/cases"
RUNS = evaluate.ROOT / "build/runs_equations"

SIMPLE_MIRROR = "equation_simple_mirror_pole"
ACTIVE_MIRROR = "equation_active_mirror_pole"
DISTORTION = "equation_harmonic_distortion"
PELGROM = "equation_pelgrom_mirror"
IMPEDANCE = "equation_finite_impedance"
RAIL = "equation_rail_drop"

SEEDS = range(1, 41)
SEED_LINE = ".option seed=1"
MONTE_CARLO_WORKERS = 3
# The output current over the input current must lie this close to the deck's unit ratio, which
# catches unit counts that do not match the instances.
UNIT_RATIO_MATCH = 0.2


class CaseError(RuntimeError):
    """A case whose runs or figures give no comparison."""


@dataclass(frozen=True)
class Comparison:
    """One equation against one simulated figure, with the inputs taken from the operating point."""

    key: str
    case: str
    equation: str
    quantity: str
    unit: str
    scale: float
    equation_value: float
    simulated: float
    inputs: str

    @property
    def ratio(self) -> float:
        return equations.ratio(self.equation_value, self.simulated)

    @property
    def agrees(self) -> bool:
        return equations.agrees(self.equation_value, self.simulated)


@dataclass(frozen=True)
class CaseRun:
    name: str
    comparisons: tuple[Comparison, ...]
    figures: dict[str, float] = field(default_factory=dict)
    seconds: float = 0.0


# Comparisons where the equation as the thesis writes it misses its case; the tests list them
# as strict expected failures and the record names their cause.
MISSES = {
    "active_mirror_thesis": (
        "Equation 1.27 takes the Miller current of Cgd at the input node as Ao Cgd s vi, with the "
        "DC gain Ao in place of A(s) and the sign of an inverting amplifier, while the active "
        "mirror's drain-to-gate gain is non-inverting. The input node so gets Ao Cgd where the "
        "circuit has Cgd and the drain junction, and the pole falls short by about "
        "sqrt(Ao Cgd / (Cgd + Cdrain))"),
    "active_mirror_direct": (
        "the same Miller step as in Equation 1.27 with the thesis's Cpm2: the load taken whole "
        "from the operating point does not change it"),
    "pelgrom_thesis": (
        "sqrt(2 beta / I) is the square law's gm/ID, 17.7 /V with the model's beta at 62.5 nA, "
        "while the units sit in moderate inversion at a gm/ID of 12.2 /V, so the threshold term, "
        "which sets the sigma, is overstated by their ratio. Forty samples leave the simulated "
        "sigma some 11 % uncertain, so this miss lies within that of the bound"),
}


def deck(name: str) -> str:
    path = CASES / f"{name}.sp"
    try:
        return path.read_text()
    except OSError as error:
        raise CaseError(f"{path}: {error.strerror}") from None


def run_case(name: str, runs: Path, expect: tuple[str, ...], text: str | None = None,
             folder: str | None = None) -> spice.Result:
    return spice.run(spice.Job(runs / (folder or name), text or deck(name), expect))


def hertz(omega: float) -> float:
    return omega / (2 * math.pi)


# Simple mirror pole

SIMPLE_FIGURES = ("gm_input", "gds_input", "cgg_input", "cgd_input", "cdg_input", "cdd_input",
                  "cgsol_input", "cjd_input", "cgg_copy", "cgsol_copy", "cgdol_copy", "f_3db")


def simple_mirror(runs: Path = RUNS) -> CaseRun:
    result = run_case(SIMPLE_MIRROR, runs, SIMPLE_FIGURES)
    f = result.figures
    # The diode's gate and drain are one node, so it adds d(Qg + Qd)/dV; the copy adds its gate.
    c_input = (f["cgg_input"] - f["cgd_input"] - f["cdg_input"] + f["cdd_input"]
               + f["cgsol_input"] + f["cjd_input"])
    c_copy = f["cgg_copy"] + f["cgsol_copy"] + f["cgdol_copy"]
    c_pm1 = c_input + c_copy
    pole = hertz(equations.simple_mirror_pole(f["gm_input"], c_pm1))
    return CaseRun(SIMPLE_MIRROR, (Comparison(
        "simple_mirror", SIMPLE_MIRROR, "gm2 / Cpm1 (Equations 1.17 to 1.19)",
        "-3 dB frequency of vo / iin", "MHz", 1e6, pole, f["f_3db"],
        f"gm2 = {f['gm_input'] * 1e6:.3f} uS, Cpm1 = {c_pm1 * 1e15:.1f} fF (diode "
        f"{c_input * 1e15:.1f} fF, copy {c_copy * 1e15:.1f} fF)"),), f, result.seconds)


# Active mirror pole

ACTIVE_FIGURES = ("amp_gm", "amp_go", "gm_mirror", "gds_mirror", "cgd_mirror", "cgdol_mirror",
                  "cgs_mirror", "cgsol_mirror", "cgb_mirror", "cdd_mirror", "cjd_mirror",
                  "cgg_copies", "cgol_copies", "vi_volts", "f_natural")


def active_mirror(runs: Path = RUNS) -> CaseRun:
    result = run_case(ACTIVE_MIRROR, runs, ACTIVE_FIGURES)
    f = result.figures
    gm, g_out = f["gm_mirror"], f["amp_go"]
    a0 = f["amp_gm"] / g_out
    c_gd = f["cgdol_mirror"] + f["cgd_mirror"]
    c_gs = f["cgs_mirror"] + f["cgsol_mirror"]
    c_gb = f["cgb_mirror"]
    c_pm2_thesis = equations.active_mirror_load(c_gs, c_gb, c_gd, a0)
    c_gate = c_gs + c_gb + f["cgg_copies"] + f["cgol_copies"]
    c_pm2 = c_gate + c_gd
    c_drain = f["cjd_mirror"] + f["cdd_mirror"]
    common = (f"gm2 = {gm * 1e6:.3f} uS, gds1 + gds3 = {g_out * 1e9:.3g} nS, Ao = {a0:.0f}, "
              f"Cgd = {c_gd * 1e15:.3f} fF")
    quantity = "natural frequency of vo / iin"
    comparisons = (
        Comparison("active_mirror_thesis", ACTIVE_MIRROR,
                   "Equation 1.27, Cpm2 = 3Cgs + 3Cgb + (1 + 1/Ao)Cgd", quantity, "MHz", 1e6,
                   hertz(equations.active_mirror_pole_thesis(gm, g_out, c_gd, c_gs, c_gb, a0)),
                   f["f_natural"],
                   f"{common}, Cgs = {c_gs * 1e15:.2f} fF, Cgb = {c_gb * 1e15:.2f} fF, "
                   f"Cpm2 = {c_pm2_thesis * 1e15:.1f} fF"),
        Comparison("active_mirror_direct", ACTIVE_MIRROR,
                   "Equation 1.27, Cpm2 from the operating point", quantity, "MHz", 1e6,
                   hertz(equations.active_mirror_pole(gm, g_out, c_gd, c_pm2)), f["f_natural"],
                   f"{common}, Cpm2 = {c_pm2 * 1e15:.1f} fF (the three gates whole)"),
        Comparison("active_mirror_nodal", ACTIVE_MIRROR,
                   "nodal form, sqrt((gm2 Gm + gds2 go) / (Cgd Cg + Cd (Cg + Cgd)))", quantity,
                   "MHz", 1e6,
                   hertz(equations.active_mirror_natural_frequency(
                       gm, f["gds_mirror"], f["amp_gm"], g_out, c_gd, c_drain, c_gate)),
                   f["f_natural"],
                   f"{common}, Gm = {f['amp_gm'] * 1e6:.3g} uS, gds2 = "
                   f"{f['gds_mirror'] * 1e9:.3g} nS, Cd = {c_drain * 1e15:.3f} fF, "
                   f"Cg = {c_gate * 1e15:.1f} fF"),
    )
    return CaseRun(ACTIVE_MIRROR, comparisons, f, result.seconds)


# Harmonic distortion

DISTORTION_FIGURES = ("vi_volts", "vm_volts", "vt_volts", "ids_amps", "gm_siemens",
                      "vdss_volts", "hd2_sim")


def harmonic_distortion(runs: Path = RUNS) -> CaseRun:
    result = run_case(DISTORTION, runs, DISTORTION_FIGURES)
    f = result.figures
    hd = equations.harmonic_distortion(f["vm_volts"], f["vi_volts"], f["vt_volts"])
    return CaseRun(DISTORTION, (Comparison(
        "harmonic_distortion", DISTORTION, "HD = Vm / (4 (VI - VT)) (Equation 1.32)",
        "second harmonic over the fundamental of ID", "%", 1e-2, hd, f["hd2_sim"],
        f"VI = {f['vi_volts']:.3f} V, Vm = {f['vm_volts']:.3f} V, VT = {f['vt_volts']:.4f} V "
        f"(the model's vth), ID = {f['ids_amps'] * 1e6:.2f} uA, 2 ID / gm = "
        f"{2 * f['ids_amps'] / f['gm_siemens']:.3f} V"),), f, result.seconds)


# Pelgrom mirror error over a Monte Carlo

PELGROM_FIGURES = ("units_in", "units_out", "width", "length", "iin_amps", "iout_amps",
                   "ids_input", "gm_input", "ids_output", "gm_output", "gate_volts",
                   "beta_input")


def seeded(text: str, seed: int) -> str:
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip() == SEED_LINE]
    if len(found) != 1:
        raise CaseError(f"{PELGROM}: {len(found)} lines {SEED_LINE!r}, not one")
    lines[found[0]] = f".option seed={seed}\n"
    return "".join(lines)


@dataclass(frozen=True)
class Sample:
    seed: int
    ratio_error: float
    gm_over_id_input: float
    gm_over_id_output: float
    beta: float


def pelgrom_samples(runs: Path = RUNS, workers: int = MONTE_CARLO_WORKERS,
                    seeds: range = SEEDS) -> tuple[list[Sample], dict[str, float]]:
    """The samples and the figures of the first run."""
    text = deck(PELGROM)
    jobs = [spice.Job(runs / PELGROM / f"seed_{seed}", seeded(text, seed), PELGROM_FIGURES)
            for seed in seeds]
    outcomes = spice.run_many(jobs, min(workers, MONTE_CARLO_WORKERS))
    failed = [f"seed {seed}: {outcome}" for seed, outcome in zip(seeds, outcomes)
              if isinstance(outcome, spice.SpiceError)]
    if failed:
        raise CaseError(f"{PELGROM}: {len(failed)} of {len(jobs)} runs failed, first "
                        f"{failed[0]}")
    samples = []
    for seed, outcome in zip(seeds, outcomes):
        f = outcome.figures
        unit_ratio = f["units_out"] / f["units_in"]
        if abs(f["iout_amps"] / f["iin_amps"] / unit_ratio - 1) > UNIT_RATIO_MATCH:
            raise CaseError(f"{outcome.folder}: IOUT / IIN is "
                            f"{f['iout_amps'] / f['iin_amps']:.3f}, far from {unit_ratio:g}")
        samples.append(Sample(seed, f["iout_amps"] / (unit_ratio * f["iin_amps"]) - 1,
                              f["gm_input"] / f["ids_input"],
                              f["gm_output"] / f["ids_output"], f["beta_input"]))
    return samples, outcomes[0].figures


def pelgrom_mirror(runs: Path = RUNS, workers: int = MONTE_CARLO_WORKERS) -> CaseRun:
    mismatch = equations.read_mismatch()["nmos"]
    start = time.monotonic()
    samples, f = pelgrom_samples(runs, workers)
    seconds = time.monotonic() - start
    sigma = statistics.stdev(sample.ratio_error for sample in samples)
    gm_id_in = statistics.fmean(sample.gm_over_id_input for sample in samples)
    gm_id_out = statistics.fmean(sample.gm_over_id_output for sample in samples)
    units_in, units_out = round(f["units_in"]), round(f["units_out"])
    w, l = f["width"], f["length"]
    estimate = equations.mirror_error_sigma(mismatch, w, l, units_in, units_out, gm_id_in,
                                            gm_id_out)
    unit_current = f["iin_amps"] / units_in
    beta = statistics.fmean(sample.beta for sample in samples)
    thesis = equations.thesis_mirror_sigma(mismatch, w, l, units_in, units_out, beta,
                                           unit_current)
    quantity = f"sigma of IOUT / (2 IIN) - 1 over {len(samples)} samples"
    common = (f"{units_in}:{units_out} units of {w * 1e6:g} x {l * 1e6:g} um at "
              f"{unit_current * 1e9:.1f} nA, Avt = {mismatch.avt * 1e9:g} mV um, "
              f"Abeta = {mismatch.abeta * 1e8:g} % um")
    comparisons = (
        Comparison("pelgrom", PELGROM,
                   "sqrt(sigma_in^2/m + sigma_out^2/n), sigma = sqrt(Abeta^2 + (gm/ID Avt)^2) "
                   "/ sqrt(WL) (Equation 1.3 with gm/ID)", quantity, "%", 1e-2, estimate, sigma,
                   f"{common}, gm/ID = {gm_id_in:.2f} /V in and {gm_id_out:.2f} /V out (mean "
                   "of the samples' operating points)"),
        Comparison("pelgrom_thesis", PELGROM,
                   "Delta beta/beta - Delta VT sqrt(2 beta/I) (Equation 1.3 as the thesis "
                   "writes it)", quantity, "%", 1e-2, thesis, sigma,
                   f"{common}, beta = {beta * 1e6:.3f} uA/V2 (the model's beff of the input "
                   f"units, mean of the samples), sqrt(2 beta / I) = "
                   f"{math.sqrt(2 * beta / unit_current):.2f} /V"),
    )
    figures = dict(f, sigma=sigma, gm_id_input=gm_id_in, gm_id_output=gm_id_out)
    return CaseRun(PELGROM, comparisons, figures, seconds)


# Finite output impedance

IMPEDANCE_FIGURES = ("gain", "gm_simple", "gds_simple_mirror", "gds_simple_source",
                     "gm_active", "gds_active_mirror", "gds_active_source", "in_volts",
                     "ina_volts", "error_simple", "error_active")


def finite_impedance(runs: Path = RUNS) -> CaseRun:
    result = run_case(IMPEDANCE, runs, IMPEDANCE_FIGURES)
    f = result.figures
    comparisons = []
    for key, gain, side in (("finite_impedance_simple", 1.0, "simple"),
                            ("finite_impedance_active", f["gain"], "active")):
        gm, gds_source = f[f"gm_{side}"], f[f"gds_{side}_source"]
        comparisons.append(Comparison(
            key, IMPEDANCE, f"1 / (A gm ro) (Equations 1.13 to 1.15), {side} mirror",
            "share of io1 lost to the source's ro", "ppm", 1e-6,
            equations.finite_impedance_error(gm, 1 / gds_source, gain), f[f"error_{side}"],
            f"A = {gain:g}, gm = {gm * 1e6:.3f} uS, ro = {1e-9 / gds_source:.3f} Gohm"))
    return CaseRun(IMPEDANCE, tuple(comparisons), f, result.seconds)


# Source rail

STRING_LEGS = (1, 10, 20, 30, 40, 50, 60, 70, 80, 90, 100)
TREE_LEGS = (1, 10, 50, 100)
RAIL_FIGURES = (("legs", "segment_ohms", "branch_ohms", "leg_amps")
                + tuple(f"string_leg_{leg}" for leg in STRING_LEGS)
                + tuple(f"tree_leg_{leg}" for leg in TREE_LEGS))


def rail_drop(runs: Path = RUNS) -> CaseRun:
    result = run_case(RAIL, runs, RAIL_FIGURES)
    f = result.figures
    legs, r, current = round(f["legs"]), f["segment_ohms"], f["leg_amps"]
    if legs != STRING_LEGS[-1]:
        raise CaseError(f"{result.folder}: {legs} legs, where the deck prints up to leg "
                        f"{STRING_LEGS[-1]}")
    string = [f[f"string_leg_{leg}"] for leg in STRING_LEGS]
    tree = [f[f"tree_leg_{leg}"] for leg in TREE_LEGS]
    far_index, far = equations.worst_leg(string)
    tree_index, tree_worst = equations.worst_leg(tree)
    comparisons = (
        Comparison("rail_string", RAIL, "(n^2 / 2) r I, the far leg of a string",
                   f"worst drop of a string, leg {STRING_LEGS[far_index]}", "mV", 1e-3,
                   equations.string_far_drop(legs, r, current), far,
                   f"n = {legs}, r = {r * 1e3:g} mohm, I = {current * 1e3:g} mA; "
                   f"n (n + 1) / 2 r I = "
                   f"{equations.string_far_drop_exact(legs, r, current) * 1e3:.4g} mV"),
        Comparison("rail_tree", RAIL, "r_branch I, every leg of a tree",
                   f"worst drop of a tree, leg {TREE_LEGS[tree_index]}", "mV", 1e-3,
                   equations.tree_drop(f["branch_ohms"], current), tree_worst,
                   f"r_branch = {f['branch_ohms']:g} ohm (n r, each branch as long as the "
                   f"string), I = {current * 1e3:g} mA"),
    )
    return CaseRun(RAIL, comparisons, f, result.seconds)


RUNNERS: tuple[Callable[[Path], CaseRun], ...] = (
    simple_mirror, active_mirror, harmonic_distortion, pelgrom_mirror, finite_impedance,
    rail_drop)


def run_all(runs: Path = RUNS) -> list[CaseRun]:
    return [runner(runs) for runner in RUNNERS]


def unexpected(cases: list[CaseRun]) -> list[Comparison]:
    """Comparisons that miss without being listed, or that are listed and agree."""
    return [comparison for case in cases for comparison in case.comparisons
            if comparison.agrees == (comparison.key in MISSES)]


def record(cases: list[CaseRun], command: str) -> str:
    lines = [f"Generated by `{command}` at commit {evaluate.commit_name()}.", "",
             "# adc_stage hand equations against ngspice", "",
             "Each equation of bomcellsizer/equations.py against a static deck of tests/cases/ "
             "built for it, at tt and 27 C, with the equation's inputs taken from the same run's "
             "operating point. The ratio is the equation's value over the simulated one; an "
             f"equation agrees when it lies within {equations.AGREEMENT:g} either way. "
             "tests/test_equations.py runs the same cases through bomcellsizer/equation_cases.py "
             "and lists each miss as a strict expected failure.", "",
             "| case | equation | quantity | equation | simulated | ratio | agrees |",
             "|---|---|---|---|---|---|---|"]
    for case in cases:
        for c in case.comparisons:
            mark = "yes" if c.agrees else "no, a listed miss" if c.key in MISSES else "no"
            lines.append(f"| {c.case} | {c.equation} | {c.quantity} ({c.unit}) | "
                         f"{c.equation_value / c.scale:.4g} | {c.simulated / c.scale:.4g} | "
                         f"{c.ratio:.3g} | {mark} |")
    lines += ["", "## Inputs from the operating points", ""]
    for case in cases:
        for c in case.comparisons:
            lines.append(f"- {c.key}: {c.inputs}.")
    lines += ["", "## Listed misses", ""]
    for case in cases:
        for c in case.comparisons:
            if c.key in MISSES:
                lines.append(f"- {c.key}, ratio {c.ratio:.3g}: {MISSES[c.key]}.")
    seconds = ", ".join(f"{case.name} {case.seconds:.1f} s" for case in cases)
    lines += ["", f"Run times: {seconds}; the Monte Carlo's is that of its {len(SEEDS)} runs, "
                  f"{MONTE_CARLO_WORKERS} at a time.", ""]
    return "\n".join(lines)
