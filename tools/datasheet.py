"""The datasheet's plots, drawn from signoff sim runs into doc/datasheet_*.png.

Every PNG that this script writes is generated; rerun `make datasheet` rather than editing one.
With --plots-only the runs that an earlier call left in build/datasheet are drawn again.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from restable import echo  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gainstage import post  # noqa: E402
from gainstage.model import RECORD_CYCLES, RESET_PERIODS  # noqa: E402
from gainstage.waveform import crossings, read_table  # noqa: E402

CONFIG = "signoff/gainstage.toml"
DATA = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
CORNERS = ("tt", "ss", "ss_hot", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ss_hot": "tab:red", "ff": "tab:green"}
SUPPLY = {"tt": 1.8, "ss": 1.62, "ss_hot": 1.62, "ff": 1.98}
THD_CYCLES = 3
LIMIT_BYTES = 150_000


def simulate():
    """The signoff sim runs behind the plots, each in its own folder under build/datasheet."""
    failed = []

    def run(name, *arguments):
        status, _ = echo(["signoff", "sim", CONFIG, *arguments, "-j", "8", "--out", f"build/datasheet/{name}"])
        if status != 0:
            failed.append(f"{name}: signoff sim exited with {status}")

    run("settle_extracted", "settle", "--samples", "0")
    run("settle_schematic", "settle", "--samples", "0", "--schematic")
    run("loop", "loop", "--corner", "tt")
    run("model", "model", "--corner", "tt")
    run("thd", "thd", "--corner", "tt")
    run("stage", "stage", "--corner", "tt")
    run("offset", "offset", "--corner", "tt", "--samples", "300")
    return failed


def run_file(name, bench, corner, file):
    return DATA / name / "spec" / bench / corner / file


def save(figure, name):
    path = DOC / f"datasheet_{name}.png"
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        raise RuntimeError(f"{path.name} is {size} bytes, over {LIMIT_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)")


def plot_step():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for netlist, style in (("extracted", "-"), ("schematic", "--")):
        for corner in CORNERS:
            data = read_table(run_file(f"settle_{netlist}", "settle", corner, "settle.dat"),
                              ["time", "v(outp)", "v(outn)", "v(phi2)"])
            t = data["time"]
            vod = data["v(outp)"] - data["v(outn)"]
            start = crossings(t, data["v(phi2)"], SUPPLY[corner] / 2, rising=True)[-1]
            window = (t >= start - 0.2e-6) & (t <= start + 5e-6)
            label = f"{corner}, {netlist}"
            top.plot((t[window] - start) * 1e6, vod[window], style, color=COLOURS[corner], lw=1, label=label)
            error = np.abs(vod - vod[-1]) / abs(vod[-1]) * 100
            after = window & (t > start)
            bottom.semilogy((t[after] - start) * 1e6, error[after], style, color=COLOURS[corner], lw=1)
    bottom.axhline(0.1, color="k", lw=0.8)
    bottom.axvline(4.0, color="k", lw=0.8, ls=":")
    top.set_ylabel("differential output (V)")
    bottom.set_ylabel("error to final (%)")
    bottom.set_xlabel("time from phase 2 (us)")
    bottom.set_ylim(1e-3, 200)
    top.legend(fontsize=7, ncol=2)
    top.set_title("1 V step, settle bench, extracted core and schematic")
    save(figure, "step")


def plot_loop():
    frequency, gains = post.loop_gain_curves(run_file("loop", "loop", "tt", ""))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for mode, label in (("diff", "differential"), ("cm", "common mode")):
        gain = gains[mode]
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    top.axhline(0, color="k", lw=0.8)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8)
    top.set_title("Loop gains in phase 2, tt, loop bench, extracted core")
    save(figure, "loop")


def spectrum_db(samples):
    samples = np.asarray(samples, dtype=float)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    return 10 * np.log10(power / power.max() + 1e-30)


def plot_thd():
    data = read_table(run_file("thd", "thd", "tt", "thd.dat"), ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)"])
    vod = post.conversions(data["time"], data, SUPPLY["tt"], 0.0).vod[4:68]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.stem(np.arange(vod.size // 2 + 1), spectrum_db(vod), bottom=-160, basefmt=" ")
    axis.set_xlabel("bin (3 cycles in 64 samples)")
    axis.set_ylabel("power to the tone (dB)")
    axis.set_ylim(-160, 5)
    axis.set_title("64-sample THD record, 1.2 Vpp, tt, thd bench, extracted core")
    save(figure, "thd")


def plot_offset():
    values = []
    for folder in sorted((DATA / "offset" / "spec" / "offset").glob("tt_sample_*")):
        lines = [line for line in (folder / "post.log").read_text().splitlines() if line.startswith("offset_mv = ")]
        if len(lines) != 1:
            raise RuntimeError(f"{folder.name} printed {len(lines)} offset lines")
        values.append(float(lines[0].split(" = ")[1]))
    if len(values) != 300:
        raise RuntimeError(f"300 offset samples expected, {len(values)} found")
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.hist(values, bins=24, color="tab:blue", edgecolor="white")
    axis.set_xlabel("input-referred offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset, 300 samples at tt, sigma {np.std(values, ddof=1):.2f} mV, extracted core")
    save(figure, "offset")


def plot_wake():
    names = ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)", "v(pd)", "v(ready)", "v(inps)", "v(inns)"]
    data = read_table(run_file("stage", "stage", "tt", "stage.dat"), names)
    t = data["time"]
    release = crossings(t, data["v(pd)"], SUPPLY["tt"] / 2, rising=False)[0]
    window = (t >= release - 10e-6) & (t <= release + 110e-6)
    x = (t[window] - release) * 1e6
    figure, (logic, outputs) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True,
                                            gridspec_kw={"height_ratios": [1, 2]})
    logic.plot(x, data["v(pd)"][window], label="pd")
    logic.plot(x, data["v(ready)"][window], label="ready")
    logic.set_ylabel("V")
    logic.legend(fontsize=8, loc="center right")
    outputs.plot(x, data["v(outp)"][window], lw=0.8, label="outp")
    outputs.plot(x, data["v(outn)"][window], lw=0.8, label="outn")
    outputs.set_ylabel("V")
    outputs.set_xlabel("time from the release of pd (us)")
    outputs.legend(fontsize=8, loc="lower right")
    logic.set_title("First wake-up and burst, tt, stage bench, extracted core")
    save(figure, "wake")


def plot_model():
    vod = np.loadtxt(run_file("model", "model", "tt", "icarus/record.out"), ndmin=2)[RESET_PERIODS:, 0]
    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    axis.plot(np.arange(vod.size // 2 + 1), spectrum_db(vod), lw=0.7)
    axis.set_xlabel(f"bin ({RECORD_CYCLES} cycles in {vod.size} samples)")
    axis.set_ylabel("power to the tone (dB)")
    axis.set_ylim(-140, 5)
    axis.set_title("Model with its noise, 1024 samples, 1.2 Vpp, tt, model bench (model)")
    save(figure, "model")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plots-only", action="store_true", help="draw the data kept by an earlier run")
    arguments = parser.parse_args()
    failed = [] if arguments.plots_only else simulate()

    for plot in (plot_step, plot_loop, plot_thd, plot_offset, plot_wake, plot_model):
        try:
            plot()
        except (OSError, RuntimeError, ValueError, KeyError) as error:
            failed.append(f"{plot.__name__}: {error}")
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
