"""Static and noise model of the DAC, from parameters of block simulations.

Static transfer of one draw of the 255 unit currents i_k:

    I_0(c) = sum of i_k over the units that code c switches to out
    I(c)   = I_0(c) * (1 + lambda * (V(c) - V(255))),   lambda = g_out / I_fs
    V(c)   = V_dd - V_laser(I(c))

where g_out is the output conductance of the array at full scale I_fs, and V_laser the drop of the
bench laser. INL is read against the line through codes 0 and 255.

Output current noise density at code 255:

    S_out = S_array + g_gn^2 |H_gn|^2 (S_iref + 4kT R_f) + g_cn^2 |H_cn|^2 (S_icas + 4kT R_cn)

where S_array is the array's own noise with ideal gate lines, S_iref and S_icas the noise of the
reference and bias at the filter inputs, H the filter transfers, g the transconductances from vgn and
vcn to out, and R_f, R_cn the filter resistors.
"""

from dataclasses import dataclass, fields

import numpy as np
from scipy import constants

CODES = 256
UNITS = 255
SEGMENT_UNITS = (1, 2, 4, 8) + (16,) * 15
BINARY_SEGMENTS = 4
INL_LIMIT_LSB = 1.0
LOAD_ITERATIONS = 8


def _checked(instance):
    """Every field finite, and each array one-dimensional and as long as the first array field."""
    length = None
    for field in fields(instance):
        value = getattr(instance, field.name)
        array = np.asarray(value, dtype=float)
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{field.name} is not a finite number")
        if array.ndim > 1 or (array.ndim == 1 and len(array) < 2):
            raise ValueError(f"{field.name} is not a list of at least two values")
        if array.ndim == 1:
            length = length or len(array)
            if len(array) != length:
                raise ValueError(f"{field.name} has {len(array)} values, not {length}")
        object.__setattr__(instance, field.name, array if array.ndim else float(array))


def from_values(kind, values):
    """A parameter set from a mapping of its field names; a missing or unknown name fails."""
    names = {field.name for field in fields(kind)}
    missing = sorted(names - set(values))
    unknown = sorted(set(values) - names)
    if missing or unknown:
        raise ValueError(f"{kind.__name__}: missing {missing}, unknown {unknown}")
    return kind(**values)


@dataclass(frozen=True)
class Statics:
    unit_current: float
    unit_sigma: float
    output_conductance: float
    supply: float
    laser_current: np.ndarray
    laser_drop: np.ndarray

    def __post_init__(self):
        _checked(self)
        if self.unit_current <= 0 or self.unit_sigma < 0 or self.output_conductance < 0 or self.supply <= 0:
            raise ValueError("unit current and supply must be positive, sigma and conductance not negative")
        if np.any(np.diff(self.laser_current) <= 0):
            raise ValueError("laser currents must rise")


@dataclass(frozen=True)
class Noise:
    frequency: np.ndarray
    array_noise: np.ndarray
    gate_input_noise: np.ndarray
    cascode_input_noise: np.ndarray
    gate_filter: np.ndarray
    cascode_filter: np.ndarray
    gate_transconductance: np.ndarray
    cascode_transconductance: np.ndarray
    gate_resistance: float
    cascode_resistance: float
    temperature: float

    def __post_init__(self):
        _checked(self)
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise ValueError("frequencies must be positive and rise")
        if self.gate_resistance <= 0 or self.cascode_resistance <= 0 or self.temperature <= -273.15:
            raise ValueError("filter resistances and absolute temperature must be positive")


# static transfer

def segment_of_units():
    """Segment index (b0 to b3, then t1 to t15) of each of the 255 units."""
    return np.repeat(np.arange(len(SEGMENT_UNITS)), SEGMENT_UNITS)


def segments_of_codes():
    """256 x 19 table, 1 where a code switches a segment to out."""
    codes = np.arange(CODES)[:, None]
    binary = (codes >> np.arange(BINARY_SEGMENTS)) & 1
    thermometer = np.arange(len(SEGMENT_UNITS) - BINARY_SEGMENTS) < (codes >> BINARY_SEGMENTS)
    return np.hstack([binary, thermometer]).astype(float)


def draw_units(statics, draws, seed):
    """draws x 255 unit currents, each normal about the mean with the unit sigma."""
    random = np.random.default_rng(seed)
    return statics.unit_current * (1 + statics.unit_sigma * random.standard_normal((draws, UNITS)))


def ideal_transfer(units):
    """Current of each code with every unit at its own current, draws x 256."""
    membership = np.eye(len(SEGMENT_UNITS))[segment_of_units()]
    return units @ membership @ segments_of_codes().T


def laser_node_voltage(statics, current):
    if np.any(current > statics.laser_current[-1]) or np.any(current < statics.laser_current[0]):
        raise ValueError("a current lies outside the laser table")
    return statics.supply - np.interp(current, statics.laser_current, statics.laser_drop)


def loaded_transfer(statics, ideal):
    """The transfer bowed by the output conductance as the laser node falls with rising current."""
    relative_conductance = statics.output_conductance / (UNITS * statics.unit_current)
    full_scale_voltage = laser_node_voltage(statics, ideal[..., -1:])
    current = ideal
    for _ in range(LOAD_ITERATIONS):
        voltage = laser_node_voltage(statics, current)
        current = ideal * (1 + relative_conductance * (voltage - full_scale_voltage))
    return current


def endpoint_inl(transfer):
    """INL of every code in LSB against the line through codes 0 and 255."""
    lsb = (transfer[..., -1:] - transfer[..., :1]) / (CODES - 1)
    if np.any(lsb <= 0):
        raise ValueError("full scale does not exceed zero scale")
    return (transfer - transfer[..., :1]) / lsb - np.arange(CODES)


def largest_inl(statics, draws, seed):
    """Largest |INL| of each draw."""
    transfer = loaded_transfer(statics, ideal_transfer(draw_units(statics, draws, seed)))
    return np.max(np.abs(endpoint_inl(transfer)), axis=-1)


def inl_yield(largest):
    """Percentage of draws with |INL| at most 1 LSB."""
    return 100 * np.mean(largest <= INL_LIMIT_LSB)


# output noise

def thermal_noise(resistance, temperature):
    """Voltage noise power density 4kTR of a resistor, V^2/Hz."""
    return 4 * constants.k * (temperature + constants.zero_Celsius) * resistance


def carried(voltage_power, filter_gain, transconductance):
    """Current noise power at out from a voltage noise power at a filter input."""
    return voltage_power * filter_gain ** 2 * transconductance ** 2


def gate_line_power(noise):
    """Reference noise and the filter resistor's own noise through the vgn filter, A^2/Hz."""
    source = noise.gate_input_noise ** 2 + thermal_noise(noise.gate_resistance, noise.temperature)
    return carried(source, noise.gate_filter, noise.gate_transconductance)


def cascode_line_power(noise):
    """Bias noise and the filter resistor's own noise through the vcn filter, A^2/Hz."""
    source = noise.cascode_input_noise ** 2 + thermal_noise(noise.cascode_resistance, noise.temperature)
    return carried(source, noise.cascode_filter, noise.cascode_transconductance)


def output_noise_power(noise):
    """Output current noise power density over the frequencies of the noise inputs, A^2/Hz."""
    return noise.array_noise ** 2 + gate_line_power(noise) + cascode_line_power(noise)


def at_frequency(frequencies, values, frequency):
    """A positive quantity read at one frequency, log-log between the simulated points."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency} Hz lies outside the simulated frequencies")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(values))))


def output_noise_density(noise, frequency):
    """Output current noise density at one frequency, A/rtHz."""
    return np.sqrt(at_frequency(noise.frequency, output_noise_power(noise), frequency))
