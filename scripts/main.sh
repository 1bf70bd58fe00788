#!/usr/bin/env bash
# Main job of jetway-stage
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
export PYTHON=$PWD/.venv/bin/python
make -j"$(nproc)" PYTHON="$PYTHON" all
signoff run signoff/jetway.toml
