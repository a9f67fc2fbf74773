"""Small-signal model of the biquad: one VDGA of gm_slice units, R1, C1, C2 with Rz, C3 and Cb."""

import dataclasses
import math

import numpy as np

from dowsefilter import measure, trim

BOLTZMANN = 1.380649e-23
NOMINAL_CODE = trim.NOMINAL_CODE

# design counts, in slices and by Q setting
GMA_SLICES = 9
GMB_SLICES = 5
GMC_SLICES = {0.5: 10, 1: 5, 5: 1}
GMC_BANK = 10
REPLICAS = 4

# the benches' own sweeps, so that f0 and Q are read from the same points
SWEEPS = {0.5: (100e3, 2.5e6, 50), 1: (100e3, 2.5e6, 50), 5: (250e3, 1e6, 200)}
NOISE_BAND = (1e3, 5e6)

NODES = ("n", "z", "c2", "w", "x", "in", "vcm")


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Slice:
    """One gm_slice at the tuned current; conductances in S, capacitances in F."""
    plus_gain: float                 # gm driven at inp alone, and at inn alone, over the tuned gm
    minus_gain: float
    plus_phase: float                # lag at 500 kHz against 1 kHz, rad
    minus_phase: float
    output_conductance: float
    input_plus: float                # capacitance at inp, the other terminals held
    input_minus: float
    output: float
    second_gain: float               # out2 current over out current, out2 enabled
    second_conductance: float
    second_on: float                 # capacitance at out2, enabled and disabled
    second_off: float
    idle: float                      # a disabled slice with inn, out and out2 tied
    noise_freq: tuple = ()           # short-circuit output current noise, A^2/Hz
    noise_density: tuple = ()

    def lag(self, s, phase):
        """The mirror and shifter poles as one pole with the same lag at 500 kHz."""
        if not 0 < phase < math.pi / 2:
            raise ModelError(f"excess phase {phase!r} rad is not a lag below 90 degrees")
        return 1 / (1 + s * math.tan(phase) / (2 * math.pi * 500e3))

    def noise(self, freq):
        if len(self.noise_freq) < 2:
            return np.zeros_like(freq)
        return np.exp(np.interp(np.log(freq), np.log(self.noise_freq), np.log(self.noise_density)))


@dataclasses.dataclass
class Line:
    """R1 at one Q setting: a uniform RC line with lumped capacitance at its ends."""
    resistance: float
    capacitance: float
    end_n: float = 0.0
    end_w: float = 0.0


@dataclasses.dataclass
class Parameters:
    slice: Slice
    r1: dict                         # Q setting -> Line
    c1: float
    c2: float
    c3: tuple                        # c3 at every code, F
    cb: float
    rz: float
    ground: dict                     # node -> wiring and plate capacitance to vss
    to_vcm: dict                     # node -> next-stage load to vcm
    ladder_taps: tuple               # tap pair's resistance at every code, ohm
    r_ref_anchor: tuple              # (code, R_ref measured with the loop locked)
    residue: dict                    # code -> N gm R_ref - 1, from the tuned slice
    temperature: float = 27.0
    tracking: tuple = (0.0, 0.0, 0.0)   # gmA, gmB, gmC against their counts
    servo_gm: float = 0.0            # LP servo, i = -(gm + gm wz/s)(x - vcm)
    servo_zero: float = 0.0
    servo_offset: float = 0.0        # input offset of the servo pair, V
    vcm_freq: tuple = ()             # vcm buffer output noise, V^2/Hz
    vcm_density: tuple = ()
    source: tuple = ()               # coil at the input: (series R, L, loss R, tank C)

    def vcm_noise(self, freq):
        if len(self.vcm_freq) < 2:
            return np.zeros_like(freq)
        return np.exp(np.interp(np.log(freq), np.log(self.vcm_freq), np.log(self.vcm_density)))


# tuning loop and ladder

def ladder(parameters, code):
    """R_ref at a code: the tap pair's resistance, anchored to the locked loop."""
    taps = parameters.ladder_taps
    if len(taps) != len(trim.CODES) or not all(value > 0 for value in taps):
        raise ModelError(f"the tap string needs a positive resistance at each of {len(trim.CODES)} codes")
    trim.bits(code)
    anchor_code, anchor = parameters.r_ref_anchor
    return anchor * taps[code] / taps[anchor_code]


def lp_capacitance(parameters, code):
    """C3's bank at a code."""
    if len(parameters.c3) != len(trim.CODES) or not all(value > 0 for value in parameters.c3):
        raise ModelError(f"C3 needs a positive capacitance at each of {len(trim.CODES)} codes")
    trim.bits(code)
    return parameters.c3[code]


def residue(parameters, code):
    codes = sorted(parameters.residue)
    if not codes:
        raise ModelError("no tuned-gm residue was measured")
    return float(np.interp(code, codes, [parameters.residue[c] for c in codes]))


def slice_gm(parameters, code):
    """gm = (1 + residue) / (N R_ref)."""
    return (1 + residue(parameters, code)) / (REPLICAS * ladder(parameters, code))


# the network

def _stamp(matrix, a, b, admittance):
    for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
        if i is not None and j is not None:
            matrix[:, i, j] += sign * admittance


def _transconductance(matrix, out, plus, minus, gm):
    matrix[:, out, plus] -= gm
    matrix[:, out, minus] += gm


def _line(line, s):
    theta = np.sqrt(s * line.resistance * line.capacitance) + 1e-30
    through = theta / (line.resistance * np.sinh(theta))
    self_ = theta / (line.resistance * np.tanh(theta))
    return self_, through


def admittance(parameters, q, code, freq):
    """Nodal admittance over NODES at each frequency, vss as reference."""
    if q not in GMC_SLICES:
        raise ModelError(f"no Q setting {q!r}")
    if q not in parameters.r1:
        raise ModelError(f"no R1 for Q={q}")
    node = {name: index for index, name in enumerate(NODES)}
    n, z, c2, w, x, vin, vcm = (node[name] for name in NODES)
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    matrix = np.zeros((len(s), len(NODES), len(NODES)), dtype=complex)
    unit = parameters.slice
    gm = slice_gm(parameters, code)
    plus = unit.plus_gain * gm * unit.lag(s, unit.plus_phase)
    minus = unit.minus_gain * gm * unit.lag(s, unit.minus_phase)
    count_a = GMA_SLICES * (1 + parameters.tracking[0])
    count_b = GMB_SLICES * (1 + parameters.tracking[1])
    count_c = GMC_SLICES[q] * (1 + parameters.tracking[2])

    # gmA: vcm - n into z, second output off on z
    _transconductance(matrix, z, vcm, n, count_a * minus)
    _stamp(matrix, z, None, GMA_SLICES * (unit.output_conductance + s * (unit.output + unit.second_off)))
    _stamp(matrix, n, None, GMA_SLICES * s * unit.input_minus)

    # gmB: z - vcm into w, and into x through its second output
    _transconductance(matrix, w, z, vcm, count_b * plus)
    _transconductance(matrix, x, z, vcm, count_b * unit.second_gain * plus)
    _stamp(matrix, w, None, GMB_SLICES * (unit.output_conductance + s * unit.output))
    _stamp(matrix, x, None, GMB_SLICES * (unit.second_conductance + s * unit.second_on))
    _stamp(matrix, z, None, GMB_SLICES * s * unit.input_plus)

    # gmC: vcm - w into w, the idle slices as capacitance
    slices_c = GMC_SLICES[q]
    _transconductance(matrix, w, vcm, w, count_c * minus)
    own = unit.output + unit.second_off + unit.input_minus
    _stamp(matrix, w, None, slices_c * (unit.output_conductance + s * own))
    _stamp(matrix, w, None, (GMC_BANK - slices_c) * s * unit.idle)

    # passives
    line = parameters.r1[q]
    self_, through = _line(line, s)
    matrix[:, n, n] += self_ + s * line.end_n
    matrix[:, w, w] += self_ + s * line.end_w
    matrix[:, n, w] -= through
    matrix[:, w, n] -= through
    _stamp(matrix, n, w, s * parameters.cb)
    _stamp(matrix, vin, n, s * parameters.c1)
    _stamp(matrix, z, c2, np.full_like(s, 1 / parameters.rz))
    _stamp(matrix, c2, None, s * parameters.c2)
    _stamp(matrix, x, None, s * lp_capacitance(parameters, code))
    for name, capacitance in parameters.ground.items():
        _stamp(matrix, node[name], None, s * capacitance)
    for name, capacitance in parameters.to_vcm.items():
        _stamp(matrix, node[name], vcm, s * capacitance)

    # LP servo
    if parameters.servo_gm:
        servo = parameters.servo_gm * (1 + parameters.servo_zero / s)
        _transconductance(matrix, x, vcm, x, servo)
    return matrix


def _solve(matrix, forced, values):
    """Node voltages with the forced nodes held at values."""
    free = [i for i in range(matrix.shape[1]) if i not in forced]
    inner = matrix[:, free][:, :, free]
    drive = -sum(matrix[:, free, f] * v for f, v in zip(forced, values))
    voltages = np.zeros(matrix.shape[:2], dtype=complex)
    voltages[:, free] = np.linalg.solve(inner, drive[..., None])[..., 0]
    for f, v in zip(forced, values):
        voltages[:, f] = v
    return voltages


def outputs(parameters, q, code, freq):
    """HP, BP and LP against vcm per volt at the input."""
    index = {name: i for i, name in enumerate(NODES)}
    voltages = _solve(admittance(parameters, q, code, freq), [index["in"], index["vcm"]], [1.0, 0.0])
    return {"hp": voltages[:, index["n"]], "bp": voltages[:, index["z"]], "lp": voltages[:, index["x"]]}


def sweep(q):
    if q not in SWEEPS:
        raise ModelError(f"no Q setting {q!r}")
    start, stop, per_decade = SWEEPS[q]
    points = int(round(per_decade * math.log10(stop / start))) + 1
    return np.logspace(math.log10(start), math.log10(stop), points)


def f0_q(parameters, q=1, code=NOMINAL_CODE):
    """f0 and Q of the BP response, read as the benches read them."""
    freq = sweep(q)
    return measure.bandpass_f0_q(freq, outputs(parameters, q, code, freq)["bp"])


# the closed form of D(s)

def node_n(parameters, q, code=NOMINAL_CODE):
    """Cn: gmA's inputs, the HP load, wiring, half of R1's line and (1 - s) of Cw."""
    unit = parameters.slice
    line = parameters.r1[q]
    share = line.resistance / (line.resistance + 1 / (GMC_SLICES[q] * slice_gm(parameters, code)))
    slices_c = GMC_SLICES[q]
    cw = (parameters.ground.get("w", 0) + line.capacitance / 2 + line.end_w + GMB_SLICES * unit.output
          + slices_c * (unit.output + unit.second_off + unit.input_minus) + (GMC_BANK - slices_c) * unit.idle)
    return (GMA_SLICES * unit.input_minus + parameters.ground.get("n", 0) + parameters.to_vcm.get("n", 0)
            + line.capacitance / 2 + line.end_n + (1 - share) * cw)


def ideal(parameters, q=1, code=NOMINAL_CODE):
    """f0 and Q of D(s) = s^2 + s/(R1eff C1') + gmA beta/(R1eff C1' C2)."""
    gm = slice_gm(parameters, code)
    gm_a, gm_b, gm_c = GMA_SLICES * gm, GMB_SLICES * gm, GMC_SLICES[q] * gm
    r1eff = parameters.r1[q].resistance + 1 / gm_c
    c1 = parameters.c1 + node_n(parameters, q, code)
    w0 = math.sqrt(gm_a * (gm_b / gm_c) / (r1eff * c1 * parameters.c2))
    return w0 / (2 * math.pi), w0 * r1eff * c1


# offset and noise

def lp_offset(parameters):
    """The servo's integrator holds x at vcm plus its own input offset."""
    return parameters.servo_offset


def bp_noise(parameters, q=1, code=NOMINAL_CODE, per_decade=200):
    """BP output noise against vcm, rms over the noise band, in V; and the share of each source."""
    start, stop = NOISE_BAND
    freq = np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)
    index = {name: i for i, name in enumerate(NODES)}
    n, z, c2, w, vin, vcm = (index[name] for name in ("n", "z", "c2", "w", "in", "vcm"))
    matrix = admittance(parameters, q, code, freq)
    s = 2j * math.pi * freq
    if parameters.source:
        series, inductance, loss, tank = parameters.source
        source = 1 / series + s * tank + 1 / (s * inductance + loss)
    else:
        source = np.full_like(s, 1e9)
    matrix[:, vin, vin] += source

    # transfer of a current injected at each node to z, the input free and vcm held
    free = [i for i in range(len(NODES)) if i != vcm]
    inner = matrix[:, free][:, :, free]
    unit_z = np.zeros(len(free))
    unit_z[free.index(z)] = 1
    unit_z = np.broadcast_to(unit_z, (len(freq), len(free)))[..., None]
    adjoint = np.linalg.solve(np.transpose(inner, (0, 2, 1)), unit_z)[..., 0]
    gain = np.zeros((len(freq), len(NODES)), dtype=complex)
    gain[:, free] = adjoint

    four_kt = 4 * BOLTZMANN * (parameters.temperature + 273.15)
    unit = parameters.slice
    slices = unit.noise(freq)
    self_, through = _line(parameters.r1[q], s)
    pair = gain[:, n] - gain[:, w]
    ends = np.abs(gain[:, n]) ** 2 + np.abs(gain[:, w]) ** 2
    # a passive two-port's noise currents have the correlation 4kT Re(Y)
    density = {
        "gmA": GMA_SLICES * slices * np.abs(gain[:, z]) ** 2,
        "gmB and gmC": (GMB_SLICES + GMC_SLICES[q]) * slices * np.abs(gain[:, w]) ** 2,
        "R1": four_kt * (np.real(through) * np.abs(pair) ** 2 + np.real(self_ - through) * ends),
        "Rz": four_kt / parameters.rz * np.abs(gain[:, z] - gain[:, c2]) ** 2,
        "source": four_kt * np.real(source) * np.abs(gain[:, vin]) ** 2 if parameters.source else 0 * freq,
        "vcm": parameters.vcm_noise(freq) * np.abs(-(matrix[:, free, vcm] * adjoint).sum(axis=1) - 1) ** 2,
    }
    power = {name: float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(freq))) for name, value in density.items()}
    return math.sqrt(sum(power.values())), power


# the trim law

def law_residue(parameters_at):
    """f0 at each code relative to the nominal code, against the unit-count law.

    parameters_at(code) gives the model's parameters at that code.
    """
    f0 = [f0_q(parameters_at(code), 1, code)[0] for code in trim.CODES]
    return [f0[code] / f0[NOMINAL_CODE] / trim.f0_ratio(code, law="units") - 1 for code in trim.CODES]
