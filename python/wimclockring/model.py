"""Ring model: frequency, phase noise and supply spur."""

import argparse
import json
import math
import sys
from pathlib import Path

BOLTZMANN = 1.380649e-23
STAGES = 4
KELVIN = 273.15

LABEL = "model estimate"

# parameter file tables and the columns of each row
TABLES = {
    "control": ("control_v", "tail_a", "swing_v"),
    "supply": ("vdd_v", "tail_a", "swing_v"),
    "temperature": ("temp_c", "tail_a", "swing_v"),
}
SCALARS = ("vdd_v", "temp_c", "control_v", "capacitance_f", "eta", "noise_factor",
           "load_gate_nv", "load_gate_hz_per_v", "tail_bias_nv", "tail_bias_hz_per_v")


class ModelError(Exception):
    pass


def frequency_hz(tail_a, swing_v, capacitance_f, stages=STAGES):
    """Equation 8: f = Iss / (2 N Vsw C)."""
    if min(tail_a, swing_v, capacitance_f) <= 0:
        raise ModelError("tail current, swing and capacitance must be positive")
    return tail_a / (2 * stages * swing_v * capacitance_f)


def effective_capacitance_f(tail_a, swing_v, delay_s):
    """C of equation 8 from one stage delay, since f = 1 / (2 N td)."""
    if min(tail_a, swing_v, delay_s) <= 0:
        raise ModelError("tail current, swing and delay must be positive")
    return tail_a * delay_s / swing_v


def noise_factor(noise_a2_per_hz, tail_a, swing_v, temp_c):
    """Differential output noise current of a stage over that of two resistors RL = Vsw / Itail."""
    load_ohm = swing_v / tail_a
    resistors_a2_per_hz = 2 * BOLTZMANN * (temp_c + KELVIN) / load_ohm
    return noise_a2_per_hz / resistors_a2_per_hz


def characteristic_v(swing_v, factor):
    """Vchar of equation 3, from VDD / Vchar = (F - 1) VDD / (RL Itail)."""
    if factor <= 1:
        return math.inf
    return swing_v / (factor - 1)


def leeson_dbc(offset_hz, carrier_hz, vdd_v, tail_a, swing_v, eta, factor, temp_c,
               stages=STAGES):
    """Equation 3, the 1/df^2 region of a differential ring.

    L = 8 / (3 eta) * N * kT / Ps * (VDD / Vchar + VDD / (RL Itail)) * (f0 / df)^2,
    with Ps = N VDD Itail, RL Itail = Vsw, and the bracket written as F VDD / Vsw.
    """
    if min(offset_hz, carrier_hz, vdd_v, tail_a, swing_v, eta, factor) <= 0:
        raise ModelError("every term of the phase-noise expression must be positive")
    power_w = stages * vdd_v * tail_a
    thermal_j = BOLTZMANN * (temp_c + KELVIN)
    bracket = factor * vdd_v / swing_v
    ratio = 8 / (3 * eta) * stages * thermal_j / power_w * bracket * (carrier_hz / offset_hz) ** 2
    return 10 * math.log10(ratio)


def shared_dbc(density_v_per_rthz, sensitivity_hz_per_v, offset_hz):
    """Narrow-band FM of a noise density on a bias node: L = (K vn)^2 / (2 df^2)."""
    if density_v_per_rthz <= 0 or offset_hz <= 0:
        raise ModelError("noise density and offset must be positive")
    deviation = abs(sensitivity_hz_per_v) * density_v_per_rthz
    if deviation == 0:
        return -math.inf
    return 10 * math.log10(deviation ** 2 / (2 * offset_hz ** 2))


def power_sum_dbc(*terms_dbc):
    """Uncorrelated terms added in power."""
    return 10 * math.log10(sum(10 ** (term / 10) for term in terms_dbc))


def bessel_j1(x):
    """J1 by its power series, exact to double precision for |x| below 20."""
    if abs(x) >= 20:
        raise ModelError("modulation index out of the series' range")
    total, term, order = 0.0, x / 2, 0
    while True:
        total += term
        order += 1
        term *= -(x / 2) ** 2 / (order * (order + 1))
        if abs(term) < 1e-17 * max(abs(total), 1e-300):
            return total


def spur_dbc(pushing_hz_per_v, ripple_v, ripple_hz):
    """First FM sideband of a supply ripple against the unmodulated carrier."""
    if ripple_v <= 0 or ripple_hz <= 0:
        raise ModelError("ripple amplitude and frequency must be positive")
    index = abs(pushing_hz_per_v) * ripple_v / ripple_hz
    if index == 0:
        return -math.inf
    return 20 * math.log10(abs(bessel_j1(index)))


def interpolate(points, x):
    """Piecewise-linear in a table sorted on x, extended linearly past its ends."""
    if len(points) < 2:
        raise ModelError("a table needs at least two rows")
    index = 0
    while index < len(points) - 2 and x > points[index + 1][0]:
        index += 1
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


class RingModel:
    """Equation 8 on tables of tail current and swing from block runs at one corner."""

    def __init__(self, parameters):
        self.parameters = validate(parameters)
        self.stages = STAGES

    def _column(self, table, index):
        rows = self.parameters[table]
        return [(row[0], row[index]) for row in rows]

    def bias(self, control_v=None, vdd_v=None, temp_c=None):
        """Tail current and swing, each table taken as a ratio to its value at the corner."""
        p = self.parameters
        control_v = p["control_v"] if control_v is None else control_v
        vdd_v = p["vdd_v"] if vdd_v is None else vdd_v
        temp_c = p["temp_c"] if temp_c is None else temp_c
        values = []
        for index in (1, 2):
            value = interpolate(self._column("control", index), control_v)
            for table, nominal, x in (("supply", p["vdd_v"], vdd_v),
                                      ("temperature", p["temp_c"], temp_c)):
                column = self._column(table, index)
                value *= interpolate(column, x) / interpolate(column, nominal)
            values.append(value)
        return tuple(values)

    def frequency_hz(self, control_v=None, vdd_v=None, temp_c=None):
        tail_a, swing_v = self.bias(control_v, vdd_v, temp_c)
        return frequency_hz(tail_a, swing_v, self.parameters["capacitance_f"], self.stages)

    def pushing_hz_per_v(self, step_v=0.06):
        """Slope of frequency against VDD at the corner's rail and control."""
        vdd_v = self.parameters["vdd_v"]
        return (self.frequency_hz(vdd_v=vdd_v + step_v)
                - self.frequency_hz(vdd_v=vdd_v - step_v)) / (2 * step_v)

    def stage_dbc(self, offset_hz):
        p = self.parameters
        tail_a, swing_v = self.bias()
        return leeson_dbc(offset_hz, self.frequency_hz(), p["vdd_v"], tail_a, swing_v,
                          p["eta"], p["noise_factor"], p["temp_c"], self.stages)

    def load_gate_dbc(self, offset_hz):
        p = self.parameters
        return shared_dbc(p["load_gate_nv"] * 1e-9, p["load_gate_hz_per_v"], offset_hz)

    def tail_bias_dbc(self, offset_hz):
        p = self.parameters
        return shared_dbc(p["tail_bias_nv"] * 1e-9, p["tail_bias_hz_per_v"], offset_hz)

    def phase_noise_dbc(self, offset_hz):
        return power_sum_dbc(self.stage_dbc(offset_hz), self.load_gate_dbc(offset_hz),
                             self.tail_bias_dbc(offset_hz))

    def spur_dbc(self, ripple_v, ripple_hz):
        return spur_dbc(self.pushing_hz_per_v(), ripple_v, ripple_hz)


def validate(parameters):
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a JSON object")
    for name in SCALARS:
        value = parameters.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is missing or not a finite number")
    for name in ("capacitance_f", "eta", "noise_factor", "vdd_v", "load_gate_nv", "tail_bias_nv"):
        if parameters[name] <= 0:
            raise ModelError(f"parameter {name} must be positive")
    for table, columns in TABLES.items():
        rows = parameters.get(table)
        if not isinstance(rows, list) or len(rows) < 2:
            raise ModelError(f"table {table} is missing or has fewer than two rows")
        for row in rows:
            if (not isinstance(row, list) or len(row) != len(columns)
                    or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in row)):
                raise ModelError(f"table {table} has a row that is not {len(columns)} numbers")
            if row[1] <= 0 or row[2] <= 0:
                raise ModelError(f"table {table} has a tail current or swing that is not positive")
        xs = [row[0] for row in rows]
        if any(b <= a for a, b in zip(xs, xs[1:])):
            raise ModelError(f"table {table} is not sorted on {columns[0]}")
    return parameters


def load_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from error
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from error
    try:
        return validate(parameters)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring model from block-run parameters")
    parser.add_argument("parameters", help="parameter file written by benches/model.py")
    parser.add_argument("--control", type=float, nargs="*", default=[0.2, 0.4, 0.6, 0.8, 1.0],
                        help="control voltages for the frequency table (V)")
    parser.add_argument("--offset", type=float, default=10e6, help="phase-noise offset (Hz)")
    parser.add_argument("--ripple", type=float, default=0.02, help="supply ripple amplitude (V)")
    parser.add_argument("--ripple-frequency", type=float, default=10e6, help="ripple frequency (Hz)")
    args = parser.parse_args(argv)
    try:
        model = RingModel(load_parameters(args.parameters))
        for control_v in args.control:
            print(f"{LABEL}: f at {control_v:.3f} V control = "
                  f"{model.frequency_hz(control_v) / 1e9:.4f} GHz")
        offset = args.offset
        print(f"{LABEL}: stages {model.stage_dbc(offset):.2f} dBc/Hz, load_gate "
              f"{model.load_gate_dbc(offset):.2f} dBc/Hz, tail_bias {model.tail_bias_dbc(offset):.2f} "
              f"dBc/Hz at {offset / 1e6:g} MHz")
        print(f"{LABEL}: phase noise {model.phase_noise_dbc(offset):.2f} dBc/Hz at {offset / 1e6:g} MHz")
        print(f"{LABEL}: pushing {model.pushing_hz_per_v() / model.frequency_hz() * 100:.2f} %/V")
        print(f"{LABEL}: spur {model.spur_dbc(args.ripple, args.ripple_frequency):.2f} dBc for "
              f"{args.ripple * 1e3:g} mV at {args.ripple_frequency / 1e6:g} MHz")
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
