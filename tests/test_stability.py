"""Loop gain by two injections"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from homogain.stability import (measure_boost_loops, measure_boost_loops_cds, measure_loop, phase_margin,
                                tian_loop_gain)
from homogain.table import MeasurementError

CASES = Path(__file__).parent / "cases"

# two-stage transconductor with a capacitive feedback divider and the next stage
GM1, G1, C1 = 1e-3, 1e-3, 16e-12
GM2, GO, CL = 300e-6, 1 / 33.3e6, 1e-12
R_LOAD, C_LOAD = 500.0, 1e-12
CF, CS, CG = 250e-15, 1e-12, 100e-15
G_OPEN, G_CLOSED = 1e-12, 1 / 2e3


def closed_form(frequency, switch, cf=CF):
    """Return T of the network, broken at the first stage's input, in closed form."""
    s = 2j * np.pi * np.asarray(frequency)
    feedback = s * cf + switch
    shunt = s * (CS + CG)
    load = 1 / (R_LOAD + 1 / (s * C_LOAD))
    output = GO + s * CL + load + feedback * shunt / (feedback + shunt)
    return GM1 / (G1 + s * C1) * GM2 * feedback / (feedback + shunt) / output


def network(s, switch, cgd=0.0):
    """Return the elements of the network at one complex frequency."""
    return [
        ("vccs", "n1", "0", "gate", "0", GM1),
        ("y", "n1", "0", G1 + s * C1),
        ("vccs", "0", "out", "n1", "0", GM2),
        ("y", "out", "0", GO + s * CL),
        ("y", "out", "0", 1 / (R_LOAD + 1 / (s * C_LOAD))),
        ("y", "out", "fb", s * CF + switch),
        ("y", "fb", "0", s * CS),
        ("y", "gate", "0", s * CG),
        ("y", "gate", "out", s * cgd),
    ]


def solve(elements, sources):
    """Solve a network by modified nodal analysis.

    Sources are ("v", plus, minus, value) and ("i", from, to, value) in the
    SPICE sense. Returns the node voltages and the currents of the voltage
    sources, each flowing into its + terminal.
    """
    nodes = sorted({node for element in elements + sources for node in element[1:-1]} - {"0"})
    index = {node: number for number, node in enumerate(nodes)}
    voltage_sources = [source for source in sources if source[0] == "v"]
    size = len(nodes) + len(voltage_sources)
    matrix = np.zeros((size, size), dtype=complex)
    rhs = np.zeros(size, dtype=complex)

    def stamp(row, column, value):
        if row in index and column in index:
            matrix[index[row], index[column]] += value

    for element in elements:
        if element[0] == "y":
            _, a, b, value = element
            stamp(a, a, value)
            stamp(b, b, value)
            stamp(a, b, -value)
            stamp(b, a, -value)
        else:
            _, plus, minus, control_plus, control_minus, gm = element
            stamp(plus, control_plus, gm)
            stamp(plus, control_minus, -gm)
            stamp(minus, control_plus, -gm)
            stamp(minus, control_minus, gm)

    for number, (kind, plus, minus, value) in enumerate(sources):
        if kind == "i":
            if plus in index:
                rhs[index[plus]] -= value
            if minus in index:
                rhs[index[minus]] += value
    for number, (_, plus, minus, value) in enumerate(voltage_sources):
        row = len(nodes) + number
        for node, sign in ((plus, 1), (minus, -1)):
            if node in index:
                matrix[index[node], row] += sign
                matrix[row, index[node]] += sign
        rhs[row] = value

    solution = np.linalg.solve(matrix, rhs)
    voltages = {node: solution[index[node]] for node in nodes}
    voltages["0"] = 0.0
    return voltages, solution[len(nodes):]


def probe_runs(frequency, switch, plus, minus, cgd=0.0):
    """Return V1, I1, V2 and I2 of the two probe runs, with vloop from plus to minus."""
    runs = []
    for voltage, current in ((1.0, 0.0), (0.0, 1.0)):
        v_values, i_values = [], []
        for f in frequency:
            elements = network(2j * np.pi * f, switch, cgd)

            sources = [("v", plus, minus, voltage), ("i", "0", plus, current)]
            voltages, currents = solve(elements, sources)
            v_values.append(voltages[plus])
            i_values.append(currents[0])
        runs += [np.array(v_values), np.array(i_values)]
    return runs


FREQUENCY = np.logspace(0, 10, 501)

# runs of the toy deck: gain 4 with Cf of 250 fF, gain 1 with 1 pF
CF_GAIN_1 = 1e-12
TOY_RUNS = (("amplify", G_OPEN, CF), ("reset", G_CLOSED, CF),
            ("amplify_g1", G_OPEN, CF_GAIN_1), ("reset_g1", G_CLOSED, CF_GAIN_1))


def reference_margin(switch, cf=CF):
    """Return the phase margin and unity-gain frequency of the closed form by bisection."""
    low, high = 0.0, 10.0
    for _ in range(100):
        middle = 0.5 * (low + high)
        if abs(closed_form(10 ** middle, switch, cf)) > 1:
            low = middle
        else:
            high = middle
    unity = 10 ** low
    return 180 + np.degrees(np.angle(closed_form(unity, switch, cf))), unity


@pytest.mark.parametrize("plus, minus", [("gate", "fb"), ("fb", "gate")])
@pytest.mark.parametrize("switch", [G_OPEN, G_CLOSED])
def test_formula_matches_closed_form(plus, minus, switch):
    runs = probe_runs(FREQUENCY[::10], switch, plus, minus)
    measured = tian_loop_gain(*runs)
    expected = closed_form(FREQUENCY[::10], switch)
    print(f"probe {plus} to {minus}, switch {switch:.0e} S: T at 1 Hz {measured[0]:.2f}")
    assert np.allclose(measured, expected, rtol=1e-8, atol=0)
    assert measured[0].real > 0


def test_formula_with_reverse_transmission():
    # a gate-to-output capacitance adds a path back through the cut
    frequency = np.logspace(5, 9, 9)
    measured = tian_loop_gain(*probe_runs(frequency, G_OPEN, "gate", "fb", cgd=50e-15))
    reference = []
    for f in frequency:
        # two-port admittance at the cut, from the nodal matrix with out and n1 eliminated
        elements = network(2j * np.pi * f, G_OPEN, cgd=50e-15)
        ports, inner = ["gate", "fb"], ["out", "n1"]
        order = ports + inner
        matrix = np.zeros((4, 4), dtype=complex)
        for element in elements:
            if element[0] == "y":
                _, a, b, value = element
                for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if row != "0" and column != "0":
                        matrix[order.index(row), order.index(column)] += sign * value
            else:
                _, plus, minus, control, _, gm = element
                for node, sign in ((plus, 1), (minus, -1)):
                    if node != "0":
                        matrix[order.index(node), order.index(control)] += sign * gm
        y = matrix[:2, :2] - matrix[:2, 2:] @ np.linalg.solve(matrix[2:, 2:], matrix[2:, :2])
        reference.append((y[0, 1] + y[1, 0]) / (y[0, 0] + y[1, 1]))
    assert np.allclose(measured, reference, rtol=1e-8, atol=0)


@pytest.mark.parametrize("switch", [G_OPEN, G_CLOSED])
def test_phase_margin_of_closed_form(switch):
    margin, unity, dc_gain = phase_margin(FREQUENCY, closed_form(FREQUENCY, switch))
    expected_margin, expected_unity = reference_margin(switch)
    print(f"switch {switch:.0e} S: pm {margin:.2f} deg at {unity / 1e6:.3f} MHz,"
          f" expected {expected_margin:.2f} deg at {expected_unity / 1e6:.3f} MHz")
    assert margin == pytest.approx(expected_margin, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=2e-3)
    assert dc_gain == pytest.approx(20 * np.log10(abs(closed_form(1.0, switch))), abs=1e-9)


def test_phase_margin_of_two_poles():
    # T = 1000 / ((1 + s/p1)(1 + s/p2)), with p2 at the unity-gain frequency of the first pole
    frequency = np.logspace(0, 9, 901)
    f1, f2 = 1e3, 1e6
    loop = 1000 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))
    margin, unity, dc_gain = phase_margin(frequency, loop)
    print(f"two poles: pm {margin:.2f} deg at {unity / 1e3:.1f} kHz")
    assert dc_gain == pytest.approx(60, abs=1e-3)
    assert unity == pytest.approx(786.2e3, rel=2e-3)
    expected = 180 - np.degrees(np.arctan(unity / f1) + np.arctan(unity / f2))
    assert margin == pytest.approx(expected, abs=0.1)


def test_first_crossing_counts():
    # |T| falls through 1 near 1 MHz, comes back above it and falls again near 1 GHz
    frequency = np.logspace(3, 10, 701)
    loop = 100 / (1 + 1j * frequency / 1e4) * (1 + (frequency / 1e7) ** 2) / (1 + 1j * frequency / 3e8) ** 2
    assert np.abs(loop[320]) < 1 < np.abs(loop[550]) and np.abs(loop[-1]) < 1
    margin, unity, _ = phase_margin(frequency, loop)
    assert unity == pytest.approx(1e6, rel=2e-2)


def test_no_crossing_fails():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(MeasurementError, match="does not fall through 1"):
        phase_margin(frequency, 1e5 / (1 + 1j * frequency / 1e3) * 1e4)
    with pytest.raises(MeasurementError, match="does not fall through 1"):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e3))


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 91)
    with pytest.raises(MeasurementError, match="not negative feedback"):
        phase_margin(frequency, -1000 / (1 + 1j * frequency / 1e3))


def test_missing_probe_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="loop_amplify_v.dat: cannot read"):
        measure_loop(tmp_path)


def test_ngspice_toy_loop(tmp_path):
    shutil.copy(CASES / "loop_toy.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "loop_toy.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = measure_loop(tmp_path)
    print(f"ngspice toy loop: {figures}")

    for run, switch, cf in TOY_RUNS:
        expected_margin, expected_unity = reference_margin(switch, cf)
        assert figures[f"pm_{run}_deg"] == pytest.approx(expected_margin, abs=0.2)
        assert figures[f"ugf_{run}_mhz"] == pytest.approx(expected_unity / 1e6, rel=2e-3)
        assert figures[f"dc_loop_gain_{run}_db"] == pytest.approx(
            20 * np.log10(abs(closed_form(1.0, switch, cf))), abs=0.01)

    # the reset phase is the harder loop, and gain 1 crosses over faster
    assert figures["pm_reset_deg"] < figures["pm_amplify_deg"] - 10
    assert figures["ugf_amplify_g1_mhz"] > 1.5 * figures["ugf_amplify_mhz"]


def write_probe_files(directory, name, frequency, runs, voltage, current):
    """Write the two probe files of one loop as ngspice's wrdata does."""
    for suffix, (v_values, i_values) in zip(("v", "i"), (runs[:2], runs[2:])):
        lines = [f"frequency {voltage} {voltage} {current} {current}"]
        for f, v, i in zip(frequency, v_values, i_values):
            lines.append(f"{f:.12e} {v.real:.12e} {v.imag:.12e} {i.real:.12e} {i.imag:.12e}")
        (directory / f"loop_{name}_{suffix}.dat").write_text("\n".join(lines) + "\n")


def test_booster_loops_read_their_own_probes(tmp_path):
    # a slow loop on booster_n and a fast one on booster_p, so a swap shows
    frequency = FREQUENCY[::5]
    write_probe_files(tmp_path, "boost_n", frequency, probe_runs(frequency, G_OPEN, "gate", "fb"),
                      "v(gn2_gate)", "i(vbreak_n)")
    write_probe_files(tmp_path, "boost_p", frequency, probe_runs(frequency, G_CLOSED, "gate", "fb"),
                      "v(gp2_gate)", "i(vbreak_p)")
    figures = measure_boost_loops(tmp_path)
    for booster, switch in (("n", G_OPEN), ("p", G_CLOSED)):
        expected_margin, expected_unity = reference_margin(switch)
        assert figures[f"pm_{booster}_deg"] == pytest.approx(expected_margin, abs=0.5)
        assert figures[f"ugf_{booster}_mhz"] == pytest.approx(expected_unity / 1e6, rel=1e-2)


def test_booster_loop_with_the_wrong_probe_names_fails(tmp_path):
    frequency = FREQUENCY[::5]
    for name in ("boost_n", "boost_p"):
        write_probe_files(tmp_path, name, frequency, probe_runs(frequency, G_OPEN, "gate", "fb"),
                          "v(loop_p)", "i(vloop)")
    with pytest.raises(MeasurementError):
        measure_boost_loops(tmp_path)


def test_booster_loops_in_the_cds_loop_read_each_phase(tmp_path):
    # slow loops in the amplify phase and fast ones in the reset phase, so a swap of phases shows
    frequency = FREQUENCY[::5]
    for phase, switch in (("amplify", G_OPEN), ("reset", G_CLOSED)):
        write_probe_files(tmp_path, f"boost_n_{phase}", frequency,
                          probe_runs(frequency, switch, "gate", "fb"), "v(gn2_gate)", "i(vbreak_n)")
        write_probe_files(tmp_path, f"boost_p_{phase}", frequency,
                          probe_runs(frequency, switch, "fb", "gate"), "v(gp2_gate)", "i(vbreak_p)")
    figures = measure_boost_loops_cds(tmp_path)
    print(f"booster loops in the CDS loop: {figures}")
    for phase, switch in (("amplify", G_OPEN), ("reset", G_CLOSED)):
        expected_margin, expected_unity = reference_margin(switch)
        for booster in ("n", "p"):
            assert figures[f"pm_{booster}_{phase}_deg"] == pytest.approx(expected_margin, abs=0.5)
            assert figures[f"ugf_{booster}_{phase}_mhz"] == pytest.approx(expected_unity / 1e6, rel=1e-2)


def test_booster_loops_in_the_cds_loop_need_both_phases(tmp_path):
    frequency = FREQUENCY[::5]
    for booster, voltage, current in (("n", "v(gn2_gate)", "i(vbreak_n)"), ("p", "v(gp2_gate)", "i(vbreak_p)")):
        write_probe_files(tmp_path, f"boost_{booster}_amplify", frequency,
                          probe_runs(frequency, G_OPEN, "gate", "fb"), voltage, current)
    with pytest.raises(MeasurementError, match="cannot read"):
        measure_boost_loops_cds(tmp_path)


def write_loop_runs(directory, runs):
    """Write the probe files of the channel's loops, one (name, switch) pair a loop."""
    frequency = FREQUENCY[::5]
    for name, switch in runs:
        write_probe_files(directory, name, frequency, probe_runs(frequency, switch, "gate", "fb"),
                          "v(loop_p)", "i(vloop)")


@pytest.mark.parametrize("amplify_g1, reset_g1", [(G_OPEN, G_CLOSED), (G_CLOSED, G_OPEN)])
def test_gain_1_loops_read_their_own_files(tmp_path, amplify_g1, reset_g1):
    # the gain-1 files hold unequal loops in both orders, so a swap of files or names shows
    write_loop_runs(tmp_path, [("amplify", G_OPEN), ("reset", G_CLOSED),
                               ("amplify_g1", amplify_g1), ("reset_g1", reset_g1)])
    figures = measure_loop(tmp_path)
    print(f"gain-1 loops {amplify_g1:.0e} S and {reset_g1:.0e} S: {figures}")
    for run, switch in (("amplify", G_OPEN), ("reset", G_CLOSED), ("amplify_g1", amplify_g1),
                        ("reset_g1", reset_g1)):
        expected_margin, expected_unity = reference_margin(switch)
        assert figures[f"pm_{run}_deg"] == pytest.approx(expected_margin, abs=0.5)
        assert figures[f"ugf_{run}_mhz"] == pytest.approx(expected_unity / 1e6, rel=1e-2)
    assert list(figures)[:2] == ["pm_amplify_deg", "pm_reset_deg"]


def test_loop_without_its_gain_1_runs_fails(tmp_path):
    write_loop_runs(tmp_path, [("amplify", G_OPEN), ("reset", G_CLOSED), ("amplify_g1", G_OPEN)])
    with pytest.raises(MeasurementError, match="loop_reset_g1_v.dat: cannot read"):
        measure_loop(tmp_path)
