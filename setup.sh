#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")"

if ! command -v make >/dev/null; then
    apt-get update -qq
    apt-get install -y -qq make >/dev/null
fi
python3 -m pip install --quiet --disable-pip-version-check pytest numpy
for tool in ngspice iverilog vvp verilator openroad yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on the PATH" >&2; exit 1; }
done
verilator --version | grep -q '^Verilator 5\.' || { echo "setup: the logic bench needs Verilator 5" >&2; exit 1; }
[ -f "${FLOW_HOME:?setup: FLOW_HOME must name the flow directory of OpenROAD-flow-scripts}/platforms/ihp-sg13g2/config.mk" ] ||
    { echo "setup: $FLOW_HOME has no ihp-sg13g2 platform" >&2; exit 1; }
"${PYTHON_EXE:?setup: PYTHON_EXE must name a Python with the klayout module}" -c "import klayout.db" ||
    { echo "setup: $PYTHON_EXE cannot import klayout.db" >&2; exit 1; }
make rtl
