"""The hand equations of the stage, in SI units: seconds, volts, amperes, ohms, farads and metres.

Poles are angular frequencies in rad/s. Each equation cites the thesis "Design of a current-mode
algorithmic analog-to-digital converter" (Vizcaino Martinez, 2002) or the slides "The Joy of
Circuits" (Schreier, 2013), and tests/test_equations.py checks each against an ngspice case of
tests/cases/ through bomcellsizer.equation_cases.
"""

from __future__ import annotations

import math
import re
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from bomcellsizer import spice

# An equation agrees with its simulation when their ratio lies within this factor either way.
AGREEMENT = 1.4

MISMATCH_LIB = "sg13g2_moshv_mismatch.lib"
# The kit gives its one-sigma coefficients per device in V um and in um (a share times um), and
# divides them by sqrt(m l w) in um2 (sg13g2_moshv_mod_mismatch.lib).
MISMATCH_PARAMETERS = {"nmos": ("sg13g2_hv_nmos_delvto_mm", "sg13g2_hv_nmos_factuo_mm"),
                       "pmos": ("sg13g2_hv_pmos_delvto_mm", "sg13g2_hv_pmos_factuo_mm")}
MICROMETRE = 1e-6
PARAM_LINE = re.compile(r"^\s*\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class EquationError(ValueError):
    """Inputs that an equation cannot take, or a kit file it cannot read."""


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise EquationError(f"{name} = {value} is not a positive number")


def _non_negative(**values: float) -> None:
    for name, value in values.items():
        if not math.isfinite(value) or value < 0:
            raise EquationError(f"{name} = {value} is not a number of at least 0")


# Agreement with a simulation

def ratio(equation: float, simulated: float) -> float:
    """The equation's value over the simulated one; both must be finite and of one sign."""
    if not (math.isfinite(equation) and math.isfinite(simulated)) or simulated == 0:
        raise EquationError(f"no ratio of {equation} to {simulated}")
    if equation * simulated <= 0:
        raise EquationError(f"the equation gives {equation} and the simulation {simulated}, "
                            "not of one sign")
    return equation / simulated


def agrees(equation: float, simulated: float, factor: float = AGREEMENT) -> bool:
    found = ratio(equation, simulated)
    return 1 / factor <= found <= factor


# Bandwidth of the simple and the active mirror (thesis, section 1.5)

def simple_mirror_pole(gm: float, c_pm1: float) -> float:
    """The simple mirror's pole gm2 / Cpm1 (Equations 1.17 to 1.19).

    gm is the diode-connected device's transconductance and c_pm1 all the capacitance at the
    mirror node.
    """
    _positive(gm=gm, c_pm1=c_pm1)
    return gm / c_pm1


def active_mirror_load(c_gs: float, c_gb: float, c_gd: float, open_loop_gain: float,
                       gates: int = 3) -> float:
    """Cpm2 = 3 Cgs + 3 Cgb + (1 + 1/Ao) Cgd as Equation 1.27 writes it.

    Three gates (the mirror device and a doubler's two copies) of equal devices, and the mirror
    device's Cgd seen from the amplifier's output through the Miller theorem.
    """
    _positive(c_gs=c_gs, c_gd=c_gd, open_loop_gain=open_loop_gain)
    _non_negative(c_gb=c_gb)
    if gates < 1:
        raise EquationError(f"{gates} gates")
    return gates * c_gs + gates * c_gb + (1 + 1 / open_loop_gain) * c_gd


def active_mirror_pole(gm: float, g_out: float, c_gd: float, c_pm2: float) -> float:
    """The active mirror's pole sqrt(gm2 (gds1 + gds3) / (Cgd Cpm2)), Equation 1.27.

    g_out is the amplifier's output conductance (gds1 + gds3 of the thesis's Figure 2.1) and
    c_pm2 the amplifier's load, the capacitance on the mirror gates.
    """
    _positive(gm=gm, g_out=g_out, c_gd=c_gd, c_pm2=c_pm2)
    return math.sqrt(gm * g_out / (c_gd * c_pm2))


def active_mirror_pole_thesis(gm: float, g_out: float, c_gd: float, c_gs: float, c_gb: float,
                              open_loop_gain: float, gates: int = 3) -> float:
    """Equation 1.27 with Cpm2 = 3 Cgs + 3 Cgb + (1 + 1/Ao) Cgd."""
    return active_mirror_pole(gm, g_out, c_gd,
                              active_mirror_load(c_gs, c_gb, c_gd, open_loop_gain, gates))


def active_mirror_natural_frequency(gm: float, gds: float, g_amp: float, g_out: float,
                                    c_gd: float, c_drain: float, c_gate: float) -> float:
    """Natural frequency of the active mirror from the nodal equations; not the thesis's.

    The amplifier is a transconductor g_amp with output conductance g_out, so Ao = g_amp / g_out.
    The input node (the mirror device's drain) carries c_drain to ground and Cgd to the gate
    node, which carries c_gate to ground. The determinant of the two nodes gives
    wn^2 = (gm g_amp + gds g_out) / (Cgd c_gate + c_drain (c_gate + Cgd)).

    Equation 1.27 takes the Miller current of Cgd at the input as Ao Cgd s vi, with the DC gain
    Ao in place of A(s) and the sign of an inverting amplifier, while the drain-to-gate gain of
    an active mirror is non-inverting. Its input node therefore has Ao Cgd where the circuit has
    Cgd + c_drain, and it falls short by about sqrt(Ao Cgd / (Cgd + c_drain)).
    """
    _positive(gm=gm, g_amp=g_amp, g_out=g_out, c_gd=c_gd, c_gate=c_gate)
    _non_negative(gds=gds, c_drain=c_drain)
    return math.sqrt((gm * g_amp + gds * g_out)
                     / (c_gd * c_gate + c_drain * (c_gate + c_gd)))


# Harmonic distortion (thesis, section 1.6)

def harmonic_distortion(vm: float, vi: float, vt: float) -> float:
    """Second-harmonic distortion Vm / (4 (VI - VT)) of a square-law device (Equation 1.32)."""
    _positive(vm=vm)
    if not (math.isfinite(vi) and math.isfinite(vt)) or vi <= vt:
        raise EquationError(f"VI = {vi} V is not above VT = {vt} V")
    return vm / (4 * (vi - vt))


# Mismatch (thesis, Equation 1.3, with the kit's coefficients)

@dataclass(frozen=True)
class Mismatch:
    """One-sigma mismatch of one device: avt in V m and abeta in m, each over sqrt(W L)."""

    kind: str
    avt: float
    abeta: float


def mismatch_path(kit: str = spice.KIT) -> Path:
    return spice.models_dir(kit) / MISMATCH_LIB


def read_mismatch(kit: str = spice.KIT) -> dict[str, Mismatch]:
    """The kit's threshold and current-factor coefficients of sg13_hv_nmos and sg13_hv_pmos."""
    path = mismatch_path(kit)
    try:
        text = path.read_text()
    except OSError as error:
        raise EquationError(f"{path}: cannot read the kit's mismatch file ({error.strerror})") \
            from None
    wanted = {name for names in MISMATCH_PARAMETERS.values() for name in names}
    values: dict[str, float] = {}
    for number, line in spice.joined_lines(text):
        mentioned = sorted(name for name in wanted if name in line.lower())
        if not mentioned or line.lstrip().startswith("*"):
            continue
        match = PARAM_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            raise EquationError(f"{path}:{number}: {line.strip()!r} is no .param line of "
                                f"{mentioned[0]}")
        name, field_text = match.group(1).lower(), match.group(2)
        try:
            value = float(field_text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or value <= 0:
            raise EquationError(f"{path}:{number}: {name} = {field_text} is no positive number")
        if name in values:
            raise EquationError(f"{path}:{number}: {name} is set twice")
        values[name] = value
    missing = sorted(wanted - values.keys())
    if missing:
        raise EquationError(f"{path}: no {', '.join(missing)}")
    return {kind: Mismatch(kind, values[vt] * MICROMETRE, values[beta] * MICROMETRE)
            for kind, (vt, beta) in MISMATCH_PARAMETERS.items()}


def device_current_sigma(mismatch: Mismatch, gm_over_id: float, w: float, l: float) -> float:
    """A device's one-sigma relative current error at its operating point.

    sqrt((Abeta / sqrt(W L))^2 + (gm/ID Avt / sqrt(W L))^2). A series stack of units counts as
    one device of the stack's total W and L.
    """
    _positive(gm_over_id=gm_over_id, w=w, l=l)
    root_area = math.sqrt(w * l)
    return math.hypot(mismatch.abeta / root_area, gm_over_id * mismatch.avt / root_area)


def mirror_ratio_sigma(input_sigma: float, input_units: int, output_sigma: float,
                       output_units: int) -> float:
    """One-sigma relative error of the ratio of m input units to n output units.

    The two sides add in quadrature, each the mean of its independent units:
    sqrt(sigma_in^2 / m + sigma_out^2 / n).
    """
    _non_negative(input_sigma=input_sigma, output_sigma=output_sigma)
    if input_units < 1 or output_units < 1:
        raise EquationError(f"{input_units} input and {output_units} output units")
    return math.sqrt(input_sigma ** 2 / input_units + output_sigma ** 2 / output_units)


def mirror_error_sigma(mismatch: Mismatch, w: float, l: float, input_units: int,
                       output_units: int, gm_over_id_input: float,
                       gm_over_id_output: float) -> float:
    """Pelgrom estimate of a mirror's ratio error sigma, each side with its own gm/ID."""
    return mirror_ratio_sigma(device_current_sigma(mismatch, gm_over_id_input, w, l),
                              input_units,
                              device_current_sigma(mismatch, gm_over_id_output, w, l),
                              output_units)


def thesis_mirror_error(beta_error: float, vt_error: float, beta: float, current: float) -> float:
    """Equation 1.3 as the thesis writes it: Delta beta / beta - Delta VT sqrt(2 beta / I).

    A strong-inversion form: sqrt(2 beta / I) is the square law's gm/ID.
    """
    _positive(beta=beta, current=current)
    return beta_error - vt_error * math.sqrt(2 * beta / current)


def thesis_mirror_sigma(mismatch: Mismatch, w: float, l: float, input_units: int,
                        output_units: int, beta: float, current: float) -> float:
    """The sigma of Equation 1.3 for an m:n mirror of units with the square law's beta.

    beta and current are per unit. This is mirror_error_sigma with gm/ID = sqrt(2 beta / I) on
    both sides.
    """
    _positive(beta=beta, current=current)
    square_law_gm_over_id = math.sqrt(2 * beta / current)
    return mirror_error_sigma(mismatch, w, l, input_units, output_units,
                              square_law_gm_over_id, square_law_gm_over_id)


# Finite output impedance (thesis, Equations 1.13 to 1.15)

def finite_impedance_error(gm: float, ro: float, gain: float = 1.0) -> float:
    """The share of a source's current lost in its own ro, 1 / (A gm ro) (Equations 1.13 to 1.15).

    gm is the mirror device's and ro the source's output resistance; A = 1 is the simple mirror.
    """
    _positive(gm=gm, ro=ro, gain=gain)
    return 1 / (gain * gm * ro)


def finite_impedance_error_exact(gm: float, ro: float, gain: float = 1.0) -> float:
    """Equation 1.15 before its approximation: (1 / (A gm)) / (ro + 1 / (A gm))."""
    _positive(gm=gm, ro=ro, gain=gain)
    input_resistance = 1 / (gain * gm)
    return input_resistance / (ro + input_resistance)


# Source rails (The Joy of Circuits, part 3, "Debugging")

def string_far_drop(legs: int, r: float, current: float) -> float:
    """The slides' estimate (n^2 / 2) r I of the drop at the far leg of a string."""
    _check_legs(legs)
    _positive(r=r)
    return legs ** 2 / 2 * r * current


def string_far_drop_exact(legs: int, r: float, current: float) -> float:
    """The far leg's drop n (n + 1) / 2 r I of n equal legs on a string of equal segments."""
    _check_legs(legs)
    _positive(r=r)
    return legs * (legs + 1) / 2 * r * current


def tree_drop(r_branch: float, current: float) -> float:
    """The drop at a leg of a tree, where each leg has its own equal branch."""
    _positive(r_branch=r_branch)
    return r_branch * current


def _check_legs(legs: int) -> None:
    if legs < 1:
        raise EquationError(f"{legs} legs")


def _per_leg(name: str, values: float | Sequence[float], legs: int) -> list[float]:
    listed = [values] * legs if isinstance(values, (int, float)) else list(values)
    if len(listed) != legs:
        raise EquationError(f"{len(listed)} {name} for {legs} legs")
    _non_negative(**{f"{name}[{index}]": value for index, value in enumerate(listed)})
    return listed


def _finite_currents(currents: Sequence[float]) -> None:
    for index, current in enumerate(currents):
        if not math.isfinite(current):
            raise EquationError(f"currents[{index}] = {current}")


def string_drops(currents: Sequence[float], r: float | Sequence[float]) -> list[float]:
    """The drop at each leg of a string, the entry first.

    Leg k draws currents[k] and segment k joins it to leg k - 1 (segment 0 to the entry); each
    segment carries the current of all legs beyond it. r is one segment resistance or one a leg.
    """
    _check_legs(len(currents))
    _finite_currents(currents)
    segments = _per_leg("segment resistances", r, len(currents))
    drops = []
    drop = 0.0
    beyond = math.fsum(currents)
    for current, resistance in zip(currents, segments):
        drop += resistance * beyond
        drops.append(drop)
        beyond -= current
    return drops


def tree_drops(currents: Sequence[float], r_branch: float | Sequence[float]) -> list[float]:
    """The drop at each leg of a tree, each leg on its own branch."""
    _check_legs(len(currents))
    _finite_currents(currents)
    branches = _per_leg("branch resistances", r_branch, len(currents))
    return [resistance * current for current, resistance in zip(currents, branches)]


def worst_leg(drops: Sequence[float]) -> tuple[int, float]:
    """The leg with the largest drop in magnitude, by index, and its drop; the first of a tie."""
    if not drops:
        raise EquationError("no legs")
    index = max(range(len(drops)), key=lambda leg: abs(drops[leg]))
    return index, drops[index]


# Channel delay of a long stack (design review DR21)

# Fitted on the ss_hot gate steps of runs/adc_stage_gatestep.md, where the fit and its spread are
# recorded.
CHANNEL_DELAY_K = 1.12


def channel_delay(length: float, mobility: float, overdrive: float,
                  k: float = CHANNEL_DELAY_K) -> float:
    """Time k L^2 / (mu Vov) for a stacked unit's drain current to settle after an ideal gate step.

    L is the stack's whole length. Vov is VGS - VT of the device at the rail, the stack's own
    overdrive, and mu is that device's effective mobility gds Ld / (W Cox (Vov - VDS)), with Ld
    its own length. Both are read at the operating point of the current that the step ends at
    (bomcellsizer.gatestep takes them from the PSP values vgt, vds and gds). The device at the
    foot of a stack sits in deep triode, where gds is its channel conductance. k is fitted to
    settling within 0.39 % of the step.
    """
    _positive(length=length, mobility=mobility, overdrive=overdrive, k=k)
    return k * length ** 2 / (mobility * overdrive)
