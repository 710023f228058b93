"""Arithmetic of the model bench: ngspice tables, model parameters, PSRR and loop figures."""

import cmath
import math

import numpy as np

# trim code at which the DAC's two sides balance with HALF low, from the unit count
# (32 of 63 units on FR, the half unit on FR too)
TRIM_ZERO = 31.25
MID_CODE = 32


class MeasurementError(ValueError):
    pass


def read_table(text):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under the same name and comes back complex.
    """
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError("table has no data rows")
    names = lines[0]
    rows = []
    for line in lines[1:]:
        if len(line) != len(names):
            raise MeasurementError(f"row of {len(line)} columns under {len(names)} names")
        try:
            rows.append([float(value) for value in line])
        except ValueError as error:
            raise MeasurementError(f"unreadable number in table: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError("table holds a value that is not finite")
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def at_frequency(table, name, frequency):
    """Value of a column at a frequency that the sweep holds exactly."""
    frequencies = np.real(table["frequency"])
    matches = np.nonzero(np.isclose(frequencies, frequency, rtol=1e-6))[0]
    if len(matches) != 1:
        raise MeasurementError(f"sweep has no point at {frequency:g} Hz")
    if name not in table:
        raise MeasurementError(f"table has no column {name}")
    return complex(table[name][matches[0]])


def interpolate_db(frequencies, values_db, frequency):
    """Value at a frequency by linear interpolation in log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    if len(frequencies) < 2 or not np.all(np.diff(frequencies) > 0):
        raise MeasurementError("sweep is not rising in frequency")
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasurementError(f"{frequency:g} Hz is outside the sweep")
    return float(np.interp(math.log10(frequency), np.log10(frequencies), values_db))


def rejection_db(table, supply, output, frequency):
    """PSRR in dB, supply over output, at one frequency."""
    frequencies = np.real(table["frequency"])
    if np.any(np.abs(table[supply]) == 0) or np.any(np.abs(table[output]) == 0):
        raise MeasurementError("supply or output is zero in the sweep")
    gain = np.abs(table[supply]) / np.abs(table[output])
    return interpolate_db(frequencies, 20 * np.log10(gain), frequency)


def loop_from_closed(closed, feedback):
    """Loop gain T from the reference-to-output gain H and the feedback factor.

    H = G / (1 + G feedback), so T = G feedback = feedback H / (1 - feedback H).
    """
    product = feedback * np.asarray(closed, dtype=complex)
    if np.any(np.isclose(product, 1, rtol=0, atol=1e-12)):
        raise MeasurementError("closed-loop gain equals the inverse feedback factor")
    return product / (1 - product)


def phase_margin(frequencies, loop):
    """Phase margin in degrees and crossover in Hz of a loop gain sampled over frequency.

    The phase is unwrapped from the lowest frequency, where the loop must be
    positive and above 0 dB, and read at the first fall through 0 dB.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequencies) < 2 or len(frequencies) != len(loop) or not np.all(np.diff(frequencies) > 0):
        raise MeasurementError("loop sweep is malformed")
    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 0:
        raise MeasurementError("loop gain is below 0 dB at the start of the sweep")
    if abs(phase[0]) > 90:
        raise MeasurementError("loop gain is not positive at the start of the sweep")
    falls = np.nonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))[0]
    if len(falls) == 0:
        raise MeasurementError("loop gain never falls through 0 dB")
    index = falls[0]
    low, high = magnitude[index], magnitude[index + 1]
    fraction = low / (low - high)
    log_crossover = math.log10(frequencies[index]) + fraction * (math.log10(frequencies[index + 1]) - math.log10(frequencies[index]))
    crossover = 10 ** log_crossover
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180 + phase_at, crossover


def supply_coupling(frequencies, admittances, weights):
    """Fit y(s) = g + s c + s^2 k / (1 + s tau) to the supply current into out1.

    The pole tau is searched on a grid, and g, c and k solved by weighted least
    squares at each step; returns g, c, k, tau.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    admittances = np.asarray(admittances, dtype=complex)
    weights = np.asarray(weights, dtype=float)
    if len(frequencies) < 3 or len(admittances) != len(frequencies) or len(weights) != len(frequencies):
        raise MeasurementError("supply coupling needs at least three points")
    s = 2j * math.pi * frequencies
    best = None
    for tau in np.concatenate([[0.0], np.logspace(-10, -5, 201)]):
        basis = np.stack([np.ones_like(s), s, s * s / (1 + s * tau)], axis=1) * weights[:, None]
        matrix = np.concatenate([basis.real, basis.imag])
        target = np.concatenate([(admittances * weights).real, (admittances * weights).imag])
        solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
        residual = float(np.sum((matrix @ solution - target) ** 2))
        if best is None or residual < best[0]:
            best = (residual, solution, tau)
    _, (g, c, k), tau = best
    return float(g), float(c), float(k), float(tau)


def model_parameters(op, ac, vin, transistor):
    """Model parameters from the block deck's tables and the transistor operating point.

    op: scalars from the block deck's operating points; ac: one AC table for each
    excitation, keyed by the source that carries it; transistor: node voltages of the
    whole regulator at the same condition.
    """
    missing = [name for name in ("vfba", "vo1", "vo2", "vin", "vgb", "vob", "voc", "irep") if name not in ac]
    missing += [name for name in ("i_vo1", "i_vo2", "i_vmain", "gate_vin_i_vstage",
                                  "floor_i_vstage", "i_vob", "i_voc", "i_vpb", "v_fbdc", "v_gate",
                                  "v_vrep", "code33_i_vo1", "high_fba_i_vo1", "low_fba_i_vo1") if name not in op]
    missing += [name for name in ("out1", "gate", "vout", "fba", "ref") if name not in transistor]
    if missing:
        raise MeasurementError(f"block runs lack {', '.join(missing)}")
    low, mid, high = 1e3, 1e5, 1e7
    omega_mid, omega_high = 2 * math.pi * mid, 2 * math.pi * high
    v_out1 = transistor["out1"]
    v_gate = transistor["gate"]
    v_vout = transistor["vout"]
    v_fba = transistor["fba"]
    v_ref = transistor["ref"]
    parameters = {}

    # first stage
    gm1 = -at_frequency(ac["vfba"], "i(vo1)", low).real
    g_out1 = -at_frequency(ac["vo1"], "i(vo1)", low).real
    c_ota = -at_frequency(ac["vo1"], "i(vo1)", 1e6).imag / (2 * math.pi * 1e6)
    if gm1 <= 0 or g_out1 <= 0 or c_ota <= 0:
        raise MeasurementError(f"first stage gm {gm1:g}, output conductance {g_out1:g} or capacitance {c_ota:g} is not positive")
    lsb = (op["code33_i_vo1"] - op["i_vo1"]) / gm1
    i1max = (op["low_fba_i_vo1"] - op["high_fba_i_vo1"]) / 2
    if lsb <= 0 or i1max <= 0:
        raise MeasurementError(f"trim step {lsb:g} or output current limit {i1max:g} is not positive")
    parameters.update(gm1=gm1, ro1=1 / g_out1, lsb=lsb, i1max=i1max)

    # what else hangs on out1: a conductance, read where cz still blocks the lag
    # branch, and a capacitance, then the lag network itself
    def out1_load(frequency):
        return -at_frequency(ac["vo2"], "i(vo2)", frequency)

    g_rest = out1_load(1.0).real
    if g_rest <= 0:
        raise MeasurementError(f"conductance on out1 beside the lag network reads {g_rest:g}")
    c_rest = 0.0
    for _ in range(4):
        lag = 1 / (out1_load(1e4) - g_rest - 1j * 2 * math.pi * 1e4 * c_rest)
        rz = lag.real
        cz = -1 / (2 * math.pi * 1e4 * lag.imag)
        if rz <= 0 or cz <= 0:
            raise MeasurementError(f"lag network reads rz {rz:g}, cz {cz:g}")
        branch = 1 / (rz + 1 / (1j * 2 * math.pi * 1e6 * cz))
        c_rest = (out1_load(1e6) - g_rest - branch).imag / (2 * math.pi * 1e6)
    leak_current = -op["i_vo2"]
    parameters.update(rz=rz, cz=cz, c_out1=c_ota + c_rest, leak_g=g_rest, leak_level=v_out1 - leak_current / g_rest)

    # supply current into out1 from every block, weighted to hold best at 100 kHz
    points = [1e3, 1e4, 1e5, 1e6]
    injection = [at_frequency(ac["vin"], "i(vo1)", point) + at_frequency(ac["vin"], "i(vo2)", point) for point in points]
    weights = [(10 if point == mid else 1) / abs(value) for point, value in zip(points, injection)]
    g1_vin, c1_vin, k1_vin, tau1_vin = supply_coupling(points, injection, weights)
    parameters.update(g1_vin=g1_vin, c1_vin=c1_vin, k1_vin=k1_vin, tau1_vin=tau1_vin)

    # supply current into fba and fbd, mostly through the feedback switch's gate at vin
    injection = [at_frequency(ac["vin"], "i(vfba)", point) for point in points]
    weights = [(10 if point == mid else 1) / abs(value) for point, value in zip(points, injection)]
    g_fb_vin, c_fb_vin, k_fb_vin, tau_fb_vin = supply_coupling(points, injection, weights)
    parameters.update(g_fb_vin=g_fb_vin, c_fb_vin=c_fb_vin, k_fb_vin=k_fb_vin, tau_fb_vin=tau_fb_vin)

    # gate node: diode load, common source, capacitances
    # the diode load sits in the pass block, so its conductance is read on the
    # copy whose gate is held at the same voltage
    gate_per_out1 = at_frequency(ac["vo2"], "v(gate)", low)
    gate_per_vin = at_frequency(ac["vin"], "v(gate)", low)
    load_g = -at_frequency(ac["vgb"], "i(vgb)", low).real
    conductance = load_g / gate_per_vin.real
    cs_gds = conductance - load_g
    cs_gm = -conductance * gate_per_out1.real
    if load_g <= 0 or cs_gm <= 0 or cs_gds <= 0:
        raise MeasurementError(f"gate node reads load {load_g:g}, gm {cs_gm:g}, gds {cs_gds:g}")
    admittance = -cs_gm / at_frequency(ac["vo2"], "v(gate)", high)
    c_total = admittance.imag / omega_high
    c_vin = (at_frequency(ac["vin"], "v(gate)", high) * (conductance + 1j * omega_high * c_total)).imag / omega_high

    # pass device alone, gate held
    pass_gm = -at_frequency(ac["vgb"], "i(vob)", low).real
    cgd = at_frequency(ac["vob"], "i(vgb)", high).imag / omega_high
    c_pass_gate = -at_frequency(ac["vgb"], "i(vgb)", high).imag / omega_high
    g_divider = -at_frequency(ac["voc"], "i(voc)", low).real
    pass_gds = -at_frequency(ac["vob"], "i(vob)", low).real - g_divider
    if pass_gm <= 0 or pass_gds <= 0 or cgd <= 0 or g_divider <= 0:
        raise MeasurementError(f"pass device reads gm {pass_gm:g}, gds {pass_gds:g}, cgd {cgd:g}, divider {g_divider:g}")
    c_gate = c_total - c_vin - cgd
    if c_vin <= 0 or c_gate <= 0:
        raise MeasurementError(f"gate capacitance to vin {c_vin:g} or to ground {c_gate:g} is not positive")

    # divider from the copy with its pass device off
    divider_current = -op["i_voc"]
    r_bot = op["v_fbdc"] / divider_current
    r_top = (v_vout - op["v_fbdc"]) / divider_current
    if r_top <= 0 or r_bot <= 0:
        raise MeasurementError(f"divider reads {r_top:g} and {r_bot:g} ohm")

    # large-signal anchors
    # the held copy's supply carries its pass device and its diode load, and the
    # common source carries the diode load's current and the floor, which the
    # runs with the gate held give apart on stage2's supply
    i_floor = op["gate_vin_i_vstage"] - op["floor_i_vstage"]
    if i_floor < 0:
        raise MeasurementError(f"floor current {i_floor:g} is negative")
    pass_id = op["i_vob"] + divider_current
    load_id = -op["i_vpb"] - pass_id
    cs_id = load_id + i_floor
    if load_id <= 0 or pass_id <= 0:
        raise MeasurementError(f"diode load current {load_id:g} or pass current {pass_id:g} is not positive")
    parameters.update(
        cs_vgs=v_out1, cs_vds=op["v_gate"], cs_id=cs_id, cs_gm=cs_gm, cs_gds=cs_gds, i_floor=i_floor,
        load_vsg=vin - op["v_gate"], load_id=load_id, load_g=load_g,
        c_gate=c_gate, cgs=c_vin, cgd=cgd, pass_gm=pass_gm, pass_gds=pass_gds,
        pass_vsg=vin - v_gate, pass_vsd=vin - v_vout, pass_id=pass_id,
        r_top=r_top, r_bot=r_bot,
    )

    # replica level
    vrep_impedance = at_frequency(ac["irep"], "v(vrep)", low).real
    if vrep_impedance <= 0:
        raise MeasurementError(f"vrep impedance reads {vrep_impedance:g}")
    parameters.update(vrep_dc=op["v_vrep"], r_vrep=vrep_impedance)

    # the input offset that the loop holds, less the trim at mid code and the finite gain
    vos = (v_fba - v_ref) - lsb * (MID_CODE - TRIM_ZERO) + ((v_out1 - op["v_vrep"]) * g_out1 + leak_current) / gm1
    parameters.update(vos=vos, vin_dc=vin, trim_zero=TRIM_ZERO)

    # bias current of the ota, comparator and switches, the blocks on the main supply
    i_bias = -op["i_vmain"]
    if i_bias <= 0:
        raise MeasurementError(f"bias current from vin reads {i_bias:g}")
    parameters.update(i_bias=i_bias)

    # by-products worth printing
    extras = {"c_pass_gs": c_pass_gate - cgd, "mirror_ratio": pass_id / load_id}
    return parameters, extras
