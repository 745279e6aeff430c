#!/usr/bin/env bash
# Installs what the benches, tests and plots use on a fresh machine of the project's kind.
set -euo pipefail

export DEBIAN_FRONTEND=noninteractive
if ! command -v make >/dev/null || ! command -v stdbuf >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make coreutils
fi

PIP_NO_CACHE_DIR=1 python3 -m pip install -q --disable-pip-version-check -r requirements.txt

# Tools that come with the machine image
for tool in ngspice iverilog vvp signoff; do
    command -v "$tool" >/dev/null || { echo "install_deps: $tool is not on PATH" >&2; exit 1; }
done
