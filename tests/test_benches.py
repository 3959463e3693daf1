import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SIZE = re.compile(r"\b(sky130_fd_pr__res_high_po\w*)\s+L=([0-9.]+)")


def size(path, name):
    """Model and L of one res_high_po instance, by its name at the start of a line."""
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"missing {path}; run make netlist first")
    for line in path.read_text().splitlines():
        if line.split() and line.split()[0].lower() == name.lower():
            match = SIZE.search(line)
            if match:
                return match.group(1), float(match.group(2))
    pytest.fail(f"{name} with a model and L not found in {path}")


# REPLICA RESISTORS
# The hold and ota benches divide by the resistance of a replica of RL and Rdeg, so
# each replica must keep the size of the resistor it stands for.
def test_hold_bench_replica_matches_rl():
    assert size("benches/hold.sp", "xrl") == size("build/xschem/eripa_hold.spice", "XRL")


def test_ota_bench_replica_matches_rdeg():
    assert size("benches/ota.sp", "XRrep") == size("build/xschem/eripa_ota.spice", "XR_deg")
