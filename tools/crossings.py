"""Run the shortest bench of each block at the supply, temperature and process crossings.

Writes doc/crossings.rst. Exits non-zero when a run failed or a figure missed its row.
"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from restable import echo, limit_text, netlist_note, netlist_source, rows_by_figure, table

ROOT = Path(__file__).resolve().parent.parent
LOCKED = "signoff/gainstage.toml"
LIMITS = "signoff/gainstage.limits.toml"
OWN = "tools/crossings.toml"
DOC = "doc/crossings.rst"

BENCHES = ("settle", "loop", "switch")
LOCKED_CORNERS = ("tt", "ss", "ff")
SUPPLIES = (1.62, 1.98)
TEMPERATURES = (0, 70)

FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def load(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    if res == cap:
        return f"res and cap {res}"
    return f"res {res}, cap {cap}"


def label_key(label):
    """(corner, {parameter: value}) of a label such as 'ss temp=0.0 vdd=1.62'."""
    name, *settings = label.split()
    values = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            values[key] = value
    return name, tuple(sorted(values.items()))


def plan(benches, jobs):
    """Each signoff call with the crossings it must print, keyed as label_key gives them."""
    calls = []
    locked = {corner["name"]: corner for corner in load(LIMITS)["corner"]}
    for name in LOCKED_CORNERS:
        corner = locked[name]
        command = ["signoff", "sim", LOCKED, *benches, "--corner", name,
                   "--at", "vdd=" + ",".join(f"{v:g}" for v in SUPPLIES),
                   "--at", "temp=" + ",".join(f"{t:g}" for t in TEMPERATURES),
                   "--samples", "0", "-j", str(jobs), "--out", f"build/crossings/{name}"]
        crossings = {}
        for vdd in SUPPLIES:
            for temp in TEMPERATURES:
                key = (name, tuple(sorted({"temp": float(temp), "vdd": vdd}.items())))
                crossings[key] = dict(corner, vdd=vdd, temp=temp)
        calls.append((command, crossings))

    command = ["signoff", "sim", OWN, *benches, "-j", str(jobs), "--out", "build/crossings/own"]
    crossings = {(corner["name"], ()): corner for corner in load(OWN)["corner"]}
    calls.append((command, crossings))
    return calls


def run(command):
    """Echo and collect what signoff prints, as results by (bench, label key) and its netlist note."""
    status, lines = echo(command)
    results = {}
    for line in lines:
        head, separator, rest = line.partition(": ")
        bench, _, label = head.partition(" ")
        if not separator or bench not in BENCHES or not label:
            continue
        pairs = [FIGURE.match(item.strip()) for item in rest.split(", ")]
        key = (bench, label_key(label))
        if all(pairs):
            results[key] = {"figures": {m.group(1): m.group(2) for m in pairs}, "label": label}
        else:
            results[key] = {"error": rest, "label": label}
    return status, results, netlist_note(lines)


def describe(corner):
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives(corner)}"


def judge(value, row):
    try:
        number = float(value)
    except ValueError:
        return "failed"
    if not math.isfinite(number):
        return "failed"
    if "min" in row and number < row["min"]:
        return "missed"
    if "max" in row and number > row["max"]:
        return "missed"
    return "met"


def applies(row, corner_name, locked):
    # rows with samples or with settings of their own are judged at those alone
    if "samples" in row or "at" in row:
        return False
    if "corners" not in row:
        return True
    return locked and corner_name in row["corners"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run this bench only (repeatable); default all three")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="simulations at once (default 4)")
    parser.add_argument("--doc", default=DOC, help=f"table to write (default {DOC})")
    options = parser.parse_args(argv)
    benches = tuple(options.bench or BENCHES)

    rows = rows_by_figure(LIMITS, LOCKED)
    entries, failures, commands, netlist_notes = [], [], [], []

    for command, crossings in plan(benches, options.jobs):
        status, results, netlists = run(command)
        text = " ".join(command)
        locked = command[2] == LOCKED
        commands.append(text)
        netlist_notes.append(netlists)
        for bench in benches:
            for key, corner in crossings.items():
                where = describe(corner)
                result = results.get((bench, key))
                if result is None:
                    reason = f"signoff exited with {status} and printed no result for it"
                    failures.append((f"{bench} run", where, reason, text))
                    entries.append((bench, "(run)", "failed", "", "failed", where, text))
                    continue
                if "error" in result:
                    failures.append((f"{bench} run", where, result["error"], text))
                    entries.append((bench, "(run)", "failed", "", "failed", where, text))
                    continue
                figures = result["figures"]
                for figure, value in figures.items():
                    limit, verdict = "", "no row"
                    for row in rows.get(f"{bench}.{figure}", []):
                        if applies(row, key[0], locked):
                            limit, verdict = limit_text(row), judge(value, row)
                            if verdict != "met":
                                break
                    if verdict == "failed":
                        failures.append((f"{bench}.{figure}", where, f"printed {value}", text))
                    entries.append((bench, figure, value, limit, verdict, where, text))
                for name, listed in rows.items():
                    row_bench, _, figure = name.partition(".")
                    if row_bench == bench and figure not in figures and any(
                            applies(row, key[0], locked) for row in listed):
                        failures.append((f"{bench}.{figure}", where, "not printed", text))
                        entries.append((bench, figure, "missing", limit_text(listed[0]), "failed", where, text))
        explained = any(f[3] == text for f in failures) or any(
            e[6] == text and e[4] == "missed" for e in entries)
        if status != 0 and not explained:
            failures.append(("signoff", "", f"exited with {status}", text))

    missed = [entry for entry in entries if entry[4] == "missed"]
    judged = [entry for entry in entries if entry[4] in ("met", "missed")]
    source = netlist_source(LOCKED)

    lines = [
        f".. generated by tools/crossings.py from {source}, rerun make crossings to update",
        "",
        "Corner crossings",
        "================",
        "",
        "The shortest bench of each block was run once, outside CI, at each crossing in the results",
        "below. settle covers the OTA, the bias and the phases, loop the differential and CMFB phase",
        "margins, and switch the switch on-resistance. The locked corners tt, ss and ff were crossed with",
        "1.62 and 1.98 V and with 0 and 70 C, each with the passives of its locked corner. The skewed",
        f"process corners and the passives against the transistors are the corners of {OWN}, because",
        "the lock lacks them. Each figure is judged against its locked row or the project's own row where",
        "there is one. A run that failed, or left out a figure that has a row, is written as failed.",
        "",
        f"{len(judged)} figures were judged, {len(judged) - len(missed)} met and {len(missed)} missed. "
        f"{len(failures)} runs or figures failed.",
        "",
        "Netlists",
        "--------",
        "",
    ]
    lines += table(["Command", "Netlists as signoff reported them"],
                   [(f"``{c}``", n or "not reported") for c, n in zip(commands, netlist_notes)])
    lines += ["", "Worst case of each row", "----------------------", ""]
    worst = {}
    for entry in judged:
        name = f"{entry[0]}.{entry[1]}"
        row = next(r for r in rows[name] if limit_text(r) == entry[3])
        margin = min(float(entry[2]) - row.get("min", -float("inf")), row.get("max", float("inf")) - float(entry[2]))
        if name not in worst or margin < worst[name][0]:
            worst[name] = (margin, entry)
    if worst:
        lines += table(["Figure", "Value", "Limit", "Status", "Crossing"],
                       [(name, e[2], e[3], e[4], e[5]) for name, (_, e) in worst.items()])
    else:
        lines.append("No figure with a row was printed.")
    lines += ["", "Misses and failures", "-------------------", ""]
    if missed or failures:
        problems = [(e[0] + "." + e[1], e[2], e[3], e[5]) for e in missed]
        problems += [(what, "failed", reason, where) for what, where, reason, _ in failures]
        lines += table(["Figure", "Value", "Limit or reason", "Crossing"], problems)
    else:
        lines.append("Every judged figure met its row and every run printed its figures.")
    lines += ["", "Results", "-------", ""]
    lines += table(["Figure", "Value", "Limit", "Status", "Crossing", "Command"],
                   [(f"{e[0]}.{e[1]}", e[2], e[3], e[4], e[5], f"``{e[6]}``") for e in entries])

    path = ROOT / options.doc
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")

    print(f"{len(judged)} judged, {len(missed)} missed, {len(failures)} failed; table in {options.doc}")
    for entry in missed:
        print(f"missed: {entry[0]}.{entry[1]} = {entry[2]} ({entry[3]}) at {entry[5]}")
    for what, where, reason, _ in failures:
        print(f"failed: {what} at {where or 'every crossing'}: {reason}")
    return 1 if missed or failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
