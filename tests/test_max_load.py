import numpy as np
import pytest

from flatnetdrive import arcs, liberty

SLEW = 10e-12


def slower_transition(model, arc, thresholds, load):
    edge = arcs.solve_edge(model, arc, thresholds, [SLEW, SLEW], [load, load], [True, False])
    return float(edge.transition.max())


def test_found_load_gives_the_target(inverter_model, inverter_arc, thresholds):
    target = 1.3e-9
    load = liberty.max_load(inverter_model, inverter_arc, thresholds, SLEW, target)
    reached = slower_transition(inverter_model, inverter_arc, thresholds, load)
    assert abs(reached / target - 1) < 0.01, f"{load * 1e15:.2f} fF gives {reached * 1e12:.1f} ps"

    # a load 10% off misses the target by more
    for share in (0.9, 1.1):
        other = slower_transition(inverter_model, inverter_arc, thresholds, share * load)
        assert abs(other / target - 1) > 0.05, f"{share * load * 1e15:.2f} fF gives {other * 1e12:.1f} ps"


@pytest.mark.parametrize("target, low, high", [
    (1e-12, 1e-15, 20e-12),       # already past the target at the lightest load
    (1.3e-9, 1e-15, 10e-15),      # never reaches it below the heaviest load
])
def test_target_outside_the_loads_fails(inverter_model, inverter_arc, thresholds, target, low, high):
    with pytest.raises(liberty.LibertyError):
        liberty.max_load(inverter_model, inverter_arc, thresholds, SLEW, target, low=low, high=high)
