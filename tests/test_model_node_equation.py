import numpy as np
import pytest

from flatnetdrive import csm, solver

VDD = 1.2
CONDUCTANCE = 1e-3
OUTPUT_CAP = 2e-15
LOAD = 8e-15
COUPLING = 2e-15
INPUT_CAP = 3e-15
RAMP_START = 30e-12
RAMP_TIME = 20e-12
KEY = "linear"

# solver within 1 mV, doubled coupling 100 mV off
TOLERANCE = 3e-3


def linear_model(coupling):
    # always-on linear pull-down, constant charges
    axis = csm.current_axis(VDD)
    current = CONDUCTANCE * np.tile(axis, (len(axis), 1))
    fine, held = len(csm.charge_axis(VDD)), csm.CHARGE_HELD
    # rows gate, outer, rail
    by_gate = np.broadcast_to([INPUT_CAP, -coupling, 0.0], (fine, held, 3)).copy()
    by_output = np.broadcast_to([-coupling, OUTPUT_CAP, 0.0], (csm.GATE_HELD, fine, 3)).copy()
    tables = csm.BranchTables(KEY, "pull_down", ("gate", "outer"), VDD, current,
                              {"gate": by_gate, "outer": by_output})
    branch = dict(gate="A", outer="Y", inner="VSS", key=KEY)
    stage = dict(inputs=["A"], output="Y", internal=[],
                 segments=[dict(network="pull_down", outer="Y", inner="VSS", rail="VSS", branches=[branch])])
    return csm.CellModel("linear", "none", VDD, 25.0, ["A", "Y"], ["A"], ["Y"], {(0,): (1,), (1,): (0,)},
                         {}, [stage], [], {KEY: tables})


def closed_form(time, coupling):
    """(C_o + C_L) dv/dt = -G v + C_m du/dt from v(0) = vdd, for a ramp u from 0 to vdd."""
    tau = (OUTPUT_CAP + LOAD) / CONDUCTANCE
    kick = coupling * (VDD / RAMP_TIME) / CONDUCTANCE
    end = RAMP_START + RAMP_TIME
    miller = np.where(time < RAMP_START, 0.0,
                      kick * (1 - np.exp(-(np.minimum(time, end) - RAMP_START) / tau)))
    miller = np.where(time > end, miller * np.exp(-(time - end) / tau), miller)
    return VDD * np.exp(-time / tau) + miller


def solve(coupling):
    network = solver.ArcModel(linear_model(coupling), "A", "Y", {})
    ramp = solver.Ramp(np.array([0.0]), np.array([VDD]), np.array([RAMP_START]), np.array([RAMP_TIME]))
    return solver.simulate(network, ramp, np.array([LOAD]), np.array([[VDD]]), 1e-3, 0.0)


@pytest.fixture(scope="module")
def waves():
    return solve(COUPLING)


def test_output_follows_the_closed_form(waves):
    time = waves.time[0]
    output = waves.voltage[0][:, 1]
    error = np.abs(output - closed_form(time, COUPLING))
    assert error.max() < TOLERANCE, f"worst {error.max() * 1e3:.3f} mV at {time[error.argmax()] * 1e12:.1f} ps"

    # coupling kick visible
    peak = output[time > RAMP_START].max()
    assert peak > 0.05, f"peak after the ramp start {peak:.4f} V"


def test_closed_form_rejects_doubled_coupling():
    doubled = solve(2 * COUPLING)
    time = doubled.time[0]
    error = np.abs(doubled.voltage[0][:, 1] - closed_form(time, COUPLING))
    assert error.max() > 10 * TOLERANCE, f"doubled coupling misses the closed form by {error.max() * 1e3:.2f} mV"


def test_input_is_the_driven_ramp(waves):
    time = waves.time[0]
    expected = VDD * np.clip((time - RAMP_START) / RAMP_TIME, 0, 1)
    assert np.abs(waves.voltage[0][:, 0] - expected).max() < 1e-9


def test_no_supply_charge_without_pull_up(waves):
    assert np.abs(waves.supply_charge[0]).max() == 0.0


def test_input_charge_is_conserved(waves):
    output = waves.voltage[0][:, 1]
    charge = waves.input_charge[0][-1]
    exact = INPUT_CAP * VDD - COUPLING * (output[-1] - output[0])
    assert abs(charge / exact - 1) < 5e-3, \
        f"input charge {charge * 1e15:.4f} fC, charge balance {exact * 1e15:.4f} fC"


def test_arc_must_start_at_the_switching_input():
    with pytest.raises(solver.SolverError):
        solver.ArcModel(linear_model(COUPLING), "B", "Y", {})


def test_arc_must_end_at_the_output():
    with pytest.raises(solver.SolverError):
        solver.ArcModel(linear_model(COUPLING), "A", "Z", {})
