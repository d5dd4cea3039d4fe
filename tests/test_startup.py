# ==========================================================
# test_startup.py  record window after the supply ramp
# ==========================================================
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from irondelta.record import EDGE, PERIOD
from startup_loop_run import FIRST, RAMP


def test_the_record_starts_at_the_first_edge_32_periods_after_the_ramp():
    first_edge = EDGE + FIRST * PERIOD
    assert first_edge >= RAMP + 32 * PERIOD
    assert first_edge - PERIOD < RAMP + 32 * PERIOD
    assert FIRST == 36
