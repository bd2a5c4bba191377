# ---------------------------------------------------------------------------
# model.py  behavioural model of the milbridge amplifier
# ---------------------------------------------------------------------------
"""Gain error, offset, noise, wake-up and the sensor's input from block figures.

Voltages are in volts, times in seconds, frequencies in hertz and gains as
plain ratios. Every parameter is measured on transistors at one corner by
the model bench (milbridge.model_bench), and the sensor's by
milbridge.model_temp.
"""

import math

GAIN = 32.0
FULL_SCALE = 0.010
CODES = 32
BOLTZMANN_Q = 8.617333262e-5
KELVIN = 273.15
PAIR_RATIO = 8


class ModelError(Exception):
    """A model parameter is missing, non-finite or out of its range."""


def _finite(**values):
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} is not a finite number ({value!r})")


def _positive(**values):
    _finite(**values)
    for name, value in values.items():
        if value <= 0:
            raise ModelError(f"{name} must be positive ({value!r})")


# ---------------------------------------------------------------- gain error

def input_error(gain, level, steps=64):
    """Input error that holds an op-amp's output at level from VREF.

    A constant open-loop gain gives level / gain. A gain that follows the
    output level is incremental, so its error is the integral of
    d(level) / gain(level) from VREF, by Simpson's rule.
    """
    if not callable(gain):
        _positive(gain=gain)
        return level / gain
    if level == 0:
        return 0.0
    width = level / steps
    total = 0.0
    for index in range(steps + 1):
        value = gain(index * width)
        _positive(gain=value)
        weight = 1 if index in (0, steps) else (4 if index % 2 else 2)
        total += weight / value
    return total * width / 3


def output(d, vcm, vref, a1, a2, ratio_a, ratio_c):
    """VOUT - VREF for a differential input d about the common mode vcm.

    A1 has INN on its non-inverting input and feedback factor
    beta1 = Rb / (Ra + Rb), so its output is VREF + (INN - VREF) / beta1 less
    what its input error costs. A2 sums INP against OUT1 through Rc and Rd
    with beta2 = Rc / (Rc + Rd). a1 and a2 are the open-loop gains in place,
    or functions of the op-amp's output level (OUT1 - VREF for A1,
    VOUT - VREF for A2) that return them.
    """
    _finite(d=d, vcm=vcm, vref=vref)
    _positive(ratio_a=ratio_a, ratio_c=ratio_c)
    beta1 = ratio_a / (1.0 + ratio_a)
    beta2 = 1.0 / (1.0 + ratio_c)
    u = vcm + d / 2 - vref
    w = vcm - d / 2 - vref

    # each input error is a small share of its loop's input, so the loops
    # reach a fixed point in a few passes
    y = w / beta1
    for _ in range(50):
        following = (w - input_error(a1, y)) / beta1
        if abs(following - y) < 1e-13:
            break
        y = following
    else:
        raise ModelError("A1's output did not converge")
    x = (u - (1 - beta2) * y) / beta2
    for _ in range(50):
        following = (u - (1 - beta2) * y - input_error(a2, x)) / beta2
        if abs(following - x) < 1e-13:
            return following
        x = following
    raise ModelError("A2's output did not converge")


def common_mode_term(vcm, vref, a1):
    """A1's error referred to the input: (VCM - VREF) / A1."""
    _finite(vcm=vcm, vref=vref)
    _positive(a1=a1)
    return (vcm - vref) / a1


def gain_error_pct(vcm, vref, a1, a2, ratio_a, ratio_c, full_scale=FULL_SCALE):
    """Gain from -full scale to +full scale against 32, in percent."""
    high = output(full_scale, vcm, vref, a1, a2, ratio_a, ratio_c)
    low = output(-full_scale, vcm, vref, a1, a2, ratio_a, ratio_c)
    return 100.0 * ((high - low) / (2 * full_scale) / GAIN - 1)


def full_scale_error_pct(vcm, vref, a1, a2, ratio_a, ratio_c, full_scale=FULL_SCALE):
    """VOUT - VREF at +full scale against 32 times the input, in percent.

    Unlike the gain, this carries A1's common-mode term.
    """
    x = output(full_scale, vcm, vref, a1, a2, ratio_a, ratio_c)
    return 100.0 * (x / (GAIN * full_scale) - 1)


def chord_error_pct(d, vcm, vref, a1, a2, ratio_a, ratio_c):
    """Gain error at input d, through the output at zero input, in percent.

    At d = 0 the incremental gain is taken.
    """
    _finite(d=d)
    if d == 0:
        step = 1e-6
        high = output(step, vcm, vref, a1, a2, ratio_a, ratio_c)
        low = output(-step, vcm, vref, a1, a2, ratio_a, ratio_c)
        return 100.0 * ((high - low) / (2 * step) / GAIN - 1)
    zero = output(0.0, vcm, vref, a1, a2, ratio_a, ratio_c)
    x = output(d, vcm, vref, a1, a2, ratio_a, ratio_c)
    return 100.0 * ((x - zero) / (GAIN * d) - 1)


def level_gain(levels, gains):
    """Open-loop gain against output level, linear between measured levels.

    Beyond the measured range the nearest end holds.
    """
    if len(levels) != len(gains) or len(levels) < 1:
        raise ModelError("levels and gains must pair up and hold at least one point")
    pairs = sorted(zip(levels, gains))
    for level, gain in pairs:
        _finite(level=level)
        _positive(gain=gain)
    for (left, _), (right, _) in zip(pairs, pairs[1:]):
        if right == left:
            raise ModelError(f"output level {left} is given twice")

    def gain(level):
        if level <= pairs[0][0]:
            return pairs[0][1]
        if level >= pairs[-1][0]:
            return pairs[-1][1]
        for (x0, g0), (x1, g1) in zip(pairs, pairs[1:]):
            if x0 <= level <= x1:
                return g0 + (g1 - g0) * (level - x0) / (x1 - x0)
        raise ModelError(f"output level {level} was not bracketed")

    return gain


# ---------------------------------------------------------------- offset and trim

def trim_correction(code, slope_factor, idr):
    """Offset correction of code k, n I_D r (32 - 2k).

    idr is the drop of one string segment at the pair's drain current.
    """
    if not isinstance(code, int) or not 0 <= code < CODES:
        raise ModelError(f"code {code!r} is outside 0 to {CODES - 1}")
    _positive(slope_factor=slope_factor, idr=idr)
    return slope_factor * idr * (CODES - 2 * code)


def trim_step(slope_factor, idr):
    """Offset moved by one code, 2 n I_D r."""
    _positive(slope_factor=slope_factor, idr=idr)
    return 2 * slope_factor * idr


def trim_residual(step, nonuniformity):
    """Largest offset left after the search: half a step plus the step's non-uniformity."""
    _positive(step=step)
    _finite(nonuniformity=nonuniformity)
    if nonuniformity < 0:
        raise ModelError("the non-uniformity is a magnitude")
    return step / 2 + nonuniformity


def pelgrom_offset(vt_coefficient, beta_coefficient, area_um2, gm_id):
    """Offset sigma of one matched pair of devices, in volts at its own gate.

    vt_coefficient (V um) and beta_coefficient (um) are the kit's sigma of
    one device's threshold and current factor at 1 um2. The pair's
    difference has sqrt(2) times one device's sigma, and a current-factor
    error becomes an offset through gm/ID.
    """
    _positive(vt_coefficient=vt_coefficient, area_um2=area_um2, gm_id=gm_id)
    _finite(beta_coefficient=beta_coefficient)
    if beta_coefficient < 0:
        raise ModelError("the current-factor coefficient is a magnitude")
    threshold = vt_coefficient / math.sqrt(area_um2)
    current = beta_coefficient / math.sqrt(area_um2) / gm_id
    return math.sqrt(2.0) * math.hypot(threshold, current)


def untrimmed_sigma(pair_sigma, mirror_sigma, pair_gm_id, mirror_gm_id, opamps=2):
    """Input-referred offset sigma of the amplifier before trim.

    The mirror's offset reaches the input through gm_mirror / gm_pair, which
    at one current is the ratio of the gm/ID. Each op-amp enters the input
    with unit weight, A1 through the gain network and A2 directly.
    """
    _finite(pair_sigma=pair_sigma, mirror_sigma=mirror_sigma)
    _positive(pair_gm_id=pair_gm_id, mirror_gm_id=mirror_gm_id, opamps=opamps)
    if pair_sigma < 0 or mirror_sigma < 0:
        raise ModelError("a sigma is a magnitude")
    one = math.hypot(pair_sigma, mirror_sigma * mirror_gm_id / pair_gm_id)
    return math.sqrt(opamps) * one


def trimmed_drift(correction, temp_c):
    """Drift of a trimmed part, in V/K: the correction is PTAT and the offset it cancels is not."""
    _finite(correction=correction, temp_c=temp_c)
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise ModelError(f"{temp_c} C is below absolute zero")
    return correction / kelvin


# ---------------------------------------------------------------- noise

def noise_density(frequency, white, corner):
    """Input noise density in V/rtHz, white with a 1/f corner."""
    _positive(frequency=frequency, white=white)
    _finite(corner=corner)
    if corner < 0:
        raise ModelError("the corner frequency cannot be negative")
    return white * math.sqrt(1 + corner / frequency)


def noise_rms(white, corner, low=1.0, high=1e3):
    """Input noise in V rms from low to high: white^2 ((high - low) + corner ln(high / low))."""
    _positive(white=white, low=low, high=high)
    _finite(corner=corner)
    if corner < 0:
        raise ModelError("the corner frequency cannot be negative")
    if high <= low:
        raise ModelError("the band must run upwards")
    return white * math.sqrt((high - low) + corner * math.log(high / low))


# ---------------------------------------------------------------- wake-up

def amp_enable_delay(clock_hz, pd_after_edge):
    """AMP_EN after PD falls: the second rising CLK edge, PD just after an edge."""
    _positive(clock_hz=clock_hz)
    _finite(pd_after_edge=pd_after_edge)
    period = 1.0 / clock_hz
    if not 0 <= pd_after_edge < period:
        raise ModelError("PD must fall within one clock period after the edge")
    return 2 * period - pd_after_edge


def settling_time(crossover_hz, phase_margin_deg, band=0.005):
    """Time for a unit step to stay within band, for a two-pole loop.

    The loop gain is K / (s (1 + s / p2)) with its crossover and phase margin
    as measured, so p2 = wc tan(PM) and K = wc / sin(PM). At 90 degrees or
    more the second pole drops out.
    """
    _positive(crossover_hz=crossover_hz, band=band)
    _finite(phase_margin_deg=phase_margin_deg)
    if not 0 < phase_margin_deg <= 180:
        raise ModelError(f"phase margin {phase_margin_deg} deg is outside 0 to 180")
    if band >= 1:
        raise ModelError("the band must be under the step")
    wc = 2 * math.pi * crossover_hz
    if phase_margin_deg >= 89.999:
        return math.log(1 / band) / wc

    margin = math.radians(phase_margin_deg)
    p2 = wc * math.tan(margin)
    gain = wc / math.sin(margin)
    wn = math.sqrt(gain * p2)
    zeta = p2 / (2 * wn)

    if zeta > 1:
        root = wn * math.sqrt(zeta * zeta - 1)
        s1, s2 = -zeta * wn + root, -zeta * wn - root

        def error(t):
            return (s2 * math.exp(s1 * t) - s1 * math.exp(s2 * t)) / (s1 - s2)
        slowest = -s1
    elif zeta == 1:
        def error(t):
            return -(1 + wn * t) * math.exp(-wn * t)
        slowest = wn
    else:
        wd = wn * math.sqrt(1 - zeta * zeta)

        def error(t):
            return -math.exp(-zeta * wn * t) * (math.cos(wd * t)
                                                + zeta / math.sqrt(1 - zeta * zeta) * math.sin(wd * t))
        slowest = zeta * wn

    # last exit from the band on a fine grid, then bisection on that interval
    span = 4 * (math.log(1 / band) + 5) / slowest
    count = 40000
    last = None
    for index in range(count + 1):
        if abs(error(span * index / count)) > band:
            last = index
    if last is None:
        return 0.0
    if last == count:
        raise ModelError("the step response does not settle within the band")
    low, high = span * last / count, span * (last + 1) / count
    for _ in range(60):
        middle = (low + high) / 2
        if abs(error(middle)) > band:
            low = middle
        else:
            high = middle
    return high


def loop_time_constant(crossover_hz):
    """The closed loop's time constant, 1 / (2 pi fc)."""
    _positive(crossover_hz=crossover_hz)
    return 1 / (2 * math.pi * crossover_hz)


def slew_time(error, slew, crossover_hz):
    """Time the output slews before the loop takes the rest of the error linearly.

    A linear loop closes an error at error / tau at first, so the output
    slews only while the error exceeds slew * tau.
    """
    _finite(error=error)
    _positive(slew=slew)
    linear = slew * loop_time_constant(crossover_hz)
    return max(abs(error) - linear, 0.0) / slew


def closing_time(error, step, slew, crossover_hz, phase_margin_deg, band=0.005):
    """Linear settling of what slewing leaves of the error, to band of the step."""
    _finite(error=error, step=step)
    _positive(slew=slew, band=band)
    left = min(abs(error), slew * loop_time_constant(crossover_hz))
    target = band * abs(step)
    if left <= target:
        return 0.0
    return settling_time(crossover_hz, phase_margin_deg, target / left)


def wake_time(reference_start, amp_enable, enable, slew, settle):
    """PD falling to VOUT within the band.

    The op-amps can't start before the reference does, so they wait for the
    later of the two. Their own enable, measured in place with the reference
    running, ends when the output turns after its excursion, and the loop
    then slews and settles from there.
    """
    for name, value in (("reference_start", reference_start), ("amp_enable", amp_enable),
                        ("enable", enable), ("slew", slew), ("settle", settle)):
        _finite(**{name: value})
        if value < 0:
            raise ModelError(f"{name} cannot be negative")
    return max(reference_start, amp_enable) + enable + slew + settle


# ---------------------------------------------------------------- temperature sensor

def thermal_voltage(temp_c):
    """U_T = kT / q."""
    _finite(temp_c=temp_c)
    kelvin = temp_c + KELVIN
    if kelvin <= 0:
        raise ModelError(f"{temp_c} C is below absolute zero")
    return BOLTZMANN_Q * kelvin


def ptat_current(m, temp_c, r_s, copy=1.0):
    """Current copied to INP_T by the bare law, copy m U_T ln 8 / R_S.

    The wide device's bulk is on VSS, which takes the slope factor out of
    the law, and m carries what the transistors add to U_T ln 8.
    """
    _positive(m=m, r_s=r_s, copy=copy)
    return copy * m * thermal_voltage(temp_c) * math.log(PAIR_RATIO) / r_s


def core_current(temp_c, r_s, offset, i_x, copy=1.0):
    """Current copied to INP_T when the pair's moderate inversion is kept.

    In the charge-sheet law the pinch-off to source voltage of each device
    gains U_T times its inversion coefficient, which leaves U_T I / I_x
    across the pair, I_x being 8/7 of the 1x device's specific current. The
    pair also shows a fixed offset V_0, so I R_S = U_T (ln 8 + I / I_x) + V_0
    and I = copy (U_T ln 8 + V_0) / (R_S - U_T / I_x). I_x and V_0 keep
    their values of one temperature.
    """
    _finite(offset=offset)
    _positive(r_s=r_s, i_x=i_x, copy=copy)
    thermal = thermal_voltage(temp_c)
    load = r_s - thermal / i_x
    if load <= 0:
        raise ModelError(f"U_T / I_x of {thermal / i_x:g} ohm is not below R_S")
    drop = thermal * math.log(PAIR_RATIO) + offset
    if drop <= 0:
        raise ModelError(f"the offset of {offset:g} V leaves the core no current")
    return copy * drop / load


def string_nodes(current, vref, r1, r0, r2, r_t):
    """INP_T, INN_T and the tap, with the core's current sourced into R_T.

    R1 runs from VREF to INN_T, R0 from INN_T to the tap and R2 from the tap
    to VSS, and R_T carries the current into the tap:
    tap = (VREF R2 + I R2 (R1 + R0)) / (R1 + R0 + R2),
    INN_T = tap + (VREF - tap) R0 / (R1 + R0) and INP_T = tap + I R_T.
    """
    _finite(current=current, vref=vref)
    _positive(r1=r1, r0=r0, r2=r2, r_t=r_t)
    upper = r1 + r0
    tap = (vref * r2 + current * r2 * upper) / (upper + r2)
    inn = tap + (vref - tap) * r0 / upper
    inp = tap + current * r_t
    return inp, inn, tap


def sensor_input(current, vref, r1, r0, r2, r_t):
    """V_in = INP_T - INN_T = I (R_T + R0 R2 / R) - VREF R0 / R, R = R1 + R0 + R2."""
    inp, inn, _ = string_nodes(current, vref, r1, r0, r2, r_t)
    return inp - inn
