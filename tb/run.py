#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (-?\d+)$")
SHOWN_FAILURES = 20


class BenchError(Exception):
    pass


def parse(lines, names):
    found = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("no result line for " + ", ".join(missing))
    if found.get("checks") == 0:
        raise BenchError("no check ran")
    return found


def require(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"missing {path}")


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], stdout=out, stderr=subprocess.STDOUT,
                                cwd=cwd, env=env)
    if result.returncode:
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


# flow/synth.tcl finds the rtl and writes build/rtl one folder above its own, so a copy of it
# next to a copy of the rtl synthesises the current source here. The project's build/rtl is not
# read because a [[fault]] copy holds the netlist of the unpatched rtl.
def synthesise(folder):
    require(ROOT / "flow" / "synth.tcl", ROOT / "rtl" / "gs_sequencer.sv")
    for name in ("flow", "rtl"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    shutil.copy(ROOT / "flow" / "synth.tcl", folder / "flow")
    shutil.copy(ROOT / "rtl" / "gs_sequencer.sv", folder / "rtl")
    netlist = folder / "build" / "rtl" / "gs_sequencer.v"
    if netlist.exists():
        netlist.unlink()
    run(["yosys", "-q", "-l", "yosys.log", "-c", "flow/synth.tcl"], folder / "yosys.out", folder,
        dict(os.environ, TMPDIR="/tmp"))
    require(netlist)
    return netlist


def simulate(name, top, sources, defines, names, folder):
    require(*sources)
    binary = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    run(["iverilog", "-g2012", *defines, "-o", binary, "-s", top, *sources], folder / f"{name}.compile.log", folder)
    run(["vvp", "-n", binary], log, folder)
    lines = log.read_text().splitlines()
    try:
        figures = parse(lines, names)
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {log}") from None

    failed = [line for line in lines if line.startswith("FAIL")]
    for line in failed[:SHOWN_FAILURES]:
        print(f"{name}: {line}")
    if len(failed) > SHOWN_FAILURES:
        print(f"{name}: {len(failed) - SHOWN_FAILURES} more failures in {log}")
    print(f"{name}: " + ", ".join(f"{figures[key]} {key}" for key in names))
    return figures


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    rtl = ROOT / "rtl" / "gs_sequencer.sv"

    bench = simulate("bench", "gs_sequencer_tb",
                     [ROOT / "tb" / "gs_sequencer_tb.sv", rtl, ROOT / "model" / "gs_stage.sv"],
                     [], ["checks", "failures"], folder)
    reset_rtl = simulate("reset_rtl", "gs_sequencer_reset_tb",
                         [ROOT / "tb" / "gs_sequencer_reset_tb.sv", rtl],
                         [], ["checks", "unknowns"], folder)
    netlist = synthesise(folder / "synth")
    reset_gates = simulate("reset_gates", "gs_sequencer_reset_tb",
                           [ROOT / "tb" / "gs_sequencer_reset_tb.sv", cells / "primitives.v",
                            cells / "sky130_fd_sc_hd.v", netlist],
                           ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"], ["checks", "unknowns"], folder)

    print(f"failures = {bench['failures']}")
    print(f"unknowns = {reset_rtl['unknowns'] + reset_gates['unknowns']}")
    print(f"checks = {bench['checks'] + reset_rtl['checks'] + reset_gates['checks']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
