"""Wake-up counts of the sequencer deck (bench/sequencer_edges.sp), read by gainstage.post."""

from .waveform import MeasurementError, crossings, read_table

PERIOD = 10e-6

RECORD = "sequencer.dat"

# sleep falls twice in every run
RELEASES = 2

# clock-to-output delays differ by well under a nanosecond, and a miscount moves ready by half a
# period or more
TOLERANCE = 0.1e-6
COLUMNS = ["time", "v(phi1)", "v(sleep)", "v(pd)", "v(ready)"]


def stop(hold):
    """End of the deck's record, half a period after the second ready."""
    return (5.5 + 2 * hold) * PERIOD


def wakeups(path, hold, vdd):
    """Each wake-up of one run as (pd-to-ready time in seconds or None, whether it counted right).

    A wake-up counts right when pd falls exactly once, at the first rising edge of phi1 after sleep
    falls, ready rises exactly once, hold periods after pd, and neither moves back before sleep
    rises again or the record ends.
    """
    data = read_table(path, COLUMNS)
    t = data["time"]
    wanted = stop(hold)
    if t[-1] < wanted * (1 - 1e-6):
        raise MeasurementError(f"{path.name} ends at {t[-1] * 1e6:.3f} us, before {wanted * 1e6:.0f} us")
    half = vdd / 2
    falls = {name: crossings(t, data[f"v({name})"], half, rising=False) for name in ("sleep", "pd", "ready")}
    rises = {name: crossings(t, data[f"v({name})"], half, rising=True) for name in ("phi1", "sleep", "pd", "ready")}
    if falls["sleep"].size != RELEASES or rises["sleep"].size != RELEASES - 1:
        raise MeasurementError(
            f"{path.name}: sleep fell {falls['sleep'].size} and rose {rises['sleep'].size} times, the "
            f"deck has {RELEASES} releases")

    results = []
    for release, end in zip(falls["sleep"], [*rises["sleep"], t[-1]]):
        def inside(times):
            return times[(times > release) & (times < end)]

        pd_falls, ready_rises, clock = inside(falls["pd"]), inside(rises["ready"]), inside(rises["phi1"])
        if pd_falls.size != 1 or ready_rises.size != 1:
            results.append((None, False))
            continue
        wake = ready_rises[0] - pd_falls[0]
        right = (not inside(rises["pd"]).size and not inside(falls["ready"]).size and clock.size > 0
                 and abs(pd_falls[0] - clock[0]) < TOLERANCE and abs(wake - hold * PERIOD) < TOLERANCE)
        results.append((wake, right))
    return results
