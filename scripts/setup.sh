#!/usr/bin/env bash
# Set-up of jetway-stage
set -euo pipefail
cd "$(dirname "$0")/.."
need=()
for tool in make rsync; do command -v "$tool" >/dev/null || need+=("$tool"); done
if [ ${#need[@]} -gt 0 ]; then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq && apt-get install -y -qq "${need[@]}"
fi
for tool in signoff klayout magic netgen ngspice openroad yosys iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH; jetway needs it" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/ihp-sg13g2" ] || { echo "setup: \$PDK_ROOT/ihp-sg13g2 is missing" >&2; exit 1; }
base=${PYTHON_EXE:-python3}
if [ ! -x .venv/bin/python ] || ! cmp -s requirements.txt .venv/requirements.txt; then
  rm -rf .venv
  "$base" -m venv .venv
  .venv/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
  cp requirements.txt .venv/requirements.txt
fi
