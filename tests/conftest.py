"""Test set-up."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def pytest_configure(config):
    config.addinivalue_line("markers", "openroad: runs OpenROAD (seconds each)")
    config.addinivalue_line("markers", "slow: runs signoff extract and ngspice")
    config.addinivalue_line("markers", "yosys: runs Yosys (seconds each)")
