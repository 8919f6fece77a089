"""Spread of the offset and of the stage figures over fixed-seed mismatch samples.

Writes doc/mismatch.rst. Exits non-zero when a sample failed or left a figure out.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from restable import echo, limit_text, netlist_note, netlist_source, rows_by_figure, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gainstage.toml"
LIMITS = "signoff/gainstage.limits.toml"
DOC = "doc/mismatch.rst"

# the stage bench at the specification's setting alone; its other rows' settings would add a run
# folder to every sample
STAGE_SETTING = ("gain=4", "hold=4", "iref=1u", "period=10u", "gain_after=4")

OFFSET_FIGURES = {"offset_mv": "mV"}
STAGE_FIGURES = {"gain": "V/V", "wake_vod_pct": "%", "wake_vocm_mv": "mV", "vocm_half_mv": "mV"}
STAGE_OPTIONAL = {"gain_step": "V/V"}

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


def outside(samples, row):
    data = np.asarray(samples, dtype=float)
    low = data < row["min"] if "min" in row else np.zeros(data.shape, bool)
    high = data > row["max"] if "max" in row else np.zeros(data.shape, bool)
    return int(np.count_nonzero(low | high))


def run(command):
    """Echo what signoff prints and return its exit status, its lines and its netlist note."""
    status, lines = echo(command)
    return status, lines, netlist_note(lines)


def printed_figures(folder):
    """Figures that the deck and its post printed in one run folder."""
    figures = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures


def elsewhere(names, setting):
    """Rows among names whose own settings differ from the pinned setting, so that signoff's
    verdict on them at that setting says nothing of the row."""
    with open(ROOT / CONFIG, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    pinned = dict(item.split("=", 1) for item in setting)
    own = set()
    for name in names:
        at = rows.get(name, {}).get("at", {})
        if any(key in pinned and str(value) != pinned[key] for key, value in at.items()):
            own.add(name)
    return own


def collect(out, bench, count, required, optional):
    """Per-sample values of each figure, and the samples that failed with their reasons."""
    values = {name: [] for name in (*required, *optional)}
    failed = []
    for number in range(1, count + 1):
        folders = sorted((ROOT / out / "spec" / bench).glob(f"*_sample_{number}"))
        if len(folders) != 1:
            failed.append((number, f"{len(folders)} run folders found, one expected"))
            continue
        figures = printed_figures(folders[0])
        missing = [name for name in required if not np.isfinite(figures.get(name, np.nan))]
        if missing:
            failed.append((number, f"{', '.join(missing)} not printed, see {folders[0].relative_to(ROOT)}"))
            continue
        for name in values:
            if name in figures and np.isfinite(figures[name]):
                values[name].append(figures[name])
    return values, failed


def nominal(out, bench, corner):
    """Figures of the run without mismatch at the corner, named by the corner and any settings."""
    folders = [folder for folder in sorted((ROOT / out / "spec" / bench).glob(f"{corner}*"))
               if folder.is_dir() and "_sample_" not in folder.name
               and (folder.name == corner or folder.name.startswith(f"{corner}_"))]
    return printed_figures(folders[0]) if len(folders) == 1 else {}


def spread(samples):
    data = np.asarray(samples, dtype=float)
    sigma = data.std(ddof=1) if data.size > 1 else np.nan
    return data.size, data.mean(), sigma, data.min(), data.max()


def number(value):
    return "" if value is None or not np.isfinite(value) else f"{value:.4g}"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--offset-samples", type=int, default=300, help="samples of the offset bench (default 300)")
    parser.add_argument("--stage-samples", type=int, default=30, help="samples of the stage bench at tt (default 30)")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="simulations at once (default 4)")
    parser.add_argument("--doc", default=DOC, help=f"table to write (default {DOC})")
    options = parser.parse_args(argv)
    if options.offset_samples < 2 or options.stage_samples < 2:
        parser.error("a spread needs two samples or more of each bench")

    runs = [
        ("offset", options.offset_samples, OFFSET_FIGURES, {}, "build/mismatch/offset",
         ["signoff", "sim", CONFIG, "offset", "--samples", str(options.offset_samples)]),
        ("stage", options.stage_samples, STAGE_FIGURES, STAGE_OPTIONAL, "build/mismatch/stage",
         ["signoff", "sim", CONFIG, "stage", "--corner", "tt", "--samples", str(options.stage_samples),
          *[argument for setting in STAGE_SETTING for argument in ("--at", setting)]]),
    ]

    limits = rows_by_figure(LIMITS, CONFIG)
    sections, problems, notes = [], [], []
    for bench, count, required, optional, out, command in runs:
        command = command + ["-j", str(options.jobs), "--out", out]
        text = " ".join(command)
        status, lines, netlists = run(command)
        notes.append((text, netlists or "not reported", status))
        verdicts = [line for line in lines if line.startswith("row ")]

        values, failed = collect(out, bench, count, required, optional)
        for sample, reason in failed:
            problems.append((bench, str(sample), reason))
        missed = [line.split()[1].rstrip(",") for line in verdicts if ", missed" in line]
        foreign = elsewhere(missed, STAGE_SETTING) if bench == "stage" else set()
        if status != 0 and not failed and not (missed and set(missed) <= foreign):
            problems.append((bench, "", f"signoff exited with {status}"))

        reference = nominal(out, bench, "tt")
        rows = []
        for name, unit in (*required.items(), *optional.items()):
            # a sigma row is judged on the spread, so its samples are not counted one by one
            listed = [row for row in limits.get(f"{bench}.{name}", [])
                      if "corners" not in row or "tt" in row["corners"]]
            each = [row for row in listed if row.get("statistic") is None]
            limit = "; ".join(dict.fromkeys(
                limit_text(row, unit=False) + (f" ({row['statistic']})" if row.get("statistic") else "") for row in listed))
            if not values[name]:
                if name in required:
                    rows.append((name, unit, limit, "", "", "", "", "", "", "", "failed"))
                continue
            size, mean, sigma, low, high = spread(values[name])
            beyond = str(max(outside(values[name], row) for row in each)) if each else ""
            rows.append((name, unit, limit, number(reference.get(name)), number(mean), number(sigma),
                         number(low), number(high), f"{size} of {count}", beyond,
                         "failed" if size < count else "complete"))
        sampled = any("samples" in row for name in required for row in limits.get(f"{bench}.{name}", []))
        sections.append((bench, text, rows, verdicts, sampled, sorted(foreign)))

    source = netlist_source(CONFIG)

    lines = [
        f".. generated by tools/mismatch.py from {source}, rerun make mismatch to update",
        "",
        "Mismatch spread",
        "===============",
        "",
        "Each sample is one fixed-seed draw of the kit's device mismatch, and sample N always uses seed N.",
        "The offset bench runs at tt, as its row does, and is referred to the input through the nominal",
        "capacitor ratio. The stage bench runs at tt and gain 4, and its nominal run without mismatch is given beside",
        "the spread. Sigma is the sample standard deviation. Outside counts the samples beyond the limit",
        "of the figure's row, where the row judges every sample rather than a statistic. A sample that",
        "failed, or left out a figure, is listed below and makes its row read failed.",
        "",
    ]
    titles = {"offset": "Input-referred offset", "stage": "Stage figures at tt"}
    for bench, text, rows, verdicts, sampled, foreign in sections:
        title = titles[bench]
        lines += [title, "-" * len(title), "", f"``{text}``", ""]
        lines += table(["Figure", "Unit", "Limit", "Nominal", "Mean", "Sigma", "Min", "Max", "Samples",
                        "Outside", "Status"], rows)
        if verdicts:
            judged = "the samples" if sampled else "the nominal run, because its rows have no samples"
            lines += ["", f"signoff judged its rows on {judged}:", ""]
            lines += [f"    {verdict}" for verdict in verdicts]
        if foreign:
            lines += ["", "Rows of another setting, judged here at the pinned one where they do not apply (the",
                      f"sign-off run judges them at their own): {', '.join(foreign)}."]
        lines.append("")
    lines += ["Netlists", "--------", ""]
    lines += table(["Command", "Netlists as signoff reported them", "Exit"],
                   [(f"``{text}``", note, str(status)) for text, note, status in notes])
    lines += ["", "Failures", "--------", ""]
    if problems:
        lines += table(["Bench", "Sample", "Reason"], problems)
    else:
        lines.append("Every sample ran and printed its figures.")

    path = ROOT / options.doc
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")

    for bench, text, rows, _, _, _ in sections:
        for row in rows:
            print(f"{bench}.{row[0]}: mean {row[4]}, sigma {row[5]}, min {row[6]}, max {row[7]} {row[1]}"
                  f" ({row[8]} samples, nominal {row[3] or 'not run'}, limit {row[2] or 'none'},"
                  f" outside {row[9] or '-'})")
    for bench, sample, reason in problems:
        print(f"failed: {bench} sample {sample or '-'}: {reason}")
    print(f"table in {options.doc}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
