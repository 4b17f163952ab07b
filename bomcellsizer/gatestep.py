"""Ideal gate steps on matched stacked units, and the op-amp slew and bandwidth they ask."""

from __future__ import annotations

import functools
import math
from dataclasses import dataclass
from pathlib import Path

from bomcellsizer import design, equations, evaluate, figures, spice

RUNS = Path("build/runs_gatestep")
BLOCK = "adc_stage"
SIZING = evaluate.ROOT / "designs" / BLOCK / "sizing.toml"
DC_TABLE = "gatestep_dc.txt"
STEP_TABLE = "gatestep_tran.txt"

# 15.6 nA of the 4 uA that 2 IIN moves on the decision step, as design review DR21 measures it
BAND = 0.0039
# the settling row's 8 nA of the 4 uA full scale
SETTLE_BAND = 0.002
# A 1 ns edge stopped the pMOS 4 x 100 um transient with a time step too small; 10 ns, as the
# benches' input steps, runs at every corner.
GATE_RISE_S = 10e-9
SWEEP_STEP_V = 1e-3
# Each current is held this long per (100 um)^2 of stack length, and at least MIN_PHASE_S.
PHASE_PER_L2_S = 10e-6
MIN_PHASE_S = 0.2e-6
PHASE_POINTS = 2000
# The gate voltage found from the sweep must give the asked current within this share.
CURRENT_MATCH = 0.01
# A transient that ends further than this share of the band from its DC value is still in its tail.
END_MATCH = 0.5

# Gate oxide of sg13g2_moshv_parm.lib. The deck reads each corner's toxo factor on it.
TOX_M = {"nmos": 7.4256e-9, "pmos": 6.945e-9}
EPSILON_OX = 3.9 * 8.8541878128e-12

# VX of the stage's schematic at IIN = 0.25 uA, from operating points of
# build/netlist/adc_stage.spice at 3a577d8. It rises by 33 to 41 mV at full scale.
VX = {"tt": 0.95, "ss_hot": 0.95, "ff_cold": 0.93, "sf": 0.98, "fs": 0.92}

IREF_A = 4e-6
# The study steps IIN through these values; each unit carries (IIN + keep-alive) / input units.
STUDY_INPUTS_A = (0.0, 4e-6, 0.0, 2e-6, 4e-6, 2e-6)
RISE = (0.0, 4e-6)
FALL = (4e-6, 0.0)
FIT_CORNER = "ss_hot"
# The decision and settling paths run through A1's nMOS array and then A2's pMOS array.
MIRRORS_IN_PATH = 2
# The Matching table's 1:2 mirror has its input units and twice as many output units on one gate.
LINE_UNITS_PER_INPUT = 3
# Of the time an op-amp has left after the channel delay, this share goes to slewing.
SLEW_SHARE = 0.5

# design review DR21: (kind, W, L, corner) -> seconds of the rise to 540 nA and the fall back
DR21_CURRENTS_A = (62.5e-9, 540e-9, 62.5e-9)
DR21 = {("nmos", 1.0, 200.0, "tt"): (1.17e-6, 2.36e-6),
        ("nmos", 1.0, 200.0, "ss_hot"): (1.42e-6, None),
        ("pmos", 4.0, 100.0, "tt"): (1.69e-6, 2.94e-6),
        ("pmos", 4.0, 100.0, "ss_hot"): (1.98e-6, None)}
# The falls are also read against the current at this time after the step, in place of its DC value.
DR21_WINDOW_S = 3e-6


class GateStepError(ValueError):
    """A gate step that gave no trustworthy settling time."""


class OutOfReach(GateStepError):
    """A unit that cannot carry a current of the case with its gate inside the supply."""


@functools.cache
def threshold_mismatch() -> dict[str, float]:
    """Avt of each kind in V m, from the kit's mismatch file."""
    try:
        return {kind: found.avt for kind, found in equations.read_mismatch().items()}
    except equations.EquationError as error:
        raise GateStepError(str(error)) from None


# Units and cases

@dataclass(frozen=True)
class Unit:
    """One matched unit: a series stack of 10 um devices of one width, or one shorter device."""

    kind: str
    w_um: float
    l_um: float

    def __post_init__(self):
        if self.kind not in design.MODEL:
            raise GateStepError(f"no device kind {self.kind!r}, only {', '.join(design.MODEL)}")
        if not self.w_um >= design.W_MIN_UM:
            raise GateStepError(f"W = {self.w_um} um is below {design.W_MIN_UM} um")
        if not self.l_um >= design.L_MIN_UM[self.kind]:
            raise GateStepError(f"L = {self.l_um} um is below {design.L_MIN_UM[self.kind]} um")
        count = self.l_um / design.L_MAX_UM
        if self.l_um > design.L_MAX_UM and abs(count - round(count)) > 1e-9:
            raise GateStepError(f"L = {self.l_um} um is no whole stack of "
                                f"{design.L_MAX_UM:g} um devices")

    @property
    def devices(self) -> int:
        return max(1, round(self.l_um / design.L_MAX_UM))

    @property
    def device_l_um(self) -> float:
        return self.l_um / self.devices

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um

    @property
    def sigma_vt(self) -> float:
        """Pelgrom threshold sigma of the unit, in volts."""
        return threshold_mismatch()[self.kind] / math.sqrt(self.area_um2 * 1e-12)

    @property
    def label(self) -> str:
        return f"{self.kind[0]}MOS {self.w_um:g} x {self.l_um:g} um"


def parse_vx(text: str) -> dict[str, float]:
    """VX by corner from CORNER=VOLTS pairs separated by commas, over the defaults."""
    vx = dict(VX)
    for pair in filter(None, (piece.strip() for piece in text.split(","))):
        name, _, value = pair.partition("=")
        try:
            volts = float(value)
        except ValueError:
            raise GateStepError(f"{pair!r} is no CORNER=VOLTS pair") from None
        if not 0 < volts < 3.3:
            raise GateStepError(f"VX = {value} V at {name} lies outside the supply")
        vx[name.strip()] = volts
    return vx


@dataclass(frozen=True)
class Case:
    """A unit at a corner, its drain at VX, its gate taken through a list of drain currents."""

    unit: Unit
    corner: str
    currents: tuple[float, ...]
    vx: float

    def __post_init__(self):
        if len(self.currents) < 2:
            raise GateStepError("a gate step needs at least two currents")
        if any(not current > 0 for current in self.currents):
            raise GateStepError(f"currents {self.currents} must be positive")
        if any(a == b for a, b in zip(self.currents, self.currents[1:])):
            raise GateStepError(f"currents {self.currents} repeat a current with no step")

    @property
    def levels(self) -> tuple[float, ...]:
        return tuple(sorted(set(self.currents)))

    @property
    def phase_s(self) -> float:
        return max(MIN_PHASE_S, PHASE_PER_L2_S * (self.unit.l_um / 100) ** 2)

    def folder(self, runs: Path, stage: str) -> Path:
        size = f"{self.unit.kind}_{self.unit.w_um:g}x{self.unit.l_um:g}"
        levels = "_".join(f"{current * 1e9:.6g}n" for current in self.levels)
        return Path(runs) / size / f"{self.corner}_{levels}_{stage}"


# Decks

def instance(kind: str, level: int) -> str:
    """The PSP instance inside the kit's subcircuit of stack device number level (1 at the rail)."""
    return f"n.xunit{level}.n{design.MODEL[kind]}"


def unit_lines(unit: Unit) -> list[str]:
    """The stack from drain to the rail, gate on gate, body on the rail."""
    rail = "0" if unit.kind == "nmos" else "rail"
    lines = []
    for level in range(unit.devices, 0, -1):
        top = "drain" if level == unit.devices else f"s{level}"
        bottom = rail if level == 1 else f"s{level - 1}"
        lines.append(f"Xunit{level} {top} gate {bottom} {rail} {design.MODEL[unit.kind]} "
                     f"w={unit.w_um:g}u l={unit.device_l_um:g}u ng=1")
    return lines


def supply_lines(case: Case, config: evaluate.Config, gate: str) -> list[str]:
    """Corner models, the rail, the drain held at VX, and Vg, which sets VGS or VSG."""
    corner = config.corner(case.corner)
    lines = evaluate.corner_header(corner, config.kit)
    lines += ["Vdd rail 0 {vdd}", f"Vd drain 0 {case.vx:g}"]
    if case.unit.kind == "nmos":
        lines.append(f"Vg gate 0 {gate}")
    else:
        lines.append(f"Vg rail gate {gate}")
    return lines + unit_lines(case.unit)


def control(lines: list[str]) -> list[str]:
    return [".control", "set num_threads=1", "optran 1 1 1 0 1u 0",
            "set wr_singlescale", "set wr_vecnames", "set numdgt=12", *lines, ".endc", ".end"]


def dc_deck(case: Case, config: evaluate.Config) -> str:
    vdd = config.corner(case.corner).vdd
    title = (f"gatestep: DC sweep of the {case.unit.label} unit at {case.corner}, "
             f"drain at {case.vx:g} V")
    sweep = [f"dc Vg 0 {vdd:g} {SWEEP_STEP_V:g}", f"wrdata {DC_TABLE} i(Vd)"]
    return "\n".join([title, *supply_lines(case, config, "dc 0"), *control(sweep)]) + "\n"


def gate_wave(gates: list[float], phase_s: float) -> str:
    """A PWL gate that holds each voltage for one phase, with GATE_RISE_S edges."""
    points = [(0.0, gates[0])]
    for index, gate in enumerate(gates[1:], start=1):
        points += [(index * phase_s, gates[index - 1]), (index * phase_s + GATE_RISE_S, gate)]
    points.append((len(gates) * phase_s, gates[-1]))
    return "pwl(" + " ".join(f"{time:.6g} {volts:.9g}" for time, volts in points) + ")"


def op_lines(case: Case, level: int, gate: float) -> list[str]:
    """An operating point at one gate: the current, the rail device and the gate capacitance."""
    kind = case.unit.kind
    rail = instance(kind, 1)
    lines = [f"alter Vg dc = {gate:.9g}", "op", f"let id_{level} = i(Vd)"]
    lines += [f"let {value}_{level} = @{rail}[{value}]" for value in ("vgt", "vds", "gds")]
    lines.append(f"let cgate_{level} = 0")
    for device in range(1, case.unit.devices + 1):
        name = instance(kind, device)
        lines.append(f"let cgate_{level} = cgate_{level} "
                     f"+ @{name}[cgg] + @{name}[cgsol] + @{name}[cgdol]")
    return lines + [f"print id_{level} vgt_{level} vds_{level} gds_{level} cgate_{level}"]


def step_deck(case: Case, config: evaluate.Config, gates: dict[float, float]) -> str:
    """The transient through every current in turn, then an operating point at each level."""
    voltages = [gates[current] for current in case.currents]
    phase = case.phase_s
    title = (f"gatestep: ideal gate steps of the {case.unit.label} unit at {case.corner}, "
             f"drain at {case.vx:g} V")
    # The run goes on for a hundredth of a phase, so that the last window ends inside the data.
    stop = (len(voltages) + 0.01) * phase
    lines = [f"tran {phase / PHASE_POINTS:.6g} {stop:.6g} 0 {phase / PHASE_POINTS:.6g}",
             f"wrdata {STEP_TABLE} v(gate) i(Vd)", *operating_lines(case, gates)]
    return "\n".join([
        title,
        "* Gear, as in the stage's transient benches (design review DR20)",
        ".options method=gear",
        *supply_lines(case, config, f"dc {voltages[0]:.9g} {gate_wave(voltages, phase)}"),
        *oxide_lines(case), *control(lines)]) + "\n"


def state_deck(case: Case, config: evaluate.Config, gates: dict[float, float]) -> str:
    """An operating point at each level, with no step."""
    title = (f"gatestep: operating points of the {case.unit.label} unit at {case.corner}, "
             f"drain at {case.vx:g} V")
    return "\n".join([title, *supply_lines(case, config, "dc 0"), *oxide_lines(case),
                      *control(operating_lines(case, gates))]) + "\n"


def operating_lines(case: Case, gates: dict[float, float]) -> list[str]:
    lines = []
    for level, current in enumerate(case.levels):
        lines += op_lines(case, level, gates[current])
    return lines + ["let toxo_factor = v(toxo)", "print toxo_factor"]


def oxide_lines(case: Case) -> list[str]:
    return ["* the corner's oxide factor, read back as a voltage",
            f"Vtoxo toxo 0 {{sg13g2_hv_{case.unit.kind}_toxo}}"]


# Tables and the settling measure

def read(path: Path) -> dict[str, list[float]]:
    try:
        return figures.read_table(path)
    except figures.FigureError as error:
        raise GateStepError(str(error)) from None


def column(table: dict[str, list[float]], name: str, source: str) -> list[float]:
    try:
        return figures.column(table, name, source)
    except figures.FigureError as error:
        raise GateStepError(str(error)) from None


def gate_for(sweep: list[float], current: list[float], target: float, source: str) -> float:
    """Gate voltage at a drain current, interpolating log ID in the gate voltage."""
    magnitude = [abs(value) for value in current]
    if target > magnitude[-1]:
        raise OutOfReach(f"{source}: {target * 1e9:.4g} nA is more than the "
                         f"{magnitude[-1] * 1e9:.4g} nA at a gate of {sweep[-1]:.4g} V")
    if not magnitude[0] < target:
        raise GateStepError(f"{source}: {target * 1e9:.4g} nA lies below the sweep's "
                            f"{magnitude[0] * 1e9:.4g} nA")
    upper = next(index for index, value in enumerate(magnitude) if value >= target)
    lower = upper - 1
    # Below a few pA the current may dip with the gate; above the bracket it must rise throughout.
    if magnitude[lower] <= 0 or any(later <= earlier for earlier, later in
                                    zip(magnitude[lower:], magnitude[upper:])):
        raise GateStepError(f"{source}: the current does not rise with the gate above "
                            f"{sweep[lower]:.4g} V")
    slope = math.log(magnitude[upper] / magnitude[lower]) / (sweep[upper] - sweep[lower])
    return sweep[lower] + math.log(target / magnitude[lower]) / slope


def settling_time(time: list[float], current: list[float], begin: float, end: float,
                  start: float, final: float, source: str, share: float = BAND) -> float:
    """Seconds after begin at which current last lies outside share of the step from final."""
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise GateStepError(f"{source}: time does not increase")
    if not time[0] <= begin < end <= time[-1]:
        raise GateStepError(f"{source}: the window from {begin * 1e6:.6g} to {end * 1e6:.6g} us "
                            f"lies outside the data")
    band = share * abs(final - start)
    if band <= 0:
        raise GateStepError(f"{source}: the step from {start:.6g} A to {final:.6g} A is empty")
    try:
        window_time, window_current = figures.window(time, current, begin, end)
    except figures.FigureError as error:
        raise GateStepError(f"{source}: {error}") from None
    error = [value - final for value in window_current]

    outside = [index for index, value in enumerate(error) if abs(value) > band]
    if not outside:
        raise GateStepError(f"{source}: the current never leaves the {100 * share:g} % band")
    last = outside[-1]
    if last == len(error) - 1 or abs(error[-1]) > END_MATCH * band:
        share_left = 100 * error[-1] / abs(final - start)
        raise GateStepError(f"{source}: the current is {share_left:.3g} % of the step from its DC "
                            f"value {(end - begin) * 1e6:.4g} us after the step")
    return figures.band_crossing(window_time, error, last, band) - begin


# Runs

@dataclass(frozen=True)
class State:
    """The unit held at one drain current.

    overdrive is VGS - VT of the device at the rail, which is the stack's own overdrive. mobility
    is that device's effective mobility, gds Ld / (W Cox (VGS - VT - VDS)) with Ld its own
    length, from its channel conductance in deep triode at the foot of the stack. A lone device
    has none.
    """

    current: float
    gate: float
    overdrive: float
    mobility: float | None
    capacitance: float


@dataclass(frozen=True)
class Step:
    """Settling times after the step, to BAND and to SETTLE_BAND of the step."""

    start: State
    final: State
    seconds: float
    settle_seconds: float

    @property
    def rise(self) -> bool:
        return self.final.current > self.start.current


@dataclass(frozen=True)
class GateStep:
    case: Case
    states: tuple[State, ...]
    steps: tuple[Step, ...]
    # the transient, kept for reading a step against another final value
    time: tuple[float, ...]
    current: tuple[float, ...]


def sweep_gates(case: Case, folder: Path) -> dict[float, float]:
    path = folder / DC_TABLE
    table = read(path)
    sweep = column(table, "v-sweep", str(path))
    current = column(table, "i(vd)", str(path))
    return {level: gate_for(sweep, current, level, str(path)) for level in case.levels}


def figure(result: spice.Result, name: str) -> float:
    if name not in result.figures:
        raise GateStepError(f"{result.folder}: no figure {name}")
    return result.figures[name]


def read_states(case: Case, result: spice.Result, gates: dict[float, float]) -> dict[float, State]:
    unit = case.unit
    oxide = EPSILON_OX / (TOX_M[unit.kind] * figure(result, "toxo_factor"))
    states = {}
    for level, current in enumerate(case.levels):
        measured = abs(figure(result, f"id_{level}"))
        if abs(measured - current) > CURRENT_MATCH * current:
            raise GateStepError(f"{result.folder}: the gate of {gates[current]:.6g} V gives "
                                f"{measured * 1e9:.5g} nA, not {current * 1e9:.5g} nA")
        overdrive = figure(result, f"vgt_{level}")
        mobility = None
        if unit.devices > 1:
            channel = overdrive - abs(figure(result, f"vds_{level}"))
            if channel <= 0:
                raise GateStepError(f"{result.folder}: the device at the rail is not in triode at "
                                    f"{current * 1e9:.5g} nA")
            mobility = (figure(result, f"gds_{level}") * unit.device_l_um
                        / (unit.w_um * oxide * channel))
        states[current] = State(measured, gates[current], overdrive, mobility,
                                figure(result, f"cgate_{level}"))
    return states


def read_steps(case: Case, folder: Path, states: dict[float, State]) -> GateStep:
    path = folder / STEP_TABLE
    table = read(path)
    time = column(table, "time", str(path))
    current = [abs(value) for value in column(table, "i(vd)", str(path))]
    steps = []
    for index, (before, after) in enumerate(zip(case.currents, case.currents[1:]), start=1):
        begin = index * case.phase_s
        start, final = states[before], states[after]
        times = [settling_time(time, current, begin, begin + case.phase_s, start.current,
                               final.current, f"{path} step {index}", share)
                 for share in (BAND, SETTLE_BAND)]
        steps.append(Step(start, final, *times))
    return GateStep(case, tuple(states[level] for level in case.levels), tuple(steps),
                    tuple(time), tuple(current))


def run_cases(cases: list[Case], runs: Path = RUNS,
              workers: int = 3) -> list[GateStep | GateStepError]:
    """Each case's DC sweep, then its steps; a failed case comes back as its GateStepError."""
    return after_sweep(cases, runs, workers, "step", step_deck,
                       lambda case, result, gates: read_steps(case, result.folder,
                                                              read_states(case, result, gates)))


def run_states(cases: list[Case], runs: Path = RUNS,
               workers: int = 3) -> list[dict[float, State] | GateStepError]:
    """Each case's DC sweep, then its operating points by current; a failed case as its error."""
    return after_sweep(cases, runs, workers, "op", state_deck, read_states)


def after_sweep(cases: list[Case], runs: Path, workers: int, stage: str, deck, read) -> list:
    """Each case's DC sweep, then the deck of stage at the swept gates, read by read."""
    try:
        config = evaluate.load_config(BLOCK)
    except evaluate.ConfigError as error:
        raise GateStepError(str(error)) from None
    sweeps = spice.run_many([spice.Job(case.folder(runs, "dc"), dc_deck(case, config))
                             for case in cases], workers)
    outcomes: list = []
    pending = []
    for case, sweep in zip(cases, sweeps):
        try:
            if isinstance(sweep, spice.SpiceError):
                raise GateStepError(str(sweep))
            gates = sweep_gates(case, sweep.folder)
            outcomes.append(GateStepError(f"no {stage} run"))
            pending.append((len(outcomes) - 1, case, gates,
                            spice.Job(case.folder(runs, stage), deck(case, config, gates))))
        except GateStepError as error:
            outcomes.append(error)

    results = spice.run_many([job for *_, job in pending], workers)
    for (index, case, gates, _), result in zip(pending, results):
        try:
            if isinstance(result, spice.SpiceError):
                raise GateStepError(str(result))
            outcomes[index] = read(case, result, gates)
        except GateStepError as error:
            outcomes[index] = error
    return outcomes


def run_case(case: Case, runs: Path = RUNS) -> GateStep:
    outcome = run_cases([case], runs, workers=1)[0]
    if isinstance(outcome, GateStepError):
        raise outcome
    return outcome


# Channel delay

def estimate(case: Case, step: Step) -> float | None:
    """equations.channel_delay at the step's final state; a lone device has no estimate."""
    final = step.final
    if final.mobility is None:
        return None
    try:
        return equations.channel_delay(case.unit.l_um * 1e-6, final.mobility, final.overdrive)
    except equations.EquationError as error:
        raise GateStepError(f"{case.unit.label} at {case.corner}: {error}") from None


@dataclass(frozen=True)
class Fit:
    """k, and the measured time over the estimate at that k of the rises and of the falls."""

    k: float
    rises: tuple[float, ...]
    falls: tuple[float, ...]


def bare_ratio(result: GateStep, step: Step) -> float:
    """Measured time over L^2 / (mu Vov)."""
    return step.seconds / equations.channel_delay(result.case.unit.l_um * 1e-6, step.final.mobility,
                                                  step.final.overdrive, k=1.0)


def fit_constant(results: list[GateStep], corner: str = FIT_CORNER) -> Fit:
    """k as the geometric mean of measured over L^2 / (mu Vov) for a corner's stacked units."""
    pairs = [(step, bare_ratio(result, step)) for result in results if result.case.corner == corner
             for step in result.steps if step.final.mobility is not None]
    if not pairs:
        raise GateStepError(f"no stacked unit's steps at {corner} to fit")
    k = math.exp(math.fsum(math.log(ratio) for _, ratio in pairs) / len(pairs))
    return Fit(k, tuple(ratio / k for step, ratio in pairs if step.rise),
               tuple(ratio / k for step, ratio in pairs if not step.rise))


# The study

@dataclass(frozen=True)
class Candidate:
    """A unit of the matched mirror, and how many units make its input device."""

    unit: Unit
    inputs: int

    @property
    def line_units(self) -> int:
        return LINE_UNITS_PER_INPUT * self.inputs

    def unit_current(self, iin: float, keepalive: float) -> float:
        return (iin + keepalive) / self.inputs


CANDIDATES = (
    Candidate(Unit("nmos", 1, 10), 4), Candidate(Unit("nmos", 2, 100), 2),
    Candidate(Unit("nmos", 1, 200), 4), Candidate(Unit("pmos", 1, 10), 4),
    Candidate(Unit("pmos", 4, 100), 4), Candidate(Unit("pmos", 8, 100), 4),
    Candidate(Unit("pmos", 8, 200), 4),
    # the W/L and unit current of nMOS 2 x 100 um and pMOS 4 x 100 um at other lengths
    Candidate(Unit("nmos", 1, 50), 2), Candidate(Unit("nmos", 4, 200), 2),
    Candidate(Unit("pmos", 2, 50), 4),
)


def keepalive_current(path: Path = SIZING) -> float:
    """The stage's keep-alive current, its share of IREF from the sizing file."""
    try:
        share = design.load_sizing(path)["stage"]["keepalive"]
    except (design.SizingError, KeyError, TypeError) as error:
        raise GateStepError(f"{path}: no stage keep-alive ({error})") from None
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not 0 <= share < 1:
        raise GateStepError(f"{path}: keep-alive share {share!r} is no share of IREF")
    return share * IREF_A


def study_case(candidate: Candidate, corner: str, vx: float, keepalive: float) -> Case:
    currents = tuple(candidate.unit_current(iin, keepalive) for iin in STUDY_INPUTS_A)
    return Case(candidate.unit, corner, currents, vx)


def dr21_cases(vx: dict[str, float]) -> list[Case]:
    return [Case(Unit(kind, w, l), corner, DR21_CURRENTS_A, vx[corner])
            for kind, w, l, corner in DR21]


def step_of(result: GateStep, inputs: tuple[float, float]) -> Step:
    """The study step between two input currents."""
    pairs = list(zip(STUDY_INPUTS_A, STUDY_INPUTS_A[1:]))
    if inputs not in pairs:
        raise GateStepError(f"the study has no step from {inputs[0] * 1e6:g} "
                            f"to {inputs[1] * 1e6:g} uA")
    return result.steps[pairs.index(inputs)]


def window_fall(result: GateStep, index: int, window: float = DR21_WINDOW_S) -> float:
    """A step's settling time read against its current window after the step, not its DC value."""
    case = result.case
    begin = index * case.phase_s
    end = begin + window
    try:
        final = figures.value_at(list(result.time), list(result.current), end)
    except figures.FigureError as error:
        raise GateStepError(str(error)) from None
    start = result.steps[index - 1].start.current
    return settling_time(list(result.time), list(result.current), begin, end, start, final,
                         f"{case.unit.label} step {index}")


# Op-amp asks

@dataclass(frozen=True)
class Row:
    name: str
    limit_s: float
    share: float
    steps: tuple[tuple[float, float], ...]


def read_rows(root: Path = evaluate.ROOT) -> tuple[Row, Row]:
    """The decision and settling rows with their limits from the stage's locked limits."""
    path = root / "signoff" / f"{BLOCK}.limits.toml"
    try:
        specs = evaluate.spec_rows(BLOCK, root)
    except evaluate.ConfigError as error:
        raise GateStepError(str(error)) from None
    limits = {}
    for name in ("decision", "settling"):
        spec = specs.get(name, {})
        value = spec.get("max")
        number = isinstance(value, (int, float)) and not isinstance(value, bool)
        if spec.get("unit") != "us" or not number or value <= 0:
            raise GateStepError(f"{path}: row {name} has no positive limit in us")
        limits[name] = value * 1e-6
    return (Row("decision", limits["decision"], BAND, ((0.0, 2e-6), (4e-6, 2e-6))),
            Row("settling", limits["settling"], SETTLE_BAND,
                ((0.0, 4e-6), (4e-6, 0.0), (0.0, 2e-6), (4e-6, 2e-6))))


def slew_current(capacitance: float, swing: float, seconds: float) -> float:
    """Current that moves capacitance through swing in seconds."""
    if not capacitance > 0 or not swing > 0 or not seconds > 0:
        raise GateStepError(f"no slew current for {capacitance} F, {swing} V in {seconds} s")
    return capacitance * swing / seconds


def loop_bandwidth(seconds: float, share: float) -> float:
    """Unity-gain frequency of a one-pole loop that settles to share of a step in seconds."""
    if not seconds > 0 or not 0 < share < 1:
        raise GateStepError(f"no bandwidth for settling to {share} in {seconds} s")
    return math.log(1 / share) / (2 * math.pi * seconds)


def worst_channel_time(result: GateStep, row: Row) -> float:
    """The longest settling time of the row's steps, to the row's band."""
    times = [step_of(result, inputs).seconds if row.share == BAND
             else step_of(result, inputs).settle_seconds for inputs in row.steps]
    return max(times)


def largest_swing(result: GateStep, row: Row) -> float:
    return max(abs(step_of(result, inputs).final.gate - step_of(result, inputs).start.gate)
               for inputs in row.steps)


def largest_capacitance(result: GateStep) -> float:
    return max(state.capacitance for state in result.states)


@dataclass(frozen=True)
class Ask:
    """What one op-amp must give for its array to meet a row, in its share of the row's limit."""

    candidate: Candidate
    corner: str
    row: Row
    array_f: float
    swing_v: float
    channel_s: float

    @property
    def share_s(self) -> float:
        return self.row.limit_s / MIRRORS_IN_PATH

    @property
    def left_s(self) -> float:
        return self.share_s - self.channel_s

    @property
    def reachable(self) -> bool:
        return self.left_s > 0

    @property
    def slew_a(self) -> float:
        return slew_current(self.array_f, self.swing_v, SLEW_SHARE * self.left_s)

    @property
    def bandwidth_hz(self) -> float:
        return loop_bandwidth((1 - SLEW_SHARE) * self.left_s, self.row.share)


def ask(candidate: Candidate, result: GateStep, row: Row) -> Ask:
    return Ask(candidate, result.case.corner, row,
               candidate.line_units * largest_capacitance(result), largest_swing(result, row),
               worst_channel_time(result, row))



# The study's runs

@dataclass(frozen=True)
class Entry:
    candidate: Candidate
    case: Case
    outcome: GateStep | GateStepError


@dataclass(frozen=True)
class Study:
    dr21: tuple[tuple[Case, GateStep | GateStepError], ...]
    entries: tuple[Entry, ...]
    rows: tuple[Row, ...]
    vx: dict[str, float]

    def results(self) -> list[GateStep]:
        return [entry.outcome for entry in self.entries if isinstance(entry.outcome, GateStep)]

    def failures(self) -> list[str]:
        """Runs that failed, leaving out units that cannot carry their currents."""
        outcomes = [outcome for _, outcome in self.dr21] + [entry.outcome for entry in self.entries]
        return [str(outcome) for outcome in outcomes
                if isinstance(outcome, GateStepError) and not isinstance(outcome, OutOfReach)]


def run_study(corners: list[str], vx: dict[str, float] = VX, runs: Path = RUNS,
              workers: int = 3) -> Study:
    """DR21's cases and every candidate at FIT_CORNER and the given corners."""
    corners = list(dict.fromkeys([FIT_CORNER, *corners]))
    try:
        config = evaluate.load_config(BLOCK)
        for name in corners:
            config.corner(name)
    except evaluate.ConfigError as error:
        raise GateStepError(str(error)) from None
    missing = [name for name in corners + ["tt", "ss_hot"] if name not in vx]
    if missing:
        raise GateStepError(f"no VX at {', '.join(dict.fromkeys(missing))}")
    rows = read_rows()
    keepalive = keepalive_current()
    checks = dr21_cases(vx)
    pairs = [(candidate, study_case(candidate, corner, vx[corner], keepalive))
             for corner in corners for candidate in CANDIDATES]
    outcomes = run_cases(checks + [case for _, case in pairs], runs, workers)
    return Study(tuple(zip(checks, outcomes[:len(checks)])),
                 tuple(Entry(candidate, case, outcome)
                       for (candidate, case), outcome in zip(pairs, outcomes[len(checks):])),
                 rows, dict(vx))


# Record

def microseconds(seconds: float | None) -> str:
    return "" if seconds is None else f"{seconds * 1e6:.3g}"


def spread(values: list[float]) -> float:
    """Largest over smallest."""
    if not values or min(values) <= 0:
        raise GateStepError(f"no spread of {values}")
    return max(values) / min(values)


def dr21_lines(study: Study) -> list[str]:
    lines = ["| unit | corner | rise to 540 nA, us | design review | fall to 62.5 nA, us | "
             f"fall read at {DR21_WINDOW_S * 1e6:g} us | design review |",
             "|---|---|---|---|---|---|---|"]
    for case, outcome in study.dr21:
        unit = case.unit
        rise_review, fall_review = DR21[(unit.kind, unit.w_um, unit.l_um, case.corner)]
        cells = ["failed", "failed", ""]
        if isinstance(outcome, GateStep):
            rise, fall = outcome.steps
            cells = [microseconds(rise.seconds), microseconds(fall.seconds),
                     microseconds(window_fall(outcome, 2))]
        lines.append(f"| {unit.label} | {case.corner} | {cells[0]} | {microseconds(rise_review)} "
                     f"| {cells[1]} | {cells[2]} | {microseconds(fall_review)} |")
    return lines


def study_lines(study: Study) -> list[str]:
    lines = ["| unit | inputs | corner | unit current at IIN = 0, 2, 4 uA, nA | gate area, um2 | "
             "sigma_VT, mV | rise, us | fall, us | channel_delay rise, fall, us | "
             "measured / estimate | rise x sigma^2, us mV2 | fall x sigma^2, us mV2 |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in study.entries:
        unit, case = entry.candidate.unit, entry.case
        sigma_mv = unit.sigma_vt * 1e3
        currents = ", ".join(f"{current * 1e9:.4g}" for current in case.levels)
        head = (f"| {unit.label} | {entry.candidate.inputs} | {case.corner} | {currents} | "
                f"{unit.area_um2:g} | {sigma_mv:.3g} |")
        if isinstance(entry.outcome, GateStepError):
            reason = "failed"
            if isinstance(entry.outcome, OutOfReach):
                reason = "cannot carry its current"
            lines.append(head + f" {reason} | | | | | |")
            continue
        steps = step_of(entry.outcome, RISE), step_of(entry.outcome, FALL)
        estimates = [estimate(case, step) for step in steps]
        if None in estimates:
            estimate_cells = "lone device | "
        else:
            estimate_cells = (", ".join(microseconds(value) for value in estimates) + " | "
                              + ", ".join(f"{step.seconds / value:.2f}"
                                          for step, value in zip(steps, estimates)))
        times = " | ".join(microseconds(step.seconds) for step in steps)
        products = " | ".join(f"{step.seconds * 1e6 * sigma_mv ** 2:.3g}" for step in steps)
        lines.append(head + f" {times} | {estimate_cells} | {products} |")
    return lines


def family_lines(study: Study) -> list[str]:
    """time x sigma^2 of stacked units that share kind, W/L and unit current."""
    families: dict[tuple, list[GateStep]] = {}
    for result in study.results():
        unit = result.case.unit
        if unit.devices > 1:
            shape = round(unit.w_um / unit.l_um, 9)
            key = (result.case.corner, unit.kind, shape, result.case.levels)
            families.setdefault(key, []).append(result)
    lines = ["| corner | W/L | unit current at full scale, nA | units | rise x sigma^2, us mV2 | "
             "fall x sigma^2, us mV2 | largest over smallest, rise, fall |",
             "|---|---|---|---|---|---|---|"]
    for (corner, _, ratio, levels), members in families.items():
        if len(members) < 2:
            continue
        products = {}
        for direction in (RISE, FALL):
            products[direction] = [step_of(member, direction).seconds * 1e6
                                   * (member.case.unit.sigma_vt * 1e3) ** 2 for member in members]
        lines.append(f"| {corner} | 1/{1 / ratio:.3g} | {levels[-1] * 1e9:.4g} | "
                     + ", ".join(member.case.unit.label for member in members) + " | "
                     + ", ".join(f"{value:.3g}" for value in products[RISE]) + " | "
                     + ", ".join(f"{value:.3g}" for value in products[FALL]) + " | "
                     + f"{spread(products[RISE]):.3f}, {spread(products[FALL]):.3f} |")
    return lines


def asks(study: Study) -> list[Ask]:
    return [ask(entry.candidate, entry.outcome, row) for entry in study.entries
            if isinstance(entry.outcome, GateStep) for row in study.rows]


def ask_lines(found: list[Ask]) -> list[str]:
    lines = ["| unit | corner | row | line capacitance, pF | gate swing, V | channel, us | "
             "share, us | left, us | slew current, uA | loop bandwidth, MHz |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for item in found:
        slew, bandwidth = "out of reach", "out of reach"
        if item.reachable:
            slew, bandwidth = f"{item.slew_a * 1e6:.3g}", f"{item.bandwidth_hz * 1e-6:.3g}"
        lines.append(f"| {item.candidate.unit.label} | {item.corner} | {item.row.name} | "
                     f"{item.array_f * 1e12:.3g} | {item.swing_v:.3g} | "
                     f"{microseconds(item.channel_s)} | {microseconds(item.share_s)} | "
                     f"{microseconds(item.left_s)} | {slew} | {bandwidth} |")
    return lines


def reach_lines(study: Study, found: list[Ask]) -> list[str]:
    lines = []
    for entry in study.entries:
        if isinstance(entry.outcome, OutOfReach):
            reason = str(entry.outcome).split(": ", 1)[-1]
            lines.append(f"- {entry.candidate.unit.label} at {entry.case.corner}, every row: the "
                         f"unit cannot carry its current ({reason}).")
    for corner in dict.fromkeys(entry.case.corner for entry in study.entries):
        for row in study.rows:
            short = [item for item in found
                     if item.corner == corner and item.row == row and not item.reachable]
            if not short:
                continue
            named = ", ".join(f"{item.candidate.unit.label} ({microseconds(item.channel_s)} us)"
                              for item in short)
            line = (f"- {row.name} at {corner}: the channel time passes the op-amp's share of "
                    f"{microseconds(short[0].share_s)} us for {named}.")
            whole = [item.candidate.unit.label for item in short if item.channel_s >= row.limit_s]
            if whole:
                line += (f" Of these, {', '.join(whole)} take the whole "
                         f"{microseconds(row.limit_s)} us, so no split between A1 and A2 and no "
                         "slew current meets the row with them.")
            lines.append(line)
    return lines or ["- none"]


def record(study: Study, command: str) -> str:
    fit = fit_constant(study.results())
    found = asks(study)
    corners = {case.corner for case, _ in study.dr21}
    corners |= {entry.case.corner for entry in study.entries}
    vx = ", ".join(f"{volts:g} V at {name}" for name, volts in study.vx.items() if name in corners)
    keepalive = f"{keepalive_current() * 1e9:.4g} nA"
    inputs = ", ".join(f"{value * 1e6:g}" for value in STUDY_INPUTS_A)
    avt = threshold_mismatch()
    window = f"{DR21_WINDOW_S * 1e6:g} us"
    method = (
        "Each run holds one matched unit with its drain at VX by an ideal source and its source "
        "and body at the rail. A DC sweep of the same unit gives the gate voltage of each "
        f"current, and an ideal gate source then steps between them with {GATE_RISE_S * 1e9:g} ns "
        "edges, with Gear integration. A time is the time after the start of the step at which "
        f"the drain current last lies outside {100 * BAND:g} % of the step from its DC final "
        f"value. VX is {vx}.")
    currents = (
        "Each unit is one of the input units of the 1:2 mirror of the architecture's Matching "
        f"table, with the keep-alive of {keepalive}, so it carries (IIN + {keepalive}) / inputs. "
        f"The study steps IIN through {inputs} uA. The rise is the step from 0 to 4 uA and the "
        "fall the step back. sigma_VT is Avt / sqrt(W L) with the kit's "
        f"{avt['nmos'] * 1e9:g} mV um (nMOS) and {avt['pmos'] * 1e9:g} mV um (pMOS).")
    fitted = (
        f"k = {fit.k:.3g} is the geometric mean of measured time over L^2 / (mu Vov) for the "
        f"{len(fit.rises) + len(fit.falls)} steps of the stacked units at {FIT_CORNER}. Measured "
        f"over estimated lies between {min(fit.rises):.2f} and {max(fit.rises):.2f} for the "
        f"{len(fit.rises)} rises and between {min(fit.falls):.2f} and {max(fit.falls):.2f} for "
        f"the {len(fit.falls)} falls, because a rise starts from a slower state and a fall from "
        "a faster one than the final state that the estimate reads. "
        f"equations.CHANNEL_DELAY_K is {equations.CHANNEL_DELAY_K:g}.")
    bound = (
        "With t = k L^2 / (mu Vov) and sigma_VT^2 = Avt^2 / (W L), the product t sigma_VT^2 is "
        "k Avt^2 (L/W) / (mu Vov). A unit of fixed current and overdrive has a fixed W/L, so its "
        "gate area W L grows as L^2 and the product stays put. Units of one W/L at one unit "
        "current show it:")
    share = (
        "The decision and settling paths run through A1's nMOS array and then A2's pMOS array, "
        f"so each op-amp has 1/{MIRRORS_IN_PATH} of the row's limit. The channel time of its "
        "unit, the worst of the row's steps to the row's band, comes off first. Of what is left, "
        f"{100 * SLEW_SHARE:g} % goes to slewing the gate line and the rest to linear settling, "
        "which a one-pole loop of unity-gain frequency ln(1 / band) / (2 pi t) gives. The "
        f"decision row's band is {100 * BAND:g} % (15.6 nA of the 4 uA that 2 IIN moves, as the "
        "comparator sees it at 2c IIN) over the steps from 0 and from 4 uA to 2 uA. The settling "
        f"row's band is {100 * SETTLE_BAND:g} % (8 nA) over those and the steps between 0 and "
        f"4 uA. The gate line carries {LINE_UNITS_PER_INPUT} units per input unit, and a unit's "
        "capacitance is the largest over its currents of cgg with both overlaps, summed over the "
        "stack. The gate swing is the largest of the row's steps. On the steps between 0 and "
        "4 uA the output copy moves 8 uA, so 8 nA is 0.1 % of its own step there, and the loop "
        "needs ln 2 / (2 pi f) more than the table gives.")
    lines = [
        f"Generated by `{command}` at commit {evaluate.commit_name()}.", "",
        "# Gate steps on the matched units", "", method, "",
        "## The cases of design review DR21", "", *dr21_lines(study), "",
        f"The column read at {window} takes the current {window} after the step as the final "
        "value, in place of the DC value.", "",
        "## Every candidate unit", "", currents, "", *study_lines(study), "",
        "A lone 10 um device has no node inside its channel, and in the kit's quasi-static model "
        "its current follows the gate edge, so it has no channel_delay estimate.", "",
        "## The fitted constant", "", fitted, "",
        "## Time times sigma^2", "", bound, "", *family_lines(study), "",
        "Only more current per device, a higher overdrive or fewer long devices in series on the "
        "signal path lower the product.", "",
        "# Slew and loop bandwidth of A1 and A2", "", share, "", *ask_lines(found), "",
        "## Rows out of reach", "", *reach_lines(study, found), ""]
    failures = study.failures()
    if failures:
        lines += ["Failed runs:", "", *(f"- {failure}" for failure in failures), ""]
    return "\n".join(lines)
