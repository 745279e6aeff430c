#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-"$root/build/cosim"}

# ratio word the loop runs at
int_part=${DSM_INT_PART:-15}
frac=${DSM_FRAC:-655360}

mkdir -p "$out"
iverilog -g2012 -s dsm_cosim \
    -P "dsm_cosim.INT_PART=$int_part" -P "dsm_cosim.FRAC=$frac" \
    -o "$out/dsm_cosim.vvp" "$root/rtl/dsm.sv" "$root/rtl/dsm_cosim.sv"

# ngspice finds ivlng.so and ivlng.vpi in its own library folder, so only the .vvp is built here.
echo "build_cosim: $out/dsm_cosim.vvp (int_part $int_part, frac $frac)"
