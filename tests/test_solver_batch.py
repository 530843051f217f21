import numpy as np
import pytest

from conftest import find_arc
from flatnetdrive import arcs

SLEWS = np.array([10e-12, 10e-12, 300e-12, 300e-12, 2e-9, 2e-9])
LOADS = np.array([1e-15, 200e-15, 1e-15, 200e-15, 1e-15, 200e-15])


@pytest.mark.parametrize("cell, related", [("sg13g2_nor2_2", "A"), ("sg13g2_nand2_1", "B")])
def test_a_case_solves_the_same_alone_and_in_a_batch(stacked_models, thresholds, cell, related):
    model = stacked_models[cell]
    arc = find_arc(model, related)
    slews = np.tile(SLEWS, 2)
    loads = np.tile(LOADS, 2)
    rising = np.repeat([True, False], len(SLEWS))
    batch = arcs.solve_edge(model, arc, thresholds, slews, loads, rising)
    for case in range(len(slews)):
        alone = arcs.solve_edge(model, arc, thresholds, slews[case:case + 1], loads[case:case + 1], rising[case])
        for name in ("delay", "transition", "energy"):
            value, reference = getattr(alone, name)[0], getattr(batch, name)[case]
            assert value == pytest.approx(reference, rel=1e-12, abs=1e-24), \
                f"case {case} {name}: {value:.6g} alone, {reference:.6g} in the batch"
