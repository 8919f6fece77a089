"""Run gain 4 at the lower rates, with the reference current scaled to the clock, at every locked corner.

Writes doc/rates.rst. Exits non-zero when a run failed or a figure missed its limit.
"""

import argparse
import re
import sys
from pathlib import Path

from restable import echo, netlist_note, netlist_source, table

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/gainstage.toml"
DOC = "doc/rates.rst"
CORNERS = ("tt", "ss", "ss_hot", "ff")

# reference current, clock period and the settling allowed in it
RATES = (("0.5u", "20u", 8.0), ("0.25u", "40u", 16.0))

GAIN = 4
GAIN_TOLERANCE = 0.005
FOLD_MIN_PCT = 20
IDD_MAX_UA = 20
IPD_MAX_NA = 100
WAKE_VOD_MAX_PCT = 0.1
WAKE_VOCM_MAX_MV = 10
HOLD = 4

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def tag(iref):
    return iref.replace(".", "p")


def deck_parameters(deck):
    return set(re.findall(r"^\.param\s+(\w+)", (ROOT / deck).read_text(), flags=re.MULTILINE | re.IGNORECASE))


def figures(folder):
    """Figures that the post of one run printed, or None when it printed none."""
    log = folder / "post.log"
    if not log.exists():
        return None
    values = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values or None


def run_folder(out, bench, corner, iref, period):
    """The one run folder of the corner whose name carries the reference and the period given with --at."""
    base = ROOT / out / "spec" / bench
    pattern = re.compile(rf"^{re.escape(corner)}_(gain|hold|iref|period)_")
    matches = [path for path in sorted(base.glob(f"{corner}_*"))
               if pattern.match(path.name) and f"_iref_{iref}" in path.name and f"_period_{period}" in path.name
               and "sample" not in path.name]
    return matches[0] if len(matches) == 1 else None


class Report:
    def __init__(self):
        self.runs, self.rows, self.failures, self.notes = [], [], [], {}

    def run(self, command):
        label = f"R{len(self.runs) + 1}"
        status, lines = echo(command)
        self.runs.append((label, " ".join(command)))
        self.notes[label] = netlist_note(lines)
        return label, status

    def fail(self, what, where, reason, label):
        self.failures.append((what, where, reason, label))

    def row(self, corner, iref, period, figure, value, limit, verdict, label):
        self.rows.append((corner, iref, period, figure, value, limit, verdict, label))


def judge(value, low=None, high=None):
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def judge_corners(report, out, bench, iref, period, label, status, checks):
    """Rows of each corner's run: a run without figures fails, and so does a figure it did not print."""
    for corner in CORNERS:
        folder = run_folder(out, bench, corner, iref, period)
        values = figures(folder) if folder else None
        if values is None:
            report.fail(f"{bench} run", f"{corner}, {iref}", f"no figures (signoff exited with {status})", label)
            report.row(corner, iref, period, f"{bench} run", "failed", "", "failed", label)
            continue
        if "vod_final_v" in values:
            values["step_gain"] = GAIN * values["vod_final_v"]
        for figure, low, high, limit in checks:
            value = values.get(figure)
            if value is None:
                report.fail(figure, f"{corner}, {iref}", "not printed", label)
                report.row(corner, iref, period, figure, "missing", limit, "failed", label)
                continue
            report.row(corner, iref, period, figure, f"{value:.5g}", limit, judge(value, low, high), label)


def settle_rows(report, iref, period, settle_max, jobs):
    out = f"build/rates/settle_{tag(iref)}"
    command = ["signoff", "sim", CONFIG, "settle", "--corner", ",".join(CORNERS), "--samples", "0", "--at", "gain=4",
               "--at", f"iref={iref}", "--at", f"period={period}", "-j", str(jobs), "--out", out]
    label, status = report.run(command)
    checks = (("settle_us", None, settle_max, f"at most {settle_max:g} us"),
              ("step_gain", GAIN * (1 - GAIN_TOLERANCE), GAIN * (1 + GAIN_TOLERANCE),
               f"{GAIN * (1 - GAIN_TOLERANCE):g} to {GAIN * (1 + GAIN_TOLERANCE):g}"),
              ("fold_min_pct", FOLD_MIN_PCT, None, f"at least {FOLD_MIN_PCT} %"))
    judge_corners(report, out, "settle", iref, period, label, status, checks)


def stage_rows(report, iref, period, jobs):
    missing = {"iref", "period"} - deck_parameters("bench/stage.sp")
    if missing:
        reason = f"bench/stage.sp has no .param {' or '.join(sorted(missing))}, so the stage bench was not run"
        for corner in CORNERS:
            report.fail("stage run", f"{corner}, {iref}", reason, "none")
            report.row(corner, iref, period, "stage run", "failed", "", "failed", "none")
        return

    out = f"build/rates/stage_{tag(iref)}"
    command = ["signoff", "sim", CONFIG, "stage", "--corner", ",".join(CORNERS), "--samples", "0",
               "--at", "gain=4", "--at", "gain_after=4", "--at", f"hold={HOLD}",
               "--at", f"iref={iref}", "--at", f"period={period}", "-j", str(jobs), "--out", out]
    label, status = report.run(command)
    # the wake-up is the hold in periods, within 5 % of a period
    period_us = float(period.rstrip("u"))
    checks = (("idd_ua", None, IDD_MAX_UA, f"at most {IDD_MAX_UA} uA"),
              ("ipd_na", None, IPD_MAX_NA, f"at most {IPD_MAX_NA} nA"),
              ("wake_us", (HOLD - 0.05) * period_us, (HOLD + 0.05) * period_us, f"{HOLD} periods"),
              ("wake_vod_pct", None, WAKE_VOD_MAX_PCT, f"at most {WAKE_VOD_MAX_PCT:g} %"),
              ("wake_vocm_mv", None, WAKE_VOCM_MAX_MV, f"at most {WAKE_VOCM_MAX_MV} mV"))
    judge_corners(report, out, "stage", iref, period, label, status, checks)


def current_rows(report, jobs):
    """Bias and OTA currents from the headroom deck, with the ladder's part that does not scale."""
    out = "build/rates/headroom"
    command = ["signoff", "sim", CONFIG, "headroom", "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(jobs), "--out", out]
    label, status = report.run(command)
    shares = []
    for corner in CORNERS:
        values = figures(ROOT / out / "spec" / "headroom" / corner)
        if values is None or "ladder_ua" not in values:
            report.fail("headroom run", corner, f"no figures (signoff exited with {status})", label)
            continue
        for iref in ("0.25u", "0.5u", "1u"):
            suffix = {"0.25u": "0u25", "0.5u": "0u5", "1u": "1u0"}[iref]
            ota, bias = values.get(f"ota_ua_{suffix}"), values.get(f"bias_ua_{suffix}")
            if ota is None or bias is None:
                report.fail("headroom figures", corner, f"currents at {iref} not printed", label)
                continue
            ladder = values["ladder_ua"]
            shares.append((corner, iref, f"{ota:.3g}", f"{bias:.3g}", f"{ladder:.3g}",
                           f"{100 * ladder / (ota + bias):.1f}", label))
    return shares


def write(report, shares, path):
    missed = [row for row in report.rows if row[6] == "missed"]
    judged = [row for row in report.rows if row[6] in ("met", "missed")]
    lines = [
        f".. generated by tools/rates.py from {netlist_source(CONFIG)}, rerun make rates to update",
        "",
        "Rates by the reference current",
        "==============================",
        "",
        "Every OTA current mirrors iref, so gain 4 runs at a lower rate with the reference scaled to",
        "the clock. The settle bench ran with iref and its clock period set by ``--at`` at the four",
        "locked corners, and the stage bench with the same settings where its deck has both",
        "parameters. The settling time is judged against the settling allowed in each period (8 us",
        "at 50 kS/s and 16 us at 25 kS/s), the gain at the 1 V step (step_gain, 4 times vod_final_v)",
        "against 4 within 0.5 %, and the least folding current against 20 %. Each figure names its run in the",
        "list of commands, and a run that failed is written as failed.",
        "",
        f"{len(judged)} figures were judged, {len(judged) - len(missed)} met and {len(missed)} missed. "
        f"{len(report.failures)} runs or figures failed.",
        "",
        "Figures",
        "-------",
        "",
    ]
    lines += table(["Corner", "iref", "Period", "Figure", "Value", "Limit", "Verdict", "Run"], report.rows)
    lines += [
        "",
        "Currents",
        "--------",
        "",
        "The CM ladder's current does not scale with iref. The headroom deck gives gs_bias its own",
        "supply, and the ladder's current is what a straight line through the bias current over",
        "0.25 to 1.5 uA leaves at zero. The share is that of the OTA and bias current, without the",
        "phases and the sequencer.",
        "",
    ]
    lines += table(["Corner", "iref", "OTA (uA)", "gs_bias (uA)", "Ladder (uA)", "Ladder share (%)", "Run"],
                   shares) if shares else ["No currents were read."]
    lines += ["", "Failures", "--------", ""]
    if report.failures:
        lines += table(["What", "Where", "Reason", "Run"], report.failures)
    else:
        lines += ["None."]
    lines += ["", "Runs", "----", ""]
    lines += table(["Run", "Command", "Netlists as signoff reported them"],
                   [(label, f"``{command}``", report.notes.get(label) or "not reported")
                    for label, command in report.runs])
    (ROOT / path).write_text("\n".join(lines) + "\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations at once (default 2)")
    parser.add_argument("--no-stage", action="store_true", help="leave the stage bench out, recorded as failed")
    parser.add_argument("--doc", default=DOC, help=f"table to write (default {DOC})")
    options = parser.parse_args(argv)

    report = Report()
    for iref, period, settle_max in RATES:
        settle_rows(report, iref, period, settle_max, options.jobs)
    for iref, period, _ in RATES:
        if options.no_stage:
            for corner in CORNERS:
                report.fail("stage run", f"{corner}, {iref}", "left out with --no-stage", "none")
                report.row(corner, iref, period, "stage run", "failed", "", "failed", "none")
        else:
            stage_rows(report, iref, period, options.jobs)
    shares = current_rows(report, options.jobs)
    write(report, shares, options.doc)

    missed = [row for row in report.rows if row[6] == "missed"]
    print(f"wrote {options.doc}: {len(missed)} figures missed, {len(report.failures)} failures")
    return 1 if missed or report.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
