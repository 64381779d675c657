"""Known answers, fits and bad records for the amplifier model."""

from pathlib import Path

import numpy as np
import pytest

from gavot import model, model_bench, model_sweeps
from gavot.model import Core, FeedbackNetwork, Model, ModelError, Noise, OutputStage, Rational
from gavot.ngspice import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "model"

RI = 250.0
CG = 1e-12
R2 = 10e3
R1 = {2: 10e3, 8: 10e3 / 7}

# |H|^2 at the ac bench's -3 dB point, which is a little below the half-power point
HALF_POWER = 10**0.3


def ideal_model(ratio=Rational.fixed(2.0), ri=RI, offset=0.0, g_current=0.0):
    """Unity buffer behind ri, a pure C_G, an ideal stage and a plain resistor network."""
    core = Core(buffer_gain=Rational.fixed(1.0), ri=Rational.fixed(ri), ratio=ratio,
                node=Rational.shunt(1e-15, CG), offset=offset, g_current=g_current)
    stage = OutputStage(gain=Rational.fixed(1.0), zout=Rational.fixed(1e-6))
    networks = {gain: FeedbackNetwork(path=Rational.fixed(1 / R2), leg=Rational.fixed(1 / r1))
                for gain, r1 in R1.items()}
    return Model(core, stage, networks)


def loop_time_constant(gain, ratio=2.0):
    return CG * (R2 + gain * RI) / ratio


# Closed loop

@pytest.mark.parametrize("gain", [2, 8])
def test_one_pole_transimpedance_gives_the_loop_formula(gain):
    corner = 1 / (2 * np.pi * loop_time_constant(gain))
    assert ideal_model().bandwidth(gain) == pytest.approx(corner * np.sqrt(HALF_POWER - 1), rel=3e-4)
    assert model.one_line_bandwidth(ideal_model(), gain) == pytest.approx(corner, rel=1e-9)


def test_one_pole_low_frequency_gain_is_the_resistor_ratio():
    assert abs(ideal_model().response(1e3, 8)[0]) == pytest.approx(8.0, rel=1e-6)
    assert abs(ideal_model().response(1e3, 2)[0]) == pytest.approx(2.0, rel=1e-6)


def test_ratio_pole_at_twice_the_loop_corner_gives_a_butterworth_response():
    # 1 + s tau (1 + s/p) with p = 2/tau is a Butterworth pair at sqrt(2)/tau, whose |H|^2 is
    # 1 / (1 + x^4): tau = 1 pF (10 kOhm + 2 x 250 Ohm) / 2 = 5.25 ns, so 42.87 MHz x 0.99882.
    tau = loop_time_constant(2)
    pole_hz = -(2 / tau) / (2 * np.pi)
    ratio = Rational.from_roots(2.0, poles_hz=[pole_hz])
    assert ideal_model(ratio).bandwidth(2) == pytest.approx(42.873e6 * 0.99882, rel=3e-4)


def test_ratio_pole_at_gain_8_against_the_quadratic():
    # |1 + j w tau - w^2 tau/p|^2 = HALF_POWER, a quadratic in w^2, with tau = 6 ns and p = 2/5.25 ns
    tau = loop_time_constant(8)
    pole = 2 / loop_time_constant(2)
    quadratic = [(tau / pole) ** 2, tau**2 - 2 * tau / pole, 1 - HALF_POWER]
    omega = np.sqrt(max(np.roots(quadratic).real))
    ratio = Rational.from_roots(2.0, poles_hz=[-pole / (2 * np.pi)])
    assert ideal_model(ratio).bandwidth(8) == pytest.approx(omega / (2 * np.pi), rel=3e-4)
    assert omega / (2 * np.pi) == pytest.approx(37.3e6, rel=2e-3)


def test_minus_3db_takes_the_last_fall():
    frequency = np.logspace(5, 9, 401)
    single = 1 / (1 + 1j * frequency / 20e6)
    assert model.minus_3db(frequency, single) == pytest.approx(20e6 * np.sqrt(HALF_POWER - 1), rel=3e-4)

    # a dip below -3 dB at 10 MHz and the fall at 100 MHz
    dip = 1 / (1 + 1j * frequency / 100e6)
    dip = dip * np.where(np.abs(frequency - 10e6) < 1e6, 0.5, 1.0)
    assert model.minus_3db(frequency, dip) == pytest.approx(100e6, rel=1e-2)


def test_minus_3db_fails_on_a_flat_response():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(ModelError):
        model.minus_3db(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("g_current, expected_mv", [(2e-6, -4.0), (-2e-6, 20.0)])
def test_output_offset_at_gain_8(g_current, expected_mv):
    # 2 uA at G takes 1 uA from inm: 8 (1 mV - 250 Ohm x 1 uA) - 10 kOhm x 1 uA
    offset = ideal_model(offset=1e-3, g_current=g_current).output_offset(8)
    assert offset * 1e3 == pytest.approx(expected_mv, rel=1e-9)


def test_noise_at_low_frequency_adds_up():
    kelvin = 27.0 + model.CELSIUS
    frequency = np.array([1e5, 2e5])
    voltage, current = 10e-9, 5e-12
    example = ideal_model()
    example.noise = Noise(frequency, np.full(2, voltage**2), np.full(2, current**2), np.full(2, 1e-20), 27.0)
    expected = (8 * voltage) ** 2 + ((R2 + 8 * RI) / 2 * current) ** 2 + 4 * model.BOLTZMANN * kelvin * R2 * 8
    assert example.output_noise(8)[0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("slope", [0.0, 1.0])
def test_band_noise_integrates_power_laws(slope):
    frequency = np.logspace(5, 8, 31)
    example = ideal_model()
    example.noise = Noise(frequency, np.zeros(31), np.zeros(31), np.zeros(31), 27.0)
    example.output_noise = lambda gain: 1e-14 * (frequency / 1e6) ** slope
    expected = 1e-14 * 6e6 if slope == 0 else 1e-14 * (8e6**2 - 2e6**2) / 2e6
    assert example.band_noise(2) == pytest.approx(np.sqrt(expected), rel=1e-4)
    with pytest.raises(ModelError):
        example.band_noise(2, band=(150e6, 200e6))


# Fits

def test_fit_recovers_known_poles_and_zero():
    frequency = np.logspace(5, np.log10(300e6), 150)
    poles = [-20e6, -150e6 + 120e6j, -150e6 - 120e6j]
    known = Rational.from_roots(1.5, poles_hz=poles, zeros_hz=[400e6])
    fitted = model.fit_rational(frequency, known(frequency), tolerance=1e-6)
    assert len(fitted.poles) == 3
    found = sorted(fitted.poles_hz, key=lambda pole: (pole.imag, pole.real))
    for pole, expected in zip(found, sorted(poles, key=lambda pole: (pole.imag, pole.real))):
        assert abs(pole - expected) < 1e-4 * abs(expected)
    assert model.at_dc(fitted).real == pytest.approx(1.5, rel=1e-6)
    zeros = fitted.zeros_hz
    assert zeros.size == 1 and zeros[0].real == pytest.approx(400e6, rel=1e-3)


def test_fit_of_a_capacitance_behind_a_resistance():
    frequency = np.logspace(5, np.log10(300e6), 150)
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * 1e-12 / (1 + 1j * omega * 1e-12 * 300) + 1e-7
    fitted = model.fit_rational(frequency, admittance)
    assert fitted.error <= 1e-3
    assert np.max(np.abs(fitted(frequency) / admittance - 1)) <= 1e-3


def test_fit_fails_on_noise():
    frequency = np.logspace(5, 8, 60)
    noise = np.random.default_rng(seed=17).normal(size=60) + 1j * np.random.default_rng(seed=18).normal(size=60)
    with pytest.raises(ModelError):
        model.fit_rational(frequency, noise + 3)


@pytest.mark.parametrize("frequency, response", [
    (np.logspace(5, 8, 20), np.full(20, np.nan)),
    (np.logspace(8, 5, 20), np.ones(20)),
    (np.logspace(5, 8, 5), np.ones(5)),
])
def test_fit_refuses_bad_data(frequency, response):
    with pytest.raises(ModelError):
        model.fit_rational(frequency, response)


# Records

def test_record_reads_named_columns():
    sweep, columns = model.read_record(CASES / "noise_record.txt", model.NOISE_NAMES, False)
    assert sweep.size == 10 and sweep[0] == 1e5
    assert columns["onoise_spectrum"][0] == pytest.approx(1.01e-9)


@pytest.mark.parametrize("name", ["noise_wrong_name.txt", "noise_not_a_number.txt", "noise_nan.txt",
                                  "noise_falling_sweep.txt", "noise_ragged.txt", "noise_short.txt",
                                  "no_such_record.txt"])
def test_bad_record_fails(name):
    with pytest.raises(ModelError):
        model.read_record(CASES / name, model.NOISE_NAMES, False)


def test_record_with_complex_columns_needs_pairs():
    with pytest.raises(ModelError):
        model.read_record(CASES / "noise_record.txt", model.NOISE_NAMES, True)


def runs_of(admittance, frequency, drive):
    """Runs of a two-port with this admittance, each driving one port with the other held by drive."""
    runs = []
    for port in range(2):
        voltage = np.zeros((frequency.size, 2), dtype=complex)
        voltage[:, port] = 1.0
        voltage[:, 1 - port] = drive
        current = np.einsum("nij,nj->ni", admittance, voltage)
        runs.append((frequency, {"v(a)": voltage[:, 0], "v(b)": voltage[:, 1],
                                 "i(va)": -current[:, 0], "i(vb)": -current[:, 1]}))
    return runs


def test_port_admittance_recovers_a_known_two_port():
    frequency = np.logspace(5, 8, 10)
    admittance = np.empty((10, 2, 2), dtype=complex)
    admittance[:] = [[1e-3 + 2j * 1e-4, -3e-4], [5e-3, 2e-2 - 1e-3j]]
    ports = [("v(a)", "i(va)"), ("v(b)", "i(vb)")]
    _, found = model.port_admittance(runs_of(admittance, frequency, 0.01 - 0.02j), ports)
    assert np.allclose(found, admittance, rtol=1e-12)


def test_port_admittance_fails_on_an_undriven_port_or_two_grids():
    frequency = np.logspace(5, 8, 10)
    admittance = np.broadcast_to(np.eye(2) * 1e-3, (10, 2, 2)).astype(complex)
    ports = [("v(a)", "i(va)"), ("v(b)", "i(vb)")]
    runs = runs_of(admittance, frequency, 0.0)
    with pytest.raises(ModelError):
        model.port_admittance([runs[0], runs[0]], ports)
    shifted = (frequency * 1.01, runs[1][1])
    with pytest.raises(ModelError):
        model.port_admittance([runs[0], shifted], ports)


def test_wire_loads_of_a_top_cell():
    loads = model.wire_loads(CASES / "wires.sp")
    assert loads == pytest.approx({"inm": 30e-15, "g": 20e-15, "out": 60e-15, "nb": 100e-15})


@pytest.mark.parametrize("name", ["wires_garbled.sp", "wires_bad_value.sp"])
def test_garbled_wire_loads_fail(name):
    with pytest.raises(ModelError):
        model.wire_loads(CASES / name)


@pytest.mark.parametrize("text, value", [("30f", 30e-15), ("1.5meg", 1.5e6), ("2k", 2e3), (".5u", 0.5e-6),
                                         ("1e-3", 1e-3), ("10", 10.0)])
def test_spice_numbers(text, value):
    assert model.spice_number(text) == pytest.approx(value)


def test_from_runs_fails_without_records(tmp_path):
    values = {"core_offset_v": 0.0, "core_g_current_a": 0.0, "stage_shift_v": 0.2, "stage_g_v": 2.3}
    with pytest.raises(ModelError):
        model.from_runs(tmp_path, values, {"inm": 0.0, "g": 0.0, "out": 0.0}, 27.0)


# Static curves

def write_record(path, names, sweep, columns):
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(sweep, *columns)]
    path.write_text("\n".join([" ".join(names)] + rows) + "\n")


def test_static_coefficients_from_known_curves(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    inp = np.interp(time, [0, 1e-6, 9e-6, 10e-6, 20e-6], [2.5, 2.2, 2.8, 2.5, 2.5])
    current = np.interp(time, [0, 10e-6, 11e-6, 19e-6, 20e-6], [0, 0, -40e-6, 40e-6, 0])
    x = inp - 2.5
    inm = 2.5 + 0.99 * x - 0.02 * x**2 - 250 * current + 4e4 * current**2
    g_current = 1e-7 + 2.0 * current + 30 * current**2
    write_record(tmp_path / "core_static.txt", ["time", "v(inp)", "v(inm)", "i(vg)", "i(vie)"], time,
                 [inp, inm, g_current, current])
    g = np.linspace(1.6, 3.0, 71)
    write_record(tmp_path / "stage_static.txt", ["v-sweep", "v(g)", "v(out)"], g,
                 [g, 2.5 + 0.95 * (g - 2.3) - 0.01 * (g - 2.3) ** 2])
    found = model.static_from_runs(tmp_path, 2.3)
    assert found["buffer_a1"] == pytest.approx(0.99, rel=1e-6)
    assert found["buffer_a2_per_v"] == pytest.approx(-0.02 / 0.99, rel=1e-4)
    assert found["ratio_dc"] == pytest.approx(2.0, rel=1e-6)
    assert found["ratio_a2_per_ma"] == pytest.approx(15e-3, rel=1e-4)
    assert found["ri_dc_ohm"] == pytest.approx(250, rel=1e-6)
    assert found["stage_a2_per_v"] == pytest.approx(-0.01 / 0.95, rel=1e-4)


def test_static_curve_must_span_its_point():
    with pytest.raises(ModelError):
        model.polynomial(np.linspace(0.1, 0.3, 20), np.zeros(20))


def test_noise_fails_when_the_open_core_is_noisier(tmp_path):
    frequency = np.logspace(5, 8, 31)
    for name, level in (("core_noise_shorted", 1e-10), ("core_noise_open", 2e-10), ("stage_noise", 1e-10)):
        write_record(tmp_path / f"{name}.txt", ["frequency", "onoise_spectrum"], frequency, [np.full(31, level)])
    with pytest.raises(ModelError):
        model.noise_from_runs(tmp_path, ideal_model().core, 27.0)


# Bench

def test_deck_gets_the_corner_after_its_title():
    text = model_bench.deck_text(CASES / "deck.sp", "corner.spice", "cells.spice", {"g_hold": 2.3})
    lines = text.splitlines()
    assert lines[:4] == ["Small deck", ".include corner.spice", ".include cells.spice", ".param g_hold=2.3"]
    assert f".include {model_bench.ROOT}/benches/fixture.sp" in lines
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_log_must_print_every_expected_value():
    log = "model_core: operating point\ncore_offset_v = 0.000516\nDoing analysis at TEMP = 27.0\n"
    assert model_bench.printed_values("core", log, ["core_offset_v"]) == {"core_offset_v": 0.000516}
    with pytest.raises(SimulationError):
        model_bench.printed_values("core", log, ["core_offset_v", "core_g_current_a"])


# Synthetic block records against the blocks' admittance matrices

GRID = np.logspace(5, 9, 161)
S = 2j * np.pi * GRID


def pole(hz):
    return 1 / (1 + S / (2 * np.pi * hz))


def synthetic_blocks():
    """Admittance matrices of the core, the stage, both networks and the control, port by port."""
    a, ri, ratio = 0.99 * pole(200e6), 250 / pole(300e6), 2 * pole(250e6)
    node, feedforward, reverse = 1 / 23e6 + S * 1.08e-12, S * 0.1e-12 * pole(100e6), S * 10e-15
    core = np.zeros((GRID.size, 3, 3), dtype=complex)
    core[:, 0, 0] = S * 50e-15
    core[:, 1] = np.stack([-a / ri, 1 / ri, reverse], axis=1)
    core[:, 2] = np.stack([-ratio * a / ri + feedforward, ratio / ri, node], axis=1)
    gain, zout = 0.95 * pole(1e9), 40 / pole(200e6)
    stage = np.zeros((GRID.size, 2, 2), dtype=complex)
    stage[:, 0] = np.stack([S * 30e-15, S * 20e-15 * pole(50e6)], axis=1)
    stage[:, 1] = np.stack([-gain / zout, 1 / zout], axis=1)
    networks = {}
    for gain_setting, leg in ((2, 1 / 10e3 + S * 120e-15 * pole(800e6)), (8, 1 / (10e3 / 7) + S * 7e-15)):
        network = np.zeros((GRID.size, 2, 2), dtype=complex)
        network[:, 0] = np.stack([1 / 10e3 + S * 3e-15, np.full(GRID.size, -1 / 10e3)], axis=1)
        network[:, 1] = np.stack([np.full(GRID.size, -1 / 10e3), 1 / 10e3 + leg], axis=1)
        networks[gain_setting] = network
    control = np.zeros((GRID.size, 2, 2), dtype=complex)
    control[:, 0, 0], control[:, 1, 1] = S * 33e-15, 1e-8 + S * 138e-15
    return core, stage, networks, control


def drive_runs(admittance):
    """Each port driven at 1 V with the others near 0, as columns: port voltage, then its source's current."""
    count = admittance.shape[1]
    runs = []
    for port in range(count):
        voltage = np.full((GRID.size, count), 1e-3 - 2e-3j)
        voltage[:, port] = 1.0
        current = np.einsum("nij,nj->ni", admittance, voltage)
        runs.append([column for k in range(count) for column in (voltage[:, k], -current[:, k])])
    return runs


def write_complex(path, names, columns):
    header = " ".join(["frequency"] + [name for name in names for _ in range(2)])
    rows = []
    for n in range(GRID.size):
        parts = [part for column in columns for part in (column[n].real, column[n].imag)]
        rows.append(" ".join(f"{value:.12e}" for value in [GRID[n]] + parts))
    path.write_text("\n".join([header] + rows) + "\n")


def write_synthetic_records(folder):
    core, stage, networks, control = synthetic_blocks()
    names = ["v(inp)", "i(vinp)", "v(inm)", "i(vinm)", "v(g)", "i(vg)"]
    for port, columns in zip(("inp", "inm", "g"), drive_runs(core)):
        write_complex(folder / f"core_drive_{port}.txt", names, columns)
    for port, columns in zip(("g", "out"), drive_runs(stage)):
        write_complex(folder / f"stage_drive_{port}.txt", ["v(g)", "i(vg)", "v(out)", "i(vout)"], columns)
    runs = [drive_runs(networks[2]), drive_runs(networks[8]), drive_runs(control)]
    for index, port in enumerate(("out", "inm")):
        # the decks print voltage, voltage, current, current for each block
        columns = []
        for block in runs:
            voltage_a, current_a, voltage_b, current_b = block[index]
            columns += [voltage_a, voltage_b, current_a, current_b]
        write_complex(folder / f"loads_drive_{port}.txt", model.LOAD_NAMES, columns)
    noise = np.logspace(5, 8, 31)
    for name, level in (("core_noise_shorted", 3e-10), ("core_noise_open", 1e-10), ("stage_noise", 2e-10)):
        write_record(folder / f"{name}.txt", ["frequency", "onoise_spectrum"], noise, [np.full(31, level)])
    time = np.linspace(0, 20e-6, 2001)
    inp = np.interp(time, [0, 1e-6, 9e-6, 10e-6, 20e-6], [2.5, 2.2, 2.8, 2.5, 2.5])
    current = np.interp(time, [0, 10e-6, 11e-6, 19e-6, 20e-6], [0, 0, -40e-6, 40e-6, 0])
    write_record(folder / "core_static.txt", ["time", "v(inp)", "v(inm)", "i(vg)", "i(vie)"], time,
                 [inp, inp - 250 * current, 2 * current, current])
    g = np.linspace(1.6, 3.0, 71)
    write_record(folder / "stage_static.txt", ["v-sweep", "v(g)", "v(out)"], g, [g, g + 0.2])
    return core, stage, networks, control


def direct_response(core, stage, network, control, wires):
    """out / inp from the admittance matrices, the element and the wire loads."""
    matrix = np.zeros((GRID.size, 3, 3), dtype=complex)
    drive = np.zeros((GRID.size, 3), dtype=complex)
    matrix[:, 0, :2] += core[:, 1, 1:]
    matrix[:, 1, :2] += core[:, 2, 1:]
    drive[:, 0] -= core[:, 1, 0]
    drive[:, 1] -= core[:, 2, 0]
    matrix[:, 1:, 1:] += stage
    matrix[:, 2, 2] += network[:, 0, 0]
    matrix[:, 2, 0] += network[:, 0, 1]
    matrix[:, 0, 2] += network[:, 1, 0]
    matrix[:, 0, 0] += network[:, 1, 1]
    matrix[:, 1, 1] += control[:, 0, 0]
    matrix[:, 0, 0] += control[:, 1, 1]
    for index, node in enumerate(("inm", "g", "out")):
        matrix[:, index, index] += S * wires[node]
    matrix[:, 2, 2] += 1 / model.ELEMENT_OHM + S * model.ELEMENT_FARAD
    return np.linalg.solve(matrix, drive[..., None])[..., 0][:, 2]


@pytest.mark.parametrize("fitted, tolerance", [(False, 1e-9), (True, 3e-3)])
def test_model_from_block_records_solves_their_network(tmp_path, fitted, tolerance):
    core, stage, networks, control = write_synthetic_records(tmp_path)
    values = {"core_offset_v": 0.0, "core_g_current_a": 0.0, "stage_shift_v": 0.2, "stage_g_v": 2.3}
    wires = {"inm": 30e-15, "g": 20e-15, "out": 60e-15}
    built = model.from_runs(tmp_path, values, wires, 27.0, fitted=fitted)
    inside = GRID <= model.FIT_TOP_HZ
    for gain in (2, 8):
        expected = direct_response(core, stage, networks[gain], control, wires)[inside]
        found = built.response(GRID[inside], gain)
        assert np.max(np.abs(found / expected - 1)) < tolerance
    assert built.core.cg == pytest.approx(1.08e-12, rel=1e-3)
    assert built.networks[8].r1 == pytest.approx(10e3 / 7, rel=1e-6)


# Second harmonic

def with_static(example, **terms):
    example.static = {"buffer_second": 0.0, "ri_second": 0.0, "ratio_second": 0.0, "stage_second": 0.0} | terms
    return example


@pytest.mark.parametrize("frequency", [1e6, 5e6, 20e6])
def test_stage_harmonic_is_suppressed_by_the_loop_at_twice_the_frequency(frequency):
    # y^2 term k of an ideal stage at out, over 1 + T(2f) with T = 1 / (s tau): HD2 = k Vp / 2 |s tau / (1 + s tau)|
    example = with_static(ideal_model(), stage_second=0.05)
    s = 2j * np.pi * 2 * frequency * loop_time_constant(8)
    expected = 0.05 * 0.6 / 2 * abs(s / (1 + s))
    assert example.second_harmonic(8, frequency, 1.2) == pytest.approx(20 * np.log10(expected), abs=0.02)


def test_buffer_harmonic_is_outside_the_loop():
    # a2 inp^2 / 2 at the input, with inp = Vp / G, reaches out with the closed-loop gain
    example = with_static(ideal_model(), buffer_second=0.02)
    expected = 0.02 * (0.6 / 8) / 2
    assert example.second_harmonic(8, 1e4, 1.2) == pytest.approx(20 * np.log10(expected), abs=0.02)


def test_harmonic_doubles_with_amplitude():
    example = with_static(ideal_model(), stage_second=0.05, ratio_second=300.0)
    low, high = example.second_harmonic(8, 5e6, 0.6), example.second_harmonic(8, 5e6, 1.2)
    assert high - low == pytest.approx(20 * np.log10(2), abs=0.01)


# Sweeps and their record

@pytest.mark.parametrize("phase", [0.0, 1.0, -2.5])
def test_phasor_of_a_tone_and_of_its_square(phase):
    frequency, step = 5e6, 1 / 5e6 / 200
    time = np.arange(800) * step
    tone = 0.3 * np.cos(2 * np.pi * frequency * time + phase) + 2.5
    expected = 0.3 * np.exp(1j * phase)
    assert abs(model_sweeps.phasor(tone, frequency, step) - expected) < 1e-12
    assert abs(model_sweeps.phasor((tone - 2.5) ** 2, 2 * frequency, step) - expected**2 / 2) < 1e-12


def test_record_lists_every_corner_with_its_failure():
    text = model_sweeps.record_text(CASES.parent / "model_sweeps_run")
    assert "| tt | recorded |" in text
    assert "| ss_hot | failed: model_sweeps: model_core: printed no core_offset_v |" in text
    assert "| ss_cold | not run |" in text and "| ff_cold | not run |" in text
    assert "| 1.2 Vpp | -88.8 | -78.8 | -68.8 | -58.8 |" in text
    assert "| tt | 8 | 200 | 180 | 160 | 150 | 140 | 700 |" in text
    assert "### ss_hot" not in text
