import math
import os
import sys

WAVEFORM = "outbuf_diff.txt"
MIN_CYCLES = 10


class MeasureError(Exception):
    pass


def load(path):
    times, values = [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2:
                    raise MeasureError(f"{path}:{number}: expected time and value")
                try:
                    time, value = float(fields[0]), float(fields[1])
                except ValueError:
                    raise MeasureError(f"{path}:{number}: not a number") from None
                if not (math.isfinite(time) and math.isfinite(value)):
                    raise MeasureError(f"{path}:{number}: not a finite number")
                if times and time <= times[-1]:
                    raise MeasureError(f"{path}:{number}: time does not increase")
                times.append(time)
                values.append(value)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    return times, values


def crossings(times, values):
    edges = []
    for i in range(1, len(values)):
        before, after = values[i - 1], values[i]
        if (before < 0) == (after < 0):
            continue
        share = before / (before - after)
        when = times[i - 1] + share * (times[i] - times[i - 1])
        edges.append((when, after >= 0))
    return edges


def measure(times, values, min_cycles=MIN_CYCLES):
    edges = crossings(times, values)
    for (_, rising), (_, next_rising) in zip(edges, edges[1:]):
        if rising == next_rising:
            raise MeasureError("crossings do not alternate (glitch or garbled data)")

    # whole periods from one rising crossing to the next
    rises = [i for i, (_, rising) in enumerate(edges) if rising]
    pairs = list(zip(rises, rises[1:]))
    if len(pairs) < min_cycles:
        raise MeasureError(f"{len(pairs)} whole cycles, at least {min_cycles} needed")

    # a glitch through zero splits a period, so every period must be close to the median
    periods = sorted(edges[stop][0] - edges[start][0] for start, stop in pairs)
    median = periods[len(periods) // 2]
    if periods[0] < 0.9 * median or periods[-1] > 1.1 * median:
        raise MeasureError("irregular period (glitch or garbled data)")

    duties, swings = [], []
    for start, stop in pairs:
        t_rise, t_fall, t_next = edges[start][0], edges[start + 1][0], edges[stop][0]
        duties.append(100.0 * (t_fall - t_rise) / (t_next - t_rise) - 50.0)
        inside = [v for t, v in zip(times, values) if t_rise <= t <= t_next]
        swings.append(1000.0 * (max(inside) - min(inside)))

    return {
        "swing_mvppd": min(swings),
        "duty_error_pct": max(duties, key=abs),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("duty.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(*load(os.path.join(folder, WAVEFORM)))
    except MeasureError as error:
        print(f"duty.py: {error}", file=sys.stderr)
        return 1
    print(f"swing_mvppd = {figures['swing_mvppd']:.2f}")
    print(f"duty_error_pct = {figures['duty_error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
