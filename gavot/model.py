"""Gavot amplifier model."""

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import signal

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# transducer element, 1 kOhm parallel 20 pF to vmid
ELEMENT_OHM = 1e3
ELEMENT_FARAD = 20e-12

# fit band and the unit of s
FIT_TOP_HZ = 300e6
FIT_SCALE_HZ = 100e6
FIT_PASSES = 20
MAX_POLES = 10

# scale floors of the small paths
SOLVER_PRECISION = 1e-4
FLOOR_FARAD = 1e-15

NOISE_BAND_HZ = (2e6, 8e6)

SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class ModelError(ValueError):
    """The block data can't give a model."""


# Rational responses

@dataclass(frozen=True)
class Rational:
    """constant + slope s + the sum of residue / (s - pole), with s in units of 2 pi FIT_SCALE_HZ.

    Complex poles come in conjugate pairs with conjugate residues, so the response is real at DC."""

    poles: tuple = ()
    residues: tuple = ()
    constant: float = 0.0
    slope: float = 0.0
    error: float = 0.0

    @classmethod
    def fixed(cls, value):
        return cls(constant=float(value))

    @classmethod
    def shunt(cls, conductance, capacitance):
        return cls(constant=float(conductance), slope=float(capacitance) * 2 * np.pi * FIT_SCALE_HZ)

    @classmethod
    def from_roots(cls, value, poles_hz=(), zeros_hz=()):
        """value at DC times the product of (1 - s/z) over that of (1 - s/p), with distinct poles.

        Roots are s-plane values over 2 pi, in Hz, so a stable real pole at 30 MHz is -30e6."""
        zeros = np.asarray(zeros_hz, dtype=complex) / FIT_SCALE_HZ
        poles = np.asarray(poles_hz, dtype=complex) / FIT_SCALE_HZ
        if zeros.size > poles.size + 1:
            raise ModelError("a response may have at most one zero more than its poles")
        numerator = value * np.poly(zeros) / np.prod(-zeros) * np.prod(-poles)
        residues, roots, direct = signal.residue(numerator, np.poly(poles))
        direct = np.concatenate([np.zeros(2), np.real_if_close(direct).real])
        return cls(tuple(roots), tuple(residues), float(direct[-1]), float(direct[-2]))

    def __call__(self, frequency):
        s = 1j * np.atleast_1d(np.asarray(frequency, dtype=float)) / FIT_SCALE_HZ
        total = self.constant + self.slope * s
        for pole, residue in zip(self.poles, self.residues):
            total = total + residue / (s - pole)
        return total

    @property
    def poles_hz(self):
        return np.asarray(self.poles, dtype=complex) * FIT_SCALE_HZ

    @property
    def zeros_hz(self):
        poles = np.asarray(self.poles, dtype=complex)
        numerator = np.polymul([self.slope, self.constant], np.poly(poles))
        for k, residue in enumerate(self.residues):
            numerator = np.polyadd(numerator, residue * np.poly(np.delete(poles, k)))
        # drop leading terms that are rounding, not roots
        numerator = np.real_if_close(numerator)
        while numerator.size > 1 and abs(numerator[0]) < 1e-9 * np.max(np.abs(numerator)):
            numerator = numerator[1:]
        return np.roots(numerator) * FIT_SCALE_HZ if numerator.size > 1 else np.array([])

    def describe(self):
        return {"dc": float(self(0.0)[0].real), "misfit": float(self.error),
                "poles_mhz": [_complex_text(pole / 1e6) for pole in self.poles_hz],
                "zeros_mhz": [_complex_text(zero / 1e6) for zero in self.zeros_hz]}


def _complex_text(value):
    return f"{value.real:.4g}{value.imag:+.4g}j"


def _basis(s, poles):
    """Partial fractions with real coefficients: one column for a real pole, two for a pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.stack(columns, axis=1) if columns else np.zeros((s.size, 0), dtype=complex)


def _state_space(poles):
    """A and b whose c (sI - A)^-1 b is the basis with coefficients c."""
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    matrix = np.zeros((size, size))
    inputs = np.zeros(size)
    position = 0
    for pole in poles:
        if pole.imag == 0:
            matrix[position, position] = pole.real
            inputs[position] = 1.0
            position += 1
        else:
            matrix[position:position + 2, position:position + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            inputs[position] = 2.0
            position += 2
    return matrix, inputs


def _stable_poles(roots):
    """Every real root and the upper root of each pair, mirrored into the left half plane."""
    roots = np.where(roots.real > 0, -roots.conj(), roots)
    tiny = 1e-9 * np.maximum(np.abs(roots), 1e-30)
    real = roots[np.abs(roots.imag) <= tiny].real
    upper = roots[roots.imag > tiny]
    return [complex(root, 0.0) for root in np.sort(real)] + list(upper)


def _least_squares(matrix, target):
    """Real coefficients that best fit a complex system."""
    real_matrix = np.vstack([matrix.real, matrix.imag])
    real_target = np.concatenate([target.real, target.imag])
    norms = np.linalg.norm(real_matrix, axis=0)
    norms[norms == 0] = 1.0
    return np.linalg.lstsq(real_matrix / norms, real_target, rcond=None)[0] / norms


def _vector_fit(s, response, weight, count, slope):
    """Relaxed vector fitting with count poles."""
    top, bottom = np.abs(s).max(), np.abs(s).min()
    peaks = np.geomspace(bottom, top, max(count // 2, 1))[:count // 2]
    poles = [complex(-peak / 100, peak) for peak in peaks]
    if count % 2:
        poles.append(complex(-np.sqrt(bottom * top), 0.0))
    direct = np.stack([np.ones_like(s)] + ([s] if slope else []), axis=1)
    size = np.linalg.norm(response * weight)

    # move the poles to the zeros of the weighting function
    for _ in range(FIT_PASSES if count else 0):
        basis = _basis(s, poles)
        fixed = np.hstack([basis, direct])
        system = np.hstack([fixed, -response[:, None] * basis, -response[:, None]]) * weight[:, None]
        relaxation = np.concatenate([np.zeros(fixed.shape[1]), basis.real.sum(axis=0), [s.size]]) * size / s.size
        matrix = np.vstack([system.real, system.imag, relaxation])
        target = np.concatenate([np.zeros(2 * s.size), [size]])
        norms = np.linalg.norm(matrix, axis=0)
        norms[norms == 0] = 1.0
        sigma = (np.linalg.lstsq(matrix / norms, target, rcond=None)[0] / norms)[fixed.shape[1]:]
        if abs(sigma[-1]) < 1e-12:
            break
        state, inputs = _state_space(poles)
        poles = _stable_poles(np.linalg.eigvals(state - np.outer(inputs, sigma[:-1]) / sigma[-1]))

    # fit the residues to the final poles
    coefficients = _least_squares(np.hstack([_basis(s, poles), direct]) * weight[:, None], response * weight)
    all_poles, residues, position = [], [], 0
    for pole in poles:
        if pole.imag == 0:
            all_poles.append(pole)
            residues.append(complex(coefficients[position]))
            position += 1
        else:
            residue = complex(coefficients[position], coefficients[position + 1])
            all_poles += [pole, pole.conjugate()]
            residues += [residue, residue.conjugate()]
            position += 2
    constant = float(coefficients[position])
    return Rational(tuple(all_poles), tuple(residues), constant, float(coefficients[position + 1]) if slope else 0.0)


def fit_rational(frequency, response, scale=None, tolerance=0.001, limit=0.01):
    """The fewest stable poles whose misfit is within tolerance of scale (|response| by default).

    The best fit up to MAX_POLES stands if it is within the limit; beyond it the fit fails."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    scale = np.abs(response) if scale is None else np.asarray(scale, dtype=float)
    if frequency.shape != response.shape or scale.shape != response.shape or frequency.size < 8:
        raise ModelError("a fit needs eight points or more, with a response and a scale at each")
    if not (np.all(np.isfinite(response)) and np.all(np.isfinite(scale)) and np.all(scale > 0)):
        raise ModelError("a fit needs finite data and a positive scale")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ModelError("a fit needs positive, rising frequencies")
    s = 1j * frequency / FIT_SCALE_HZ
    weight = 1.0 / scale
    best = None
    for count in range(MAX_POLES + 1):
        for slope in (False, True):
            trial = _vector_fit(s, response, weight, count, slope)
            values = trial(frequency)
            if not np.all(np.isfinite(values)):
                continue
            error = float(np.max(np.abs(values - response) * weight))
            if best is None or error < best.error:
                best = Rational(trial.poles, trial.residues, trial.constant, trial.slope, error)
            if error <= tolerance:
                return best
    if best is None or best.error > limit:
        found = "no finite fit" if best is None else f"a misfit of {best.error:.2%}"
        raise ModelError(f"{MAX_POLES} poles do not fit the response within {limit:.1%} ({found})")
    return best


class Tabulated:
    """A response as simulated, interpolated on log frequency, for checking the fits."""

    def __init__(self, frequency, response):
        self.frequency = np.asarray(frequency, dtype=float)
        self.response = np.asarray(response, dtype=complex)

    def __call__(self, frequency):
        frequency = np.clip(np.atleast_1d(np.asarray(frequency, dtype=float)), self.frequency[0], self.frequency[-1])
        position, grid = np.log(frequency), np.log(self.frequency)
        return np.interp(position, grid, self.response.real) + 1j * np.interp(position, grid, self.response.imag)


def at(function, frequency):
    return complex(function(frequency)[0])


def at_dc(function):
    return at(function, 0.0)


# Blocks

@dataclass
class Core:
    """Input buffer and transimpedance stage, seen from inm and G.

    The buffer is a source a(s) inp behind Ri(s), so the error current (a inp - inm) / Ri leaves inm.
    The stage puts ratio(s) times it into G, whose own admittance node(s) is 1/R_G + s C_G at low
    frequency, so Z_t(s) = ratio(s) / node(s). Apart from that, feedforward(s) inp is drawn from G and
    reverse(s) v_G from inm."""

    buffer_gain: Rational
    ri: Rational
    ratio: Rational
    node: Rational
    feedforward: Rational = Rational.fixed(0.0)
    reverse: Rational = Rational.fixed(0.0)
    offset: float = 0.0
    g_current: float = 0.0

    @property
    def cg(self):
        """C_G from the node at 1 MHz."""
        return at(self.node, 1e6).imag / (2 * np.pi * 1e6)

    @property
    def rg(self):
        return 1 / at_dc(self.node).real

    def zt(self, frequency):
        return self.ratio(frequency) / self.node(frequency)


@dataclass
class OutputStage:
    """out = gain(s) v_G - Z_o(s) i_out, with input(s) v_G and reverse(s) v_out drawn from G."""

    gain: Rational
    zout: Rational
    input: Rational = Rational.fixed(0.0)
    reverse: Rational = Rational.fixed(0.0)
    shift: float = 0.0

    def loaded_gain(self, frequency):
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        load = 1 / (1 / ELEMENT_OHM + s * ELEMENT_FARAD)
        return self.gain(frequency) * load / (load + self.zout(frequency))


@dataclass
class FeedbackNetwork:
    """R2 as the admittance path(s) from out to inm, the R1 leg from inm to vmid, and a shunt at out."""

    path: Rational
    leg: Rational
    shunt: Rational = Rational.fixed(0.0)

    @property
    def r2(self):
        return 1 / at_dc(self.path).real

    @property
    def r1(self):
        return 1 / at_dc(self.leg).real

    @property
    def ideal_gain(self):
        return 1 + self.r2 / self.r1


@dataclass
class Shunts:
    """Admittances on inm, G and out from the control cell, and the top cell's wire loads in F."""

    control: dict = field(default_factory=dict)
    wires: dict = field(default_factory=dict)

    def admittance(self, node, frequency):
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        total = 2j * np.pi * frequency * self.wires.get(node, 0.0)
        if node in self.control:
            total = total + self.control[node](frequency)
        return total


@dataclass
class Noise:
    """e_n in series with inp in V^2/Hz, and the core's short-circuit current at G and the stage's at out in A^2/Hz."""

    frequency: np.ndarray
    buffer_voltage: np.ndarray
    g_current: np.ndarray
    out_current: np.ndarray
    temperature: float = 27.0


# Closed loop

INM, G, OUT = 0, 1, 2


@dataclass
class Model:
    core: Core
    stage: OutputStage
    networks: dict
    shunts: Shunts = field(default_factory=Shunts)
    noise: Noise = None
    static: dict = field(default_factory=dict)

    def nodal(self, frequency, gain):
        """Admittance matrix at inm, G and out, and the currents that inp = 1 V drives into them."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        core, stage, network = self.core, self.stage, self.networks[gain]
        s = 2j * np.pi * frequency
        ri = core.ri(frequency)
        a = core.buffer_gain(frequency)
        ratio = core.ratio(frequency)
        path = network.path(frequency)
        zout = stage.zout(frequency)
        matrix = np.zeros((frequency.size, 3, 3), dtype=complex)
        drive = np.zeros((frequency.size, 3), dtype=complex)

        # inm: buffer, reverse path, R2, R1 leg, shunts
        matrix[:, INM, INM] = 1 / ri + path + network.leg(frequency) + self.shunts.admittance("inm", frequency)
        matrix[:, INM, G] = core.reverse(frequency)
        matrix[:, INM, OUT] = -path
        drive[:, INM] = a / ri

        # G: error current times ratio, node, stage input, shunts
        matrix[:, G, INM] = ratio / ri
        matrix[:, G, G] = core.node(frequency) + stage.input(frequency) + self.shunts.admittance("g", frequency)
        matrix[:, G, OUT] = stage.reverse(frequency)
        drive[:, G] = ratio * a / ri - core.feedforward(frequency)

        # out: stage, R2, element, shunts
        matrix[:, OUT, INM] = -path
        matrix[:, OUT, G] = -stage.gain(frequency) / zout
        matrix[:, OUT, OUT] = (1 / zout + path + network.shunt(frequency) + 1 / ELEMENT_OHM + s * ELEMENT_FARAD
                               + self.shunts.admittance("out", frequency))
        return matrix, drive

    def response(self, frequency, gain):
        """out / inp."""
        matrix, drive = self.nodal(frequency, gain)
        return np.linalg.solve(matrix, drive[..., None])[..., 0][:, OUT]

    def bandwidth(self, gain, points_per_decade=100):
        """The last -3 dB fall against 100 kHz, as the ac bench measures it."""
        decades = np.log10(FIT_TOP_HZ) - 5
        frequency = np.logspace(5, np.log10(FIT_TOP_HZ), int(points_per_decade * decades) + 1)
        return minus_3db(frequency, self.response(frequency, gain))

    def second_harmonic(self, gain, frequency, vpp, stage_term=None):
        """HD2 of out in dBc for vpp at frequency, each second-order term carried to out by the loop at 2f.

        A term k x^2 of a fundamental phasor X has the phasor k X^2 / 2 at 2f. The stage's k is its
        static one unless stage_term gives one measured at this point."""
        static = self.static
        stage_term = static["stage_second"] if stage_term is None else stage_term
        matrix, drive = self.nodal([frequency, 2 * frequency], gain)
        unit = np.linalg.solve(matrix[0], drive[0])
        inp = vpp / 2 / abs(unit[OUT])
        nodes = unit * inp
        error = (at(self.core.buffer_gain, frequency) * inp - nodes[INM]) / at(self.core.ri, frequency)

        # put each term where it arises: in series with the buffer's source, into G, in series with the stage
        series = static["buffer_second"] * inp**2 / 2 + static["ri_second"] * error**2 / 2
        ri, ratio, zout = (at(function, 2 * frequency) for function in (self.core.ri, self.core.ratio, self.stage.zout))
        harmonic = np.array([series / ri,
                             ratio * series / ri + static["ratio_second"] * error**2 / 2,
                             stage_term * nodes[G] ** 2 / 2 / zout])
        second = np.linalg.solve(matrix[1], harmonic)[OUT]
        return 20 * np.log10(abs(second) / (vpp / 2))

    def output_offset(self, gain):
        """out - vmid with inp at vmid, from the buffer's offset and the core's current at G."""
        network = self.networks[gain]
        error_current = self.core.g_current / at_dc(self.core.ratio).real
        inm = self.core.offset - at_dc(self.core.ri).real * error_current
        return network.ideal_gain * inm - network.r2 * error_current

    def output_noise(self, gain):
        """Output noise density in V^2/Hz on the noise record's grid, without the element's or the source's."""
        noise, network = self.noise, self.networks[gain]
        frequency = noise.frequency
        matrix, _ = self.nodal(frequency, gain)
        transfer = np.linalg.inv(matrix)[:, OUT, :]
        total = np.abs(self.response(frequency, gain)) ** 2 * noise.buffer_voltage
        total += np.abs(transfer[:, G]) ** 2 * noise.g_current
        total += np.abs(transfer[:, OUT]) ** 2 * noise.out_current

        # add the feedback network's thermal currents at out and inm, which are correlated
        path = network.path(frequency).real
        conductance = np.zeros((frequency.size, 2, 2))
        conductance[:, 0, 0] = path + network.shunt(frequency).real
        conductance[:, 0, 1] = conductance[:, 1, 0] = -path
        conductance[:, 1, 1] = path + network.leg(frequency).real
        pair = np.stack([transfer[:, OUT], transfer[:, INM]], axis=1)
        kelvin = noise.temperature + CELSIUS
        total += 4 * BOLTZMANN * kelvin * np.einsum("ni,nij,nj->n", pair.conj(), conductance, pair).real
        return total

    def band_noise(self, gain, band=NOISE_BAND_HZ, points=200):
        """rms output noise over the band in V, with the density interpolated on log scales."""
        frequency = self.noise.frequency
        if band[0] < frequency[0] or band[1] > frequency[-1]:
            raise ModelError("the noise record does not cover the band")
        grid = np.geomspace(band[0], band[1], points)
        density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(self.output_noise(gain))))
        return float(np.sqrt(np.trapezoid(density, grid)))


def minus_3db(frequency, response):
    """The last frequency where |response| falls through -3 dB of its first point."""
    level = 20 * np.log10(np.abs(response) / np.abs(response[0]))
    falls = np.nonzero((level[:-1] >= -3) & (level[1:] < -3))[0]
    if falls.size == 0:
        raise ModelError("the response does not fall 3 dB inside the band")
    k = falls[-1]
    return float(frequency[k] + (frequency[k + 1] - frequency[k]) * (level[k] + 3) / (level[k] - level[k + 1]))


def one_line_bandwidth(model, gain):
    """ratio / (2 pi C_G (R2 + G Ri)) from the model's low-frequency values."""
    network = model.networks[gain]
    ratio = at_dc(model.core.ratio).real
    ri = at_dc(model.core.ri).real
    return ratio / (2 * np.pi * model.core.cg * (network.r2 + network.ideal_gain * ri))


# Block records

CORE_PORTS = [("v(inp)", "i(vinp)"), ("v(inm)", "i(vinm)"), ("v(g)", "i(vg)")]
STAGE_PORTS = [("v(g)", "i(vg)"), ("v(out)", "i(vout)")]
CONTROL_PORTS = [("v(g)", "i(vg)"), ("v(inm)", "i(vinm)")]
LOAD_NAMES = ["v(out_gain2)", "v(inm_gain2)", "i(vout_gain2)", "i(vinm_gain2)", "v(out_gain8)", "v(inm_gain8)",
              "i(vout_gain8)", "i(vinm_gain8)", "v(g)", "v(inm)", "i(vg)", "i(vinm)"]
NOISE_NAMES = ["onoise_spectrum"]


def read_record(path, names, complex_values):
    """Named columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 9:
        raise ModelError(f"{path}: expected a header and eight rows or more")
    header = lines[0].split()
    width = 2 if complex_values else 1
    if len(header) != 1 + width * len(names):
        raise ModelError(f"{path}: expected {1 + width * len(names)} columns, found {len(header)}")
    for k, name in enumerate(names):
        found = header[1 + width * k:1 + width * (k + 1)]
        if any(column.lower() != name.lower() for column in found):
            raise ModelError(f"{path}: expected {name} in column {2 + width * k}, found {' '.join(found)}")
    try:
        rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise ModelError(f"{path}: a row holds something that is not a number") from None
    if any(len(row) != len(header) for row in rows):
        raise ModelError(f"{path}: the rows do not all have {len(header)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: the record holds a value that is not a number")
    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise ModelError(f"{path}: the sweep does not rise")
    if complex_values:
        columns = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    else:
        columns = {name: data[:, 1 + k] for k, name in enumerate(names)}
    return sweep, columns


def port_admittance(runs, ports):
    """Admittance matrix of a block from runs that each drive one of its ports.

    runs holds (frequency, columns) of each run; ports holds the names of each port's voltage and
    of its source's current, which flows out of the block."""
    frequency = runs[0][0]
    if any(run[0].shape != frequency.shape or not np.allclose(run[0], frequency, rtol=1e-9) for run in runs):
        raise ModelError("the runs of a block are not on one frequency grid")
    voltage = np.zeros((frequency.size, len(ports), len(runs)), dtype=complex)
    current = np.zeros_like(voltage)
    for column, (_, values) in enumerate(runs):
        for row, (node, source) in enumerate(ports):
            voltage[:, row, column] = values[node]
            current[:, row, column] = -values[source]
    if len(runs) != len(ports) or np.any(np.abs(np.linalg.det(voltage)) < 1e-6):
        raise ModelError("the runs of a block do not drive each of its ports")
    return frequency, current @ np.linalg.inv(voltage)


def wire_loads(netlist):
    """Wire capacitances of the top cell, from its cw_NAME NODE REFERENCE VALUE lines."""
    loads = {}
    for line in Path(netlist).read_text().splitlines():
        if line.lower().startswith("cw_"):
            fields = line.split()
            if len(fields) != 4:
                raise ModelError(f"{netlist}: can't read the wire load '{line}'")
            loads[fields[1].lower()] = spice_number(fields[3])
    return loads


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def polynomial(x, y, degree=3):
    """Coefficients of y in x, lowest order first, from a curve that spans x = 0."""
    x = np.asarray(x, dtype=float)
    if x.size < degree + 3 or not x.min() < 0 < x.max():
        raise ModelError("a static curve must span its operating point with enough points")
    return [float(value) for value in np.polynomial.polynomial.polyfit(x, y, degree)]


def inside_fit_band(frequency, admittance):
    inside = frequency <= FIT_TOP_HZ * (1 + 1e-9)
    return frequency[inside], admittance[inside]


def fitted_or_tabulated(frequency, response, fitted, scale=None, tolerance=0.001, limit=0.01):
    if not fitted:
        return Tabulated(frequency, response)
    return fit_rational(frequency, response, scale, tolerance, limit)


def core_from_runs(folder, offset, g_current, fitted=True):
    names = [name for port in CORE_PORTS for name in port]
    runs = [read_record(Path(folder) / f"core_drive_{port}.txt", names, True) for port in ("inp", "inm", "g")]
    frequency, admittance = inside_fit_band(*port_admittance(runs, CORE_PORTS))
    at_inm, at_g = admittance[:, 1, :], admittance[:, 2, :]
    ri = 1 / at_inm[:, 1]
    a = -at_inm[:, 0] * ri
    node = at_g[:, 2]
    if node.imag[0] <= 0 or node.real[0] <= 0:
        raise ModelError("the gain node's admittance is not a capacitance with a conductance")
    omega = 2 * np.pi * frequency

    # The feed-forward path is the small difference of two large terms, so it is fitted against G's own
    # admittance and the solver's precision. The reverse path is fitted to 1 % or 1 fF.
    feedforward = at_g[:, 0] + at_g[:, 1] * a
    return Core(
        buffer_gain=fitted_or_tabulated(frequency, a, fitted),
        ri=fitted_or_tabulated(frequency, ri, fitted),
        ratio=fitted_or_tabulated(frequency, at_g[:, 1] * ri, fitted),
        node=fitted_or_tabulated(frequency, node, fitted),
        feedforward=fitted_or_tabulated(frequency, feedforward, fitted,
                                        np.abs(node) + SOLVER_PRECISION * np.abs(at_g[:, 0]), 0.003, 0.02),
        reverse=fitted_or_tabulated(frequency, at_inm[:, 2], fitted, np.abs(at_inm[:, 2]) + omega * FLOOR_FARAD),
        offset=offset, g_current=g_current)


def stage_from_runs(folder, shift, fitted=True):
    names = [name for port in STAGE_PORTS for name in port]
    runs = [read_record(Path(folder) / f"stage_drive_{port}.txt", names, True) for port in ("g", "out")]
    frequency, admittance = inside_fit_band(*port_admittance(runs, STAGE_PORTS))
    zout = 1 / admittance[:, 1, 1]
    floor = 2 * np.pi * frequency * FLOOR_FARAD
    return OutputStage(
        gain=fitted_or_tabulated(frequency, -admittance[:, 1, 0] * zout, fitted),
        zout=fitted_or_tabulated(frequency, zout, fitted),
        input=fitted_or_tabulated(frequency, admittance[:, 0, 0], fitted, np.abs(admittance[:, 0, 0]) + floor),
        reverse=fitted_or_tabulated(frequency, admittance[:, 0, 1], fitted, np.abs(admittance[:, 0, 1]) + floor),
        shift=shift)


def loads_from_runs(folder, fitted=True):
    """The feedback network at both gains, and the control cell's shunts on G and inm."""
    runs = [read_record(Path(folder) / f"loads_drive_{port}.txt", LOAD_NAMES, True) for port in ("out", "inm")]
    networks = {}
    for gain in (2, 8):
        ports = [(f"v(out_gain{gain})", f"i(vout_gain{gain})"), (f"v(inm_gain{gain})", f"i(vinm_gain{gain})")]
        frequency, admittance = inside_fit_band(*port_admittance(runs, ports))
        shunt = admittance[:, 0, 0] + admittance[:, 0, 1]
        floor = 2 * np.pi * frequency * FLOOR_FARAD
        networks[gain] = FeedbackNetwork(
            path=fitted_or_tabulated(frequency, -admittance[:, 0, 1], fitted),
            leg=fitted_or_tabulated(frequency, admittance[:, 1, 1] + admittance[:, 0, 1], fitted),
            shunt=fitted_or_tabulated(frequency, shunt, fitted, np.abs(shunt) + floor, 0.01, 0.05))
    frequency, admittance = inside_fit_band(*port_admittance(runs, CONTROL_PORTS))
    floor = 2 * np.pi * frequency * FLOOR_FARAD
    shunts = Shunts()
    for index, node in enumerate(("g", "inm")):
        response = admittance[:, index, index]
        shunts.control[node] = fitted_or_tabulated(frequency, response, fitted, np.abs(response) + floor, 0.01, 0.05)
    return networks, shunts


def noise_from_runs(folder, core, temperature):
    """e_n from the core's G noise with inm shorted less that with inm open, over the transfer from inp."""
    folder = Path(folder)
    frequency, shorted = read_record(folder / "core_noise_shorted.txt", NOISE_NAMES, False)
    other, opened = read_record(folder / "core_noise_open.txt", NOISE_NAMES, False)
    third, stage = read_record(folder / "stage_noise.txt", NOISE_NAMES, False)
    if not (other.shape == frequency.shape == third.shape and np.allclose(frequency, other)
            and np.allclose(frequency, third)):
        raise ModelError("the noise records are not on one frequency grid")
    g_current = opened["onoise_spectrum"] ** 2
    through = np.abs(core.ratio(frequency) * core.buffer_gain(frequency) / core.ri(frequency)
                     - core.feedforward(frequency)) ** 2
    buffer_voltage = (shorted["onoise_spectrum"] ** 2 - g_current) / through
    if np.any(buffer_voltage <= 0):
        raise ModelError("the core's G noise with inm open is not below that with inm shorted")
    return Noise(frequency, buffer_voltage, g_current, stage["onoise_spectrum"] ** 2, temperature)


def static_from_runs(folder, g_hold):
    """First and second-order coefficients of the buffer, the transimpedance stage and the loaded stage.

    The core's record is one slow transient: inp ramps up with inm open, then the current drawn from
    inm ramps up with inp at rest."""
    folder = Path(folder)
    _, core = read_record(folder / "core_static.txt", ["v(inp)", "v(inm)", "i(vg)", "i(vie)"], False)
    inp, current = core["v(inp)"], core["i(vie)"]
    rest = inp[-1]
    ramp = (np.abs(current) < 1e-9) & (np.gradient(inp) > 0) & (inp > inp.min() + 0.02) & (inp < inp.max() - 0.02)
    draw = (np.abs(inp - rest) < 1e-6) & (np.gradient(current) > 0) & (np.abs(current) < 0.95 * np.abs(current).max())
    buffer = polynomial(inp[ramp] - rest, core["v(inm)"][ramp])
    ratio = polynomial(current[draw], core["i(vg)"][draw])
    ri = polynomial(current[draw], core["v(inm)"][draw])
    _, curve = read_record(folder / "stage_static.txt", ["v(g)", "v(out)"], False)
    stage = polynomial(curve["v(g)"] - g_hold, curve["v(out)"])
    return {"buffer_a1": buffer[1], "buffer_a2_per_v": buffer[2] / buffer[1], "buffer_second": buffer[2],
            "ratio_dc": ratio[1], "ratio_a2_per_ma": ratio[2] / ratio[1] * 1e-3, "ratio_second": ratio[2],
            "ri_dc_ohm": -ri[1], "ri_a2_per_ma": ri[2] / ri[1] * 1e-3, "ri_second": ri[2],
            "stage_a1": stage[1], "stage_a2_per_v": stage[2] / stage[1], "stage_second": stage[2]}


def from_runs(folder, values, wires, temperature, fitted=True):
    """The model from the block records in folder, the values that the runs printed and the wire loads.

    With fitted false every response is the one simulated, interpolated, which checks the fits."""
    core = core_from_runs(folder, values["core_offset_v"], values["core_g_current_a"], fitted)
    stage = stage_from_runs(folder, values["stage_shift_v"], fitted)
    networks, shunts = loads_from_runs(folder, fitted)
    for node in ("inm", "g", "out"):
        if node not in wires:
            raise ModelError(f"the top cell has no wire load on {node}")
        shunts.wires[node] = wires[node]
    return Model(core, stage, networks, shunts, noise_from_runs(folder, core, temperature),
                 static_from_runs(folder, values["stage_g_v"]))


def describe(model):
    core, stage = model.core, model.stage
    return {
        "core": {"cg_f": core.cg, "rg_ohm": core.rg, "offset_v": core.offset, "g_current_a": core.g_current,
                 "buffer_gain": core.buffer_gain.describe(), "ri_ohm": core.ri.describe(),
                 "ratio": core.ratio.describe(), "node_s": core.node.describe(),
                 "feedforward_s": core.feedforward.describe(), "reverse_s": core.reverse.describe()},
        "stage": {"shift_v": stage.shift, "gain": stage.gain.describe(), "zout_ohm": stage.zout.describe(),
                  "input_s": stage.input.describe(), "reverse_s": stage.reverse.describe()},
        "networks": {str(gain): {"r2_ohm": network.r2, "r1_ohm": network.r1, "path_s": network.path.describe(),
                                 "leg_s": network.leg.describe(), "shunt_s": network.shunt.describe()}
                     for gain, network in model.networks.items()},
        "shunts": {"control_s": {node: shunt.describe() for node, shunt in model.shunts.control.items()},
                   "wires_f": model.shunts.wires},
        "static": model.static,
    }


def write_record(model, path):
    Path(path).write_text(json.dumps(describe(model), indent=1) + "\n")
