"""The model bench: parameters of model/gs_stage.sv from block runs at the corner, then the model against them.

Usage: python3 -m gainstage.model, as a signoff command bench (SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP set).
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import post, spectrum
from .waveform import MeasurementError, crossings, read_table, sample

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "gs_stage.sv", ROOT / "model" / "gs_stage_run.sv"]

# ngspice settings of every run, as signoff sets them beside its own decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# conversions of bench/model_step.sp after the reset hold: input of each, and the held phase 2
STEP_LEVELS = [0.25, 0.25, 0.0625, 0.0625, 0.0, 0.0, -0.25, -0.25, 0.15, 0.15]
RESET_PERIODS = 3
STEP = 1
QUARTER = 3
ZERO = 5
MINUS = 7
SINE_PEAK = 9
STEP_INPUT = 0.25
HOLD_START = 135.025e-6

# the other gain settings at their clock periods, each from bench/settle.sp, whose input gives a
# 1 V output step at the nominal gain
SETTLE_RUNS = {1: "10u", 2: "10u", 8: "20u"}
SETTLE_STEP = 1.0

# the slew rate is the steepest slope over this window, longer than the solver's steps
SLEW_WINDOW = 50e-9

# coherent record on the model: 1.2 Vpp differential output, a prime number of cycles
RECORD = 1024
RECORD_CYCLES = 31
RECORD_AMPLITUDE = 0.15
RECORD_SEED = 1


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def spice_deck(bench, header, netlist, extra=()):
    """A bench deck with the corner's header and the cells of this run, its own includes made absolute.

    The extra lines go just before the closing .end, because ngspice keeps the last of two .param
    lines with the same name, so they override the deck's own defaults.
    """
    lines = (ROOT / "bench" / bench).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            line = f".include {(ROOT / 'bench' / match.group(1)).resolve()}"
        body.append(line)
    if extra:
        ends = [k for k, line in enumerate(body) if re.match(r"\.end\s*$", line, re.IGNORECASE)]
        if not ends:
            raise MeasurementError(f"bench/{bench} has no .end line to put parameters before")
        body[ends[-1]:ends[-1]] = list(extra)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def run_spice(bench, directory, header, netlist, extra=()):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text(SPICEINIT)
    deck = directory / bench
    deck.write_text(spice_deck(bench, header, netlist, extra))
    with open(directory / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    text = (directory / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice failed on {bench}, see {directory / 'ngspice.log'}")


def transfer(level, gain, cubic, offset):
    """Static transfer of the model, as model/gs_stage.sv computes it."""
    u = level + offset
    return gain * u * (1 + cubic * (u * u - STEP_INPUT ** 2))


def fit_transfer(step_vod, quarter_vod, zero_vod, iterations=50):
    """Gain at the step, cubic term and offset that put the transfer through three settled outputs."""
    if not np.all(np.isfinite([step_vod, quarter_vod, zero_vod])) or step_vod == 0 or quarter_vod == 0:
        raise MeasurementError("the transfer fit needs finite outputs at the step and its quarter")
    quarter = STEP_INPUT / 4
    gain, cubic, offset = step_vod / STEP_INPUT, 0.0, 0.0
    for _ in range(iterations):
        u = STEP_INPUT + offset
        gain = step_vod / (u * (1 + cubic * (u * u - STEP_INPUT ** 2)))
        u = quarter + offset
        cubic = (quarter_vod / (gain * u) - 1) / (u * u - STEP_INPUT ** 2)
        offset = zero_vod / (gain * (1 + cubic * (offset * offset - STEP_INPUT ** 2)))
    residual = max(abs(transfer(level, gain, cubic, offset) - vod)
                   for level, vod in ((STEP_INPUT, step_vod), (quarter, quarter_vod), (0.0, zero_vod)))
    if not residual < 1e-9:
        raise MeasurementError(f"the transfer fit left {residual:.3g} V")
    return gain, cubic, offset


def slew_rate(t, vod, start, span=2e-6, step=5e-9):
    """Steepest slope of vod, rising or falling, over SLEW_WINDOW within span after start, in V/s."""
    grid = np.arange(start, start + span, step)
    ramp = sample(t, vod, grid)
    shift = int(round(SLEW_WINDOW / step))
    return float(np.max(np.abs(ramp[shift:] - ramp[:-shift])) / SLEW_WINDOW)


def transistor_step(directory, vdd):
    """Settled outputs of the conversions, the transfer's gain, cubic term and offset, and the slew rate."""
    names = ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)", "v(inps)", "v(inns)"]
    data = read_table(directory / "model_step.dat", names)
    t = data["time"]
    vod = data["v(outp)"] - data["v(outn)"]

    release = RESET_PERIODS * post.PERIOD
    run = post.conversions(t, data, vdd, release)
    if run.vod.size != len(STEP_LEVELS):
        raise MeasurementError(f"{len(STEP_LEVELS)} conversions expected after the reset hold, {run.vod.size} found")
    if np.max(np.abs(run.vid - STEP_LEVELS)) > 1e-4:
        raise MeasurementError("the sampled inputs are not the levels of the deck")

    rises = crossings(t, data["v(phi2)"], vdd / 2, rising=True)
    held = rises[rises > HOLD_START - 1e-6]
    if held.size != 1 or t[-1] < held[0] + 15e-6:
        raise MeasurementError("the held phase 2 is missing or shorter than 15 us")
    held_vid = float(sample(t, data["v(inps)"] - data["v(inns)"], [held[0] - 50e-9])[0])
    if abs(held_vid - STEP_INPUT) > 1e-4:
        raise MeasurementError("the held phase 2 is not at the step's input")

    # closed-loop transfer: gain at the step's swing from the held phase 2, curvature and offset
    # from the settled conversions at a quarter of it and at zero
    gain, cubic, offset = fit_transfer(float(vod[-1]), float(run.vod[QUARTER]), float(run.vod[ZERO]))

    return run.vod, gain, cubic, offset, slew_rate(t, vod, held[0])


def setting_lines(gain, period):
    """Parameter lines that set a deck's gain and clock period, and a measurement that echoes the gain."""
    return [f".param gain={gain}", f".param period={period}", ".meas tran run_gain param='gain'"]


def settled_gain(directory, vdd, gain, period):
    """Closed-loop gain of a setting at its 1 V step, from the held phase 2 of a settle run."""
    log = (directory / "ngspice.log").read_text(errors="replace")
    echoed = re.search(r"^\s*run_gain\s*=\s*(\S+)", log, re.MULTILINE)
    if not echoed or float(echoed.group(1)) != gain:
        raise MeasurementError(f"the settle run in {directory} did not confirm gain {gain}")

    data = read_table(directory / "settle.dat", ["time", "v(outp)", "v(outn)", "v(phi2)"])
    rises = crossings(data["time"], data["v(phi2)"], vdd / 2, rising=True)
    if rises.size < 3:
        raise MeasurementError(f"fewer than three phase 2 edges in {directory}")
    wanted = float(period.rstrip("u")) * 1e-6
    measured = float(np.median(np.diff(rises)))
    if abs(measured - wanted) > 1e-3 * wanted:
        raise MeasurementError(f"the settle run in {directory} ran at {measured * 1e6:.3f} us, not {period}")

    vod = float(data["v(outp)"][-1] - data["v(outn)"][-1])
    if abs(vod - SETTLE_STEP) > 0.05 * SETTLE_STEP:
        raise MeasurementError(f"the settle run at gain {gain} ended at {vod:.4f} V, far from its {SETTLE_STEP} V step")
    return gain * vod / SETTLE_STEP


def setting_betas(cin):
    """Feedback factor of each gain setting, cf over the summing node's capacitance with the ota input."""
    return {gain: cf / (cs + cf + cin) for gain, (cs, cf) in post.CAPACITORS.items()}


def run_model(directory, name, parameters, stimulus):
    """Compile the model with its parameters, drive it with (vin, cfrst) a period, return vod a period."""
    directory.mkdir(parents=True, exist_ok=True)
    stimulus_file = directory / f"{name}.stim"
    results_file = directory / f"{name}.out"
    stimulus_file.write_text("".join(f"{vin:.12e} {reset}\n" for vin, reset in stimulus))
    overrides = [f"-Pgs_stage_run.{key}={value!r}" for key, value in parameters.items()]
    binary = directory / f"{name}.vvp"
    with open(directory / f"{name}.log", "w") as log:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *overrides, *map(str, MODEL_SOURCES)],
                                  stdout=log, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise MeasurementError(f"iverilog failed, see {directory / name}.log")
        ran = subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus_file}", f"+results={results_file}"],
                             stdout=log, stderr=subprocess.STDOUT)
    log_text = (directory / f"{name}.log").read_text(errors="replace")
    if ran.returncode != 0 or f"periods = {len(stimulus)}" not in log_text:
        raise MeasurementError(f"the model run {name} did not finish, see {directory / name}.log")
    results = np.loadtxt(results_file, ndmin=2)
    if results.shape != (len(stimulus), 2) or not np.all(np.isfinite(results)):
        raise MeasurementError(f"the model run {name} wrote {results.shape[0]} periods, {len(stimulus)} expected")
    return results[:, 0]


def main():
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = post.supply()

    # block runs at this corner
    run_spice("model_step.sp", directory / "step", header, netlist)
    run_spice("loop.sp", directory / "loop", header, netlist)
    run_spice("noise.sp", directory / "noise", header, netlist)
    for setting, period in SETTLE_RUNS.items():
        run_spice("settle.sp", directory / f"settle_{setting}", header, netlist, setting_lines(setting, period))

    transistors, gain, cubic, offset, slew = transistor_step(directory / "step", vdd)
    loops = post.loop_gains(directory / "loop")
    noise = post.noise_parts(directory / "noise")
    beta = post.CF / (post.CS + post.CF + noise.cin)
    loop_unity = loops["diff"][1]
    gains = {setting: settled_gain(directory / f"settle_{setting}", vdd, setting, period)
             for setting, period in SETTLE_RUNS.items()}
    betas = setting_betas(noise.cin)

    parameters = {
        "VDD": float(vdd),
        "GAIN": float(gain),
        "STEP_INPUT_V": STEP_INPUT,
        "CUBIC_PER_V2": float(cubic),
        "GBW_HZ": float(loop_unity / beta),
        "BETA": float(beta),
        "SLEW_V_PER_US": float(slew / 1e6),
        "OFFSET_V": float(offset),
    }
    for setting in SETTLE_RUNS:
        parameters[f"GAIN_{setting}"] = float(gains[setting])
        parameters[f"BETA_{setting}"] = float(betas[setting])
    with open(directory / "parameters.txt", "w") as record:
        for key, value in parameters.items():
            record.write(f"{key} = {value:.9g}\n")
        record.write(f"NOISE_VRMS = {noise.total_uv * 1e-6:.9g}\n")

    # the deck's conversions on the model, noiseless
    stimulus = [(STEP_LEVELS[0], 1)] * RESET_PERIODS + [(level, 0) for level in STEP_LEVELS]
    model = run_model(directory / "icarus", "step", parameters, stimulus)[RESET_PERIODS:]

    # the coherent record with the model's noise, after a reset hold
    phase = 2 * np.pi * RECORD_CYCLES * np.arange(RECORD) / RECORD
    sine = RECORD_AMPLITUDE * np.sin(phase)
    record_parameters = dict(parameters, NOISE_VRMS=float(noise.total_uv * 1e-6), SEED=RECORD_SEED)
    stimulus = [(0.0, 1)] * RESET_PERIODS + [(value, 0) for value in sine]
    record = run_model(directory / "icarus", "record", record_parameters, stimulus)[RESET_PERIODS:]

    post.emit("gain", gain)
    post.emit("cubic_per_v2", cubic)
    post.emit("gbw_mhz", loop_unity / beta / 1e6)
    post.emit("beta", beta)
    post.emit("slew_v_per_us", slew / 1e6)
    for setting in SETTLE_RUNS:
        post.emit(f"gain_{setting}", gains[setting])
        post.emit(f"beta_{setting}", betas[setting])
    post.emit("offset_mv", offset * 1e3)
    post.emit("noise_uv", noise.total_uv)
    post.emit("step_vod_v", transistors[STEP])
    post.emit("agree_mv", abs(model[STEP] - transistors[STEP]) * 1e3)
    post.emit("agree_minus_mv", abs(model[MINUS] - transistors[MINUS]) * 1e3)
    post.emit("agree_sine_peak_mv", abs(model[SINE_PEAK] - transistors[SINE_PEAK]) * 1e3)
    post.emit("sndr_db", spectrum.sndr_db(record, RECORD_CYCLES))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
