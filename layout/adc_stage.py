"""KLayout generator of the adc_stage cell, run from the repository root."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "layout")]

from bomcellsizer.design import block_circuit  # noqa: E402
import row_layout  # noqa: E402

SIZING = ROOT / "designs/adc_stage/sizing.toml"
GDS = ROOT / "build/gds/adc_stage.gds"

# Signal current flows left to right so that stages abut in a row.
SIDES = {"IIN": "left", "IREF": "left", "IOUT": "right", "D": "right"}


def mirrors(group: str) -> bool:
    return group.startswith("mirror")


circuit = block_circuit("adc_stage", SIZING)
plan = row_layout.write(circuit, GDS, SIDES, mirrors)
print(f"adc_stage: {len(circuit.devices)} devices in {len(plan.rows)} rows, "
      f"{plan.width / 1000:.2f} x {plan.height / 1000:.2f} um, written to {GDS.relative_to(ROOT)}")
