"""Offset, noise and distortion of every gain setting at tt, each setting at its own rate and reference.

Writes doc/modes.rst. Exits non-zero when a run failed or left a figure out.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from restable import netlist_note, netlist_source, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gainstage.toml"
DOC = "doc/modes.rst"
CORNER = "tt"

# name, gain, clock period, reference current, and whether the thd bench runs
SETTINGS = (
    ("gain 1", 1, "10u", "1u", True),
    ("gain 2", 2, "10u", "1u", False),
    ("gain 4", 4, "10u", "1u", False),
    ("gain 8", 8, "20u", "1u", True),
    ("PPG burst", 2, "5u", "1.35u", False),
)

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


def seconds(text):
    return float(text.rstrip("u")) * 1e-6


def amperes(text):
    return float(text.rstrip("u")) * 1e-6


def tag(name):
    return name.replace(" ", "_").lower()


def figures(folder):
    """Figures that the post of one run printed."""
    log = folder / "post.log"
    values = {}
    if not log.is_file():
        return values
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def setting_of(folder):
    """Name and value pairs of the setting.txt that the deck wrote, or None when it is missing."""
    path = folder / "setting.txt"
    if not path.is_file():
        return None
    words = path.read_text().split()
    try:
        return {name: float(value) for name, value in zip(words[::2], words[1::2])}
    except ValueError:
        return None


def setting_error(folder, gain, period, iref, keys):
    """Why a run folder does not hold the setting that was asked for, or None when it does."""
    written = setting_of(folder)
    if written is None:
        return f"no readable setting.txt in {folder}"
    wanted = {"gain": float(gain), "period": seconds(period), "iref": amperes(iref)}
    for key in keys:
        if key not in written or not np.isclose(written[key], wanted[key], rtol=1e-6, atol=0):
            return f"{key} of the run is {written.get(key)}, {wanted[key]:g} was asked for"
    return None


def folders(out, bench):
    """The nominal run folder (or None) and the sample folders by number, of one bench."""
    base = ROOT / out / "spec" / bench
    nominal, samples = None, {}
    for folder in sorted(base.glob(f"{CORNER}*")) if base.is_dir() else []:
        match = SAMPLE.search(folder.name)
        if match:
            samples[int(match.group(1))] = folder
        elif folder.is_dir():
            nominal = folder
    return nominal, samples


def simulate(command):
    """Run one signoff command at the project's root, and return its exit status and lines."""
    process = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print("$ " + " ".join(command) + "\n" + process.stdout, end="", flush=True)
    return process.returncode, process.stdout.splitlines()


class Report:
    def __init__(self):
        self.runs, self.rows, self.failures = [], [], []

    def add(self, command, status, lines):
        label = f"R{len(self.runs) + 1}"
        self.runs.append((label, " ".join(command), netlist_note(lines) or "not reported", str(status)))
        return label

    def fail(self, setting, what, reason, label):
        self.failures.append((setting, what, reason, label))


def number(value, digits=4):
    return "" if value is None or not np.isfinite(value) else f"{value:.{digits}g}"


def commands(name, gain, period, iref, with_thd, count):
    """The signoff commands of one setting: offset over the samples, thd and noise without mismatch.

    Every command runs on one core, so that two commands share the machine. The noise deck has
    no clock, and signoff refuses a parameter that a deck never uses.
    """
    base = f"build/modes/{tag(name)}"
    clock = ["--at", f"gain={gain}", "--at", f"period={period}", "--at", f"iref={iref}"]
    runs = {"offset": ["signoff", "sim", CONFIG, "offset", "--corner", CORNER, "--samples", str(count),
                       *clock, "-j", "1", "--out", f"{base}_offset"],
            "noise": ["signoff", "sim", CONFIG, "noise", "--corner", CORNER, "--samples", "0",
                      "--at", f"gain={gain}", "--at", f"iref={iref}", "-j", "1", "--out", f"{base}_noise"]}
    if with_thd:
        runs["thd"] = ["signoff", "sim", CONFIG, "thd", "--corner", CORNER, "--samples", "0",
                       *clock, "-j", "1", "--out", f"{base}_thd"]
    return runs


def measure(report, name, gain, period, iref, with_thd, count, results):
    out = f"build/modes/{tag(name)}_offset"
    noise_out = f"build/modes/{tag(name)}_noise"
    thd_out = f"build/modes/{tag(name)}_thd"
    labels = {}
    for bench, (command, status, lines) in results.items():
        labels[bench] = report.add(command, status, lines)
    label, status = labels["offset"], results["offset"][1]
    noise_label, noise_status = labels["noise"], results["noise"][1]
    row = {"name": name, "gain": gain, "period": period, "iref": iref, "label": ", ".join(labels.values())}

    # offset over the mismatch samples
    _, samples = folders(out, "offset")
    offsets = []
    for number_ in range(1, count + 1):
        folder = samples.get(number_)
        if folder is None:
            report.fail(name, f"offset sample {number_}", f"no run folder (signoff exited with {status})", label)
            continue
        problem = setting_error(folder, gain, period, iref, ("gain", "period", "iref"))
        value = figures(folder).get("offset_mv")
        if problem:
            report.fail(name, f"offset sample {number_}", problem, label)
        elif value is None or not np.isfinite(value):
            report.fail(name, f"offset sample {number_}", "offset_mv not printed", label)
        else:
            offsets.append(value)
    row["offsets"] = offsets

    # noise estimate at the setting's capacitors
    nominal, _ = folders(noise_out, "noise")
    row["noise"] = {}
    if nominal is None:
        report.fail(name, "noise run", f"no run folder (signoff exited with {noise_status})", noise_label)
    else:
        problem = setting_error(nominal, gain, period, iref, ("gain", "iref"))
        values = figures(nominal)
        missing = [key for key in ("noise_uv", "noise_ota_uv", "noise_ktc_uv") if key not in values]
        if problem:
            report.fail(name, "noise run", problem, noise_label)
        elif missing:
            report.fail(name, "noise run", f"{', '.join(missing)} not printed", noise_label)
        else:
            row["noise"] = values

    # distortion of the 1.2 Vpp output
    row["thd"] = None
    if with_thd:
        label, status = labels["thd"], results["thd"][1]
        nominal, _ = folders(thd_out, "thd")
        if nominal is None:
            report.fail(name, "thd run", f"no run folder (signoff exited with {status})", label)
        else:
            problem = setting_error(nominal, gain, period, iref, ("gain", "period", "iref"))
            values = figures(nominal)
            if problem:
                report.fail(name, "thd run", problem, label)
            elif "thd_db" not in values or "vod_pp_v" not in values:
                report.fail(name, "thd run", "thd_db or vod_pp_v not printed", label)
            else:
                row["thd"] = values
    report.rows.append(row)


def offset_cells(row, count):
    data = np.asarray(row["offsets"], dtype=float)
    if data.size < 2:
        return ["failed", "", "", "", f"{data.size} of {count}"]
    size = f"{data.size} of {count}" + ("" if data.size == count else ", failed")
    return [number(data.std(ddof=1)), number(data.mean()), number(data.min()), number(data.max()), size]


def write(report, count, path):
    source = netlist_source(CONFIG)
    lines = [
        f".. generated by tools/modes.py from {source}, rerun make modes to update",
        "",
        "Gain settings at tt",
        "===================",
        "",
        "Each setting was simulated at tt by signoff sim with its gain, clock period and reference",
        "current given by ``--at``. The gain pins select the setting in the offset and thd benches, and",
        "the noise bench drives the mode-switch enables from the same gain. The posts refer the offset",
        "and the noise to the input through the setting's own capacitors (Cs and Cf on the summing",
        "node). Every figure comes from a transistor-level simulation, not from the model, in",
        f"{source}.",
        "",
        f"The offset is the zero-input conversion of {count} fixed-seed mismatch samples (sample N always",
        "uses seed N), with sigma the sample standard deviation. The noise is the estimate of the noise",
        "bench (.noise in the phase 2 state plus kT/C) without mismatch. THD is taken from 64 coherent",
        "samples of a 1.2 Vpp differential output, whose input is scaled by 4 over the gain. It is run at",
        "gains 1 and 8 only, because gain 4 has the locked thd row. The runs of each row are listed",
        "under Runs (offset, noise, then thd), and each figure was read only after the setting that its",
        "deck wrote matched the one asked for.",
        "",
    ]
    header = ["Setting", "Gain", "Period", "iref", "Offset sigma (mV)", "Offset mean (mV)",
              "Offset min (mV)", "Offset max (mV)", "Samples", "Noise (uVrms)", "OTA part (uV)",
              "kT/C part (uV)", "THD (dB)", "Output (Vpp)", "Run"]
    cells = []
    for row in report.rows:
        noise = row["noise"]
        if noise:
            noise_cells = [number(noise["noise_uv"], 5), number(noise["noise_ota_uv"]), number(noise["noise_ktc_uv"])]
        else:
            noise_cells = ["failed", "", ""]
        thd = row["thd"]
        if thd:
            thd_cells = [number(thd["thd_db"]), number(thd["vod_pp_v"])]
        else:
            failed = any(f[0] == row["name"] and f[1] == "thd run" for f in report.failures)
            thd_cells = ["failed" if failed else "not run", ""]
        cells.append([row["name"], str(row["gain"]), row["period"].replace("u", " us"),
                      row["iref"].replace("u", " uA"), *offset_cells(row, count), *noise_cells, *thd_cells,
                      row["label"]])
    lines += table(header, cells)
    lines += ["", "Failures", "--------", ""]
    if report.failures:
        lines += table(["Setting", "What", "Reason", "Run"], report.failures)
    else:
        lines.append("Every run finished and printed its figures at the setting that was asked for.")
    lines += ["", "Runs", "----", ""]
    lines += table(["Run", "Command", "Netlists as signoff reported them", "Exit"],
                   [(label, f"``{command}``", note, status) for label, command, note, status in report.runs])
    target = ROOT / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once (default 2)")
    parser.add_argument("--samples", type=int, default=30, help="mismatch samples of the offset (default 30)")
    parser.add_argument("--only", action="append", choices=[tag(setting[0]) for setting in SETTINGS],
                        help="run this setting alone (may be repeated)")
    parser.add_argument("--doc", default=DOC, help=f"table to write (default {DOC})")
    options = parser.parse_args(argv)
    if options.samples < 2:
        parser.error("a spread needs two samples or more")

    chosen = [setting for setting in SETTINGS if not options.only or tag(setting[0]) in options.only]
    queue = [(setting, bench, command) for setting in chosen
             for bench, command in commands(*setting, options.samples).items()]
    # longest simulated time first, so that the two workers end together
    span = {"thd": 68, "offset": 3 * options.samples, "noise": 0}
    queue.sort(key=lambda item: -span[item[1]] * seconds(item[0][2]))
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        done = list(pool.map(lambda item: simulate(item[2]), queue))
    report = Report()
    for setting in chosen:
        results = {bench: (command, *outcome) for (owner, bench, command), outcome in zip(queue, done)
                   if owner is setting}
        measure(report, *setting, options.samples, results)
    write(report, options.samples, options.doc)

    for row in report.rows:
        data = np.asarray(row["offsets"], dtype=float)
        sigma = number(data.std(ddof=1)) if data.size > 1 else "failed"
        span = f"{number(data.min())} to {number(data.max())}" if data.size else "failed"
        noise = number(row["noise"]["noise_uv"], 5) if row["noise"] else "failed"
        thd = number(row["thd"]["thd_db"]) if row["thd"] else "-"
        print(f"{row['name']}: offset sigma {sigma} mV ({span} mV, {data.size} samples), "
              f"noise {noise} uV, thd {thd} dB ({row['label']})")
    for setting, what, reason, label in report.failures:
        print(f"failed: {setting}, {what}: {reason} ({label})")
    print(f"wrote {options.doc}")
    return 1 if report.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
