"""Yosys maps a small design with a written library, and every storage element lands on its cells."""

import json
import subprocess
from pathlib import Path

from . import EmberError


class MappingError(EmberError):
    pass


def yosys_script(design, top, liberty, stat, clock_gate=False):
    """Synthesis, then (with `clock_gate`) one integrated clock gate per group of enabled flops, taken from
    the library by its clock_gating_integrated_cell and clock_gate pin attributes, then the flops."""
    gating = f"clockgate -liberty {liberty}; " if clock_gate else ""
    return (f"read_verilog {design}; synth -top {top}; {gating}dfflibmap -liberty {liberty}; opt_clean; "
            f"tee -q -o {stat} stat -json")


def cell_counts(stat_path):
    """Cells by type of the whole design, from the JSON that Yosys's stat -json writes."""
    path = Path(stat_path)
    if not path.exists():
        raise MappingError(f"Yosys wrote no statistics ({path})")
    try:
        counts = json.loads(path.read_text())["design"]["num_cells_by_type"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise MappingError(f"{path} does not hold the design's cells by type ({error})") from None
    return {str(name): int(count) for name, count in counts.items()}


def judge(counts, expected):
    """Exactly the expected library cells, and no generic cell left unmapped."""
    generic = {name: count for name, count in counts.items() if name.startswith("$")}
    if generic:
        raise MappingError("cells left unmapped: " + ", ".join(f"{name} x{count}" for name, count in sorted(generic.items())))
    if counts != expected:
        raise MappingError(f"mapped cells {counts} differ from the expected {expected}")


def map_design(design, top, liberty, expected, work="build/mapping", clock_gate=False):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    stat = work / f"{top}.stat.json"
    stat.unlink(missing_ok=True)
    result = subprocess.run(["yosys", "-q", "-l", str(work / f"{top}.yosys.log"), "-p",
                             yosys_script(design, top, liberty, stat, clock_gate)], capture_output=True, text=True)
    if result.returncode != 0:
        raise MappingError(f"yosys exited with {result.returncode} on {design} with {liberty}: "
                           + (result.stderr or result.stdout).strip()[-400:])
    counts = cell_counts(stat)
    judge(counts, expected)
    return counts
