"""Sampled loop model of Omel: detector, pump, filter, ring and divider from edge to edge, and its linear analysis."""

import bisect
import json
import math
from dataclasses import asdict, dataclass, fields, replace
from functools import cached_property
from pathlib import Path

import numpy as np
from scipy import integrate, interpolate, optimize, signal

from . import lock, mash, ring

NOMINAL = Path(__file__).with_name("nominal_tt.json")
BANDS = 32
MAX_SEGMENT = 10e-9  # the ring's gain is linearised afresh at least this often
LONGEST_DIVISION = 2e-6  # a division that takes longer means the ring has stopped
EDGE_TOLERANCE = 1e-18  # s
PHASE_TOLERANCE = 1e-6  # oscillator cycles a feedback edge may be overrun by advance()


class ModelError(RuntimeError):
    pass


# PARAMETERS
@dataclass(frozen=True)
class LoopParameters:
    corner: str
    vdd: float  # V
    temperature: float  # C
    icp_up: float  # A, up branch of the pump
    icp_dn: float  # A, down branch
    offset: float  # A, constant sink while pump_en is high
    leak: float  # A into vctrl while pump_en is low (signed)
    reset_width: float  # s, both detector outputs high after the later edge
    r1: float  # ohm, C1 in series
    c1: float  # F
    c2: float  # F, on vctrl
    r3: float  # ohm, third pole, vctrl to vtune
    c3: float  # F, on vtune
    preset_tau: float  # s
    volts: tuple  # control voltages of the ring's tuning table, rising
    table: tuple  # Hz, table[row][voltage], band 0 fastest
    vmid: float = 0.85
    reference_hz: float = 100e6
    bands: tuple = tuple(range(BANDS))  # the band code of each row of table; every band unless a bench needs fewer
    tune_pole: float = math.inf  # Hz, the V-to-I's real pole from vtune to the ring current
    tune_delay: float = 0.0  # s, the rest of the V-to-I's phase lag near the crossover
    pulse_charge: float = 0.0  # C into vctrl each detector cycle beyond the pump's currents times its output widths

    def __post_init__(self):
        object.__setattr__(self, "volts", tuple(float(v) for v in self.volts))
        object.__setattr__(self, "table", tuple(tuple(float(f) for f in row) for row in self.table))
        for name in ("icp_up", "icp_dn", "r1", "c1", "c2", "r3", "c3", "preset_tau", "reference_hz"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be positive, not {value!r}")
        if not self.tune_pole > 0:
            raise ModelError(f"tune_pole must be positive, not {self.tune_pole!r}")
        if not (math.isfinite(self.tune_delay) and 0 <= self.tune_delay < 10 * self.period):
            raise ModelError(f"tune_delay must be from 0 to ten reference periods, not {self.tune_delay!r}")
        for name in ("offset", "reset_width"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ModelError(f"{name} must be zero or more, not {value!r}")
        if not math.isfinite(self.leak):
            raise ModelError(f"leak must be a number, not {self.leak!r}")
        if not abs(self.pulse_charge) < self.icp_up * self.period / 2:
            raise ModelError(f"pulse_charge {self.pulse_charge!r} C is not a small share of a cycle's up charge")
        try:
            ring.check_table(self.volts, self.table, least=1)
        except ring.RingError as error:
            raise ModelError(f"tuning table: {error}") from None
        object.__setattr__(self, "bands", tuple(int(code) for code in self.bands))
        if len(self.table) != len(self.bands):
            raise ModelError(f"the tuning table holds {len(self.table)} rows for {len(self.bands)} bands")
        if sorted(set(self.bands)) != list(self.bands) or not all(0 <= code < BANDS for code in self.bands):
            raise ModelError(f"bands {self.bands!r} are not rising codes from 0 to {BANDS - 1}")

    # Cubic spline of each band through its points (a parabola when there are three)
    @cached_property
    def _pieces(self):
        return np.array([band_curve(self.volts, row).c for row in self.table])

    def _code(self, band):
        if isinstance(band, bool) or int(band) != band or not 0 <= band < BANDS:
            raise ModelError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
        if int(band) not in self.bands:
            raise ModelError(f"band {band} is not in the tuning table, which holds bands {self.bands!r}")
        return int(band)

    def _band(self, band):
        """Row of the tuning table that holds a band."""
        return self.bands.index(self._code(band))

    def _piece(self, band, vtune):
        pieces = self._pieces[self._band(band)]
        if isinstance(vtune, float):
            index = min(max(bisect.bisect_right(self.volts, vtune) - 1, 0), len(self.volts) - 2)
        else:
            vtune = np.asarray(vtune, float)
            index = np.clip(np.searchsorted(self.volts, vtune, side="right") - 1, 0, len(self.volts) - 2)
        return pieces[:, index], vtune - np.asarray(self.volts)[index]

    def frequency(self, band, vtune):
        (c3, c2, c1, c0), x = self._piece(band, vtune)
        return c0 + x * (c1 + x * (c2 + x * c3))

    def gain(self, band, vtune):
        (c3, c2, c1, _), x = self._piece(band, vtune)
        return c1 + x * (2 * c2 + x * 3 * c3)

    def scaled(self, loop_gain):
        if not loop_gain > 0:
            raise ModelError(f"loop gain {loop_gain!r} must be positive")
        # The pulse charge is the pump's own, so it scales with the currents and the lead stays put.
        return replace(self, icp_up=self.icp_up * loop_gain, icp_dn=self.icp_dn * loop_gain, offset=self.offset * loop_gain,
                       pulse_charge=self.pulse_charge * loop_gain)

    @property
    def period(self):
        return 1 / self.reference_hz

    @property
    def tune_lag(self):
        """Time constant (s) of the tuning path in the time domain, the pole's plus the delay."""
        pole = 0.0 if math.isinf(self.tune_pole) else 1 / (2 * math.pi * self.tune_pole)
        return pole + self.tune_delay

    @property
    def lead(self):
        """Mean phase error in lock: the feedback edge this long after the reference edge.

        Each cycle the up branch delivers icp_up (lead + reset_width), the down branch icp_dn reset_width and
        the pulses pulse_charge, against the offset's offset period."""
        return (self.offset * self.period - (self.icp_up - self.icp_dn) * self.reset_width - self.pulse_charge) / self.icp_up

    def lock_voltage(self, band, hertz):
        """Control voltage at which the band runs at hertz."""
        return voltage_for(band_curve(self.volts, self.table[self._band(band)]), hertz, self.vmid)

    def search_band(self, hertz):
        """The band that band search keeps for hertz, from the curves at vmid."""
        return ring.search_band(lambda band: self.frequency(band, self.vmid), hertz)

    def to_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, data):
        names = {field.name for field in fields(cls)}
        optional = ("vmid", "reference_hz", "bands", "tune_pole", "tune_delay", "pulse_charge")
        if missing := sorted(name for name in names if name not in data and name not in optional):
            raise ModelError(f"loop parameters lack {', '.join(missing)}")
        return cls(**{name: value for name, value in data.items() if name in names})

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path} does not exist; the model bench writes it")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
            raise ModelError(f"{path} holds no parameters")
        return cls.from_dict(data["parameters"])

    @classmethod
    def nominal(cls):
        return cls.load(NOMINAL)


def band_curve(volts, row):
    """A band's frequency against vtune: the cubic spline through its points, a parabola through three."""
    return interpolate.CubicSpline(np.asarray(volts, float), np.asarray(row, float))


def voltage_for(curve, hertz, near, reach=0.3):
    """Control voltage where the curve rises through hertz, the crossing nearest `near`, up to `reach` past its ends."""
    low, high = curve.x[0] - reach, curve.x[-1] + reach
    grid = np.linspace(low, high, 801)
    above = curve(grid) >= hertz
    crossings = np.flatnonzero(~above[:-1] & above[1:])
    if crossings.size == 0:
        raise ModelError(f"the curve does not reach {hertz / 1e6:.2f} MHz within {low:.2f} to {high:.2f} V")
    roots = [optimize.brentq(lambda v: curve(v) - hertz, grid[index], grid[index + 1], xtol=1e-12) for index in crossings]
    return float(min(roots, key=lambda root: abs(root - near)))


# FILTER
def _phi(rates, tau):
    """(exp(rate tau) - 1) / rate and (exp(rate tau) - 1 - rate tau) / rate^2, with their limits at rate 0."""
    x = rates * tau
    small = np.abs(x) < 1e-4
    safe = np.where(small, 1.0, rates)
    first = np.where(small, tau * (1 + x / 2 + x * x / 6), np.expm1(x) / safe)
    second = np.where(small, tau * tau * (0.5 + x / 6 + x * x / 24), (np.expm1(x) - x) / (safe * safe))
    return first, second


class Network:
    """The R1-C1, C2, R3-C3 filter and the tuning path in modal form.

    States: vctrl, zero, vtune and, when the tuning path has a lag, the ring's control u, which follows vtune as

        lag du/dt = vtune - u

    with lag = LoopParameters.tune_lag. The filter's modes k (rate r_k, vtune's share t_k) carry u with them
    as w_k = t_k / (1 + r_k lag), and u's own mode decays at -1 / lag.
    """

    def __init__(self, parameters, preset=False):
        p = parameters
        g1, g3 = 1 / p.r1, 1 / p.r3
        conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
        root = np.sqrt([p.c2, p.c1, p.c3])

        # FILTER
        # C^(1/2) A C^(-1/2) is symmetric, so its modes are real and orthogonal.
        rates, vectors = np.linalg.eigh(-conductance / np.outer(root, root))
        rates[np.abs(rates) < 1e-9 * np.max(np.abs(rates))] = 0.0  # charge is conserved: one rate is exactly 0
        pull = 1 / p.preset_tau if preset else 0.0
        rates = rates - pull
        to_modes, to_nodes = vectors.T * root, vectors / root[:, None]
        per_ampere, drive = np.array([1 / p.c2, 0.0, 0.0]), np.full(3, p.vmid * pull)

        # TUNING PATH
        lag = p.tune_lag
        if lag > 0:
            if np.any(np.abs(1 + rates * lag) < 1e-9):
                raise ModelError(f"the tuning lag of {lag:.4g} s matches a mode of the filter")
            shares = to_nodes[2] / (1 + rates * lag)
            to_nodes = np.block([[to_nodes, np.zeros((3, 1))], [shares, np.ones(1)]])
            to_modes = np.block([[to_modes, np.zeros((3, 1))], [-shares @ to_modes, np.ones(1)]])
            rates = np.append(rates, -1 / lag)
            per_ampere, drive = np.append(per_ampere, 0.0), np.append(drive, 0.0)

        self.rates, self.to_modes, self.to_nodes = rates, to_modes, to_nodes
        self.size = rates.size
        self.tune = to_nodes[-1]  # the ring's control: u, or vtune itself with no lag
        self.per_ampere = to_modes @ per_ampere
        self.drive = to_modes @ drive

    def segment(self, nodes, current):
        return Segment(self, self.to_modes @ nodes, self.per_ampere * current + self.drive)


class Segment:
    """The network under a constant pump current: its states and the integral of the ring's control over time tau."""

    def __init__(self, network, modes, input):
        self.network, self.modes, self.input = network, modes, input
        self.control = float(network.tune @ modes)

    def at(self, tau):
        first, second = _phi(self.network.rates, tau)
        modes = np.exp(self.network.rates * tau) * self.modes + first * self.input
        area = float(self.network.tune @ (first * self.modes + second * self.input))
        return modes, area


# BIAS SETTLING
@dataclass(frozen=True)
class BiasSettling:
    """The ring's frequency from the moment bias_en rises, as a share of its settled value.

    bias_ref starts, and the ring's fixed current, its filter bypassed while preset is held, rises to its
    final value; the ring's frequency follows its current. Taken as one time constant:

        f(t) / f_settled = max(1 - exp(-(t - on) / tau), floor)

    The floor keeps the plant's ring running in its first nanoseconds, before it gives a feedback edge."""

    on: float  # s, when bias_en rose
    tau: float  # s
    floor: float = 0.01

    def __post_init__(self):
        if not (math.isfinite(self.on) and self.tau > 0 and 0 < self.floor < 1):
            raise ModelError(f"bias settling {self!r}: on must be a time, tau positive and floor from 0 to 1")

    @classmethod
    def within(cls, on, settled, share):
        """The settling that is within share of its final value `settled` seconds after on."""
        if not (settled > 0 and 0 < share < 1):
            raise ModelError(f"settled {settled!r} s within {share!r}: both must be positive, share under 1")
        return cls(on, settled / math.log(1 / share))

    def __call__(self, time):
        if time <= self.on:
            return self.floor
        return max(1 - math.exp(-(time - self.on) / self.tau), self.floor)


# PLANT
class Plant:
    """Detector, pump, filter, ring and divider, advanced from edge to edge."""

    def __init__(self, parameters, band, vctrl, time=0.0, nodes=None):
        self.parameters = parameters
        self._networks = {False: Network(parameters, False), True: Network(parameters, True)}
        self._band = parameters._code(band)
        filtered = np.array(nodes if nodes is not None else (vctrl,) * 3, float)
        if filtered.shape != (3,) or not np.all(np.isfinite(filtered)):
            raise ModelError(f"filter nodes {nodes!r} are not three voltages")
        # The tuning path starts settled at vtune.
        self._nodes = np.append(filtered, [filtered[2]] * (self._networks[False].size - 3))
        self.time = float(time)
        self.phase = 0.0  # oscillator cycles since the last feedback edge
        self.ratio = None  # length of the present division, once started
        self.up = self.dn = False
        self._reset_end = None
        self._preset = False  # inputs as in a running loop until the logic drives them
        self._pump_en = True
        self._pfd_rst = False
        self._settling = None  # BiasSettling, or None for a settled bias
        self._next = None

    # INPUTS
    @property
    def settling(self):
        return self._settling

    @settling.setter
    def settling(self, value):
        self._settling = value
        self._next = None

    def _scale(self, time):
        return 1.0 if self._settling is None else self._settling(time)

    @property
    def band(self):
        return self._band

    @band.setter
    def band(self, value):
        self._band = self.parameters._code(value)
        self._next = None

    @property
    def preset(self):
        return self._preset

    @preset.setter
    def preset(self, value):
        self._preset = bool(value)
        self._next = None

    @property
    def pump_en(self):
        return self._pump_en

    @pump_en.setter
    def pump_en(self, value):
        self._pump_en = bool(value)
        self._next = None

    @property
    def pfd_rst(self):
        return self._pfd_rst

    @pfd_rst.setter
    def pfd_rst(self, value):
        self._pfd_rst = bool(value)
        if self._pfd_rst:
            self.up = self.dn = False
            self._reset_end = None
        self._next = None

    # OUTPUTS
    @property
    def vctrl(self):
        return float(self._nodes[0])

    @property
    def zero(self):
        return float(self._nodes[1])

    @property
    def vtune(self):
        return float(self._nodes[2])

    @property
    def control(self):
        """The ring's control voltage: vtune behind the tuning path's lag."""
        return float(self._nodes[-1])

    @property
    def frequency(self):
        return self.parameters.frequency(self._band, self.control) * self._scale(self.time)

    @property
    def current(self):
        return self._current(self.up, self.dn)

    def _current(self, up, dn):
        p = self.parameters
        if not self._pump_en:
            return p.leak
        return (p.icp_up if up else 0.0) - (p.icp_dn if dn else 0.0) - p.offset

    # TIME
    def _segments(self, until):
        """Walk to `until` and keep the new state or, when until is None, return the time of the feedback edge
        and change nothing. The ring's gain is taken afresh at the start of each piece, which ends at the
        detector's reset, after MAX_SEGMENT, or at the end; so is the bias settling's share."""
        p = self.parameters
        network = self._networks[self._preset]
        nodes, phase, time = self._nodes, self.phase, self.time
        up, dn, reset_end = self.up, self.dn, self._reset_end
        target = None if until is not None else self.ratio
        horizon = until if until is not None else time + LONGEST_DIVISION
        while True:
            stop = min(horizon, time + MAX_SEGMENT)
            if reset_end is not None and reset_end <= stop:
                stop = reset_end
            tau = max(0.0, stop - time)
            segment = network.segment(nodes, self._current(up, dn))
            scale = self._scale(time)
            start_hz = p.frequency(self._band, segment.control) * scale
            slope = p.gain(self._band, segment.control) * scale
            if start_hz <= 0:
                raise ModelError(f"band {self._band} at {segment.control:.3f} V of control: the ring has stopped")

            modes, area = segment.at(tau)
            gained = start_hz * tau + slope * (area - segment.control * tau)
            if target is not None and phase + gained >= target:
                return time + self._solve(segment, start_hz, slope, target - phase, tau)
            nodes, phase, time = network.to_nodes @ modes, phase + gained, stop
            if reset_end is not None and reset_end <= time:
                up = dn = False
                reset_end = None
            if time >= horizon:
                if target is not None:
                    raise ModelError(f"no feedback edge within {LONGEST_DIVISION * 1e6:.0f} us: the ring has stopped")
                self._nodes, self.phase, self.time = nodes, phase, time
                self.up, self.dn, self._reset_end = up, dn, reset_end
                return time

    @staticmethod
    def _solve(segment, start_hz, slope, remaining, limit):
        """Time within (0, limit] at which the ring gains `remaining` cycles: Newton inside a bracket."""
        low, high = 0.0, limit
        tau = min(limit, remaining / start_hz)
        for _ in range(100):
            modes, area = segment.at(tau)
            gained = start_hz * tau + slope * (area - segment.control * tau)
            rate = start_hz + slope * (float(segment.network.tune @ modes) - segment.control)
            if gained < remaining:
                low = tau
            else:
                high = tau
            step = (gained - remaining) / rate if rate > 0 else math.inf
            following = tau - step
            if not low < following < high:
                following = 0.5 * (low + high)
            if abs(following - tau) < EDGE_TOLERANCE or high - low < EDGE_TOLERANCE:
                return following
            tau = following
        raise ModelError("the feedback edge did not converge")

    def _detector_edge(self, reference):
        if self._pfd_rst or self._reset_end is not None:
            return
        if reference:
            self.up = True
        else:
            self.dn = True
        if self.up and self.dn:
            self._reset_end = self.time + self.parameters.reset_width
            if self._pump_en:
                self._nodes = self._nodes + np.eye(self._nodes.size)[0] * self.parameters.pulse_charge / self.parameters.c2
                self._next = None

    def advance(self, time):
        time = float(time)
        if time < self.time:
            raise ModelError(f"cannot go back from {self.time:.9e} s to {time:.9e} s")
        self._segments(time)
        if self.ratio is not None and self.phase > self.ratio + PHASE_TOLERANCE:
            raise ModelError(f"advance to {time:.9e} s passed a feedback edge")
        self._next = None

    def reference_edge(self, time):
        self.advance(time)
        self._detector_edge(reference=True)

    def start_division(self, ratio):
        if self.ratio is not None:
            raise ModelError("a division is already running")
        if isinstance(ratio, bool) or int(ratio) != ratio or not 4 <= ratio <= 31:
            raise ModelError(f"ratio {ratio!r} is outside the divider's 4 to 31")
        self.ratio = int(ratio)
        self._next = None

    def next_feedback(self):
        if self.ratio is None:
            raise ModelError("no division is running: call start_division after each feedback edge")
        if self._next is None:
            self._next = self._segments(None)
        return self._next

    def feedback_edge(self):
        edge = self.next_feedback()
        self._segments(edge)
        self.phase, self.ratio, self._next = 0.0, None, None
        self._detector_edge(reference=False)
        return edge


# LINEAR LOOP
def impedances(parameters, hertz):
    """Node voltages per ampere injected at each node: (G + sC)^-1, node order vctrl, zero, vtune."""
    p = parameters
    g1, g3 = 1 / p.r1, 1 / p.r3
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0.0], [-g3, 0.0, g3]])
    s = 2j * np.pi * np.asarray(hertz, float)
    return np.linalg.inv(conductance + s[..., None, None] * np.diag([p.c2, p.c1, p.c3]))


def transimpedance(parameters, hertz):
    """vtune per ampere of pump current into vctrl."""
    p = parameters
    s = 2j * np.pi * np.asarray(hertz, float)
    third = 1 + s * p.r3 * p.c3
    admittance = s * p.c2 + s * p.c1 / (1 + s * p.r1 * p.c1) + s * p.c3 / third
    return 1 / (admittance * third)


def tuning_path(parameters, hertz):
    """Ring current per unit of its low-frequency value, through the V-to-I's pole and delay."""
    hertz = np.asarray(hertz, float)
    return np.exp(-2j * np.pi * hertz * parameters.tune_delay) / (1 + 1j * hertz / parameters.tune_pole)


def open_loop(parameters, kvco_per_n, hertz, icp=None):
    """Loop gain icp Z P Kvco / (N s), with the tuning path P (a pole and a delay) and the detector's sampling
    delay of half a reference cycle.

    icp defaults to the up branch alone: the offset keeps the down branch off the phase error.
    """
    s = 2j * np.pi * np.asarray(hertz, float)
    icp = parameters.icp_up if icp is None else icp
    return (icp * transimpedance(parameters, hertz) * tuning_path(parameters, hertz) * kvco_per_n / s
            * np.exp(-s * parameters.period / 2))


def crossover(parameters, kvco_per_n, icp=None):
    """Frequency at which the loop gain falls through 1."""
    low, high = 1e3, 1e9
    if not abs(open_loop(parameters, kvco_per_n, low, icp)) > 1 > abs(open_loop(parameters, kvco_per_n, high, icp)):
        raise ModelError(f"the loop gain does not cross 1 between {low:.0e} and {high:.0e} Hz")
    # |L| falls through 1 once between the bracket's ends, so a root finder on its log is safe.
    def excess(exponent):
        return math.log(abs(open_loop(parameters, kvco_per_n, math.exp(exponent), icp)))

    return math.exp(optimize.brentq(excess, math.log(low), math.log(high), xtol=1e-13, rtol=1e-13))


def phase_margin(parameters, kvco_per_n, icp=None):
    """Phase margin in degrees and the crossover in Hz.

    The phase is summed from its parts (the filter, the tuning path, the ring's integrator and the delays), so
    it never wraps.
    """
    hertz = crossover(parameters, kvco_per_n, icp)
    filter_deg = math.degrees(np.angle(transimpedance(parameters, hertz)))
    pole_deg = math.degrees(math.atan(hertz / parameters.tune_pole))
    delay_deg = 360 * hertz * (parameters.period / 2 + parameters.tune_delay)
    return 180 + filter_deg - pole_deg - 90 - delay_deg, hertz


def closed_loop_bandwidth(parameters, kvco_per_n):
    """Frequency at which |L / (1 + L)| falls 3 dB under its low-frequency value of 1, above any peaking."""
    grid = np.geomspace(1e4, 1e8, 4001)
    through = np.abs(closed_loop(parameters, kvco_per_n, grid)[0])
    above = np.flatnonzero(through >= 1 / math.sqrt(2))
    if above.size == 0 or above[-1] + 1 >= grid.size:
        raise ModelError("the closed loop does not fall 3 dB between 10 kHz and 100 MHz")
    index = above[-1]
    low, high = grid[index], grid[index + 1]
    return float(optimize.brentq(
        lambda f: abs(closed_loop(parameters, kvco_per_n, f)[0]) - 1 / math.sqrt(2), low, high, xtol=1e-3))


def closed_loop(parameters, kvco_per_n, hertz):
    """L / (1 + L): from the divider's phase to the oscillator's, and 1 / (1 + L) for the oscillator's own noise."""
    gain = open_loop(parameters, kvco_per_n, hertz)
    return gain / (1 + gain), 1 / (1 + gain)


def error_step(parameters, kvco_per_n, times):
    """Phase error after a unit step of the reference phase, 1 / (1 + L), for the continuous loop.

    Z = (1 + s R1 C1) / D(s) with D = (1 + s R1 C1) (s C2 (1 + s R3 C3) + s C3) + s C1 (1 + s R3 C3), and
    the half-cycle delay, with the tuning path's, is a second-order Pade approximant. The tuning pole multiplies D.
    """
    p = parameters
    zero, third = [p.r1 * p.c1, 1.0], [p.r3 * p.c3, 1.0]
    network = np.polyadd(np.polymul(zero, np.polyadd(np.polymul([p.c2, 0.0], third), [p.c3, 0.0])),
                         np.polymul([p.c1, 0.0], third))
    if math.isfinite(p.tune_pole):
        network = np.polymul(network, [1 / (2 * np.pi * p.tune_pole), 1.0])
    half = p.period / 2 + p.tune_delay
    ahead, behind = [half ** 2 / 12, half / 2, 1.0], [half ** 2 / 12, -half / 2, 1.0]
    numerator = np.polymul(np.polymul([1.0, 0.0], network), ahead)
    denominator = np.polyadd(numerator, p.icp_up * kvco_per_n * np.polymul(zero, behind))
    _, response = signal.step(signal.lti(numerator, denominator), T=np.asarray(times, float))
    return response


@dataclass(frozen=True)
class GainPoint:
    band: int
    end: str  # "low" or "high" Kvco/N over the band's lock window
    vtune: float
    kvco_per_n: float  # Hz/V


def gain_points(parameters, windows, samples=41):
    """Lowest and highest Kvco/N over each band's lock window, with N the ratio that the band locks at there."""
    points = []
    for band, (low, high) in enumerate(windows):
        if not low < high:
            raise ModelError(f"band {band} has an empty lock window ({low:.3f} to {high:.3f} V)")
        volts = np.linspace(low, high, samples)
        spread = parameters.gain(band, volts) / parameters.frequency(band, volts) * parameters.reference_hz
        if not np.all(spread > 0):
            raise ModelError(f"band {band} has no positive gain over {low:.3f} to {high:.3f} V")
        for end, index in (("low", int(np.argmin(spread))), ("high", int(np.argmax(spread)))):
            points.append(GainPoint(band, end, float(volts[index]), float(spread[index])))
    return points


@dataclass(frozen=True)
class MarginResult:
    degrees: float
    crossover_hz: float
    worst: GainPoint
    top: GainPoint  # highest Kvco/N of all
    top_crossover_hz: float


def margin_over_bands(parameters, windows):
    """The worst phase margin over every band at both ends of its gain, and the loop at the top of the spread."""
    points = gain_points(parameters, windows)
    margins = [phase_margin(parameters, point.kvco_per_n) for point in points]
    worst = min(range(len(points)), key=lambda index: margins[index][0])
    top = max(range(len(points)), key=lambda index: points[index].kvco_per_n)
    return MarginResult(margins[worst][0], margins[worst][1], points[worst], points[top], margins[top][1])


def icp_for_crossover(parameters, kvco_per_n, hertz):
    """The up current that puts the crossover at hertz; the loop gain is proportional to it."""
    return parameters.icp_up / abs(open_loop(parameters, kvco_per_n, hertz))


# LOCK POINT
@dataclass(frozen=True)
class LockPoint:
    ratio: float
    band: int
    vtune: float
    hertz: float
    kvco: float  # Hz/V

    @property
    def kvco_per_n(self):
        return self.kvco / self.ratio


def lock_point(parameters, ratio):
    """Band kept by band search for the mean ratio, and the control voltage it locks at."""
    hertz = ratio * parameters.reference_hz
    band = parameters.search_band(hertz)
    vtune = parameters.lock_voltage(band, hertz)
    return LockPoint(float(ratio), band, vtune, hertz, float(parameters.gain(band, vtune)))


# MODULATOR NOISE
JITTER_BAND = (10e3, 50e6)
MODULATOR_CYCLES = 1 << 18
MODULATOR_SEGMENT = 1 << 16


def divider_phase(n_int, n_frac, cycles):
    """Feedback edge k minus its ideal time, in oscillator cycles, for the modulator from reset."""
    ratios = mash.ratios(n_int, n_frac, cycles).astype(np.int64)
    excess = np.cumsum(ratios * mash.MODULUS - (n_int * mash.MODULUS + n_frac))  # exact in integers
    return excess / mash.MODULUS


def modulator_spectrum(n_int, n_frac, reference_hz, cycles=MODULATOR_CYCLES, segment=MODULATOR_SEGMENT):
    """One-sided spectrum of the divider's phase error (cycles^2/Hz) from the bit-exact modulator, Hann-windowed."""
    phase = divider_phase(n_int, n_frac, cycles)
    hertz, density = signal.welch(phase, fs=reference_hz, window="hann", nperseg=segment, detrend="constant")
    return hertz, density


def modulator_closed_form(hertz, reference_hz):
    """One-sided spectrum of a MASH 1-1's divider phase for a white last-stage error of 1/12: (1 - z^-1) e."""
    return 2 / (12 * reference_hz) * (2 * np.sin(np.pi * np.asarray(hertz) / reference_hz)) ** 2


def in_band(hertz, band=JITTER_BAND):
    return (hertz >= band[0]) & (hertz <= band[1])


def modulator_jitter(parameters, point, hertz, density, band=JITTER_BAND):
    """Oscillator time jitter (s rms) from a divider phase spectrum on an even grid, over band."""
    hertz, density = np.asarray(hertz), np.asarray(density)
    keep = in_band(hertz, band)
    if keep.sum() < 2:
        raise ModelError("the modulator spectrum has fewer than two bins in the jitter band")
    through, _ = closed_loop(parameters, point.kvco_per_n, hertz[keep])
    cycles2 = np.sum(np.abs(through) ** 2 * density[keep]) * (hertz[1] - hertz[0])
    return math.sqrt(cycles2) / point.hertz


def fraction_scan(low=8.5, high=11.5, step=1 / 256):
    """(n_int, n_frac) of every mean ratio from low to high in the given step."""
    pairs = []
    for index in range(int(round((high - low) / step)) + 1):
        units = int(round((low + index * step) * mash.MODULUS))
        pairs.append((units // mash.MODULUS, units % mash.MODULUS))
    return pairs


def scan_modulator(parameters, pairs, cycles=MODULATOR_CYCLES):
    """Modulator jitter at each (n_int, n_frac), each at its own lock point. Returns (pair, point, seconds) rows."""
    rows = []
    for n_int, n_frac in pairs:
        point = lock_point(parameters, n_int + n_frac / mash.MODULUS)
        hertz, density = modulator_spectrum(n_int, n_frac, parameters.reference_hz, cycles)
        rows.append(((n_int, n_frac), point, modulator_jitter(parameters, point, hertz, density)))
    return rows


# WHOLE ESTIMATE
SOURCES = ("ring", "bias", "pump", "r1", "r3")
GRID = np.geomspace(JITTER_BAND[0], JITTER_BAND[1], 1201)


def source_transfers(parameters, point, hertz):
    """|oscillator phase per unit of each source|^2: rad^2 per rad^2 for the oscillator's own noise,
    per A^2 for the pump, per V^2 for each resistor's noise voltage."""
    _, error = closed_loop(parameters, point.kvco_per_n, hertz)
    matrix = impedances(parameters, hertz)
    ring_per_volt = point.kvco * tuning_path(parameters, hertz) / (1j * np.asarray(hertz))  # 2 pi Kvco P / s
    pump = matrix[..., 2, 0]
    resistor1 = (matrix[..., 2, 0] - matrix[..., 2, 1]) / parameters.r1  # Norton current across R1
    resistor3 = (matrix[..., 2, 0] - matrix[..., 2, 2]) / parameters.r3
    loop = np.abs(error) ** 2
    return {
        "ring": loop,
        "bias": loop,
        "pump": loop * np.abs(pump * ring_per_volt) ** 2,
        "r1": loop * np.abs(resistor1 * ring_per_volt) ** 2,
        "r3": loop * np.abs(resistor3 * ring_per_volt) ** 2,
    }


@dataclass
class JitterEstimate:
    point: LockPoint
    fraction: tuple  # (n_int, n_frac)
    hertz: np.ndarray  # grid of the analog sources
    spectra: dict  # name: oscillator S_phi in rad^2/Hz on hertz
    modulator_hertz: np.ndarray
    modulator_spectrum: np.ndarray  # oscillator S_phi in rad^2/Hz on modulator_hertz
    seconds: dict  # name: integrated rms time jitter at the oscillator

    @property
    def total(self):
        return math.sqrt(sum(value ** 2 for value in self.seconds.values()))


def _evaluate(sources, name, hertz):
    function = getattr(sources, name, None)
    if not callable(function):
        raise ModelError(f"the noise sources give no {name}(f)")
    values = np.asarray(function(hertz), float)
    if values.shape != hertz.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ModelError(f"noise source {name} is not a finite, non-negative spectrum on the grid")
    return values


def jitter_estimate(parameters, point, fraction, sources, band=JITTER_BAND, cycles=MODULATOR_CYCLES):
    """Integrated jitter at the oscillator over band, by source, for the loop locked at point.

    sources gives the free-running ring's and bias's S_phi (rad^2/Hz), the pump's current noise into vctrl
    (A^2/Hz) and each resistor's noise voltage (V^2/Hz) as functions of frequency.
    """
    measured = getattr(sources, "frequency_hz", None)
    if measured is None or not abs(measured / point.hertz - 1) < 0.05:
        raise ModelError(f"the noise sources were taken at {measured!r} Hz, not near the lock point's {point.hertz:.4g} Hz")
    hertz = GRID[in_band(GRID, band)]
    transfers = source_transfers(parameters, point, hertz)
    spectra = {name: transfers[name] * _evaluate(sources, name, hertz) for name in SOURCES}
    seconds = {name: math.sqrt(integrate.trapezoid(spectrum, hertz)) / (2 * np.pi * point.hertz)
               for name, spectrum in spectra.items()}

    modulator_hertz, density = modulator_spectrum(*fraction, parameters.reference_hz, cycles)
    seconds["modulator"] = modulator_jitter(parameters, point, modulator_hertz, density, band)
    keep = in_band(modulator_hertz, band)
    through, _ = closed_loop(parameters, point.kvco_per_n, modulator_hertz[keep])
    return JitterEstimate(point, fraction, hertz, spectra, modulator_hertz[keep],
                          (2 * np.pi) ** 2 * np.abs(through) ** 2 * density[keep], seconds)


# PERIOD AND LONG-TERM JITTER
def period_jitter(l_dbc, offset_hz, fosc):
    """Period jitter (s rms) of a free-running oscillator with 1/f^2 phase noise L(offset) in dBc/Hz."""
    return math.sqrt(offset_hz ** 2 * 10 ** (l_dbc / 10) / fosc ** 3)


def sigma_n(spectrum, fosc, cycles, low=0.0, high=math.inf):
    """rms spread (s) of the time taken by `cycles` oscillator cycles, from the one-sided S_phi(f) in rad^2/Hz.

    The variance of the phase gained over tau is 4 * integral of S_phi(f) sin^2(pi f tau). Above 20/tau the
    integral is split into S_phi and S_phi cos(2 pi f tau), the second by quadrature with a cosine weight.
    """
    if cycles <= 0 or fosc <= 0:
        raise ModelError("cycles and fosc must be positive")
    tau = cycles / fosc
    split = min(high, max(low, 20 / tau))
    scale = spectrum(min(max(1 / tau, low), high)) / tau  # the variance's order, so quad's tolerances are relative
    if not scale > 0:
        raise ModelError("the spectrum is not positive at 1/tau")
    accuracy = {"epsabs": 1e-10, "epsrel": 1e-10}
    near, _ = integrate.quad(lambda f: 4 * spectrum(f) / scale * math.sin(math.pi * f * tau) ** 2, low, split,
                             limit=4000, **accuracy)
    far = 0.0
    if high > split:
        if math.isinf(high):  # f = split / u maps the tail onto (0, 1]
            whole, _ = integrate.quad(lambda u: spectrum(split / u) * split / u ** 2 / scale if u > 0 else 0.0, 0, 1,
                                      limit=1000, **accuracy)
        else:
            whole, _ = integrate.quad(lambda f: spectrum(f) / scale, split, high, limit=1000, **accuracy)
        wave, _ = integrate.quad(lambda f: spectrum(f) / scale, split, high, weight="cos", wvar=2 * math.pi * tau,
                                 limlst=200, **accuracy)
        far = 2 * (whole - wave)
    near, far = near * scale, far * scale
    variance = near + far
    if not variance >= 0:
        raise ModelError(f"the phase spread came out {variance!r}")
    return math.sqrt(variance) / (2 * math.pi * fosc)


# DRIVING THE PLANT
def drive(plant, references, stop, next_ratio, on_reference=None, on_feedback=None):
    """Apply the reference edges (rising times) and the plant's feedback edges in time order until stop.

    next_ratio(time) gives the length of the division that starts at a feedback edge. Returns the reference
    and feedback edges applied.
    """
    references = np.asarray(references, float)
    index = int(np.searchsorted(references, plant.time, side="left"))
    applied, feedback = [], []
    while True:
        reference = references[index] if index < references.size else math.inf
        edge = plant.next_feedback()
        if min(reference, edge) > stop:
            plant.advance(stop)
            return np.array(applied), np.array(feedback)
        if reference <= edge:
            plant.reference_edge(reference)
            applied.append(reference)
            index += 1
            if on_reference:
                on_reference(plant, reference)
        else:
            edge = plant.feedback_edge()
            feedback.append(edge)
            if on_feedback:
                on_feedback(plant, edge)
            plant.start_division(next_ratio(edge))


# REFERENCE MONITOR AND LOCK DETECTOR
@dataclass(frozen=True)
class MonitorRules:
    tristate_after: int = 2  # feedback periods in a row without a reference edge, while locked
    lost_after: int = 8
    release_after: int = 4  # feedback periods in a row with a reference edge
    latency: int = 2  # feedback edges from a decision to the pump_en and pfd_rst pins
    window: int = 32  # reference cycles
    windows: int = 4
    counts: tuple = (31, 33)


class Monitor:
    """The reference monitor, clocked by the feedback, and the lock detector, clocked by the reference."""

    def __init__(self, rules=MonitorRules(), locked=True):
        self.rules = rules
        self.locked = locked
        self.lost = False
        self.frozen = False  # band and modulator held
        self.counting = True  # lock windows run while the pump is released
        self.empty = self.full = self.seen = 0
        self.window_edges = self.window_count = self.good = 0
        self.pending = []  # [feedback edges still to wait, pump_en]
        self.events = {}

    def reference(self, plant, time):
        self.seen += 1
        if not self.counting:
            return
        rules = self.rules
        if self.window_edges == rules.window:
            inside = rules.counts[0] <= self.window_count <= rules.counts[1]
            self.good = self.good + 1 if inside else 0
            if self.good >= rules.windows and not self.locked:
                self.locked = True
                self.events["lock"] = time
            self.window_edges = self.window_count = 0
        self.window_edges += 1

    def feedback(self, plant, time):
        rules = self.rules
        for entry in self.pending:
            entry[0] -= 1
        self._apply(plant, time)

        if self.counting and self.window_edges:
            self.window_count += 1
        present, self.seen = self.seen > 0, 0
        if not self.lost:
            self.empty = 0 if present else self.empty + 1
            if self.empty == 1:
                self.events["first_empty"] = time
            if self.locked and self.empty == rules.tristate_after:
                self.pending.append([rules.latency, False])
            if self.empty == rules.lost_after:
                self.lost = self.frozen = True
                self.locked = self.counting = False
                self.events["loss"] = time
        else:
            self.full = self.full + 1 if present else 0
            if self.full == rules.release_after:
                self.lost = self.frozen = False
                self.empty = self.full = 0
                self.events["return_seen"] = time
                self.pending.append([rules.latency, True])
        self._apply(plant, time)

    def _apply(self, plant, time):
        """Drive the pins of every decision whose latency has run out."""
        for _, enable in [entry for entry in self.pending if entry[0] <= 0]:
            plant.pump_en, plant.pfd_rst = enable, not enable
            if enable:
                self.events["release_pins"] = time
                self.counting = True
                self.window_edges = self.window_count = self.good = 0
            else:
                self.events["tristate_pins"] = time
        self.pending = [entry for entry in self.pending if entry[0] > 0]


# RELOCK
SETTLE_BAND = 100e-12
SMOOTHING = 10


def relock_time(back, lock_time, times, errors, band=SETTLE_BAND, span=SMOOTHING):
    """Time from the reference's return to the later of lock declared and the span-cycle mean phase error
    staying within band of its final value (the mean of the last four 25-cycle windows)."""
    if lock_time is None:
        raise ModelError("lock was not declared after the reference returned")
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    final = float(lock.window_means(errors).mean())
    smooth = lock.moving_mean(errors, span)
    settled = lock.settling(times[span - 1:], smooth, final, band)
    if settled is None:
        raise ModelError(f"the {span}-cycle mean phase error is still outside {band * 1e12:.0f} ps at the end of the run")
    return max(lock_time, settled) - back


@dataclass
class RelockResult:
    seconds: float  # worst over the return phases
    worst_phase: float  # s, the returning reference's delay of the worst case, modulo a reference period
    times: list  # relock time at each return phase
    phases: list
    down_pulse: float  # s, from the first empty feedback period to the pump's tristate
    droop: float  # V on vtune from the lock point to just before the return


def relock(parameters, n_int, n_frac, absence=100e-6, phases=8, settle=4e-6, after=40e-6, rules=MonitorRules()):
    """Lock, lose the reference for `absence`, and time the relock at `phases` return phases.

    The loop starts in lock at the band that band search keeps. While the reference is away the monitor
    tristates the pump and the filter sees the pump's off leakage.
    """
    import copy

    ratio = n_int + n_frac / mash.MODULUS
    point = lock_point(parameters, ratio)
    period = parameters.period
    plant = Plant(parameters, point.band, point.vtune)
    modulator = mash.Mash11(n_int, n_frac)
    monitor = Monitor(rules, locked=True)
    plant.start_division(modulator.clock())
    first = plant.next_feedback() - parameters.lead
    while first < 0:
        first += period
    before = first + period * np.arange(int(settle / period))
    last = before[-1]

    def next_ratio(time):
        return modulator.clock(hold=monitor.frozen)

    def feedback(plant, time):
        monitor.feedback(plant, time)

    drive(plant, before, last + absence - 2 * period, next_ratio, monitor.reference, feedback)
    if "tristate_pins" not in monitor.events or "loss" not in monitor.events:
        raise ModelError("the monitor did not tristate the pump and declare the loss")
    held = copy.deepcopy((plant, modulator, monitor))

    results, offsets = [], []
    for index in range(phases):
        plant, modulator, monitor = copy.deepcopy(held)
        back = last + absence + period * index / phases
        returning = back + period * np.arange(int(after / period))
        applied, edges = drive(plant, returning, returning[-1] + period / 2, next_ratio, monitor.reference, feedback)
        times, errors = lock.phase_errors(applied, edges, period)
        results.append(relock_time(back, monitor.events.get("lock"), times, errors))
        offsets.append(period * index / phases)
    worst = int(np.argmax(results))
    pulse = held[2].events["tristate_pins"] - held[2].events["first_empty"]
    droop = held[0].vtune - point.vtune
    return RelockResult(results[worst], offsets[worst], results, offsets, pulse, droop)


# MODEL AGAINST TRANSISTORS
def division_ratios(n_int, n_frac, first_edge, count):
    """Lengths of `count` divisions from feedback edge `first_edge` on, counting edges from the modulator's
    reset (1 is the first edge after reset; 0 is the reset itself, whose division has mash.RESET_RATIO)."""
    if first_edge < 0 or count < 1:
        raise ModelError("first_edge must be 0 or more and count 1 or more")
    ratios = mash.ratios(n_int, n_frac, first_edge + count).tolist()
    return ([mash.RESET_RATIO] + ratios)[first_edge:first_edge + count]


def step_response(parameters, band, nodes, start, release, references, ratios):
    """Phase error per reference cycle of the model started as a transistor lock run is.

    nodes are (vctrl, zero, vtune) at start, a feedback edge of the transistor run; ratios[k] is the length
    of the k-th division after it. The detector is held in reset and the pump tristated until release.
    Returns the reference edges after release and the phase error at each (feedback minus reference).
    """
    references = np.asarray(references, float)
    references = references[references > start]
    if references.size < 2 or not release < references[-1]:
        raise ModelError("no reference edges after the release")
    plant = Plant(parameters, band, nodes[0], time=start, nodes=nodes)
    plant.pfd_rst, plant.pump_en = True, False
    sequence = iter(ratios)

    def next_ratio(time):
        try:
            return next(sequence)
        except StopIteration:
            raise ModelError("the run needs more division ratios than were given") from None

    plant.start_division(next_ratio(start))
    early, fast = drive(plant, references, release, next_ratio)
    plant.pfd_rst, plant.pump_en = False, True
    late, slow = drive(plant, references, references[-1] + parameters.period / 2, next_ratio)
    return lock.phase_errors(references[references > release], np.concatenate((fast, slow)), parameters.period)


def model_error_pct(transistor_times, transistor_errors, model_times, model_errors, step, span=SMOOTHING):
    """Largest difference of the span-cycle mean phase error between transistors and model, in % of the step.

    Cycles are matched by their reference edge (within 1 ps); the matched cycles must run without a gap.
    """
    if not math.isfinite(step) or step == 0:
        raise ModelError(f"step {step!r} is not a phase step")
    transistor_times, transistor_errors = np.asarray(transistor_times, float), np.asarray(transistor_errors, float)
    model_times, model_errors = np.asarray(model_times, float), np.asarray(model_errors, float)
    if transistor_times.shape != transistor_errors.shape or model_times.shape != model_errors.shape:
        raise ModelError("times and errors differ in length")
    index = np.clip(np.searchsorted(model_times, transistor_times), 0, max(model_times.size - 1, 0))
    if model_times.size == 0:
        raise ModelError("the model gave no cycles")
    nearest = np.where((index > 0) & (np.abs(model_times[index - 1] - transistor_times) < np.abs(model_times[index] - transistor_times)),
                       index - 1, index)
    matched = np.abs(model_times[nearest] - transistor_times) < 1e-12
    if matched.sum() < span:
        raise ModelError(f"only {matched.sum()} cycles are common to the transistor run and the model")
    times = transistor_times[matched]
    gaps = np.diff(times)
    if np.any(gaps > 1.5 * np.median(gaps)):
        raise ModelError("the common cycles have a gap")
    difference = lock.moving_mean(transistor_errors[matched], span) - lock.moving_mean(model_errors[nearest[matched]], span)
    return float(np.max(np.abs(difference)) / abs(step) * 100)
