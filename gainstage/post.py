"""Figures of the benches, printed as `name = value` after each ngspice run.

Usage: python3 -m gainstage.post BENCH, with SIGNOFF_DIR holding the run.
"""

import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

from . import conversion, noise, settling, spectrum, stability, wakeup
from .waveform import MeasurementError, average, crossing, crossings, read_ac_table, read_table, sample

# conversions are read this long before phi2 falls, where the sar samples
SAMPLE_LEAD = 20e-9

# clock period of the benches that run at 100 kHz alone
PERIOD = 10e-6

# nominal capacitors of one half at gain 4, for the kT/C part of the noise estimate
CS = 2.0e-12
CF = 0.5e-12
STAGE_GAIN = CS / CF

# cs and cf of one half at each gain setting, counting only the units on the summing node
CAPACITORS = {1: (0.5e-12, 0.5e-12), 2: (1.0e-12, 0.5e-12), 4: (CS, CF), 8: (2.0e-12, 0.25e-12)}


def emit(name, value):
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasurementError("SIGNOFF_VDD is not set to a number") from error


# the cycles pins, most significant first
CYCLES_PINS = ("v(cyc2)", "v(cyc1)", "v(cyc0)")


def programmed_hold(t, data, vdd, instant):
    """Reset hold in clock periods that the cycles pins program at an instant (cycles + 1)."""
    cycles = 0
    for name in CYCLES_PINS:
        level = sample(t, data[name], instant)[0] / vdd
        if 0.1 < level < 0.9:
            raise MeasurementError(f"{name[2:-1]} sits at {level * vdd:.3f} V, neither low nor high")
        cycles = 2 * cycles + int(level >= 0.9)
    return cycles + 1


Conversions = namedtuple("Conversions", "vod vocm vid residual vocm_reset instants")


def conversions(t, data, vdd, after, count=None):
    """Outputs at the end of phase 2 and of phase 1, and the sampled input, of each conversion after `after`."""
    phi1_falls = crossings(t, data["v(phi1)"], vdd / 2, rising=False)
    phi2_falls = crossings(t, data["v(phi2)"], vdd / 2, rising=False)
    ends = phi2_falls[phi2_falls > after]
    if count is not None:
        if ends.size < count:
            raise MeasurementError(f"{count} conversions wanted after {after * 1e6:.1f} us, {ends.size} found")
        ends = ends[:count]
    if ends.size == 0 or phi1_falls.size == 0 or phi1_falls[0] > ends[0]:
        raise MeasurementError("no conversion with a sampling phase before it was found")

    instants = ends - SAMPLE_LEAD
    outp = sample(t, data["v(outp)"], instants)
    outn = sample(t, data["v(outn)"], instants)
    starts = np.array([phi1_falls[phi1_falls < end][-1] for end in ends])
    vid = None
    if "v(inps)" in data:
        vid = sample(t, data["v(inps)"] - data["v(inns)"], starts)
    resetp = sample(t, data["v(outp)"], starts - SAMPLE_LEAD)
    resetn = sample(t, data["v(outn)"], starts - SAMPLE_LEAD)
    return Conversions(outp - outn, (outp + outn) / 2, vid, resetp - resetn, (resetp + resetn) / 2, instants)


def gain_setting(t, data, vdd, instant):
    """Nominal gain that the gain1 and gain0 pins set at an instant."""
    pins = tuple(pin_level(t, data[f"v({name})"], vdd, instant, name) for name in ("gain1", "gain0"))
    return GAINS[pins]


def check_static_pins(t, data, vdd, start, stop, name):
    """Refuse a gain pin that crosses vdd/2 while awake; clock kickback moves the pins by tens of uV."""
    inside = (t >= start) & (t <= stop)
    for pin in ("gain1", "gain0"):
        high = data[f"v({pin})"][inside] > vdd / 2
        if high.any() and not high.all():
            raise MeasurementError(f"{pin} changes while awake in {name}")


def clock_period(t, phi1, phi2, vdd):
    """Period of the two-phase clock from its rising edges, which must be evenly spaced."""
    periods = []
    for name, phase in (("phi1", phi1), ("phi2", phi2)):
        rises = crossings(t, phase, vdd / 2, rising=True)
        if rises.size < 3:
            raise MeasurementError(f"{name} rose {rises.size} times, too few for its period")
        spacing = np.diff(rises)
        if np.ptp(spacing) > 1e-3 * spacing.mean():
            raise MeasurementError(
                f"{name} rises {spacing.min() * 1e6:.4f} to {spacing.max() * 1e6:.4f} us apart, not evenly")
        periods.append(spacing.mean())
    if abs(periods[0] - periods[1]) > 1e-3 * periods[0]:
        raise MeasurementError("phi1 and phi2 have different periods")
    return float(np.mean(periods))


def stage(directory):
    vdd = supply()
    names = ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)", "v(pd)", "v(ready)",
             "v(inps)", "v(inns)", "i(vdd)", "i(vdds)", *CYCLES_PINS, "v(gain1)", "v(gain0)"]
    data = read_table(directory / "stage.dat", names)
    t = data["time"]
    period = clock_period(t, data["v(phi1)"], data["v(phi2)"], vdd)

    pd_falls = crossings(t, data["v(pd)"], vdd / 2, rising=False)
    pd_rises = crossings(t, data["v(pd)"], vdd / 2, rising=True)
    ready_rises = crossings(t, data["v(ready)"], vdd / 2, rising=True)
    if pd_falls.size != 2 or ready_rises.size != 2:
        raise MeasurementError(
            f"two wake-ups expected, pd fell {pd_falls.size} and ready rose {ready_rises.size} times")
    second_sleep = pd_rises[(pd_rises > pd_falls[0]) & (pd_rises < pd_falls[1])]
    if second_sleep.size != 1:
        raise MeasurementError(f"one sleep expected between the wake-ups, pd rose {second_sleep.size} times")

    reference = slice(*conversion.REFERENCE)
    inputs = (data["v(inps)"], data["v(inns)"])
    wake_us, wake_vod, wake_vocm, halves, steps, runs = [], [], [], [], [], []
    for number, (release, ready) in enumerate(zip(pd_falls, ready_rises), start=1):
        if ready <= release:
            raise MeasurementError(f"ready rose before pd fell in wake-up {number}")
        # a miscounting sequencer would shift every wake figure, so its count is checked first
        hold = programmed_hold(t, data, vdd, release)
        if abs((ready - release) - hold * period) > 0.05 * period:
            raise MeasurementError(
                f"ready rose {(ready - release) * 1e6:.2f} us after pd fell in wake-up {number}, "
                f"but the cycles pins program a hold of {hold} periods")
        run = conversions(t, data, vdd, ready, count=10)
        # the first conversion and the reference ones, with all between
        conversion.check_steady(t, data["v(pd)"], inputs, ready, run.instants[-1], vdd / 2,
                                f"the ten conversions after ready {number}")
        setting = gain_setting(t, data, vdd, ready)
        check_static_pins(t, data, vdd, release, run.instants[-1], f"wake-up {number}")
        runs.append((setting, run))

        vod_pct, vocm_mv = conversion.wake_errors(run.vod, run.vocm, first=0)
        wake_us.append((ready - release) * 1e6)
        wake_vod.append(vod_pct)
        wake_vocm.append(vocm_mv)
        halves.append((run.vocm[reference].mean() - vdd / 2) * 1e3)
        steps.extend(run.vocm_reset[reference] - run.vocm[reference])
        emit(f"wake{number}_us", wake_us[-1])
        emit(f"wake{number}_vod_pct", vod_pct)
        emit(f"wake{number}_vocm_mv", vocm_mv)
        emit(f"vocm_half{number}_mv", halves[-1])
        if number == 1:
            emit("short_residual_mv", np.abs(run.residual[1:10]).max() * 1e3)
            emit("vod_burst_v", run.vod[reference].mean())
            emit("gain_step", conversion.step_gain(run.vod, run.vid))
    emit("wake_us", max(wake_us))
    emit("wake_vod_pct", max(wake_vod))
    emit("wake_vocm_mv", max(wake_vocm))
    emit("vocm_half_mv", conversion.larger_magnitude(halves))
    emit("vocm_step_mv", np.mean(steps) * 1e3)

    # gain set while asleep, read from the first conversion after the second ready
    setting, run = runs[1]
    settled = conversion.step_gain(run.vod, run.vid)
    if abs(settled / setting - 1) > 0.02:
        raise MeasurementError(
            f"the gain settles at {settled:.4f} after ready 2, not at the {setting} that the gain pins set")
    emit("gain_nominal1", runs[0][0])
    emit("gain_nominal2", setting)
    emit("gain_step2", settled)
    emit("gain_change_pct", abs(run.vod[0] / run.vid[0] / settled - 1) * 100)

    # gain from the last conversion at each dc level after the second burst
    run = conversions(t, data, vdd, ready_rises[1])
    vod, vid = run.vod[10:], run.vid[10:]
    levels, outputs = [], []
    for k in range(1, vid.size):
        last_of_level = k == vid.size - 1 or abs(vid[k + 1] - vid[k]) > 1e-4
        if last_of_level and abs(vid[k] - vid[k - 1]) < 1e-4:
            levels.append(vid[k])
            outputs.append(vod[k])
    if len(levels) < 3:
        raise MeasurementError(f"{len(levels)} dc levels found for the gain, three or more expected")
    emit("gain", conversion.gain(levels, outputs))

    burst = (ready_rises[0] + 2 * period, ready_rises[0] + 10 * period)
    idd = -(data["i(vdd)"] + data["i(vdds)"])
    emit("idd_ua", average(t, idd, *burst) * 1e6)
    emit("idd_macro_ua", average(t, -data["i(vdd)"], *burst) * 1e6)
    emit("charge_pc", average(t, idd, *burst) * period * 1e12)

    # each sleep less its first and last 5 us
    sleeps = ((t[0], pd_falls[0]), (second_sleep[0], pd_falls[1]))
    ipd = [average(t, -data["i(vdd)"], begin + 5e-6, end - 5e-6) * 1e9 for begin, end in sleeps]
    emit("ipd1_na", ipd[0])
    emit("ipd2_na", ipd[1])
    emit("ipd_na", max(ipd))


def settle(directory):
    vdd = supply()
    names = ["time", "v(outp)", "v(outn)", "v(phi2)", "i(vfoldp)", "i(vfoldn)",
             "v(xdut.xota.tail)", "v(xdut.xota.tailc)"]
    data = read_table(directory / "settle.dat", names)
    t = data["time"]
    vod = data["v(outp)"] - data["v(outn)"]

    rises = crossings(t, data["v(phi2)"], vdd / 2, rising=True)
    if rises.size < 3:
        raise MeasurementError("fewer than three phase 2 edges, so the clock period is unknown")
    start = rises[-1]
    period = float(np.median(np.diff(rises)))
    emit("settle_us", settling.settling_time(t, vod, start, 1e-3) * 1e6)
    emit("vod_final_v", vod[-1])
    # the deck's input is 1 V over the nominal gain, so the step's gain error is the output's
    emit("step_gain_error_pct", (vod[-1] - 1.0) * 100)

    # over the last 2 us of phase 1, because the probe alternates by a few percent from point to point
    quiescent = settling.quiescent_level(t, (data["i(vfoldp)"] + data["i(vfoldn)"]) / 2, start)
    if quiescent <= 0:
        raise MeasurementError("the quiescent branch current is not positive")
    during = t >= start
    branch = np.minimum(data["i(vfoldp)"], data["i(vfoldn)"])[during]
    k = int(np.argmin(branch))
    emit("fold_min_pct", branch[k] / quiescent * 100)
    emit("fold_min_us", (t[during][k] - start) * 1e6)
    emit("fold_quiescent_ua", quiescent * 1e6)

    # tail headroom once the reset hold is over, source and cascode apart
    # the deck releases cfrst two and a half periods before the step's phase 2
    awake = t >= start - 2.5 * period
    emit("tail_vsd_min_v", np.min(vdd - data["v(xdut.xota.tailc)"][awake]))
    emit("tail_cascode_vsd_min_v", np.min((data["v(xdut.xota.tailc)"] - data["v(xdut.xota.tail)"])[awake]))


HEADROOM_DEVICES = ("tail", "tailc", "fold", "casn", "casp", "load", "pref", "nref")
HEADROOM_CURRENTS_UA = (0.25, 0.5, 1.0, 1.4, 1.5)


def current_tag(microamps):
    """Figure suffix of a reference current, 1u4 for 1.4 uA."""
    whole, _, fraction = f"{microamps:g}".partition(".")
    return f"{whole}u{fraction or '0'}"


def headroom(directory):
    names = ["iref_ua"] + [f"{device}_{part}" for device in HEADROOM_DEVICES for part in ("vds", "vdsat")]
    data = read_table(directory / "headroom.dat", names + ["vid", "vctl_gap", "step_vid_mv", "ota_ua", "bias_ua"])
    for microamps in HEADROOM_CURRENTS_UA:
        rows = np.nonzero(np.isclose(data["iref_ua"], microamps, atol=1e-3))[0]
        if rows.size != 1:
            raise MeasurementError(f"the sweep has no single point at {microamps} uA")
        row, tag = rows[0], current_tag(microamps)
        # tens of mV at the input steer the pair, so the stacks could not hold the outputs there
        if abs(data["vid"][row]) > 0.05 or abs(data["vctl_gap"][row]) > 0.3:
            raise MeasurementError(f"the servos did not hold the outputs at {microamps} uA")
        margins = []
        for device in HEADROOM_DEVICES:
            vds, vdsat = data[f"{device}_vds"][row] * 1e3, data[f"{device}_vdsat"][row] * 1e3
            emit(f"{device}_vds_mv_{tag}", vds)
            emit(f"{device}_vdsat_mv_{tag}", vdsat)
            margins.append(vds - vdsat)
        emit(f"least_margin_mv_{tag}", min(margins))
        emit(f"step_vid_mv_{tag}", data["step_vid_mv"][row])
        emit(f"ota_ua_{tag}", data["ota_ua"][row])
        emit(f"bias_ua_{tag}", data["bias_ua"][row])

    # every branch of gs_bias but the cm ladder mirrors iref, so the ladder is what is left at zero
    _, ladder = np.polyfit(data["iref_ua"], data["bias_ua"], 1)
    emit("ladder_ua", ladder)


def loop_gain_curves(directory):
    """Frequencies and the differential and common-mode loop gains from the Tian probe runs."""
    names = ["v(outp)", "v(outn)", "i(vxp)", "i(vxn)"]
    runs = {name: read_ac_table(directory / f"loop_{name}.dat", names) for name in ("dm1", "dm2", "cm1", "cm2")}

    def half(run, sign):
        return (run["v(outp)"] + sign * run["v(outn)"]) / 2, (run["i(vxp)"] + sign * run["i(vxn)"]) / 2

    gains = {}
    for mode, prefix, sign in (("diff", "dm", -1), ("cm", "cm", 1)):
        v1, i1 = half(runs[f"{prefix}1"], sign)
        v2, i2 = half(runs[f"{prefix}2"], sign)
        gains[mode] = stability.tian_loop_gain(v1, i1, v2, i2)
    return runs["dm1"]["frequency"], gains


def loop_gains(directory):
    """Phase margin, unity-gain frequency and dc loop gain of the differential and common-mode loops."""
    frequency, gains = loop_gain_curves(directory)
    loops = {}
    for mode, gain in gains.items():
        margin, unity = stability.phase_margin_deg(frequency, gain)
        loops[mode] = (margin, unity, 20 * np.log10(abs(gain[0])))
    return loops


def loop(directory):
    for mode, (margin, unity, dc_db) in loop_gains(directory).items():
        emit(f"pm_{mode}_deg", margin)
        emit(f"ugf_{mode}_khz", unity / 1e3)
        emit(f"dc_loop_gain_{mode}_db", dc_db)


def run_setting(directory):
    """Settings that the deck wrote into setting.txt as name and value pairs (gain, period, iref)."""
    path = directory / "setting.txt"
    try:
        words = path.read_text().split()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}, so the gain setting of the run is unknown") from error
    if not words or len(words) % 2:
        raise MeasurementError(f"{path} does not hold name and value pairs")
    values = {}
    for name, text in zip(words[::2], words[1::2]):
        try:
            values[name] = float(text)
        except ValueError as error:
            raise MeasurementError(f"{name} in {path} is not a number") from error
    if values.get("gain") not in CAPACITORS:
        raise MeasurementError(f"{path} gives gain {values.get('gain')}, which is not a setting")
    values["gain"] = int(values["gain"])
    return values


def setting_capacitors(directory):
    """Cs and cf of one half at the gain setting of the run."""
    return CAPACITORS[run_setting(directory)["gain"]]


def thd(directory):
    vdd = supply()
    data = read_table(directory / "thd.dat", ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)"])
    vod = conversions(data["time"], data, vdd, 0.0).vod
    if vod.size < 68:
        raise MeasurementError(f"68 conversions expected, {vod.size} found")
    record = vod[4:68]
    emit("thd_db", spectrum.thd_db(record, cycles=3))
    emit("vod_pp_v", np.ptp(record))


def offset(directory):
    vdd = supply()
    data = read_table(directory / "offset.dat", ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)"])
    vod = conversions(data["time"], data, vdd, 0.0).vod
    if vod.size != 3:
        raise MeasurementError(f"three conversions expected (two in reset), {vod.size} found")
    # referred to the input through the setting's nominal capacitor ratio
    cs, cf = setting_capacitors(directory)
    emit("offset_mv", conversion.input_offset_mv(vod[-1], cs / cf))


# gain of each setting of the gain1 and gain0 pins
GAINS = {(0, 0): 1, (0, 1): 2, (1, 0): 4, (1, 1): 8}

# conversions of bench/levels.sp after the reset hold, one at each level
LEVELS = 6


def pin_level(t, values, vdd, instant, name):
    level = sample(t, values, instant)[0] / vdd
    if 0.1 < level < 0.9:
        raise MeasurementError(f"{name} sits at {level * vdd:.3f} V, neither low nor high")
    return int(level >= 0.9)


def levels(directory):
    vdd = supply()
    names = ["time", "v(outp)", "v(outn)", "v(phi1)", "v(phi2)", "v(inps)", "v(inns)", "v(cfrst)",
             "v(gain1)", "v(gain0)"]
    data = read_table(directory / "levels.dat", names)
    t = data["time"]

    release = crossings(t, data["v(cfrst)"], vdd / 2, rising=False)
    if release.size != 1:
        raise MeasurementError(f"one release of the reset hold expected, cfrst fell {release.size} times")
    run = conversions(t, data, vdd, release[0], count=LEVELS)
    pins = tuple(pin_level(t, data[f"v({name})"], vdd, run.instants[-1], name) for name in ("gain1", "gain0"))
    nominal = GAINS[pins]
    if np.unique(np.round(run.vid, 4)).size != LEVELS:
        raise MeasurementError(f"{LEVELS} different input levels expected in the {LEVELS} conversions")

    gain = conversion.gain(run.vid, run.vod)
    intercept = float(np.mean(run.vod - gain * run.vid))
    residual = run.vod - (gain * run.vid + intercept)
    emit("gain_nominal", nominal)
    emit("gain", gain)
    emit("gain_error_pct", (gain / nominal - 1) * 100)
    emit("offset_mv", -intercept / gain * 1e3)
    emit("residual_max_mv", np.abs(residual).max() * 1e3)
    emit("vod_span_v", np.ptp(run.vod))


NoiseParts = namedtuple("NoiseParts", "ota_uv ktc_uv cin total_uv")


def noise_parts(directory):
    """Input-referred noise estimate of the run in `directory`, with its ota and kT/C parts."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise MeasurementError("SIGNOFF_TEMP is not set to a number") from error
    data = read_table(directory / "noise.dat", ["frequency", "onoise_spectrum"])
    # 1 a of ac current into each input: the capacitance is the susceptance over omega
    drive = read_ac_table(directory / "cin.dat", ["v(cinp)"])
    cin = float(np.imag(1 / drive["v(cinp)"][0]) / (2 * np.pi * drive["frequency"][0]))
    if cin <= 0:
        raise MeasurementError("the ota input capacitance is not positive")
    cs, cf = setting_capacitors(directory)
    ota = noise.integrated_rms(data["frequency"], data["onoise_spectrum"]) / (cs / cf) * 1e6
    summing = noise.sampled_ktc_uv(temperature, cs + cf + cin, cs)
    reset = noise.sampled_ktc_uv(temperature, cf, cs)
    ktc = float(np.hypot(summing, reset))
    return NoiseParts(ota, ktc, cin, float(np.hypot(ota, ktc)))


def noise_estimate(directory):
    parts = noise_parts(directory)
    emit("noise_ota_uv", parts.ota_uv)
    emit("noise_ktc_uv", parts.ktc_uv)
    emit("cin_pf", parts.cin * 1e12)
    emit("noise_uv", parts.total_uv)


def sequencer_edges(directory):
    """Each wake-up's pd-to-ready time in us and the number of wake-ups counted wrong, in one run."""
    vdd = supply()
    path = directory / wakeup.RECORD
    pins = read_table(path, ["time", *CYCLES_PINS])
    hold = programmed_hold(pins["time"], pins, vdd, pins["time"][-1])
    wanted = os.environ.get("SIGNOFF_HOLD")
    if wanted is not None and float(wanted) != hold:
        raise MeasurementError(f"the run was asked for a hold of {wanted}, and the cycles pins program {hold}")

    miscounts = 0
    for number, (wake, right) in enumerate(wakeup.wakeups(path, hold, vdd), start=1):
        miscounts += not right
        if wake is not None:
            emit(f"wake{number}_us", wake * 1e6)
    emit("miscounts", miscounts)


BENCHES = {"stage": stage, "sequencer_edges": sequencer_edges, "settle": settle, "headroom": headroom, "loop": loop,
           "thd": thd, "offset": offset, "noise": noise_estimate, "levels": levels}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m gainstage.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](Path(directory))
    except MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
