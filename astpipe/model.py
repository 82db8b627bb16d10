from dataclasses import dataclass, field, replace

import numpy as np

from . import decode

VREF = 0.6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15


def stage_noise(sampling, amplifier, cs, cf, temperature):
    """Noise at a differential stage's input in V2, from the sampling network's and the amplifier's
    estimates, with the sampling part never below 2kT/C of Cs + Cf a side at temperature (C)."""
    floor = 2 * BOLTZMANN * (temperature + KELVIN) / (cs + cf)
    return max(sampling, floor) + amplifier


def settle(final, start, tau, slew, amplify):
    """Output at the end of a phase of length amplify after a step from start to final: slewing at
    slew, then the exponential of time constant tau."""
    step = final - start
    size = np.abs(step)
    linear = size <= slew * tau
    slewing = np.where(linear, 0.0, (size - slew * tau) / slew)
    begin = np.where(linear, size, slew * tau)
    remaining = np.clip(amplify - slewing, 0, None)
    error = np.where(slewing >= amplify, size - slew * amplify, begin * np.exp(-remaining / tau))
    return final - np.sign(step) * error


@dataclass
class SampleHold:
    """The front sample-and-hold at unity gain: its held output against input, offset, settling over
    the hold phase and noise, all referred to the converter's input."""

    gain_level: np.ndarray | None = None
    gain: np.ndarray | None = None
    offset: float = 0.0
    tau: float | None = None
    slew: float | None = None
    amplify: float | None = None
    noise_v2: float = 0.0

    def static(self, v):
        """Settled held output, the input times the gain at its level, plus the offset."""
        gain = 1.0 if self.gain is None else np.interp(v, self.gain_level, self.gain)
        return v * gain + self.offset

    def hold(self, v, noise=0.0):
        """Held output at the end of the hold phase, which starts from the joined outputs at zero."""
        final = self.static(np.asarray(v, dtype=float) + noise)
        if self.tau is None:
            return final
        return settle(final, 0.0, self.tau, self.slew, self.amplify)


@dataclass
class Stage:
    """One 1.5-bit flip-around stage: capacitors per side, amplifier and comparator errors."""

    cs: float = 1.0
    cf: float = 1.0
    cp: float = 0.0
    gain_vout: np.ndarray | None = None
    gain_a0: np.ndarray | None = None
    tau: float | None = None
    slew: float | None = None
    amplify: float | None = None
    noise_v2: float = 0.0
    reference: float | None = None
    offset: float = 0.0
    offset_high: float = 0.0
    offset_low: float = 0.0

    @property
    def ratio(self):
        return self.cs / self.cf

    @property
    def beta(self):
        return self.cf / (self.cs + self.cf + self.cp)

    def decide(self, v, vref=VREF):
        """Comparator bits h (at or above +Vref/4) and l (at or above -Vref/4), each with its own offset."""
        high = (v >= vref / 4 + self.offset_high).astype(int)
        low = (v >= -vref / 4 + self.offset_low).astype(int)
        return high, low

    def open_loop_gain(self, vout):
        if self.gain_a0 is None:
            return np.full_like(vout, np.inf)
        return np.interp(vout, self.gain_vout, self.gain_a0)

    def closed_loop(self, ideal):
        """Output of the finite-gain loop, vo = ideal / (1 + 1 / (A(vo) beta)), by fixed-point steps."""
        vout = np.array(ideal, dtype=float)
        if self.gain_a0 is None:
            return vout
        for _ in range(4):
            vout = ideal / (1 + 1 / (self.open_loop_gain(vout) * self.beta))
        return vout

    def settle(self, final, start=0.0):
        """Output at the end of the amplify phase after a step from start: slewing, then the exponential."""
        if self.tau is None:
            return final
        return settle(final, start, self.tau, self.slew, self.amplify)

    def residue(self, v, digit, vref=VREF, noise=0.0):
        """(1 + Cs/Cf) vin - D (Cs/Cf) Vref through the finite gain and the settling of the amplify phase.

        The DAC takes the reference that reaches the stage when one is given, else the nominal vref,
        and the offset adds at the output.
        """
        dac = vref if self.reference is None else self.reference
        ideal = (1 + self.ratio) * (v + noise) - digit * self.ratio * dac
        return self.settle(self.closed_loop(ideal)) + self.offset


@dataclass
class Conversion:
    high: np.ndarray
    low: np.ndarray
    flash: np.ndarray
    residues: np.ndarray
    codes: np.ndarray


@dataclass
class Pipeline:
    """An optional front sample-and-hold, eight stages and the 2-bit flash with thresholds at -Vref/2, 0
    and +Vref/2, decoded by overlap-add."""

    stages: list = field(default_factory=lambda: [Stage() for _ in range(decode.STAGES)])
    flash_offsets: np.ndarray = field(default_factory=lambda: np.zeros(3))
    vref: float = VREF
    tracking_level: np.ndarray | None = None
    tracking_lag: np.ndarray | None = None
    front: SampleHold | None = None

    @classmethod
    def ideal(cls, comparator_offsets=None, vref=VREF):
        """Ideal stages; comparator offsets in volts in the order h1 l1 ... h8 l8 f2 f1 f0."""
        offsets = np.zeros(2 * decode.STAGES + 3) if comparator_offsets is None else np.asarray(comparator_offsets, dtype=float)
        if offsets.shape != (2 * decode.STAGES + 3,):
            raise ValueError(f"need {2 * decode.STAGES + 3} comparator offsets, got {offsets.size}")
        stages = [Stage(offset_high=offsets[2 * k], offset_low=offsets[2 * k + 1]) for k in range(decode.STAGES)]
        return cls(stages=stages, flash_offsets=offsets[-3:], vref=vref)

    def flash_bits(self, v):
        thresholds = np.array([self.vref / 2, 0.0, -self.vref / 2]) + self.flash_offsets
        return (np.asarray(v)[:, None] >= thresholds[None, :]).astype(int)

    def sampled(self, vin, slope):
        """The differential input that the sampling network holds, lagging the pins by the tracking delay
        at its level, for an input moving at slope (V/s)."""
        if self.tracking_lag is None:
            return vin
        return vin - np.asarray(slope, dtype=float) * np.interp(vin, self.tracking_level, self.tracking_lag)

    def held(self, vin, slope=None, rng=None):
        """What the first stage samples: the input as the sampling network holds it, through the
        sample-and-hold when there is one; its noise is drawn only with an rng."""
        v = np.array(vin, dtype=float).ravel()
        if slope is not None:
            v = self.sampled(v, np.ravel(slope))
        if self.front is None:
            return v
        noise = 0.0 if rng is None or self.front.noise_v2 == 0 else rng.normal(0, np.sqrt(self.front.noise_v2), v.size)
        return self.front.hold(v, noise)

    def noiseless(self):
        """The same pipeline with every noise source removed."""
        front = None if self.front is None else replace(self.front, noise_v2=0.0)
        return replace(self, stages=[replace(stage, noise_v2=0.0) for stage in self.stages], front=front)

    def convert(self, vin, rng=None, slope=None):
        """Stage bits, residues and codes of differential inputs at the sampling instants, moving at slope
        (V/s) when given; noise is drawn only with an rng."""
        v = self.held(vin, slope, rng)
        count = v.size
        high, low, residues = (np.zeros((count, decode.STAGES), dtype=kind) for kind in (int, int, float))
        for k, stage in enumerate(self.stages):
            high[:, k], low[:, k] = stage.decide(v, self.vref)
            noise = 0.0 if rng is None or stage.noise_v2 == 0 else rng.normal(0, np.sqrt(stage.noise_v2), count)
            v = stage.residue(v, high[:, k] + low[:, k] - 1, self.vref, noise)
            residues[:, k] = v
        flash = self.flash_bits(v)
        codes = decode.overlap_add(high + low, flash.sum(axis=1))
        return Conversion(high, low, flash, residues, codes)

    def stage_residues(self, inputs, digits):
        """Each stage's residue from given stage inputs and digits D (conversions x 8), stage by stage."""
        inputs, digits = np.asarray(inputs, dtype=float), np.asarray(digits)
        if inputs.shape != digits.shape or inputs.ndim != 2 or inputs.shape[1] != decode.STAGES:
            raise ValueError(f"need conversions x {decode.STAGES} stage inputs and digits")
        return np.column_stack([stage.residue(inputs[:, k], digits[:, k], self.vref) for k, stage in enumerate(self.stages)])
