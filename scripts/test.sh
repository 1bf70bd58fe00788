#!/usr/bin/env bash
# Tests of jetway-stage
set -euo pipefail
cd "$(dirname "$0")/.."
bash scripts/setup.sh
.venv/bin/python -m pytest -q tests
