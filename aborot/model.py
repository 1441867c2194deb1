import math
from dataclasses import dataclass, replace

import numpy as np

COARSE_CODES = 32
FINE_CODES = 512


@dataclass(frozen=True)
class PlantParams:
    """Analog blocks around aborot_logic, one reference cycle at a time. SI units throughout.

    The DCO runs at bands[coarse] + fine * fine_step. Without a band table the band at fine 0 is
    f_centre + (coarse - 16) * coarse_step - 256 * fine_step, so f_centre is the mid-code frequency.
    """

    # REFERENCE
    f_ref: float = 100e6
    ref_jitter: float = 0.0                  # rms, white, on every reference edge
    ref_steps: tuple = ()                    # (cycle, seconds): every edge from that cycle on moves late
    start_shift: float = 0.0                 # reference moves late by this after the first divider
    start_state: int | None = None           # release in this logic state (None: in any state)
    ref_disturbance: float = 0.0             # peak periodic phase deviation at f_ref from the analog blocks

    # DCO
    f_centre: float = 2.4e9                  # coarse 16, fine 256
    coarse_step: float = 15e6
    bands: tuple | None = None               # frequency at fine 0 for each coarse code
    fine_step: float = 75e3
    dco_jitter: float = 0.0                  # rms time error added each reference cycle, accumulating
    dco_sequence: tuple | None = None        # per-cycle time errors in place of dco_jitter
    switch_on_phase: float | None = None     # DCO phase in cycles at switch-on, None to draw it
    output_delay: float = 0.3e-9             # clk_ref edge to a new coarse or fine code at the DCO

    # DIVIDER
    n_div: int = 24
    restart_latency: float = 0.3e-9          # clk_ref edge to the release of the divider's count
    div_jitter: float = 0.0                  # rms, white, on every divided edge at the TDC input

    # TDC
    tdc_step: float = 9e-12
    tdc_n: int = 44
    tdc_k: int = 22
    dither_step: float | None = None         # None is a quarter step
    tdc_offset: float = 0.0                  # e at which the code passes K
    tdc_noise: float = 0.0                   # rms, white, at the TDC input
    retime_delay: float = 3e-9               # reference edge to clk_retime, the TDC's done

    # DIRECTION ARBITER
    dir_settle_cycles: int = 1               # cycles after switch-on that read the wrong direction
    dir_wrong_starts: int = 0                # starts on which the ring runs the wrong way

    seed: int = 1

    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def quarter(self):
        return self.tdc_step / 4 if self.dither_step is None else self.dither_step

    def band(self, coarse):
        """DCO frequency at fine 0 for a coarse code."""
        if self.bands is not None:
            return self.bands[coarse]
        return self.f_centre + (coarse - 16) * self.coarse_step - 256 * self.fine_step

    def frequency(self, coarse, fine):
        return self.band(coarse) + fine * self.fine_step

    def loop_gain(self):
        """TDC steps per reference cycle per fine step at the target frequency."""
        return self.fine_step * self.t_ref / (self.n_div * self.f_ref * self.tdc_step)

    def with_changes(self, **changes):
        return replace(self, **changes)

    def shifted(self, position):
        """The same plant with every band moved down by `position` coarse steps (mean step of a table)."""
        if self.bands is None:
            return replace(self, f_centre=self.f_centre - position * self.coarse_step)
        step = (self.bands[-1] - self.bands[0]) / (len(self.bands) - 1)
        return replace(self, bands=tuple(band - position * step for band in self.bands))


def nominal(position=0.0, gain=1.0, **changes):
    """The plan's nominal plant at typical, with the target `position` coarse steps above coarse 16.

    `gain` scales the fine step, and with it the raw loop gain.
    """
    base = PlantParams()
    params = replace(base, f_centre=base.n_div * base.f_ref - position * base.coarse_step,
                     fine_step=gain * base.fine_step)
    return replace(params, **changes)


def check(params):
    """Refuse a plant that cannot stand for the blocks."""
    if params.f_ref <= 0 or params.n_div < 2 or params.tdc_step <= 0 or params.fine_step <= 0:
        raise ValueError("reference frequency, divide ratio, TDC step and fine step must be positive")
    if not 0 < params.tdc_k < params.tdc_n:
        raise ValueError(f"TDC zero code {params.tdc_k} outside 1 to {params.tdc_n - 1}")
    if params.bands is not None and len(params.bands) != COARSE_CODES:
        raise ValueError(f"a band table needs {COARSE_CODES} entries, not {len(params.bands)}")
    if not 0 <= params.retime_delay < params.t_ref / 2:
        raise ValueError("clk_retime must rise within the first half of the reference period")
    if params.output_delay > params.retime_delay:
        raise ValueError("new codes must reach the DCO before the capture")
    noise = (params.ref_jitter, params.dco_jitter, params.tdc_noise, params.div_jitter, params.ref_disturbance)
    if not all(math.isfinite(value) and value >= 0 for value in noise):
        raise ValueError(f"noise figures must be finite and not negative: {noise}")


@dataclass
class Controls:
    """Logic outputs after a clk_ref edge."""

    coarse: int = 16
    fine: int = 256
    dco_en: int = 0
    dco_dir: int = 0
    div_rst_n: int = 0
    tdc_dither: int = 0                      # set on the last falling edge, delays this edge's START
    tdc_clear_seen: int = 1                  # tdc_clear was high after the previous capture
    state: int = 0                           # sequencer state from the status register


@dataclass
class Comparison:
    """What the TDC, PFD and arbiter present at the capture of one reference cycle."""

    code: int
    pfd_up: int
    pfd_dn: int
    pfd_sign: int
    dir_sense: int
    error: float                             # t(div) - t(ref) of the compared edges, nan without STOP
    t_ref: float
    frequency: float                         # DCO frequency after this edge's codes


class Plant:
    """DCO, divider, TDC, PFD and direction arbiter stepped once per reference cycle.

    The DCO phase is kept in cycles and advanced exactly over each interval of constant frequency,
    so a slow frequency error accumulates without loss. Call cycle() once after every clk_ref edge
    with the logic's outputs from that edge.
    """

    def __init__(self, params):
        check(params)
        self.p = params
        self.rng = np.random.default_rng(params.seed)
        self.k = -1
        self.previous = Controls()
        self.time = 0.0                      # end of the last advance
        self.last_capture = 0.0
        self.frequency = 0.0
        self.phase = 0.0                     # DCO cycles, rebased at every divided edge
        self.edge_at = None                  # phase of the next divided rising edge, None while held
        self.release_at = None
        self.up = self.dn = self.sign = 0
        self.code = 0
        self.starts = 0
        self.switched_on = 0
        self.dir_sense = 0
        self.shift = 0.0
        self.started = False

    # REFERENCE

    def reference_edge(self, k):
        for cycle, seconds in self.p.ref_steps:
            if k == cycle:
                self.shift += seconds
        jitter = self.rng.normal(0.0, self.p.ref_jitter) if self.p.ref_jitter else 0.0
        return k * self.p.t_ref + self.shift + jitter

    # DCO AND DIVIDER

    def dco_noise(self, k):
        if self.p.dco_sequence is not None:
            return self.p.dco_sequence[k] if k < len(self.p.dco_sequence) else 0.0
        return self.rng.normal(0.0, self.p.dco_jitter) if self.p.dco_jitter else 0.0

    def advance(self, until, edges):
        """Run the DCO at its present frequency up to `until`, appending divided rising edges."""
        start = self.time
        if self.release_at is not None and self.release_at <= until:
            self.phase += self.frequency * (self.release_at - start)
            start = self.release_at
            self.edge_at = math.floor(self.phase) + self.p.n_div
            self.release_at = None
        end_phase = self.phase + self.frequency * (until - start)
        while self.edge_at is not None and self.frequency > 0 and end_phase >= self.edge_at:
            start += (self.edge_at - self.phase) / self.frequency
            edges.append(start)
            end_phase -= self.edge_at
            self.phase = 0.0
            self.edge_at = self.p.n_div
        if self.edge_at is None:
            end_phase -= math.floor(end_phase)
        self.phase = end_phase
        self.time = until

    def apply(self, controls, at, edges):
        """New codes and enables from the logic take effect at time `at`."""
        self.advance(at, edges)
        before = self.previous
        if controls.dco_en and not before.dco_en:
            self.starts += 1
            self.switched_on = self.k
            drawn = float(self.rng.random())
            self.phase = drawn if self.p.switch_on_phase is None else self.p.switch_on_phase
        if not controls.div_rst_n:
            # the restart state holds the output high, so a low output rises as the reset lands
            if self.edge_at is not None and self.edge_at - self.phase <= self.p.n_div / 2:
                edges.append(at)
            self.edge_at = None
            self.release_at = None
        elif not before.div_rst_n:
            self.release_at = self.time - self.p.output_delay + self.p.restart_latency
            if self.release_at <= self.time:
                self.advance(self.time, edges)
        self.frequency = self.p.frequency(controls.coarse, controls.fine) if controls.dco_en else 0.0

    # PFD

    def pfd(self, events):
        """Phase-frequency flops and held sign over (time, order, kind) events; the restart clears all three."""
        holding = not self.previous.div_rst_n
        for _, _, kind in sorted(events):
            if kind == "hold":
                holding = True
                self.up = self.dn = self.sign = 0
            elif kind == "release":
                holding = False
            elif holding:
                continue
            elif kind == "ref":
                self.up = 1
            else:
                self.sign = self.up
                self.dn = 1
            if self.up and self.dn:
                self.up = self.dn = 0

    # ONE REFERENCE CYCLE

    def cycle(self, controls):
        """Step over one reference edge and return what the logic captures on clk_retime."""
        p = self.p
        if not (0 <= controls.coarse < COARSE_CODES and 0 <= controls.fine < FINE_CODES
                and 0 <= controls.tdc_dither < 4):
            raise ValueError(f"codes out of range: {controls}")
        self.k += 1
        t_ref = self.reference_edge(self.k)
        capture = t_ref + p.retime_delay
        if self.k == 0:
            self.time = self.last_capture = t_ref - p.t_ref + p.retime_delay

        noise = self.dco_noise(self.k)
        if noise and self.frequency > 0:
            self.phase -= self.frequency * noise

        # STOP edges up to the new codes, then up to capture
        edges = []
        switch = t_ref + p.output_delay
        self.apply(controls, switch, edges)
        self.advance(capture, edges)

        # PFD
        events = [(t_ref, 1, "ref")] + [(t, 1, "div") for t in edges]
        if not controls.div_rst_n:
            events.append((switch, 0, "hold"))
        elif not self.previous.div_rst_n:
            events.append((switch, 0, "release"))
        self.pfd(events)

        # TDC
        error = math.nan
        if controls.tdc_clear_seen:
            # tdc_clear follows clk_retime, which is high for half a period, and STOP edges under it are lost
            armed = self.last_capture + p.t_ref / 2
            stops = [t for t in edges if t >= armed]
            if stops:
                error = stops[0] - t_ref
                delay = controls.tdc_dither * p.quarter
                noise = self.rng.normal(0.0, p.tdc_noise) if p.tdc_noise else 0.0
                noise += self.rng.normal(0.0, p.div_jitter) if p.div_jitter else 0.0
                code = math.ceil(p.tdc_k + (error - delay - p.tdc_offset + noise) / p.tdc_step)
                self.code = min(max(code, 0), p.tdc_n)
            else:
                self.code = p.tdc_n

        # DIRECTION ARBITER
        if controls.dco_en:
            wrong = self.starts <= p.dir_wrong_starts or self.k - self.switched_on < p.dir_settle_cycles
            self.dir_sense = controls.dco_dir ^ int(wrong)

        # START PHASE
        # The logic runs on the reference, so only a move after the divider release changes the phase.
        release = controls.div_rst_n and not self.previous.div_rst_n
        if release and not self.started and (p.start_state is None or controls.state == p.start_state):
            self.shift += p.start_shift
            self.started = True

        self.previous = controls
        self.last_capture = capture
        return Comparison(self.code, self.up, self.dn, self.sign, self.dir_sense, error, t_ref,
                          self.frequency)


def thermometer(code):
    """TDC word with q_i = 1 for i < code."""
    return (1 << code) - 1


# FILTER
# The logic after a manual start, edge for edge: retiming, the error register with the dither added back,
# and the proportional-integral filter with its first-order sigma-delta and clamps. Gains are integers in
# the register units: alpha in 1/16 fine code per TDC step, rho in 1/4096 fine code per step per cycle,
# norm with 256 for 1.0.

FRACTION_BITS = 16
INTEGRATOR_MAX = (1 << (9 + FRACTION_BITS)) - 1
LFSR_SEED = 0xACE1


@dataclass(frozen=True)
class FilterParams:
    alpha: int = 40
    rho: int = 54
    norm: int = 256
    gear_alpha: int = 3                      # acquisition gear
    gear_rho: int = 9
    dither: bool = False                     # control bit 4

    def gains(self, gear=False, handoff=False):
        """(fine gain, integrator gain) in 2^-16 fine code per quarter step, as the logic registers them."""
        alpha_norm = self.alpha * self.norm
        rho_norm = self.rho * self.norm
        alpha = alpha_norm * (self.gear_alpha if gear else 1)
        rho = (rho_norm * (self.gear_rho if gear else 1)) >> 6
        fine_gain = 4 * alpha + rho
        # the last gear edge hands the proportional part that the gear removes to the integrator
        integrator_gain = 8 * alpha_norm + rho if handoff else rho
        return fine_gain, integrator_gain


def lfsr_step(state):
    """x^16 + x^14 + x^13 + x^11 + 1, shifted right with the feedback into bit 15."""
    feedback = (state ^ state >> 2 ^ state >> 3 ^ state >> 5) & 1
    return state >> 1 | feedback << 15


class Filter:
    """Error register and loop filter of the logic, stepped on each clk_ref edge after a manual load.

    edge() takes the TDC code retimed after the previous edge, with the PFD's held sign, and returns
    the fine code after this edge. The error reaches the fine code two edges after its comparison.
    """

    def __init__(self, params, tdc_n, tdc_k, fine, integrator, lfsr=LFSR_SEED):
        self.p = params
        self.n = tdc_n
        self.k = tdc_k
        self.fine = fine
        self.integrator = integrator << FRACTION_BITS
        self.residue = 0
        self.error = 0                       # quarter steps
        self.captured_valid = False
        self.released = (0, 0)               # div_rst_n on the last two edges, newest first
        self.gains = params.gains()
        self.lfsr = lfsr
        self.setting = lfsr & 3 if params.dither else 0
        self.applied = 0
        self.tdc_dither = 0                  # the last setting, out on the falling edge for the next START

    def error_of(self, code, pfd_sign):
        if code in (0, self.n):
            return 4 * (self.n - self.k) if pfd_sign else -4 * self.k
        return 4 * (code - self.k) + self.applied

    def edge(self, code, pfd_sign, div_rst_n, gear=False, handoff=False):
        """One clk_ref edge; `div_rst_n` is the divider reset as the logic drove it before this edge.

        The two comparisons after a release are dropped: the first was taken with the divider in reset
        and the second holds its first edge.
        """
        # FILTER
        valid = self.captured_valid and self.released[0] and div_rst_n
        used = self.error if valid else 0
        fine_gain, integrator_gain = self.gains
        integrator = min(max(self.integrator + used * integrator_gain, 0), INTEGRATOR_MAX)
        fine_sum = self.integrator + used * fine_gain + self.residue
        self.fine = min(max(fine_sum >> FRACTION_BITS, 0), 511)
        self.residue = fine_sum & ((1 << FRACTION_BITS) - 1)
        self.integrator = integrator

        # ERROR REGISTER
        self.error = self.error_of(code, pfd_sign)
        self.captured_valid = all(self.released)
        self.released = (div_rst_n, self.released[0])
        self.gains = self.p.gains(gear, handoff)

        # DITHER
        self.applied = self.setting
        if self.p.dither:
            self.lfsr = lfsr_step(self.lfsr)
            self.setting = self.lfsr & 3
        else:
            self.setting = 0
        self.tdc_dither = self.applied
        return self.fine

    @property
    def integrator_code(self):
        return self.integrator >> FRACTION_BITS


@dataclass
class Track:
    error: np.ndarray                        # t(div) - t(ref) at the TDC, nan without a STOP edge
    code: np.ndarray
    fine: np.ndarray                         # fine code in force after each edge
    integrator: np.ndarray


def track(params, cycles, coarse=16, fine=256, integrator=None, filter_params=FilterParams(), gear_cycles=0,
          lfsr=LFSR_SEED):
    """The loop from a manual start: the ring on at edge 0, the divider released at edge 1. Every array
    holds one entry an edge, as the logic bench's traces do.

    With gear_cycles the acquisition gear runs for that many edges from the release, the last of them
    handing over to the tracking gains. `lfsr` is the dither generator's state on the release edge.
    """
    plant = Plant(params)
    loop = Filter(filter_params, params.tdc_n, params.tdc_k, fine, fine if integrator is None else integrator,
                  lfsr)
    errors, codes, fines, integrators = [], [], [], []
    div_rst_n = 0
    for k in range(cycles):
        comparison = plant.cycle(Controls(coarse, loop.fine, 1, 0, div_rst_n, loop.tdc_dither))
        errors.append(comparison.error)
        codes.append(comparison.code)
        fines.append(loop.fine)
        integrators.append(loop.integrator_code)
        gear = k < gear_cycles
        loop.edge(comparison.code, comparison.pfd_sign, div_rst_n, gear, gear and k == gear_cycles - 1)
        div_rst_n = 1
    return Track(np.array(errors), np.array(codes), np.array(fines), np.array(integrators))


# LINEAR TRANSFER
# The tracking loop after normalisation as discrete systems at the reference rate. Phases are in radians,
# the reference and the divided clock at f_ref and the output at n_div * f_ref.
# python-control and scipy take over a second to load, so the functions that use them import them
# and the cosim, which imports this module, starts without them.

NORMALISE_SEGMENT = 8                        # cycles a fine-code step lasts in the normalisation
NORMALISE_STEP = 32                          # fine codes
NORM_NUMERATOR = 36700                       # 256 * 4096 * G nominal
NORM_MAX = 1023


def normalise_sum(params):
    """The normalisation's weighted sum of its four phase readings, quarter steps, for a quiet plant."""
    return round(16 * NORMALISE_SEGMENT * NORMALISE_STEP * params.loop_gain())


def norm_of_sum(total):
    """The norm that the logic writes for a weighted sum: rounded quotient, clipped to 1 to 1023."""
    if total <= 0:
        raise ValueError(f"a normalisation sum of {total} fails in the logic")
    return min(max((NORM_NUMERATOR + (total >> 1)) // total, 1), NORM_MAX)


def logic_norm(params):
    """The norm that the logic's normalisation reaches at this plant."""
    check(params)
    excursion = NORMALISE_SEGMENT * NORMALISE_STEP * params.loop_gain()
    if excursion >= min(params.tdc_k, params.tdc_n - params.tdc_k):
        raise ValueError(f"the normalisation's {excursion:.1f} step excursion leaves the TDC range")
    return norm_of_sum(normalise_sum(params))


def loop_blocks(params, filter_params=FilterParams(), norm=None):
    """TDC, filter, latency, DCO and divider of the tracking loop as python-control transfer functions.

    The filter takes the gains that the logic registers with `norm` (the logic's own when None). A new
    fine code lands just after a reference edge and moves the phase at the next, so the DCO integrates
    with one cycle of delay.
    """
    import control

    norm = logic_norm(params) if norm is None else norm
    fine_gain, integrator_gain = replace(filter_params, norm=norm).gains()
    t = params.t_ref
    z = control.tf([1, 0], [1], t)
    tdc = control.tf([4 / (2 * math.pi * params.f_ref * params.tdc_step)], [1], t)   # quarter steps a radian
    proportional = (fine_gain - integrator_gain) / 2 ** FRACTION_BITS                # fine codes a quarter step
    integral = integrator_gain / 2 ** FRACTION_BITS
    loop_filter = proportional + integral * z / (z - 1)
    latency = control.tf([1], [1, 0, 0], t)
    dco = 2 * math.pi * params.fine_step * t / (z - 1)                               # output radians a fine code
    divider = control.tf([1 / params.n_div], [1], t)
    return tdc, loop_filter, latency, dco, divider


def closed_loop(params, filter_params=FilterParams(), norm=None):
    """Reference phase to output phase; the gain at DC is n_div."""
    import control

    tdc, loop_filter, latency, dco, divider = loop_blocks(params, filter_params, norm)
    return control.feedback(tdc * loop_filter * latency * dco, divider)


def bandwidth_peaking(params, filter_params=FilterParams(), norm=None, points=20000):
    """(-3 dB frequency in Hz, peaking in dB) of the closed loop; peaking is inf for an unstable loop."""
    transfer = closed_loop(params, filter_params, norm)
    if np.any(np.abs(transfer.poles()) >= 1):
        return math.nan, math.inf
    f = np.logspace(3, math.log10(0.999 * params.f_ref / 2), points)
    gain = np.abs(transfer(np.exp(2j * math.pi * f * params.t_ref))) / params.n_div
    peaking = max(0.0, 20 * math.log10(gain.max()))
    top = int(np.argmax(gain))
    below = np.nonzero(gain[top:] < 1 / math.sqrt(2))[0]
    if not below.size:
        return math.nan, peaking
    i = top + int(below[0])
    if i == 0:
        return math.nan, peaking
    # interpolate the crossing in log frequency and dB
    level = 20 * np.log10(gain[i - 1:i + 1]) + 10 * math.log10(2)
    fraction = level[0] / (level[0] - level[1])
    crossing = math.exp(math.log(f[i - 1]) + fraction * (math.log(f[i]) - math.log(f[i - 1])))
    return crossing, peaking


# NOISE
# The random sources enter the cycle model as seeded white sequences. The output phase is the divided
# edge's time error against the ideal reference, once a reference cycle, which the DCO's phase sets.

JITTER_LOW = 10e3
JITTER_HIGH = 50e6
SOURCES = {"reference": "ref_jitter", "tdc": "tdc_noise", "divider": "div_jitter", "dco": "dco_jitter"}
QUANTISATION = "quantisation"                # TDC and sigma-delta with the dither, no random source


def dco_jitter_for(phase_noise_dbc, offset, params):
    """dco_jitter of a white-FM DCO with this phase noise at `offset` from the carrier.

    Its jitter variance grows as c * tau with L(offset) = c * f0^2 / offset^2.
    """
    f0 = params.n_div * params.f_ref
    c = 10 ** (phase_noise_dbc / 10) * offset ** 2 / f0 ** 2
    return math.sqrt(c * params.t_ref)


def lock_presets(params):
    """(coarse, fine) nearest the target with the fine code nearest mid-scale, for a manual start at lock."""
    target = params.n_div * params.f_ref
    coarse = min(range(COARSE_CODES), key=lambda code: abs(params.frequency(code, 256) - target))
    fine = round((target - params.band(coarse)) / params.fine_step)
    if not 0 <= fine < FINE_CODES:
        raise ValueError(f"no fine code reaches {target / 1e9:.4f} GHz in band {coarse}")
    return coarse, fine


def manual_run(params, filter_params, cycles, coarse, fine):
    """(output phase in seconds, DCO frequency) for each edge of a manual start with preset codes."""
    plant = Plant(params)
    loop = Filter(filter_params, params.tdc_n, params.tdc_k, fine, fine)
    output = np.empty(cycles)
    frequency = np.empty(cycles)
    div_rst_n = 0
    for k in range(cycles):
        comparison = plant.cycle(Controls(coarse, loop.fine, 1, 0, div_rst_n, loop.tdc_dither))
        output[k] = comparison.error + comparison.t_ref - k * params.t_ref
        frequency[k] = comparison.frequency
        loop.edge(comparison.code, comparison.pfd_sign, div_rst_n)
        div_rst_n = 1
    return output, frequency


def locked_run(params, filter_params, cycles):
    """A manual start at lock: preset codes on the target and the reference moved onto the first divided edge.

    A quiet probe run finds the first divided edge with the ring switched on at phase 0.
    """
    coarse, fine = lock_presets(params)
    start = params.with_changes(switch_on_phase=0.0, start_shift=0.0, start_state=None)
    quiet = start.with_changes(**{name: 0.0 for name in SOURCES.values()})
    probe, _ = manual_run(quiet, filter_params, 4, coarse, fine)
    first = probe[np.isfinite(probe)]
    if not first.size:
        raise ValueError("no divided edge in the probe run")
    return manual_run(start.with_changes(start_shift=float(first[0])), filter_params, cycles, coarse, fine)


def phase_psd(output, f_ref, segment=2 ** 14):
    """One-sided PSD of the output phase in s^2/Hz by Welch, Hann windows overlapping by half."""
    output = np.asarray(output, dtype=float)
    if output.size < segment:
        raise ValueError(f"{output.size} samples for a {segment}-point segment")
    if not np.all(np.isfinite(output)):
        raise ValueError("the output phase has gaps: a divided edge was missing")
    from scipy import signal

    return signal.welch(output, fs=f_ref, window="hann", nperseg=segment, detrend="constant")


def integrated_jitter(f, psd, low=JITTER_LOW, high=JITTER_HIGH):
    """RMS time error in seconds over low to high, from a PSD on a uniform grid that resolves low."""
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.size != psd.size or f.size < 2 or not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("a PSD needs matching finite, non-negative values on at least two frequencies")
    step = f[1] - f[0]
    if step > low or f[-1] < high * (1 - 1e-9):
        raise ValueError(f"a grid of {step:.0f} Hz to {f[-1]:.0f} Hz does not span {low:.0f} to {high:.0f} Hz")
    band = (f >= low) & (f <= high)
    return math.sqrt(np.sum(psd[band]) * step)


def phase_noise_dbc(psd, carrier):
    """L(f) in dBc/Hz of the carrier from the one-sided PSD of its time error."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.asarray(psd) / 2)


def log_bins(f, psd, low=JITTER_LOW, high=JITTER_HIGH, count=120):
    """Mean PSD in logarithmic frequency bins, for a plot: (centre frequencies, PSD)."""
    edges = np.logspace(math.log10(low), math.log10(high), count + 1)
    centres, means = [], []
    for lower, upper in zip(edges[:-1], edges[1:]):
        inside = (f >= lower) & (f < upper)
        if inside.any():
            centres.append(math.sqrt(lower * upper))
            means.append(float(np.mean(psd[inside])))
    return np.array(centres), np.array(means)


# REFERENCE SPUR
# A new fine code lands output_delay after each reference edge, so within a cycle the DCO runs first at
# the previous code's frequency and then at the new one. The mean of that path over the run, less its
# chord, is the part of the phase that repeats every reference cycle, and its first harmonic is the
# model's spur. The analog blocks' own disturbance at f_ref, from a transistor run, is added as if in
# phase with it, which is the worst case.

def reference_spur(frequency, t_ref, delay, target, points=1024):
    """Peak time deviation in seconds at f_ref from a run's DCO frequency after each edge."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or not np.all(np.isfinite(frequency)) or not 0 <= delay < t_ref:
        raise ValueError("a spur needs two or more finite frequencies and a delay inside the cycle")
    before = np.mean(frequency[:-1])
    after = np.mean(frequency[1:])
    tau = (np.arange(points) + 0.5) / points * t_ref
    path = tau - (before * np.minimum(tau, delay) + after * np.maximum(tau - delay, 0.0)) / target
    end = t_ref - (before * delay + after * (t_ref - delay)) / target
    periodic = path - end * tau / t_ref
    return 2 * abs(np.mean(periodic * np.exp(-2j * math.pi * tau / t_ref)))


def spur_rejection_db(peak, carrier):
    """Sideband at f_ref below the carrier, dB, for a sinusoidal time deviation of this peak."""
    if peak < 0 or not math.isfinite(peak):
        raise ValueError(f"spur deviation {peak}")
    return math.inf if peak == 0 else -20 * math.log10(math.pi * carrier * peak)


# LOOP FIGURES

SHARE_MARGIN = 5                             # a source run alone stands this far above the quantisation
SCALE_MAX = 100


def source_transfer(params, filter_params, norm, source):
    """From a source's white per-cycle sequence in seconds to the output time error, seconds.

    The reference, TDC and divider noise pass the closed loop, low-pass; the DCO's accumulates and
    passes its high-pass.
    """
    import control

    tdc, loop_filter, latency, dco, divider = loop_blocks(params, filter_params, norm)
    loop = tdc * loop_filter * latency * dco * divider
    if source == "dco":
        z = control.tf([1, 0], [1], params.t_ref)
        return control.feedback(1, loop) * z / (z - 1)
    if source in SOURCES:
        return control.feedback(loop, 1)
    raise ValueError(f"no source {source}")


def linear_jitter(params, filter_params, norm, source, size, low=JITTER_LOW, high=JITTER_HIGH, points=200001):
    """RMS output time error in seconds over low to high of a white source of rms `size` through the loop."""
    transfer = source_transfer(params, filter_params, norm, source)
    f = np.linspace(low, high, points)
    gain = np.abs(transfer(np.exp(2j * math.pi * f * params.t_ref)))
    return size * math.sqrt(2 / params.f_ref * np.trapezoid(gain ** 2, f))


def loop_figures(params, filter_params=FilterParams(dither=True), cycles=2 ** 16, seed=1, settle=4096, norm=None,
                 segment=2 ** 14):
    """Bandwidth, peaking, integrated jitter by source and reference spur of the tracking loop.

    Every run starts at lock and runs `settle` edges before the `cycles` it measures. The total has every
    random source at its size with the dither and both quantisers. The run without any source gives
    the quantisation of the TDC and the sigma-delta, which is no random jitter. A source's share comes
    from a run with that source alone, scaled up until its share stands well above the quantisation,
    less the quantisation run in power and scaled back; the random sources also whiten the TDC's
    quantisation, so the shares and the quantisation add up to a little less than the total. These are
    estimates from the sizes given in the plant.
    """
    check(params)
    if params.dco_sequence is not None or params.ref_steps or params.start_shift:
        raise ValueError("the loop figures draw their own noise from a quiet start")
    if not any(getattr(params, name) for name in SOURCES.values()):
        raise ValueError("no random source: a run without one gives no random jitter")
    if cycles < segment or settle < 0:
        raise ValueError(f"{cycles} measured cycles for a {segment}-point segment")
    norm = logic_norm(params) if norm is None else norm
    filter_params = replace(filter_params, norm=norm)
    bandwidth, peaking = bandwidth_peaking(params, filter_params, norm)
    carrier = params.n_div * params.f_ref
    base = params.with_changes(seed=seed)
    quiet = base.with_changes(**{name: 0.0 for name in SOURCES.values()})

    def measure(plant):
        output, frequency = locked_run(plant, filter_params, settle + cycles)
        f, psd = phase_psd(output[settle:], params.f_ref, segment)
        return f, psd, integrated_jitter(f, psd), frequency[settle:]

    # TOTAL AND QUANTISATION
    f, total_psd, total, frequency = measure(base)
    _, quantisation_psd, quantisation, _ = measure(quiet)
    model_spur = reference_spur(frequency, params.t_ref, params.output_delay, carrier)

    # ONE SOURCE AT A TIME
    by_source = {QUANTISATION: quantisation * 1e12}
    spectra = {"total": total_psd, QUANTISATION: quantisation_psd}
    scales = {}
    for source, name in SOURCES.items():
        size = getattr(base, name)
        if not size:
            by_source[source] = 0.0
            continue
        predicted = linear_jitter(params, filter_params, norm, source, size)
        scale = min(max(1, math.ceil(SHARE_MARGIN * quantisation / predicted)), SCALE_MAX)
        _, psd, alone, _ = measure(quiet.with_changes(**{name: scale * size}))
        by_source[source] = math.sqrt(max(alone ** 2 - quantisation ** 2, 0.0)) / scale * 1e12
        spectra[source] = (psd - quantisation_psd) / scale ** 2
        scales[source] = scale

    curves = {}
    for label, psd in spectra.items():
        centres, binned = log_bins(f, psd)
        with np.errstate(divide="ignore"):
            curves[label] = np.where(binned > 0, phase_noise_dbc(np.maximum(binned, 0.0), carrier), np.nan)

    return {
        "jitter_rms_ps": total * 1e12,
        "bandwidth_mhz": bandwidth / 1e6,
        "peaking_db": peaking,
        "ref_spur_rejection_db": spur_rejection_db(model_spur + params.ref_disturbance, carrier),
        "jitter_by_source": by_source,
        "spectra": {"carrier_hz": carrier, "frequency_hz": centres, "dbc_hz": curves},
        "norm": norm,
        "source_scale": scales,
        "model_spur_s": model_spur,
    }


# LOCK TIME

# Sixteen phases at five positions of 1,500 cycles is 120,000 cycles, about 15 CPU s in Icarus. A start
# that locks at the 10 us limit then still has 5 us to show that the flag holds.
LOCK_PHASES = 16
LOCK_CYCLES = 1500
CONTROL_ENABLE = 0b00001
CONTROL_DITHER = 0b10000


def lock_time_us(params, folder, phases=LOCK_PHASES, cycles=LOCK_CYCLES, dither=True):
    """Worst lock time in us of the logic (Icarus) against the model from the release of reset.

    The starts take `phases` starting phases across the period at each band position of 0, 1/4, 1/2, 3/4
    and 1 coarse step; a start that has not locked by the end of its `cycles` makes the result inf. The
    first write switches the dither on, as in operation.
    """
    from aborot import cosim

    if phases < 1 or cycles < 1:
        raise ValueError(f"{phases} phases of {cycles} cycles")
    check(params)
    control_word = CONTROL_ENABLE | (CONTROL_DITHER if dither else 0)
    writes = cosim.sequential_writes([(cosim.CONTROL, control_word)]) if dither else ()
    return worst_lock_us(cosim.cold_start_lock_times(params, folder, phases=phases, cycles=cycles, writes=writes))


def worst_lock_us(times):
    """The longest of a set of lock times in seconds, in us; inf when any start did not lock (nan)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no lock times")
    if np.isnan(times).any():
        return math.inf
    return float(np.max(times) * 1e6)


# PHASE-NOISE RECORD

def phase_noise_record(figures, run):
    """loop_figures' spectra and jitter as the JSON that scripts/plot_phase_noise.py draws; nan is null."""
    spectra = figures["spectra"]

    def values(array):
        return [None if not math.isfinite(value) else float(value) for value in np.asarray(array, dtype=float)]

    return {
        "run": run,
        "carrier_hz": float(spectra["carrier_hz"]),
        "frequency_hz": values(spectra["frequency_hz"]),
        "dbc_hz": {label: values(curve) for label, curve in spectra["dbc_hz"].items()},
        "jitter_ps": {"total": float(figures["jitter_rms_ps"]),
                      **{label: float(value) for label, value in figures["jitter_by_source"].items()}},
    }
