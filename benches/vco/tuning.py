import math
import os
import sys

TABLE_NAME = "vco_table.txt"
BAND_COUNT = 32
POINTS_PER_BAND = 5
LOCK_GHZ = 3.125
RANGE_GHZ = (3.05, 3.20)
REQUIRED_COLUMNS = ("band", "vctrl_v", "freq_ghz", "amp_v")
REQUIRED_FIGURES = ("fmin_ghz", "fmax_ghz", "band_overlap_pct", "step_max_mhz", "lock_band",
                    "kvco_lock_mhz_per_v", "kvco_min_mhz_per_v", "kvco_max_mhz_per_v", "amplitude_min_v")


class TableError(Exception):
    pass


def read_table(path):
    """Rows of the oscillator table as dicts of floats, band as int, checked for completeness."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    if not lines:
        raise TableError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in REQUIRED_COLUMNS if name not in header]
    if missing:
        raise TableError(f"{path}: header lacks {', '.join(missing)}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = {name: float(text) for name, text in zip(header, fields)}
        except ValueError:
            raise TableError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values.values()):
            raise TableError(f"{path}:{number}: value is not finite")
        if values["band"] != int(values["band"]):
            raise TableError(f"{path}:{number}: band is not an integer")
        values["band"] = int(values["band"])
        if values["freq_ghz"] <= 0 or values["amp_v"] <= 0:
            raise TableError(f"{path}:{number}: frequency and amplitude must be positive (failed measurement)")
        rows.append(values)

    check_complete(rows)
    return rows


def check_complete(rows):
    if len(rows) != BAND_COUNT * POINTS_PER_BAND:
        raise TableError(f"{len(rows)} points, expected {BAND_COUNT * POINTS_PER_BAND}")
    bands = group_by_band(rows)
    absent = sorted(set(range(BAND_COUNT)) - set(bands))
    if absent:
        raise TableError(f"bands missing: {absent}")
    reference = [row["vctrl_v"] for row in bands[0]]
    for band, points in bands.items():
        vctrl = [row["vctrl_v"] for row in points]
        if len(points) != POINTS_PER_BAND:
            raise TableError(f"band {band} has {len(points)} points")
        if any(abs(a - b) > 1e-3 for a, b in zip(vctrl, reference)):
            raise TableError(f"band {band} was not run at the vctrl points of band 0")
        if any(b - a < 1e-3 for a, b in zip(vctrl, vctrl[1:])):
            raise TableError(f"band {band} repeats a vctrl point")


def group_by_band(rows):
    bands = {}
    for row in rows:
        bands.setdefault(row["band"], []).append(row)
    for points in bands.values():
        points.sort(key=lambda row: row["vctrl_v"])
    return bands


def band_spans(bands):
    return {band: (min(row["freq_ghz"] for row in points), max(row["freq_ghz"] for row in points))
            for band, points in bands.items()}


def middle_point(points):
    return points[len(points) // 2]


def overlap_pct(span_a, span_b):
    narrower = min(span_a[1] - span_a[0], span_b[1] - span_b[0])
    if narrower <= 0:
        raise TableError("a band has no tuning range")
    overlap = min(span_a[1], span_b[1]) - max(span_a[0], span_b[0])
    return 100.0 * overlap / narrower


def slopes_mhz_per_v(points):
    return [1000.0 * (b["freq_ghz"] - a["freq_ghz"]) / (b["vctrl_v"] - a["vctrl_v"])
            for a, b in zip(points, points[1:])]


def figures(rows):
    bands = group_by_band(rows)
    spans = band_spans(bands)
    codes = sorted(bands)
    result = {}

    # RANGE AND OVERLAP
    result["fmin_ghz"] = min(row["freq_ghz"] for row in rows)
    result["fmax_ghz"] = max(row["freq_ghz"] for row in rows)
    result["band_overlap_pct"] = min(overlap_pct(spans[k], spans[k + 1]) for k in codes[:-1])

    # STEP AND ORDER AT VMID
    centre = {band: middle_point(points)["freq_ghz"] for band, points in bands.items()}
    result["step_max_mhz"] = max(1000.0 * abs(centre[k] - centre[k + 1]) for k in codes[:-1])
    result["band_order_errors"] = sum(1 for k in codes[:-1] if centre[k + 1] >= centre[k])

    # KVCO
    lock_band = min(codes, key=lambda band: abs(centre[band] - LOCK_GHZ))
    points = bands[lock_band]
    middle = len(points) // 2
    below, above = points[middle - 1], points[middle + 1]
    result["lock_band"] = lock_band
    result["kvco_lock_mhz_per_v"] = (1000.0 * (above["freq_ghz"] - below["freq_ghz"])
                                     / (above["vctrl_v"] - below["vctrl_v"]))

    # With no band in 3.05 to 3.20 GHz the two Kvco bounds are left out, and main fails the run.
    reaching = [band for band in codes if spans[band][1] >= RANGE_GHZ[0] and spans[band][0] <= RANGE_GHZ[1]]
    if reaching:
        slopes = [slope for band in reaching for slope in slopes_mhz_per_v(bands[band])]
        result["kvco_min_mhz_per_v"] = min(slopes)
        result["kvco_max_mhz_per_v"] = max(slopes)

    # SWING AND CURRENT
    result["amplitude_min_v"] = min(row["amp_v"] for row in rows)
    result["amplitude_max_v"] = max(row["amp_v"] for row in rows)
    if all("supply_ma" in row for row in rows):
        result["supply_max_ma"] = max(row["supply_ma"] for row in rows)
    return result


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], TABLE_NAME)
    else:
        print("tuning.py: give the table path or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(read_table(path))
    except TableError as error:
        print(f"tuning.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")
    missing = [name for name in REQUIRED_FIGURES if name not in result]
    if missing:
        print(f"tuning.py: no band reaches 3.05 to 3.20 GHz, so {', '.join(missing)} cannot be given",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
