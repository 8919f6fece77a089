"""What the sweeps share: running signoff, the rows of its configurations and plain reStructuredText tables."""

import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)

    def row(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, row(header), rule, *map(row, lines), rule]


def rows_by_figure(*paths):
    """The [[spec]] rows of the given files, keyed by BENCH.FIGURE."""
    rows = {}
    for path in paths:
        with open(ROOT / path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows.setdefault(row["figure"], []).append(row)
    return rows


def limit_text(row, unit=True):
    suffix = f" {row['unit']}" if unit and row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{suffix}"
    if "min" in row:
        return f"at least {row['min']:g}{suffix}"
    return f"at most {row['max']:g}{suffix}"


def netlist_source(config):
    """How the runs of a configuration see the blocks: drawn cells extracted, the rest schematic."""
    with open(ROOT / config, "rb") as handle:
        settings = tomllib.load(handle)
    drawn = [cell["name"] for cell in settings.get("cell", []) if cell.get("layout")]
    if not drawn:
        return "schematic runs"
    if set(settings.get("library", {}).get("cells", [])) <= set(drawn):
        return "runs with every block extracted"
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"runs with {names} extracted and the other blocks schematic"


def echo(command):
    """Run a command at the project's root, echo all it prints, and return its exit status and lines."""
    print("$ " + " ".join(command), flush=True)
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, bufsize=1)
    lines = []
    for line in process.stdout:
        print(line, end="", flush=True)
        lines.append(line.rstrip("\n"))
    return process.wait(), lines


def netlist_note(lines):
    """The netlists that signoff names on its "Not a sign-off." line, or None when it printed none."""
    return next((line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
                 for line in lines if line.startswith("Not a sign-off.")), None)
