from dataclasses import dataclass, field, replace

import control
import numpy as np
from scipy.linalg import expm

# GRID AND STEP
SLOT = 250e-12  # the sampler's grid, one bit of the 4 GS/s stream
STEPS_A_SLOT = 1
STEP = SLOT / STEPS_A_SLOT
TABLE = 500  # sub-step resolution of an edge, 0.5 ps
FULL_SCALE = 0.4  # differential volts for |m| = 1

# INPUT ORDER: p, pq, pqb, vin, vdd (pb = vdd - p, and the summing nodes rest at vdd/2)
P, PQ, PQB, VIN, VDD = range(5)


@dataclass
class Ladder:
    """C1 in series from the drive, R1 to ground, C2 in series, R3 into the summing node."""
    r1: float
    r3: float
    c1: float
    c2: float

    def scaled(self, r_scale, c_scale):
        return Ladder(self.r1 * r_scale, self.r3 * r_scale, self.c1 * c_scale, self.c2 * c_scale)

    def state_space(self):
        """States: the voltages across C1 and C2. Output: the current into the summing node."""
        a = np.array([[-(1 / self.r1 + 1 / self.r3) / self.c1, -1 / (self.r3 * self.c1)],
                      [-1 / (self.r3 * self.c2), -1 / (self.r3 * self.c2)]])
        b = np.array([[(1 / self.r1 + 1 / self.r3) / self.c1], [1 / (self.r3 * self.c2)]])
        c = np.array([[-1 / self.r3, -1 / self.r3]])
        d = np.array([[1 / self.r3]])
        return control.ss(a, b, c, d)


@dataclass
class Loop:
    """Every parameter of LICQ at one corner, fitted from the block runs."""
    vdd: float
    input_resistance: float  # Rin with the 500 Ohm source
    amp_gain: float  # outp - outn over inp - inn at low frequency, ladders attached
    amp_pole: float  # rad/s
    ladders: dict  # p, pb, pq, pqb: Ladder
    g_paths: dict  # pq into sumn, pqb into sump: Ohm
    lowpass: tuple  # Ra Ca of the p side and of the n side, s
    comparator_slopes: np.ndarray  # V/s
    comparator_rise: np.ndarray  # delay from the trip point, s, one for each slope
    comparator_fall: np.ndarray
    trip_rise: float  # V, differential
    trip_fall: float
    line_codes: np.ndarray
    line_rise: np.ndarray  # s, one for each code
    line_fall: np.ndarray
    sampler: dict  # pq_rise, pq_fall, pqb_rise, pqb_fall from the clock edge of the deciding sample, s
    input_noise: float = 0.0  # V rms at the comparator input, an estimate from .noise, so an edge moves by it over the slope
    notes: dict = field(default_factory=dict)

    # LINEAR PART
    def state_space(self):
        """Amplifier, A(s) of each side and the four ladders from inputs (p, pq, pqb, vin, vdd) to the comparator input."""
        drive = {"p": [1, 0, 0, 0, 0], "pb": [-1, 0, 0, 0, 1], "pq": [0, 1, 0, 0, 0], "pqb": [0, 0, 1, 0, 0]}
        into_sump = {"p": -1, "pb": 1, "pq": 1, "pqb": -1}  # sign of each ladder in I(sump) - I(sumn)
        order = ["p", "pb", "pq", "pqb"]
        size = 3 + 2 * len(order)
        a, b = np.zeros((size, size)), np.zeros((size, 5))

        # I(sump) - I(sumn) = current_x @ x + current_u @ u
        current_x, current_u = np.zeros(size), np.zeros(5)
        for index, name in enumerate(order):
            ladder = self.ladders[name].state_space()
            rows = slice(3 + 2 * index, 5 + 2 * index)
            a[rows, rows] = ladder.A
            b[rows] = np.outer(ladder.B[:, 0], drive[name])
            current_x[rows] = into_sump[name] * ladder.C[0]
            current_u += into_sump[name] * ladder.D[0, 0] * np.array(drive[name], dtype=float)
        current_u[PQB] += 1 / self.g_paths["pqb"]
        current_u[PQ] -= 1 / self.g_paths["pq"]
        current_u[VDD] += 0.5 * (1 / self.g_paths["pq"] - 1 / self.g_paths["pqb"])

        # SUMMING AMPLIFIER, ONE POLE
        # vo' = wp (K (vin + Rin (I(sump) - I(sumn))) - vo)
        gain, pole, rin = self.amp_gain, self.amp_pole, self.input_resistance
        a[0] += pole * gain * rin * current_x
        a[0, 0] -= pole
        b[0] = pole * gain * rin * current_u
        b[0, VIN] += pole * gain

        # A(S), RA AND CA OF EACH SIDE
        tau_p, tau_n = self.lowpass
        a[1, 0], a[1, 1] = 0.5 / tau_p, -1 / tau_p
        a[2, 0], a[2, 2] = -0.5 / tau_n, -1 / tau_n

        c = np.zeros((1, size))
        c[0, 1], c[0, 2] = 1.0, -1.0
        return control.ss(a, b, c, np.zeros((1, 5)))

    # TIMING
    def comparator_delay(self, slope, rising):
        """Delay from the trip point, interpolated in log slope and held beyond the measured slopes."""
        rise = np.interp(np.log(slope), np.log(self.comparator_slopes), self.comparator_rise)
        fall = np.interp(np.log(slope), np.log(self.comparator_slopes), self.comparator_fall)
        return np.where(rising, rise, fall)

    def line_delay(self, code, rising):
        """Td(code), the parabola through the three measured codes."""
        rise = np.polyval(np.polyfit(self.line_codes, self.line_rise, 2), code)
        fall = np.polyval(np.polyfit(self.line_codes, self.line_fall, 2), code)
        return rise if rising else fall

    def ntf(self, frequencies, limit_cycle, code):
        """(1 + F A E k) / (1 + A E k) with E the loop delay at the code and k = wc / wa."""
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        wa = 2 / sum(self.lowpass)
        lowpass = wa / (s + wa)
        response = self.ladders["p"].state_space().frequency_response(np.abs(s))
        f_shape = np.ravel(response.frdata) * 0.5 * (self.g_paths["pq"] + self.g_paths["pqb"])
        delay = np.median(self.comparator_rise) + self.line_delay(code, True)
        loop_delay = np.exp(-s * delay)
        k = 2 * np.pi * limit_cycle / wa
        return (1 + f_shape * lowpass * loop_delay * k) / (1 + lowpass * loop_delay * k)


@dataclass
class Draw:
    """Relative deviations of one RC mismatch draw, zero for the typical device."""
    ladders: dict
    g_paths: dict
    lowpass: tuple


def apply(loop, draw):
    ladders = {name: Ladder(ladder.r1 * (1 + draw.ladders[name][0]), ladder.r3 * (1 + draw.ladders[name][1]),
                            ladder.c1 * (1 + draw.ladders[name][2]), ladder.c2 * (1 + draw.ladders[name][3]))
               for name, ladder in loop.ladders.items()}
    g_paths = {name: value * (1 + draw.g_paths[name]) for name, value in loop.g_paths.items()}
    lowpass = tuple(tau * (1 + deviation) for tau, deviation in zip(loop.lowpass, draw.lowpass))
    return replace(loop, ladders=ladders, g_paths=g_paths, lowpass=lowpass)


def no_mismatch(loop):
    return Draw({name: (0.0, 0.0, 0.0, 0.0) for name in loop.ladders}, {name: 0.0 for name in loop.g_paths}, (0.0, 0.0))


# KIT MISMATCH
# res_high_po: body_pelgrom 0.03552 over sqrt(W L) and head_pelgrom 0.0761 over
# sqrt(W + 0.525) for one contact row, both relative, from the kit's own SPICE model of the
# device. cap_mim_m3_1: 2.8% um over sqrt(W L), from the same source.
def resistor_sigma(ohms, width=0.35, sheet=317.4, head=345.83):
    weff = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head_ohms = head / (weff + 0.1558)
    length = (ohms - head_ohms) * weff / sheet
    body = sheet * length / weff
    body_sigma = 0.03552 / np.sqrt(width * length) * body
    head_sigma = 0.0761 / np.sqrt(width + 0.525) * head_ohms
    return float(np.hypot(body_sigma, head_sigma) / ohms)


def capacitor_sigma(farads):
    side = np.sqrt(farads / 2e-15)
    return 0.028 / side


def mismatch_draws(loop, count, seed):
    """count draws of every ladder, G path and A(s) device, from the kit's figures at the drawn sizes."""
    rng = np.random.default_rng(seed)
    draws = []
    for _ in range(count):
        ladders = {}
        for name, ladder in loop.ladders.items():
            sigmas = (resistor_sigma(ladder.r1), resistor_sigma(ladder.r3), capacitor_sigma(ladder.c1), capacitor_sigma(ladder.c2))
            ladders[name] = tuple(rng.normal(0, sigma) for sigma in sigmas)
        g_paths = {name: rng.normal(0, resistor_sigma(value)) for name, value in loop.g_paths.items()}
        lowpass_sigma = np.hypot(resistor_sigma(40e3), capacitor_sigma(1e-12))
        draws.append(Draw(ladders, g_paths, tuple(rng.normal(0, lowpass_sigma, 2))))
    return draws


# LOOP IN TIME
RING = 64  # steps ahead that an edge can be booked, 16 ns


class Edges:
    """Edges of the digital inputs booked by step, for every draw.

    An edge at time t inside step k is kept in slot k of the ring as its step of level and the
    table entry for the time left to the end of that step.
    """

    def __init__(self, draws, levels):
        self.level = np.tile(np.asarray(levels, dtype=float), (draws, 1))  # after the last booked edge
        self.step = np.zeros((RING, draws, len(levels)))
        self.entry = np.zeros((RING, draws, len(levels)), dtype=int)
        self.draws = np.arange(draws)

    def book(self, mask, channel, when, level, now):
        draws = self.draws[mask]
        when, level = when[mask], level[mask]
        index = (when / STEP).astype(int)
        if index.min() <= now or index.max() >= now + RING:
            raise RuntimeError("an edge falls outside the booking ring")
        slots = index % RING
        if self.step[slots, draws, channel].any():
            raise RuntimeError("two edges of one input fall in one step")
        self.step[slots, draws, channel] = level - self.level[draws, channel]
        self.entry[slots, draws, channel] = (((index + 1) * STEP - when) * (TABLE / STEP) + 0.5).astype(int)
        self.level[draws, channel] = level

    def take(self, now):
        slot = now % RING
        step, entry = self.step[slot].copy(), self.entry[slot].copy()
        self.step[slot] = 0
        return step, entry


def discretise(systems):
    """Step matrices, and the response at the end of a step to a unit step of each input that began h before it."""
    count, size, inputs = len(systems), systems[0].A.shape[0], systems[0].B.shape[1]
    ad = np.zeros((count, size, size))
    partial = np.zeros((count, TABLE + 1, size, inputs))
    for index, system in enumerate(systems):
        block = np.zeros((size + inputs, size + inputs))
        block[:size, :size], block[:size, size:] = system.A, system.B
        unit = expm(block * STEP / TABLE)
        power = np.eye(size + inputs)
        for entry in range(TABLE + 1):
            partial[index, entry] = power[:size, size:]
            power = power @ unit
        ad[index] = expm(system.A * STEP)
    return ad, partial


def simulate(loop, draws, code, amplitude, frequency, slots, seed, settle_slots=2048, offset=0.0):
    """Bitstream of each draw at 4 GS/s for a sine of amplitude x on a DC input of offset (both fractions of full scale), and the rising edges of p in draw 0."""
    loops = [apply(loop, draw) for draw in draws]
    systems = [each.state_space() for each in loops]
    ad, partial = discretise(systems)
    bd = partial[:, TABLE]
    output = systems[0].C[0]
    rng = np.random.default_rng(seed)
    count, size = len(loops), ad.shape[1]
    draw_index = np.arange(count)
    channels = np.array([P, PQ, PQB])

    line_rise, line_fall = loop.line_delay(code, True), loop.line_delay(code, False)
    pq_rise, pq_fall = loop.sampler["pq_rise"], loop.sampler["pq_fall"]
    pqb_rise, pqb_fall = loop.sampler["pqb_rise"], loop.sampler["pqb_fall"]

    x = np.zeros((count, size))
    y = np.zeros(count)
    edges = Edges(count, [0.0, 0.0, loop.vdd])
    p_level = np.zeros(count)
    high = np.zeros(count, dtype=bool)  # comparator output
    threshold = np.full(count, loop.trip_rise)
    direction = np.ones(count)
    samples = np.zeros((count, 5), dtype=int)
    majority = np.zeros(count, dtype=int)
    bits = np.zeros((count, slots), dtype=np.int8)
    p_edges = []

    # The digital levels enter through held_input, the sine through sine_input.
    u = np.zeros((count, 5))
    u[:, PQB], u[:, VDD] = loop.vdd, loop.vdd
    held_input = np.einsum("dij,dj->di", bd, u)
    sine_input = bd[:, :, VIN]
    held_by_channel = bd[:, :, channels]
    partial_by_channel = partial[:, :, :, channels]
    sine = offset * FULL_SCALE + amplitude * FULL_SCALE * np.sin(2 * np.pi * frequency * (np.arange((settle_slots + slots) * STEPS_A_SLOT) + 0.5) * STEP)

    for slot in range(settle_slots + slots):
        for sub in range(STEPS_A_SLOT):
            now = slot * STEPS_A_SLOT + sub
            start = now * STEP
            x_next = np.einsum("dij,dj->di", ad, x) + held_input + sine_input * sine[now]

            # EDGES INSIDE THE STEP
            step, entry = edges.take(now)
            if step.any():
                for column in np.flatnonzero(step.any(axis=0)):
                    x_next += partial_by_channel[draw_index, entry[:, column], :, column] * step[:, column, None]
                    held_input += held_by_channel[:, :, column] * step[:, column, None]
                p_level += step[:, 0]

            # COMPARATOR
            y_next = x_next @ output
            crossed = (y_next - threshold) * direction > 0
            if crossed.any():
                up = crossed & ~high
                fraction = np.clip((threshold - y) / np.where(y_next != y, y_next - y, 1.0), 0.0, 1.0)
                slope = np.maximum(np.abs(y_next - y) / STEP, 1e3)
                delay = loop.comparator_delay(slope, up) + np.where(up, line_rise, line_fall)
                delay = delay + loop.input_noise / slope * rng.standard_normal(count)
                when = start + fraction * STEP + delay
                edges.book(crossed, 0, when, np.where(up, loop.vdd, 0.0), now)
                if up[0]:
                    p_edges.append(when[0])
                high = high ^ crossed
                threshold = np.where(high, loop.trip_fall, loop.trip_rise)
                direction = np.where(high, -1.0, 1.0)
            x, y = x_next, y_next

        # SAMPLER ON THE GRID
        samples[:, 1:] = samples[:, :-1]
        samples[:, 0] = p_level > loop.vdd / 2
        vote = (samples.sum(axis=1) >= 3).astype(int)
        changed = vote != majority
        if changed.any():
            grid = (slot + 1) * SLOT
            rose = vote > majority
            edges.book(changed, 1, grid + np.where(rose, pq_rise, pq_fall), np.where(rose, loop.vdd, 0.0), now)
            edges.book(changed, 2, grid + np.where(rose, pqb_fall, pqb_rise), np.where(rose, 0.0, loop.vdd), now)
            majority = vote
        if slot >= settle_slots:
            bits[:, slot - settle_slots] = majority
    return bits, np.array(p_edges)
