"""Mean frequency of a clock waveform in time windows, from its rising crossings."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))
from measure import BenchError, crossings  # noqa: E402


def read_wave(path):
    """Two columns (time, value) as ngspice wrdata writes them."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ValueError(f"{path}:{number}: expected time and value, found {line.strip()!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
        if times and time < times[-1]:
            raise ValueError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, values


def window_error_ppm(rises, start, stop, target_hz):
    """Mean frequency over whole periods between the first and last crossing inside [start, stop], in ppm of target."""
    if not stop > start:
        raise ValueError(f"window {start:g} to {stop:g} s is empty")
    inside = [time for time in rises if start <= time <= stop]
    if len(inside) < 2:
        raise ValueError(f"fewer than two crossings between {start:g} and {stop:g} s")
    if inside[-1] - inside[0] < 0.5 * (stop - start):
        raise ValueError(f"crossings cover less than half of the window {start:g} to {stop:g} s")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    return (frequency / target_hz - 1.0) * 1e6


def worst(errors):
    """The error of largest magnitude, sign kept."""
    if not errors:
        raise ValueError("no windows")
    return max(errors, key=abs)


def cpu_seconds_of(name):
    """CPU time of the nearest ancestor process called name, as Linux counts it."""
    pid = os.getppid()
    while pid > 1:
        stat = Path(f"/proc/{pid}/stat").read_text()
        command = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if command == name:
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise ValueError(f"no ancestor process {name}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="time and value columns")
    parser.add_argument("--target", type=float, required=True, help="target frequency in Hz")
    parser.add_argument("--level", type=float, required=True, help="crossing level in V")
    parser.add_argument("--edges", type=float, nargs="+", required=True,
                        help="window boundaries in s: N + 1 values for N windows")
    parser.add_argument("--names", nargs="+", required=True, help="figure name for each window")
    parser.add_argument("--cpu-of", help="also print the CPU time of this ancestor process")
    options = parser.parse_args(arguments)

    try:
        if len(options.names) != len(options.edges) - 1:
            raise ValueError("give one name for each window")
        rises = crossings(*read_wave(options.wave), options.level)
        errors = [window_error_ppm(rises, start, stop, options.target)
                  for start, stop in zip(options.edges, options.edges[1:])]
        cpu = cpu_seconds_of(options.cpu_of) if options.cpu_of else None
    except (BenchError, OSError, ValueError) as problem:
        print(f"Error: window_frequency: {problem}")
        return 1

    for name, error in zip(options.names, errors):
        print(f"{name} = {error:.4f}")
    print(f"freq_error_ppm = {worst(errors):.4f}")
    if cpu is not None:
        print(f"cpu_time_s = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
