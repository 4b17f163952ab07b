"""Benches of a block rendered for a corner and a netlist, run, and read as figures."""

from __future__ import annotations

import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bomcellsizer import spice

ROOT = Path(__file__).resolve().parent.parent
RUNS = Path("build/runs")
SEED = 1

# Lines that signoff drops from a deck because it supplies them itself.
SUPPLIED = re.compile(r"^\s*\.(lib|include|inc)\b", re.IGNORECASE)
# Lines that would override what signoff supplies.
REFUSED = re.compile(r"^\s*\.(temp\b|option\w*\s.*\btemp\s*=|param\s+vdd\s*=)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class ConfigError(ValueError):
    """A signoff configuration or limits file that the runner cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: str | None
    figures: tuple[str, ...]


@dataclass(frozen=True)
class Config:
    kit: str
    corners: tuple[Corner, ...]
    benches: dict[str, Bench]

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"no corner {name}, only {', '.join(c.name for c in self.corners)}")

    def bench(self, name: str) -> Bench:
        if name not in self.benches:
            raise ConfigError(f"no bench {name}, only {', '.join(self.benches)}")
        return self.benches[name]


def _load_toml(path: Path) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ConfigError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from error


def spec_rows(block: str, root: Path = ROOT) -> dict[str, dict]:
    """The rows of signoff/BLOCK.limits.toml by name."""
    path = root / "signoff" / f"{block}.limits.toml"
    try:
        return {spec["name"]: spec for spec in tomllib.loads(path.read_text()).get("spec", [])}
    except OSError as error:
        raise ConfigError(f"{path}: cannot read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ConfigError(f"{path}: not a limits file ({error})") from None


def load_config(block: str, root: Path = ROOT) -> Config:
    """The kit, corners and benches of signoff/BLOCK.toml and the limits it includes."""
    path = root / "signoff" / f"{block}.toml"
    config = _load_toml(path)
    if "include" not in config:
        raise ConfigError(f"{path}: includes no limits file")
    limits_path = root / config["include"]
    limits = _load_toml(limits_path)

    try:
        corners = tuple(Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                               c["res"], c["cap"]) for c in limits["corner"])
        kit = limits["kit"]
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{limits_path}: incomplete corner or kit ({error})") from error
    specs = limits.get("spec", []) + config.get("spec", [])

    benches = {}
    for entry in config.get("bench", []):
        if "deck" not in entry:
            continue
        name = entry["name"]
        figures = tuple(spec["figure"].split(".", 1)[1] for spec in specs
                        if spec.get("figure", "").startswith(f"{name}."))
        benches[name] = Bench(name, root / entry["deck"], entry.get("post"),
                              tuple(dict.fromkeys(figures)))
    return Config(kit, corners, benches)


def corner_header(corner: Corner, kit: str) -> list[str]:
    models = spice.models_dir(kit)
    return [
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}",
        f".option seed={SEED}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def render(deck: str, corner: Corner, netlist: Path, kit: str, cells: tuple[str, ...]) -> str:
    """The deck as signoff renders it: its own models and cells dropped, the corner's supplied."""
    lines = deck.splitlines()
    if not lines or not lines[0].strip():
        raise ConfigError("a deck starts with its title line")
    body = []
    dropping = False
    for number, line in enumerate(lines[1:], start=2):
        subckt = SUBCKT.match(line)
        if subckt and subckt.group(1).lower() in {cell.lower() for cell in cells}:
            dropping = True
        if dropping:
            dropping = not ENDS.match(line)
            continue
        if SUPPLIED.match(line):
            continue
        if REFUSED.match(line):
            raise ConfigError(f"deck line {number} sets what signoff supplies: {line.strip()}")
        body.append(line)
    header = corner_header(corner, kit) + [f".include {Path(netlist).resolve()}"]
    return "\n".join([lines[0], *header, *body]) + "\n"


def job(block: str, bench: Bench, corner: Corner, netlist: Path, config: Config,
        root: Path = ROOT, runs: Path | None = None) -> spice.Job:
    folder = (runs or root / RUNS) / block / bench.name / corner.name
    try:
        deck = bench.deck.read_text()
    except OSError as error:
        raise ConfigError(f"{bench.deck}: cannot read ({error.strerror})") from error
    post_env = {
        "SIGNOFF_CORNER": corner.name,
        "SIGNOFF_PROCESS": corner.process,
        "SIGNOFF_VDD": f"{corner.vdd:g}",
        "SIGNOFF_TEMP": f"{corner.temp:g}",
        "SIGNOFF_RES": corner.res,
        "SIGNOFF_CAP": corner.cap,
    }
    return spice.Job(folder, render(deck, corner, netlist, config.kit, (block,)),
                     expect=bench.figures, kit=config.kit, post=bench.post, post_cwd=root,
                     post_env=post_env)


def evaluate(block: str, bench_names: list[str], corner_names: list[str] | None = None,
             netlist: Path | None = None, workers: int | None = None, root: Path = ROOT,
             runs: Path | None = None) -> list[tuple[str, Corner, spice.Result | spice.SpiceError]]:
    """Runs each bench at each corner; a failed run comes back as its SpiceError."""
    config = load_config(block, root)
    netlist = Path(netlist) if netlist else root / "build/netlist" / f"{block}.spice"
    if not netlist.is_file():
        raise ConfigError(f"{netlist}: no netlist, run 'bomcellsizer netlist {block}' first")
    corners = [config.corner(name) for name in corner_names] if corner_names else config.corners
    cases = [(config.bench(name), corner) for name in bench_names for corner in corners]
    jobs = [job(block, bench, corner, netlist, config, root, runs) for bench, corner in cases]
    outcomes = spice.run_many(jobs, workers)
    return [(bench.name, corner, outcome) for (bench, corner), outcome in zip(cases, outcomes)]


def commit_name(root: Path = ROOT) -> str:
    """The checked-out commit, and whether the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ConfigError(f"{root}: no git commit to name in the record ({error})") from None
    return f"{head} with uncommitted changes" if changed else head
