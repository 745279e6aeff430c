"""Agreement of the model and the settling run on the frequency error after the same phase step."""

import numpy as np

# Ten reference cycles: shorter windows leave the modulator's frequency noise (about 15 ppm in 50 ns) in
# the difference, since the model runs its own modulator sequence.
WIDTH = 100e-9
REACH = 10e-9                         # a response may start or end this far inside the span


class AgreementError(ValueError):
    pass


def read_response(path):
    """Time from the step and frequency error in ppm from a CSV with the header time_s,freq_error_ppm."""
    try:
        with open(path) as stream:
            header = [word.strip() for word in stream.readline().split(",")]
            if header[:2] != ["time_s", "freq_error_ppm"]:
                raise AgreementError(f"{path}: header {header}, not time_s,freq_error_ppm")
            rows = np.loadtxt(stream, delimiter=",", ndmin=2)
    except (OSError, ValueError) as error:
        raise AgreementError(f"cannot read {path}: {error}") from None
    if rows.shape[0] < 2 or rows.shape[1] < 2:
        raise AgreementError(f"{path} holds no response")
    return rows[:, 0], rows[:, 1]


def window_means(times, values, width, stop):
    """Mean of a waveform over each window of width from 0 to stop."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) < 2 or len(times) != len(values) or not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise AgreementError("the response is empty, uneven or not finite")
    if np.any(np.diff(times) <= 0):
        raise AgreementError("the response's time does not rise")
    if times[0] > REACH or times[-1] < stop - REACH:
        raise AgreementError(f"the response covers {times[0]:g} to {times[-1]:g} s, not 0 to {stop:g} s")

    # A record of cycle means starts and ends half a cycle inside the span, so its end values are held.
    if times[0] > 0:
        times, values = np.concatenate([[0.0], times]), np.concatenate([[values[0]], values])
    if times[-1] < stop:
        times, values = np.concatenate([times, [stop]]), np.concatenate([values, [values[-1]]])
    edges = width * np.arange(int(np.floor(stop / width + 1e-9)) + 1)
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    return np.diff(np.interp(edges, times, cumulative)) / width


def agreement_pct(transistor, model, stop, width=WIDTH):
    """Largest difference of the window means as a share of the transistor response's largest mean.

    Each response is (times from the step, frequency error).
    """
    measured = window_means(*transistor, width, stop)
    modelled = window_means(*model, width, stop)
    peak = np.max(np.abs(measured))
    if peak <= 0:
        raise AgreementError("the settling run shows no response to the step")
    return float(100 * np.max(np.abs(measured - modelled)) / peak)


def phase_step_s(times, values, stop):
    """The phase step that a response answers, from the area of its frequency error over 0 to stop.

    The output phase of a type-II loop follows a reference phase step completely, so the area is the
    step whatever the loop gain.
    """
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    inside = (times >= 0) & (times <= stop)
    if np.sum(inside) < 2 or times[inside][-1] - times[inside][0] < 0.9 * stop:
        raise AgreementError(f"the response does not cover 0 to {stop:g} s")
    if not np.all(np.isfinite(values[inside])):
        raise AgreementError("the response is not finite")
    return float(np.trapezoid(values[inside], times[inside]) * 1e-6)
