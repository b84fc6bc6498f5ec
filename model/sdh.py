import cmath
import math
from dataclasses import dataclass, field

BOLTZMANN = 1.380649e-23
FS = 40e6
CODES = 256

# Nets of the buffer that the charge equation follows. Every other net holds the same level at the two
# instants the equation compares (supplies, references, N, the clock lines in their static state), so its
# coupling only adds to the node's total and to the constant charge q.
PLATE = {"A": "xa", "B": "xb"}
LADDER_PLATE = {"A": "la", "B": "lb"}
OTHER = {"A": "B", "B": "A"}
FIXED = "fixed"


class ModelError(Exception):
    pass


@dataclass
class Buffer:
    """Parameters of one double-sampling sample-delay-hold buffer, voltages relative to VCM.

    caps[(m, n)] is the capacitance between nets m and n (both orders present), with FIXED standing for every net
    held constant. error(y) is the OTA's static input error V(INP) - V(INN) at output y. q[branch] is the charge
    that the branch's switches leave on the summing node, as a function of the held level (the charge injection).
    """

    caps: dict
    error: object
    q: dict = field(default_factory=lambda: {"A": lambda level: 0.0, "B": lambda level: 0.0})

    def cap(self, first, second):
        return self.caps.get((first, second), 0.0)

    def nets(self, net):
        return [other for (first, other) in self.caps if first == net]


def summing_charge(buffer, branch, x_sampled, x_now, y_prev, i_prev, y, i):
    """Charge of the summing node S at the end of a hold of branch, less the charge it was made of.

    Before the hold, the branch's amplifier plate X was left at VCM by the end of its sampling phase, its ladder
    plate L and VLAD at the sampled level x_sampled, and INN kept i_prev from the end of the other branch's hold,
    when VOUT and the other ladder plate were at y_prev and the other amplifier plate was joined to INN. In the
    hold, X and INN are one node S at i; L and VOUT are at y; the other ladder plate and VLAD are at the level
    x_now that the other branch samples; the other amplifier plate sits at VCM. With v- before and v+ in the hold,

        sum_n C(S, n) (i - v_n+)  -  sum_n C(X, n) (0 - v_n-)  -  sum_n C(INN, n) (i_prev - v_n-)  =  q,

    the charge that the switches leave on S. With only the flip-around capacitor C and the parasitic
    capacitances of INN (Cp1) and X (Cp3) left, and i = Vos - y/A, this is equation (1) of Rijns and Wallinga,
    "Stray-Insensitive Sample-Delay-Hold Buffers for High-Frequency Switched-Capacitor Filters", section III:
    y (C + (C + Cp1 + Cp3)/A) = C x + Cp1 y_prev/A + Vos (C + Cp3) - q.
    """
    plate, ladder = PLATE[branch], LADDER_PLATE[branch]
    other_plate, other_ladder = PLATE[OTHER[branch]], LADDER_PLATE[OTHER[branch]]
    before = {ladder: x_sampled, "vlad": x_sampled, "vout": y_prev, other_ladder: y_prev, other_plate: i_prev,
              "inn": i_prev, plate: 0.0, FIXED: 0.0}
    after = {ladder: y, "vout": y, "vlad": x_now, other_ladder: x_now, other_plate: 0.0, FIXED: 0.0}
    charge = sum(buffer.cap(node, net) * (i - after[net]) for node in (plate, "inn") for net in buffer.nets(node)
                 if net not in (plate, "inn"))
    charge -= sum(buffer.cap(plate, net) * (0.0 - before[net]) for net in buffer.nets(plate) if net != "inn")
    charge -= sum(buffer.cap("inn", net) * (i_prev - before[net]) for net in buffer.nets("inn") if net != plate)
    return charge


def held_level(buffer, branch, x_sampled, x_now, y_prev, i_prev):
    """Output y and INN level i (relative to VCM) at the end of a hold of branch: the y at which the summing
    node's charge (summing_charge) equals the branch's charge injection, with the OTA's static error setting
    i = -error(y)."""
    q = buffer.q[branch](x_sampled)
    # the charge is linear in y and i, and i changes by 1/A of y, so a few substitutions converge
    base = summing_charge(buffer, branch, x_sampled, x_now, y_prev, i_prev, 0.0, 0.0)
    slope_y = summing_charge(buffer, branch, x_sampled, x_now, y_prev, i_prev, 1.0, 0.0) - base
    slope_i = summing_charge(buffer, branch, x_sampled, x_now, y_prev, i_prev, 0.0, 1.0) - base
    if slope_y >= 0:
        raise ModelError(f"branch {branch} has no capacitance from its summing node to VOUT")
    y = x_sampled
    for _ in range(50):
        i = -buffer.error(y)
        updated = (q - base - slope_i * i) / slope_y
        if abs(updated - y) < 1e-12:
            return updated, -buffer.error(updated)
        y = updated
    raise ModelError(f"the hold of branch {branch} did not converge at x = {x_sampled:.4f} V")


def run(buffer, levels, first_branch="A", y_start=0.0, i_start=0.0):
    """Held outputs of a sequence of sampled ladder levels: output n holds levels[n - 1] (one sample of delay).

    Branches alternate, starting with first_branch on output 1. Returns [(branch, y, i)] for outputs 1 to
    len(levels) - 1."""
    y, i = y_start, i_start
    out = []
    branch = first_branch
    for n in range(1, len(levels)):
        y, i = held_level(buffer, branch, levels[n - 1], levels[n], y, i)
        out.append((branch, y, i))
        branch = OTHER[branch]
    return out


def static_levels(buffer, level, repeats=8):
    """Held output of each branch for a constant sampled level."""
    held = run(buffer, [level] * (repeats + 1))
    return {branch: y for branch, y, i in held[-2:]}


def end_point_inl(values):
    """Largest deviation from the straight line through the first and last value, in steps of that line."""
    step = (values[-1] - values[0]) / (len(values) - 1)
    if step == 0:
        raise ModelError("the transfer has no span")
    return max(abs(value - values[0] - index * step) for index, value in enumerate(values)) / abs(step)


def inl(buffer, ladder):
    """INL in LSB over all codes of the static transfer of each branch (end-point fit of that branch), the worse
    branch, with ladder[c] the ladder's level of code c."""
    transfer = {"A": [], "B": []}
    for level in ladder:
        held = static_levels(buffer, level)
        for branch in transfer:
            transfer[branch].append(held[branch])
    return max(end_point_inl(values) for values in transfer.values()), transfer


def hold_response(frequency, fs=FS):
    """The full-sample hold's response: sinc(f/fs) in magnitude, -pi f/fs in phase."""
    ratio = frequency / fs
    magnitude = 1.0 if ratio == 0 else math.sin(math.pi * ratio) / (math.pi * ratio)
    return magnitude * cmath.exp(-1j * math.pi * ratio)


def sampled_component(values, frequency, fs=FS):
    """Complex amplitude of the sequence at frequency (a sine of amplitude a and phase p gives a e^{jp})."""
    total = sum(value * cmath.exp(-2j * math.pi * frequency * n / fs) for n, value in enumerate(values))
    return 2 * total / len(values)


def held_component(values, frequency, fs=FS):
    """Complex amplitude at frequency of the held waveform (each value held for 1/fs), from the sequence's own
    component and the hold response."""
    return sampled_component(values, frequency, fs) * hold_response(frequency, fs)


def f20(held_a, held_b):
    """The 20 MHz component of a held output that alternates between the branches' levels at a constant code: a
    square wave of peak-to-peak |yA - yB|, whose fundamental is 2 |yA - yB| / pi."""
    return 2 * abs(held_a - held_b) / math.pi


def ktc_noise(capacitance, kelvin):
    """Sampled kT/C noise in V rms."""
    return math.sqrt(BOLTZMANN * kelvin / capacitance)


def closed_loop_noise(frequencies, input_density, open_loop, beta):
    """Output noise in V rms of the OTA in the hold loop: its input-referred density (V/sqrt(Hz)) through
    A/(1 + beta A), integrated over the frequencies of a .noise run by the trapezoid rule."""
    power = [(density * abs(gain / (1 + beta * gain))) ** 2 for density, gain in zip(input_density, open_loop)]
    total = sum((f2 - f1) * (p1 + p2) / 2 for f1, f2, p1, p2 in zip(frequencies, frequencies[1:], power, power[1:]))
    return math.sqrt(total)
