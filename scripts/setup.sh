#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh: install what the build and the tests use
# ------------------------------------------------------------------------------
set -euo pipefail

# Python packages of the benches, the model and the tests
python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy scipy pytest matplotlib

# Tools that come with the machine; a missing one fails here, not later
missing=()
for tool in ngspice iverilog yosys magic netgen klayout signoff; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
[ -e /usr/local/lib/ngspice/ivlng.so ] || missing+=("ngspice ivlng.so (d_cosim for Icarus)")
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || missing+=("sky130A under PDK_ROOT")
"${PYTHON_EXE:-/opt/eda/bin/python3}" -c "import klayout.db" 2>/dev/null || missing+=("the klayout module of PYTHON_EXE")
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: missing: ${missing[*]}" >&2
  exit 1
fi
