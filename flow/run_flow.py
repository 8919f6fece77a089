#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "gs_sequencer.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
MAGIC_SCRIPT = ROOT / "flow" / "magic_drc.tcl"
DESIGN = "gs_sequencer"
PLATFORM = "sky130hd"
CORES = 2

DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^violation type:", re.M)
STA_LINE = re.compile(r"^(setup_slack|hold_slack) (\S+)$", re.M)
UNCONSTRAINED = 1e29
MERGED_LAYOUT = re.compile(r"^\t(\S+\.(?:gds|oas))$", re.M)
MAGIC_HEADER = re.compile(r"^magic drc\(full\) (\S+) flattened, [1-9]\d* child cells$")
MAGIC_RULE = re.compile(r"^(\d+) (\S.*)$")
MAGIC_TOTAL = re.compile(r"^total (\d+)$")
MAGIC_STYLE = 'DRC style is now "drc(full)"'


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def last_count(pattern, path, what):
    counts = pattern.findall(read_text(path))
    if not counts:
        raise FlowError(f"{path} gives no {what} count")
    return int(counts[-1])


def route_log_violations(path):
    return last_count(DRT_VIOLATIONS, path, "routing violation")


def antenna_log_nets(path):
    return last_count(ANTENNA_NETS, path, "antenna violation")


def drc_report_entries(path):
    text = read_text(path)
    entries = len(DRC_ENTRY.findall(text))
    if text.strip() and not entries:
        raise FlowError(f"{path} is not empty but lists no violation")
    return entries


def layout_drc_items(path):
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path} holds no list of violations")
    return len(items.findall("item"))


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int):
        raise FlowError(f"{path} has no integer {key}")
    return value


def drc_violations(logs, reports):
    log = logs / "5_2_route.log"
    metrics = logs / "5_2_route.json"
    counts = {
        "route log": route_log_violations(log),
        "route metrics": metric(metrics, "detailedroute__route__drc_errors"),
        "route report": drc_report_entries(reports / "5_route_drc.rpt"),
    }
    if len(set(counts.values())) != 1:
        raise FlowError(f"routing violation counts disagree: {counts}")
    antenna = {
        "antenna log": antenna_log_nets(log),
        "antenna metrics": metric(metrics, "detailedroute__antenna__violating__nets"),
    }
    if len(set(antenna.values())) != 1:
        raise FlowError(f"antenna violation counts disagree: {antenna}")
    layout = layout_drc_items(reports / "6_drc.lyrdb")
    return counts["route log"] + antenna["antenna log"] + layout


def merged_layouts(path):
    files = MERGED_LAYOUT.findall(read_text(path))
    if not files:
        raise FlowError(f"{path} names no merged layout")
    return files


def magic_drc_rules(path):
    lines = read_text(path).splitlines()
    header = MAGIC_HEADER.match(lines[0]) if lines else None
    if not header or header.group(1) != DESIGN:
        raise FlowError(f"{path} is not a Magic DRC report of {DESIGN}")
    total = MAGIC_TOTAL.match(lines[-1]) if len(lines) > 1 else None
    if not total:
        raise FlowError(f"{path} ends without its total")
    rules = {}
    for line in lines[1:-1]:
        rule = MAGIC_RULE.match(line)
        if not rule:
            raise FlowError(f"{path} has an unread line: {line!r}")
        rules[rule.group(2)] = rules.get(rule.group(2), 0) + int(rule.group(1))
    if sum(rules.values()) != int(total.group(1)):
        raise FlowError(f"{path} gives a total of {total.group(1)}, its rules {sum(rules.values())}")
    return rules


def sta_slacks(text):
    found = {}
    for name, value in STA_LINE.findall(text):
        if name in found:
            raise FlowError(f"STA printed {name} twice")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"STA printed {name} as '{value}'") from None
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED:
            raise FlowError(f"STA found no constrained path for {name} ({value})")
        found[name] = number
    missing = {"setup_slack", "hold_slack"} - found.keys()
    if missing:
        raise FlowError(f"STA printed no {', '.join(sorted(missing))}")
    return found


def worst_slacks(slacks):
    """Least setup and hold slack over the corners, each from whichever corner gives it."""
    if len(slacks) < 2:
        raise FlowError(f"the flow names {len(slacks)} corner, not a slow and a fast one")
    return {name: min(figures[name] for figures in slacks.values()) for name in ("setup_slack", "hold_slack")}


def flow_variable(make, name, **options):
    result = subprocess.run([*make, f"print-{name}"], capture_output=True, text=True, **options)
    values = re.findall(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode or len(values) != 1 or not values[0].split():
        raise FlowError(f"cannot read {name} from the flow configuration")
    return values[0].split()


def run_logged(command, log, **options):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, **options)
    if result.returncode:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def magic_drc(gds, folder, environment):
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not rcfile.is_file():
        raise FlowError(f"there is no {rcfile}")
    report = folder / "magic_drc.rpt"
    log = folder / "magic_drc.log"
    report.unlink(missing_ok=True)
    magic_environment = dict(environment, MAGIC_GDS=str(gds), MAGIC_TOP=DESIGN, MAGIC_REPORT=str(report))
    run_logged(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(MAGIC_SCRIPT)], log,
               cwd=folder, env=magic_environment, stdin=subprocess.DEVNULL)
    if MAGIC_STYLE not in read_text(log):
        raise FlowError(f"Magic did not take the full DRC style, see {log}")
    return magic_drc_rules(report)


def sta_command():
    if shutil.which("sta"):
        return ["sta", "-no_init", "-no_splash", "-exit"]
    if shutil.which("openroad"):
        return ["openroad", "-no_init", "-no_splash", "-exit"]
    raise FlowError("neither sta nor openroad is on PATH")


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = folder / "orfs"
    runtime = folder / "runtime"

    # fresh work tree
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    runtime.mkdir(mode=0o700, exist_ok=True)

    # Yosys's abc hangs with a long TMPDIR or a dumb terminal
    environment = dict(os.environ, TMPDIR="/tmp")
    if environment.get("TERM", "") in ("", "dumb"):
        environment["TERM"] = "xterm"

    make = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"XDG_RUNTIME_DIR={runtime}", f"NUM_CORES={CORES}"]
    run_logged([*make, "finish", "drc"], folder / "flow.log", cwd=folder, env=environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef, results / "6_final.gds", logs / "6_report.log"):
        if not path.is_file() or not path.stat().st_size:
            raise FlowError(f"the flow left no {path}")

    # the merge must take exactly the cell layouts that the configuration names
    configured = flow_variable(make, "GDS_FILES", cwd=folder, env=environment)
    merged = merged_layouts(logs / "6_1_merge.log")
    if sorted(map(os.path.realpath, merged)) != sorted(map(os.path.realpath, configured)):
        raise FlowError(f"the final layout merged {merged}, not {configured}")

    # Magic's full rules, which the flow's own KLayout check does not hold
    magic_rules = magic_drc(results / "6_final.gds", folder, environment)
    magic_errors = sum(magic_rules.values())
    violations = drc_violations(logs, reports) + magic_errors
    report = logs / "6_report.json"
    cells = metric(report, "finish__design__instance__count__stdcell")
    taps = metric(report, "finish__design__instance__count__class:tap_cell")

    # each corner alone
    slacks = {}
    for corner in flow_variable(make, "CORNERS", cwd=folder, env=environment):
        libraries = flow_variable(make, f"{corner.upper()}_LIB_FILES", cwd=folder, env=environment)
        if len(libraries) != 1:
            raise FlowError(f"corner {corner} has {len(libraries)} Liberty files, not one")
        log = folder / f"sta_{corner}.log"
        sta_environment = dict(environment, STA_LIBERTY=libraries[0], STA_NETLIST=str(netlist),
                               STA_SPEF=str(spef), STA_SDC=str(SDC))
        run_logged([*sta_command(), str(STA_SCRIPT)], log, cwd=folder, env=sta_environment)
        slacks[corner] = sta_slacks(read_text(log))
    worst = worst_slacks(slacks)

    for corner, figures in slacks.items():
        print(f"{corner}: setup slack {figures['setup_slack']:.4f} ns, hold slack {figures['hold_slack']:.4f} ns")
    left, bottom, right, top = (float(value) for value in flow_variable(make, "DIE_AREA", cwd=folder, env=environment))
    print(f"cells: {cells - taps} and {taps} taps, die {right - left:g} x {top - bottom:g} um")
    print(f"cell layouts: {' '.join(merged)}")
    for why, count in magic_rules.items():
        print(f"magic: {count} x {why}")
    print(f"violations = {violations}")
    print(f"magic_drc_errors = {magic_errors}")
    print(f"setup_slack_ns = {worst['setup_slack']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"run_flow: {error}")
