"""Beat-by-beat lane: the slicer decisions that the logic sees, one clk250 cycle a call."""

import math

import numpy as np

from .params import CK0_EDGE, CODES, PERIOD, T_START, UI
from .waveform import SlicerInput

BEAT_EDGES = 4
BEAT_S = BEAT_EDGES * PERIOD


class LaneModel:
    """Each call samples four clk_i edges (d0), four clk_e edges (e) and four clk_ib edges (d1) at the code the logic drives,
    and returns the decisions of the beat taken des_latency_beats calls earlier. The PI phase is carried
    unwrapped, so a beat lasts 4 ns plus the phase moved in it. With ppm the data's time base runs 1 + ppm 1e-6
    times the bench clock's (positive: the data is faster).

    The path offset at the S2D output is the signal pair's with cal = 0 and the copy pair's with cal = 1. The DCOC
    is first order: its low-passed copy y of the path offset follows it with the time constant of its mode,
    dy/dt = (o - y) / tau, and the offset at the slicer input is k o + (G - k)(o - y), with k its settled residual
    and G the gain from the S2D output to the slicer. y starts settled at cal = 0 and moves once a beat."""

    def __init__(self, params, seed=1, data_delay_s=0.0, noise=True, rj_rms_s=6e-12,
                 offsets_v=None, swing_scale=1.0, sj=None, bits=None, ppm=0.0):
        self.params = params
        self.data_delay = float(data_delay_s)
        self.rate = 1.0 + float(ppm) * 1e-6
        self.noise_v = params["noise.slicer_rms_v"] if noise else 0.0
        self.rj = float(rj_rms_s) if noise else 0.0
        # the corner's own slicer offsets unless a test sets its own
        self.offsets = [float(value) for value in (params["offsets_v"] if offsets_v is None else offsets_v)]
        self.lsb = list(params["lsb_v"])
        self.latency = int(params["des_latency_beats"])
        self.sj = sj
        self.rng = np.random.default_rng(seed)

        self.offset_signal = params["path.offset_signal_v"]
        self.offset_cal = params["path.offset_cal_v"]
        self.tau = params["dcoc.tau_s"]
        self.tau_fast = params["dcoc.tau_fast_s"]
        self.residual = params["dcoc.residual"]
        self.gain = params["dcoc.gain"]
        self.dcoc = self.offset_signal

        self.swing_scale = swing_scale
        self.scale = swing_scale if callable(swing_scale) else None
        self.carry(bits)

        self.table_i = list(params["pi.clk_i_s"])
        self.table_ib = list(params["pi.clk_ib_s"])
        self.table_e = list(params["pi.clk_e_s"])
        self.turn = params["pi.turn_s"]
        self.code = None
        self.wraps = 0
        self.beat_index = 0
        self.pipeline = [([0] * 4, [0] * 4, [0] * 4) for _ in range(self.latency)]

    def carry(self, bits=None):
        """Send a repeated bit pattern from now on (None: the PRBS7), for example model.waveform.random_traffic().
        The PI phase, the data delay and the decisions in flight are kept."""
        if callable(self.swing_scale):
            self.signal = SlicerInput(self.params, bits=bits)
        else:
            self.signal = SlicerInput(self.params, float(self.swing_scale), bits)

    # PI phase

    def _move_to(self, code):
        if not 0 <= code < CODES:
            raise ValueError(f"PI code {code} is outside 0 ... {CODES - 1}")
        if self.code is None:
            self.code = code
            return
        walk = (code - self.code + CODES // 2) % CODES - CODES // 2
        for _ in range(abs(walk)):
            if walk > 0:
                if self.code == CODES - 1:
                    self.wraps += 1
                self.code = (self.code + 1) % CODES
            else:
                if self.code == 0:
                    self.wraps -= 1
                self.code = (self.code - 1) % CODES

    def phase(self):
        """(clk_i, clk_ib) delays after their ck0 edge at the present code, unwrapped."""
        return (self.table_i[self.code] + self.wraps * self.turn,
                self.table_ib[self.code] + self.wraps * self.turn)

    def error_skew(self):
        """clk_e after clk_i at the present code (the error slicer's clock delay)."""
        return self.table_e[self.code] - self.table_i[self.code]

    # path offset and DCOC

    def path_offset(self, cal):
        """The path offset at the S2D output."""
        return self.offset_cal if cal else self.offset_signal

    def slicer_offset(self, cal):
        """The path offset at the slicer input, with the DCOC where it is now."""
        offset = self.path_offset(cal)
        return self.residual * offset + (self.gain - self.residual) * (offset - self.dcoc)

    def settle(self, cal, fast):
        """One beat of the DCOC, exactly: y moves the fraction 1 - exp(-T / tau) of the way to the path offset."""
        tau = self.tau_fast if fast else self.tau
        self.dcoc += (self.path_offset(cal) - self.dcoc) * -math.expm1(-BEAT_S / tau)

    def residuals(self, trim_d0, trim_d1):
        """(d0, d1): the offset at each data slicer in service, path and slicer, less its trim, in volts."""
        path = self.slicer_offset(0)
        return tuple(path + offset - (trim - 64) * lsb
                     for offset, trim, lsb in zip(self.offsets[:2], (trim_d0, trim_d1), self.lsb[:2]))

    # sampling

    def _jitter(self, t):
        if self.sj is None:
            return 0.0
        amplitude_ui_pp, frequency = self.sj
        return amplitude_ui_pp / 2 * UI * math.sin(2 * math.pi * frequency * t)

    def data_time(self, instants):
        """The data's own time at bench instants, before jitter."""
        return self.rate * instants - self.data_delay

    def _sample(self, instants):
        data_time = self.data_time(instants) - np.array([self._jitter(t) for t in instants])
        value = self.signal(data_time)
        if self.scale is not None:
            value = value * np.array([self.scale(t) for t in instants])
        return value

    def sample_instants(self, beat_index=None):
        """Nominal clk_i and clk_ib edges of a beat (absolute seconds), without random jitter."""
        beat_index = self.beat_index if beat_index is None else beat_index
        phase_i, phase_ib = self.phase()
        edges = CK0_EDGE + (BEAT_EDGES * beat_index + np.arange(BEAT_EDGES)) * PERIOD
        return edges + phase_i, edges + phase_ib

    def beat(self, pi_code, trim_d0, trim_d1, lev_e, cal, dcoc_fast=0):
        self._move_to(int(pi_code))
        instants_i, instants_ib = self.sample_instants()
        if self.rj:
            instants_i = instants_i + self.rng.normal(0.0, self.rj, BEAT_EDGES)
            instants_ib = instants_ib + self.rng.normal(0.0, self.rj, BEAT_EDGES)
        # clk_e is clk_i delayed, so it carries clk_i's jitter; the noise at the slicer input is drawn afresh for
        # the error slicer, since its sample lies a clock delay later (the more pessimistic choice).
        instants_e = instants_i + self.error_skew()

        if cal:
            value_i = np.zeros(BEAT_EDGES)
            value_ib = np.zeros(BEAT_EDGES)
            value_e = np.zeros(BEAT_EDGES)
        else:
            value_i = self._sample(instants_i)
            value_ib = self._sample(instants_ib)
            value_e = self._sample(instants_e)
        path = self.slicer_offset(cal)
        self.settle(cal, dcoc_fast)
        value_i = value_i + path
        value_ib = value_ib + path
        value_e = value_e + path
        if self.noise_v:
            value_i = value_i + self.rng.normal(0.0, self.noise_v, BEAT_EDGES)
            value_ib = value_ib + self.rng.normal(0.0, self.noise_v, BEAT_EDGES)
            value_e = value_e + self.rng.normal(0.0, self.noise_v, BEAT_EDGES)

        off_d0, off_d1, off_e = self.offsets
        lsb_d0, lsb_d1, lsb_e = self.lsb
        d0 = [int(v + off_d0 > (trim_d0 - 64) * lsb_d0) for v in value_i]
        d1 = [int(v + off_d1 > (trim_d1 - 64) * lsb_d1) for v in value_ib]
        e = [int(v + off_e > (lev_e - 64) * lsb_e) for v in value_e]

        self.beat_index += 1
        self.pipeline.append((d0, d1, e))
        return self.pipeline.pop(0)

    def bits_sent(self, beat_index):
        """The pattern's bits whose eye centres lie nearest the nominal d0 and d1 instants of a beat: (d0, d1)."""
        instants_i, instants_ib = self.sample_instants(beat_index)
        period_bits = self.signal.bits

        def bits_at(instants):
            index = np.floor((self.data_time(instants) - T_START - self.params["delay_s"]) / UI).astype(int)
            return [int(period_bits[k % len(period_bits)]) for k in index]

        return bits_at(instants_i), bits_at(instants_ib)
