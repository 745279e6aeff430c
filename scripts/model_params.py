import argparse
import hashlib
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "vco"))

import tuning  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
RUNS = "build/signoff/wurtx"
TABLE = "spec/vco/{corner}/vco_table.txt"
OUTPUT = "tests/cases/model_params_{corner}.txt"
LIMITS = "signoff/wurtx.limits.toml"
REGENERATE = ("make model_params (the vco bench at tt, ss_hot and ff_cold by signoff sim, then "
              "python3 scripts/model_params.py --runs build/signoff/wurtx.sim.vco)")

WINDOW_V = 0.2
FREF = "100e6"
FILTER = "1.744e-12 19.5e3 104.6e-12 6.88e3 2.615e-12 1e-12"     # C1 R2 C2 R3 C3 CVAR
PUMP_GAIN_A = 92e-6
PUMP_SPAN_S = 2e-9
PUMP_POINTS = 9

# SOURCES OF THE RECORDED FIGURES
# The generated files carry a SHA-256 digest over these files' exact text, the corners and the
# constants above, and the logic bench and tests/test_logic_bench.py refuse files whose digest is
# not that of the present sources. A comment edit in a listed file therefore also asks for new runs.
SOURCES = (
    "benches/vco/vco.sp",            # the band tables' deck, with its loads on the tank and vctrl
    "blocks/vco.spice",              # the band tables
    "blocks/top/coil.spice",         # the tank inductor of the band tables
    "blocks/bias.spice",             # the oscillator's tail current, and the pump's reference
    "blocks/loopfilter.spice",       # FILTER stands for it
    "blocks/chargepump.spice",       # PUMP_GAIN_A, measured with the PFD into the filter
    "blocks/pfd.spice",              # PUMP_GAIN_A, the pulse widths behind the pump's charge
)
DIGEST_LINE = re.compile(r"# digest sha256 ([0-9a-f]{64})")


class ParamsError(Exception):
    pass


# DIGEST
def digest_of(parts):
    """SHA-256 over (name, bytes) pairs, each framed by its name and length."""
    hasher = hashlib.sha256()
    for name, data in parts:
        hasher.update(f"{name}\0{len(data)}\0".encode())
        hasher.update(data)
    return hasher.hexdigest()


def source_parts(root, limits=LIMITS):
    parts = []
    for path in SOURCES:
        try:
            with open(os.path.join(root, path), "rb") as handle:
                parts.append((path, handle.read()))
        except OSError as error:
            raise ParamsError(f"cannot read {path} for the digest: {error}")

    # Only the corners of the limits file enter, so a changed limit asks for no new runs.
    try:
        with open(os.path.join(root, limits), "rb") as handle:
            corners = tomllib.load(handle).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"cannot read corners from {limits} for the digest: {error}")
    if not corners:
        raise ParamsError(f"{limits} has no corners for the digest")
    parts.append(("corners", json.dumps(corners, sort_keys=True).encode()))

    constants = (f"window {WINDOW_V!r}\nfref {FREF}\nfilter {FILTER}\n"
                 f"pump {PUMP_GAIN_A!r} {PUMP_SPAN_S!r} {PUMP_POINTS}\n")
    parts.append(("constants", constants.encode()))
    return parts


def source_digest(root, limits=LIMITS):
    return digest_of(source_parts(root, limits))


def read_digest(path):
    """The digest recorded in a generated file; exactly one well-formed digest line is accepted."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.startswith("# digest")]
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}")
    if len(lines) != 1:
        raise ParamsError(f"{path}: {len(lines)} digest lines, expected one")
    match = DIGEST_LINE.fullmatch(lines[0])
    if not match:
        raise ParamsError(f"{path}: garbled digest line '{lines[0]}'")
    return match.group(1)


def check_recorded(root, corners=CORNERS):
    """Fails when a generated file was made from other sources than the present ones."""
    present = source_digest(root)
    stale = []
    for corner in corners:
        path = os.path.join(root, OUTPUT.format(corner=corner))
        if read_digest(path) != present:
            stale.append(OUTPUT.format(corner=corner))
    if stale:
        raise ParamsError(f"{', '.join(stale)} came from other sources than the present "
                          f"{', '.join(SOURCES)}, corners and constants of scripts/model_params.py; "
                          f"regenerate with {REGENERATE}")
    return present


def corner_vdd(limits_path, corner):
    try:
        with open(limits_path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParamsError(f"cannot read corners from {limits_path}: {error}")
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise ParamsError(f"{limits_path} has no corner {corner}")


def band_lines(rows, vmid):
    """One 'band' line a code, vctrl in volts against fout in Hz, checked to centre on vmid."""
    bands = tuning.group_by_band(rows)
    lines = []
    for code in sorted(bands):
        points = bands[code]
        middle = tuning.middle_point(points)["vctrl_v"]
        if abs(middle - vmid) > 1e-3:
            raise ParamsError(f"band {code} is centred on {middle:.3f} V, not on vmid {vmid:.3f} V")
        if points[0]["vctrl_v"] > vmid - WINDOW_V + 1e-3 or points[-1]["vctrl_v"] < vmid + WINDOW_V - 1e-3:
            raise ParamsError(f"band {code} does not cover the vctrl window vmid +/- {WINDOW_V} V")
        pairs = " ".join(f"{row['vctrl_v']:.4f} {row['freq_ghz'] * 1e9:.6e}" for row in points)
        lines.append(f"band {code} {len(points)} {pairs}")
    return lines


def header_lines(source, digest):
    c1, r2, c2, r3, c3, cvar = (float(value) for value in FILTER.split())
    return [
        f"# generated by scripts/model_params.py from {source}",
        "# bands: that tuning table (schematic)",
        f"# filter: a constant of the script, the values netlisted in blocks/loopfilter.spice (R2 {r2 / 1e3:g} kohm, "
        f"C2 {c2 * 1e12:g} pF, C1 {c1 * 1e12:g} pF, R3 {r3 / 1e3:g} kohm, C3 {c3 * 1e12:g} pF) "
        f"and {cvar * 1e12:g} pF of varactor load",
        f"# pump: a constant of the script, {PUMP_GAIN_A * 1e6:g} uA x phase error over -{PUMP_SPAN_S * 1e9:g} to "
        f"+{PUMP_SPAN_S * 1e9:g} ns, the gain the pump_charge bench read at tt (schematic, design review DR21)",
        f"# digest sha256 {digest}",
        f"# sources of the digest: {' '.join(SOURCES)}, the corners of {LIMITS} and the script's constants",
    ]


def pump_lines():
    lines = [f"pump {PUMP_POINTS}"]
    for index in range(PUMP_POINTS):
        phase = -PUMP_SPAN_S + 2 * PUMP_SPAN_S * index / (PUMP_POINTS - 1)
        lines.append(f"{phase:.4e} {PUMP_GAIN_A * phase:.6e}")
    return lines


def parameters(table_path, vdd, source, digest):
    rows = tuning.read_table(table_path)
    vmid = vdd / 2
    lines = [
        *header_lines(source, digest),
        f"vdd {vdd:g}",
        f"vmid {vmid:g}",
        f"window {WINDOW_V:g}",
        f"fref {FREF}",
        f"filter {FILTER}",
        *pump_lines(),
        *band_lines(rows, vmid),
    ]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="model parameter files from the vco bench's tuning tables")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: every corner")
    parser.add_argument("--runs", default=RUNS,
                        help=f"run folder of the vco bench (default {RUNS}, from signoff run; "
                             "build/signoff/wurtx.sim.vco from signoff sim)")
    parser.add_argument("--table", help="tuning table, with one --corner")
    parser.add_argument("--output", help="parameter file, with one --corner")
    parser.add_argument("--limits", default=LIMITS)
    args = parser.parse_args(argv[1:])
    corners = args.corner or list(CORNERS)
    if (args.table or args.output) and len(corners) != 1:
        parser.error("--table and --output need exactly one --corner")

    try:
        digest = source_digest(ROOT, args.limits)
    except ParamsError as error:
        print(f"model_params.py: {error}", file=sys.stderr)
        return 1

    for corner in corners:
        table = args.table or os.path.join(ROOT, args.runs, TABLE.format(corner=corner))
        output = args.output or os.path.join(ROOT, OUTPUT.format(corner=corner))
        source = os.path.relpath(table, ROOT) if args.table is None else table
        try:
            text = parameters(table, corner_vdd(os.path.join(ROOT, args.limits), corner),
                              f"{source} ({'corner' if args.table else 'vco bench run at'} {corner})", digest)
        except (ParamsError, tuning.TableError) as error:
            print(f"model_params.py: {corner}: {error}", file=sys.stderr)
            return 1
        with open(output, "w") as handle:
            handle.write(text)
        print(f"{corner}: {os.path.relpath(output, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
