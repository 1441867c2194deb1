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


# AGREEMENT

def agreement_pct(model_errors, transistor_errors):
    """RMS of the model's phase errors less the transistors', over the RMS of the transistors', in %.

    Both sequences hold the same compared edges in the same order; a missing or non-finite entry, or a
    transistor sequence of zero RMS, is refused.
    """
    model_errors = np.asarray(model_errors, dtype=float)
    transistor_errors = np.asarray(transistor_errors, dtype=float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape or model_errors.size == 0:
        raise ValueError(f"sequences of {model_errors.shape} and {transistor_errors.shape} entries do not pair up")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ValueError("a phase error is not a number")
    reference = math.sqrt(float(np.mean(transistor_errors ** 2)))
    if reference == 0.0:
        raise ValueError("the transistor sequence has no RMS to compare with")
    difference = math.sqrt(float(np.mean((model_errors - transistor_errors) ** 2)))
    return 100.0 * difference / reference
