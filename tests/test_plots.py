import numpy as np
import pytest

from vga24 import measure, plots
from vga24.measure import MeasureError

Z0 = 50.0
FREQ = np.linspace(1e9, 60e9, 119)

# a 6 dB matched T attenuator in 50 ohm: s11 = 0, s21 = 1/2, so mu = 4
SERIES = 50 / 3
SHUNT = 200 / 3


def four_port(series, shunt, bridge=None, capacitance=0.0):
    """S-parameters of two T networks, ports 1 to 3 and 2 to 4, with an optional bridge resistor
    between their middle nodes and a shunt capacitor at each middle node."""
    matrices = []
    for freq in FREQ:
        nodes = np.zeros((6, 6), complex)

        def branch(a, b, admittance):
            nodes[a, a] += admittance
            if b is not None:
                nodes[b, b] += admittance
                nodes[a, b] -= admittance
                nodes[b, a] -= admittance

        for port_in, port_out, middle in ((0, 2, 4), (1, 3, 5)):
            branch(port_in, middle, 1 / series)
            branch(middle, port_out, 1 / series)
            branch(middle, None, 1 / shunt + 2j * np.pi * freq * capacitance)
        if bridge:
            branch(4, 5, 1 / bridge)

        # reduce to the ports
        ports = nodes[:4, :4] - nodes[:4, 4:] @ np.linalg.solve(nodes[4:, 4:], nodes[4:, :4])
        identity = np.eye(4)
        matrices.append(np.linalg.solve(identity + Z0 * ports, identity - Z0 * ports))
    return np.array(matrices)


def write_s(path, matrices, skip=()):
    names, columns = ["frequency"], [FREQ]
    for row in range(4):
        for column in range(4):
            name = f"s_{row + 1}_{column + 1}"
            if name not in skip:
                names += [name, name]
                columns += [matrices[:, row, column].real, matrices[:, row, column].imag]
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return measure.read_wrdata(path)


def test_attenuators_by_hand(tmp_path):
    # the bridge is a 200/3 ohm shunt per side in differential mode only, so the differential
    # half is a 50/3, 100/3, 50/3 ohm T: s11 = -1/8, s21 = 3/8, mu = 3.5
    bridged = write_s(tmp_path / "bridged.dat", four_port(SERIES, SHUNT, bridge=2 * SHUNT))
    freq, differential, common = plots.mu_against_frequency([bridged])
    assert np.allclose(freq, FREQ)
    assert np.allclose(differential, 3.5, rtol=1e-9)
    assert np.allclose(common, 4.0, rtol=1e-9)


def test_least_over_records(tmp_path):
    # a 10 dB matched T (mu = 10) does not lift the 6 dB one's mu of 4
    ten_db = 10 ** (10 / 20)
    records = [write_s(tmp_path / "six.dat", four_port(SERIES, SHUNT)),
               write_s(tmp_path / "ten.dat", four_port(Z0 * (ten_db - 1) / (ten_db + 1),
                                                       2 * Z0 * ten_db / (ten_db ** 2 - 1)))]
    _, differential, common = plots.mu_against_frequency(records)
    assert np.allclose(differential, 4.0, rtol=1e-9)
    assert np.allclose(common, 4.0, rtol=1e-9)


def test_lossy_network_is_stable(tmp_path):
    record = write_s(tmp_path / "rc.dat", four_port(20.0, 150.0, bridge=300.0, capacitance=0.3e-12))
    _, differential, common = plots.mu_against_frequency([record])
    assert np.all(differential > 1) and np.all(common > 1)
    assert np.ptp(differential) > 0.1


def test_missing_column_fails(tmp_path):
    record = write_s(tmp_path / "short.dat", four_port(SERIES, SHUNT), skip=("s_3_4",))
    with pytest.raises(MeasureError, match="s_3_4"):
        plots.mu_against_frequency([record])


def test_other_frequencies_fail(tmp_path):
    record = write_s(tmp_path / "one.dat", four_port(SERIES, SHUNT))
    other = measure.Record(tmp_path / "two.dat", "frequency", FREQ * 1.01, record.vectors)
    with pytest.raises(MeasureError, match="frequencies"):
        plots.mu_against_frequency([record, other])


def test_no_record_fails():
    with pytest.raises(MeasureError):
        plots.mu_against_frequency([])
