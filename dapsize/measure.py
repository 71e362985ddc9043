# ----------------------------------------------------------------------
# measure.py  Phase, amplitude and lock measurements
# ----------------------------------------------------------------------
"""Figures of the free and quad benches from their ngspice records.

Records. Each run of a bench deck writes one record with wrdata
(wr_singlescale and wr_vecnames set): a header of vector names, then one
row of numbers per time point. A record is read whole and checked, and a
missing, empty or garbled record is an error that names the file. The
deck's own settings (window lengths, the injected frequency) are read from
its 'name = number' lines in run.log.

Fundamental. The complex amplitude of v at f over a window of n whole
cycles, T = n / f, ending at t1:

    V = (2 / T) * integral over [t1 - T, t1] of v(t) exp(-j 2 pi f t) dt,

so that v = |V| cos(2 pi f t + arg V). The time points are uneven, so the
integral is the trapezoid rule on the record's own points.

Sequence. Q lags I by 90 deg in the designed sequence. The signed phase
error is arg(V_Q / V_I) + 90 deg, wrapped into (-180, 180], so the reversed
sequence reads about 180 deg and never 0. The imbalance is
20 log10(|V_I| / |V_Q|). A row's figure is the magnitude of the signed
value, taken after it is formed.

Cycles. A rising zero crossing counts only where v comes from below
-HYSTERESIS_V and goes on above +HYSTERESIS_V, so that the noise of a dead
output counts no cycle.

Settled start. A free-running start has settled to the designed sequence
where, over STEADY_PARTS parts of its late window, each of whole cycles,
the signed error stays within SEQUENCE_BOUND_DEG, moves by at most
STEADY_PHASE_DEG, and the amplitudes move by at most STEADY_SWING.

Proof of lock. The record after injection is cut into windows of N output
cycles (N / f_out each, f_out = f_in / 4), ending at the record's end. The
run is locked when in every window the differential I output has exactly N
rising zero crossings (one I cycle per four input cycles), the half
peak-to-peak of both I and Q is at least the specification's
startup_swing, and the signed error is within SEQUENCE_BOUND_DEG, and when
the phase of I's fundamental at f_out against the input's time base
spreads by at most LOCK_PHASE_BOUND_DEG over the windows.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import spiral

ROOT = Path(__file__).resolve().parent.parent
LIMITS = spiral.LIMITS

# a zero crossing counts as a cycle only past this swing
HYSTERESIS_V = 0.01

# designed sequence, Q lagging I
DESIGNED_PHASE_DEG = -90.0

# a start has settled to the designed sequence within this error, and is
# steady where its error and amplitude hold over STEADY_PARTS parts of the
# late window
SEQUENCE_BOUND_DEG = 45.0
STEADY_PARTS = 5
STEADY_PHASE_DEG = 2.0
STEADY_SWING = 0.02

# proof of lock
LOCK_CYCLES = 32
LOCK_WINDOWS = 6
LOCK_PHASE_BOUND_DEG = 5.0

# figures printed where lock is not proven
UNLOCKED_PHASE_DEG = 180.0
UNLOCKED_IMBALANCE_DB = 99.0

# ramp cycles around VTUNE 0.6 V for f0, KVCO, swing and power
RAMP_CENTRE_V = 0.6
RAMP_HALF_SPAN_V = 0.05

# preamble f0 of the deck against this module's, relative
PREAMBLE_AGREEMENT = 2e-4

NUMBER = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class MeasureError(ValueError):
    """A record or log that cannot be measured."""


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Record:
    """One wrdata record: time and the named vectors."""
    path: Path
    time: np.ndarray
    vectors: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasureError(f"{self.path}: no vector '{name}' in the record "
                               f"(has {', '.join(self.vectors)})") from None


def read_record(path: Path, names: tuple[str, ...], until: float | None = None,
                min_points: int = 100) -> Record:
    """Read a wrdata record of time and the given vectors, ending at until if given."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read the record ({err.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: the record is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: line 1 is not a header starting with 'time' "
                           "(write it with wr_singlescale and wr_vecnames set)")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no vector {', '.join(missing)} in the header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}: line {number} holds {len(fields)} values, "
                               f"the header names {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a row of numbers") from None
    if len(rows) < min_points:
        raise MeasureError(f"{path}: {len(rows)} time points, fewer than {min_points}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the record holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise on every line")
    if until is not None and abs(time[-1] - until) > 1e-6 * until:
        raise MeasureError(f"{path}: the record ends at {time[-1] * 1e9:.4f} ns, "
                           f"the run was set to {until * 1e9:.4f} ns")
    vectors = {name: data[:, header.index(name)] for name in names}
    return Record(path, time, vectors)


def read_log(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    """The last value printed as 'name = number' for each name in a run log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as err:
        raise MeasureError(f"{path}: cannot read the log ({err.strerror})") from None
    found = {}
    for line in text.splitlines():
        m = NUMBER.match(line.strip())
        if m and m.group(1) in names:
            found[m.group(1)] = float(m.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line '{missing[0]} = number'")
    return found


def min_swing_v(limits: Path = LIMITS) -> float:
    """The specification's least swing, startup_swing's min."""
    try:
        data = spiral.specification(limits)
    except spiral.SpiralError as err:
        raise MeasureError(str(err)) from None
    for row in data.get("spec", []):
        if row.get("name") == "startup_swing" and "min" in row:
            return float(row["min"])
    raise MeasureError(f"{limits}: no startup_swing row with a min")


# ----------------------------------------------------------------------
# Waveform measures
# ----------------------------------------------------------------------

def _window(t: np.ndarray, t_start: float, t_stop: float, what: str) -> np.ndarray:
    if not t_start < t_stop:
        raise MeasureError(f"{what}: empty window {t_start:g} to {t_stop:g} s")
    if t_start < t[0] - 1e-15 or t_stop > t[-1] + 1e-15:
        raise MeasureError(f"{what}: window {t_start:g} to {t_stop:g} s lies outside "
                           f"the record, {t[0]:g} to {t[-1]:g} s")
    inside = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"{what}: fewer than 8 points in {t_start:g} to {t_stop:g} s")
    return inside


def rising_crossings(t: np.ndarray, v: np.ndarray, t_start: float, t_stop: float,
                     hysteresis: float = HYSTERESIS_V) -> np.ndarray:
    """Times inside [t_start, t_stop) where v rises through 0, linearly interpolated.

    A crossing counts only where v came from below -hysteresis and goes on
    above +hysteresis, so that the noise of a dead output counts no cycle.
    """
    zero = np.nonzero((v[:-1] <= 0.0) & (v[1:] > 0.0))[0]
    state = np.where(v > hysteresis, 1, np.where(v < -hysteresis, -1, 0))
    held = np.nonzero(state)[0]
    if len(zero) == 0 or len(held) < 2:
        return np.empty(0)
    s = state[held]
    ups = held[1:][(s[:-1] == -1) & (s[1:] == 1)]
    last = np.searchsorted(zero, ups) - 1
    k = zero[last[last >= 0]]
    tc = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return tc[(tc >= t_start) & (tc < t_stop)]


def frequency_hz(t: np.ndarray, v: np.ndarray, t_start: float, t_stop: float,
                 hysteresis: float = HYSTERESIS_V) -> float | None:
    """Mean frequency from the first to the last rising zero crossing; None under three."""
    tc = rising_crossings(t, v, t_start, t_stop, hysteresis)
    if len(tc) < 3:
        return None
    return (len(tc) - 1) / (tc[-1] - tc[0])


def half_swing_v(t: np.ndarray, v: np.ndarray, t_start: float, t_stop: float,
                 what: str = "swing") -> float:
    """Half the peak-to-peak of v over [t_start, t_stop], near 0 for a dead output."""
    inside = _window(t, t_start, t_stop, what)
    return 0.5 * float(v[inside].max() - v[inside].min())


def mean(t: np.ndarray, v: np.ndarray, t_start: float, t_stop: float, what: str = "mean") -> float:
    """Time average of v over [t_start, t_stop]."""
    inside = _window(t, t_start, t_stop, what)
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def fundamental(t: np.ndarray, v: np.ndarray, f_hz: float, t_stop: float, cycles: int,
                what: str = "fundamental") -> complex:
    """Complex amplitude at f_hz over the whole cycles ending at t_stop."""
    if cycles < 1 or not f_hz > 0:
        raise MeasureError(f"{what}: {cycles} cycles at {f_hz:g} Hz")
    t_start = t_stop - cycles / f_hz
    _window(t, t_start, t_stop, what)
    inside = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inside], [t_stop]))
    vv = np.concatenate((np.interp([t_start], t, v), v[inside], np.interp([t_stop], t, v)))
    return complex(2.0 / (t_stop - t_start) * np.trapezoid(vv * np.exp(-2j * np.pi * f_hz * tt), tt))


def _wrap_deg(x: float) -> float:
    """x wrapped into (-180, 180]."""
    y = math.fmod(x, 360.0)
    if y <= -180.0:
        y += 360.0
    elif y > 180.0:
        y -= 360.0
    return y


def phase_error_deg(vi: complex, vq: complex) -> float:
    """Signed error of Q's phase against I from the designed -90 deg."""
    if vi == 0 or vq == 0:
        raise MeasureError("phase error: an output with no fundamental")
    return _wrap_deg(math.degrees(np.angle(vq / vi)) - DESIGNED_PHASE_DEG)


def imbalance_db(vi: complex, vq: complex) -> float:
    """Signed amplitude imbalance, I over Q, in dB."""
    if vi == 0 or vq == 0:
        raise MeasureError("imbalance: an output with no fundamental")
    return 20.0 * math.log10(abs(vi) / abs(vq))


# ----------------------------------------------------------------------
# Proof of lock
# ----------------------------------------------------------------------

@dataclass
class Proof:
    """Proof of lock of one injected record, window by window."""
    locked: bool
    reason: str
    cycles: list[int] = field(default_factory=list)
    phases_deg: list[float] = field(default_factory=list)
    swings_v: list[float] = field(default_factory=list)
    errors_deg: list[float] = field(default_factory=list)
    t_start: float = 0.0
    t_stop: float = 0.0

    @property
    def phase_spread_deg(self) -> float:
        return max(self.phases_deg) - min(self.phases_deg) if self.phases_deg else math.inf


def prove_lock(t: np.ndarray, vi: np.ndarray, vq: np.ndarray, f_in_hz: float,
               min_swing: float, windows: int = LOCK_WINDOWS, cycles: int = LOCK_CYCLES,
               phase_bound_deg: float = LOCK_PHASE_BOUND_DEG, what: str = "record") -> Proof:
    """Lock of the windows of whole output cycles that end at the record's end."""
    if not f_in_hz > 0:
        raise MeasureError(f"{what}: no injected frequency ({f_in_hz:g} Hz)")
    f_out = f_in_hz / 4.0
    t_stop = float(t[-1])
    span = cycles / f_out
    t_start = t_stop - windows * span
    if t_start < t[0]:
        raise MeasureError(f"{what}: {windows} windows of {cycles} cycles need "
                           f"{windows * span * 1e9:.2f} ns, the record holds "
                           f"{(t_stop - t[0]) * 1e9:.2f} ns")
    proof = Proof(True, "locked", t_start=t_start, t_stop=t_stop)
    reference = None
    for k in range(windows):
        b = t_start + (k + 1) * span
        a = b - span
        proof.cycles.append(len(rising_crossings(t, vi, a, b)))
        proof.swings_v.append(min(half_swing_v(t, vi, a, b, what), half_swing_v(t, vq, a, b, what)))
        z_i = fundamental(t, vi, f_out, b, cycles, what)
        z_q = fundamental(t, vq, f_out, b, cycles, what)
        proof.errors_deg.append(phase_error_deg(z_i, z_q) if z_i != 0 and z_q != 0 else 180.0)
        phase = math.degrees(np.angle(z_i))
        if reference is None:
            reference = phase
        proof.phases_deg.append(reference + _wrap_deg(phase - reference))

    # every failing test, each at its first window
    reasons = []
    bad = [k for k in range(windows) if proof.cycles[k] != cycles]
    if bad:
        reasons.append(f"window {bad[0] + 1} holds {proof.cycles[bad[0]]} I cycles, not {cycles}")
    bad = [k for k in range(windows) if proof.swings_v[k] < min_swing]
    if bad:
        reasons.append(f"window {bad[0] + 1} swings {proof.swings_v[bad[0]]:.3f} V, "
                       f"under {min_swing:g} V")
    bad = [k for k in range(windows) if abs(proof.errors_deg[k]) > SEQUENCE_BOUND_DEG]
    if bad:
        reasons.append(f"window {bad[0] + 1} is off the designed sequence by "
                       f"{proof.errors_deg[bad[0]]:.1f} deg")
    if proof.phase_spread_deg > phase_bound_deg:
        reasons.append(f"the phase to input/4 spreads {proof.phase_spread_deg:.2f} deg "
                       f"over the windows, over {phase_bound_deg:g} deg")
    if reasons:
        proof.locked = False
        proof.reason = "; ".join(reasons)
    return proof


# ----------------------------------------------------------------------
# free bench
# ----------------------------------------------------------------------

FREE_STARTS = (("v0", "lag"), ("v0", "lead"), ("v12", "lag"), ("v12", "lead"))
# the designed start at VTUNE 0 is the first part of the ramp's record
FREE_RECORDS = {("v0", "lag"): "free_ramp.dat", ("v0", "lead"): "free_v0_lead.dat",
                ("v12", "lag"): "free_v12_lag.dat", ("v12", "lead"): "free_v12_lead.dat"}
FREE_LOG = ("start_ns", "window_ns", "ramp_from_ns", "ramp_to_ns", "stop_ns")
VECTORS = ("vi", "vq", "vt", "vdd", "idd")


def _start(record: Record, t_stop: float, window: float, what: str) -> dict:
    """Sequence, steadiness, swing, f0 and power of a start over its late window."""
    t, vi, vq = record.time, record["vi"], record["vq"]
    t_start = t_stop - window
    f0 = frequency_hz(t, vi, t_start, t_stop)
    out = {"swing_v": min(half_swing_v(t, vi, t_start, t_stop, what),
                          half_swing_v(t, vq, t_start, t_stop, what)),
           "power_mw": 1e3 * mean(t, record["vdd"] * record["idd"], t_start, t_stop, what),
           "f0_hz": f0, "settled": False, "error_deg": None}
    cycles = int(math.floor(window * (f0 or 0.0) / STEADY_PARTS))
    if cycles < 1:
        return out
    errors, swings = [], []
    for k in range(STEADY_PARTS):
        end = t_stop - k * cycles / f0
        z_i = fundamental(t, vi, f0, end, cycles, what)
        z_q = fundamental(t, vq, f0, end, cycles, what)
        if z_i == 0 or z_q == 0:
            return out
        errors.append(phase_error_deg(z_i, z_q))
        swings += [abs(z_i), abs(z_q)]
    out["error_deg"] = errors[0]
    out["error_spread_deg"] = max(errors) - min(errors)
    out["swing_spread"] = (max(swings) - min(swings)) / max(swings)
    out["settled"] = (all(abs(e) <= SEQUENCE_BOUND_DEG for e in errors)
                      and out["error_spread_deg"] <= STEADY_PHASE_DEG
                      and out["swing_spread"] <= STEADY_SWING)
    return out


def free_figures(folder: Path) -> dict[str, float]:
    """Figures of the free bench from the records in folder."""
    folder = Path(folder)
    log = read_log(folder / "run.log", FREE_LOG)
    start = log["start_ns"] * 1e-9
    window = log["window_ns"] * 1e-9
    ramp_from, ramp_to = log["ramp_from_ns"] * 1e-9, log["ramp_to_ns"] * 1e-9
    stop = log["stop_ns"] * 1e-9
    if not (window < start <= ramp_from < ramp_to < stop):
        raise MeasureError(f"{folder / 'run.log'}: the settings do not give window < start "
                           "<= ramp_from < ramp_to < stop")
    figures: dict[str, float] = {}
    starts = {}
    ramp = read_record(folder / "free_ramp.dat", VECTORS, stop)
    for tune, sequence in FREE_STARTS:
        name = FREE_RECORDS[(tune, sequence)]
        record = ramp if name == "free_ramp.dat" else read_record(folder / name, VECTORS, start)
        starts[(tune, sequence)] = s = _start(record, start, window, str(folder / name))
        figures[f"{tune}_{sequence}_swing_v"] = s["swing_v"]
        figures[f"{tune}_{sequence}_settled"] = float(s["settled"])
        if s["f0_hz"] is not None:
            figures[f"{tune}_{sequence}_f0_ghz"] = s["f0_hz"] / 1e9
        if s["error_deg"] is not None:
            figures[f"{tune}_{sequence}_phase_error_deg"] = s["error_deg"]
            figures[f"{tune}_{sequence}_error_spread_deg"] = s["error_spread_deg"]
            figures[f"{tune}_{sequence}_swing_spread"] = s["swing_spread"]

    # ramp, recorded after the designed start at VTUNE 0
    what = str(folder / "free_ramp.dat")
    t, vi, vq, vt = ramp.time, ramp["vi"], ramp["vq"], ramp["vt"]
    end = _start(ramp, stop, window, what)
    figures["v12_ramp_swing_v"] = end["swing_v"]
    powers = [s["power_mw"] for s in starts.values()] + [end["power_mw"]]
    swings = [s["swing_v"] for s in starts.values()]
    for label, f0 in (("v0", starts[("v0", "lag")]["f0_hz"]), ("v12", end["f0_hz"])):
        if f0 is not None:
            figures[f"f0_{label}_ghz"] = f0 / 1e9
    tc = rising_crossings(t, vi, ramp_from, ramp_to)
    centre = None
    if len(tc) >= 3:
        f_cycle = 1.0 / np.diff(tc)
        v_cycle = np.interp(0.5 * (tc[1:] + tc[:-1]), t, vt)
        steps = np.diff(f_cycle)
        rises, falls = int(np.count_nonzero(steps > 0)), int(np.count_nonzero(steps < 0))
        figures["kvco_rises"] = float(rises)
        figures["kvco_falls"] = float(falls)
        figures["kvco_sign"] = 1.0 if falls == 0 else -1.0 if rises == 0 else 0.0
        near = np.abs(v_cycle - RAMP_CENTRE_V) <= RAMP_HALF_SPAN_V
        count = int(np.count_nonzero(near))
        if count >= 3:
            slope, offset = np.polyfit(v_cycle[near], f_cycle[near], 1)
            f_centre = offset + slope * RAMP_CENTRE_V
            figures["f0_v06_ghz"] = f_centre / 1e9
            figures["kvco_mhz_per_v"] = slope / 1e6
            a, b = tc[:-1][near][0], tc[1:][near][-1]
            centre = (a, b)
            swings.append(min(half_swing_v(t, vi, a, b, what), half_swing_v(t, vq, a, b, what)))
            powers.append(1e3 * mean(t, ramp["vdd"] * ramp["idd"], a, b, what))
            z_i = fundamental(t, vi, f_centre, b, count, what)
            z_q = fundamental(t, vq, f_centre, b, count, what)
            figures["v06_ramp_phase_error_deg"] = phase_error_deg(z_i, z_q)
    if centre is None:
        swings.append(0.0)
    figures["v06_ramp_swing_v"] = swings[-1]
    figures["power_mw"] = max(powers)
    settled = all(s["settled"] for s in starts.values())
    if centre is not None:
        settled = settled and abs(figures["v06_ramp_phase_error_deg"]) <= SEQUENCE_BOUND_DEG
    figures["designed_sequence"] = float(settled)
    figures["swing_v"] = min(swings) if settled else 0.0
    return figures


# ----------------------------------------------------------------------
# quad bench
# ----------------------------------------------------------------------

QUAD_LOG = ("pre_from_ns", "pre_stop_ns", "inject_ns", "dead_v", "f0_pre_ghz", "fin_hz")


def quad_figures(folder: Path, limits: Path = LIMITS) -> tuple[dict[str, float], Proof]:
    """Figures of the quad bench from the records in folder, and the proof of lock."""
    folder = Path(folder)
    log = read_log(folder / "run.log", QUAD_LOG)
    floor = min_swing_v(limits)
    pre = read_record(folder / "quad_pre.dat", ("vi", "vq"), log["pre_stop_ns"] * 1e-9)
    f0 = frequency_hz(pre.time, pre["vi"], log["pre_from_ns"] * 1e-9, log["pre_stop_ns"] * 1e-9,
                      log["dead_v"])
    figures = {"f0_pre_ghz": log["f0_pre_ghz"], "fin_ghz": log["fin_hz"] / 1e9}
    if (f0 is None) != (log["f0_pre_ghz"] == 0.0):
        raise MeasureError(f"{folder / 'run.log'}: the deck's preamble f0 "
                           f"{log['f0_pre_ghz']:.6f} GHz disagrees with the record's "
                           f"{'none' if f0 is None else f'{f0 / 1e9:.6f} GHz'}")
    if f0 is not None:
        if abs(log["f0_pre_ghz"] * 1e9 / f0 - 1.0) > PREAMBLE_AGREEMENT:
            raise MeasureError(f"{folder / 'run.log'}: the deck's preamble f0 "
                               f"{log['f0_pre_ghz']:.6f} GHz disagrees with the record's "
                               f"{f0 / 1e9:.6f} GHz")
    inj = read_record(folder / "quad_inj.dat", ("vi", "vq", "vdd", "idd"), log["inject_ns"] * 1e-9)
    what = str(folder / "quad_inj.dat")
    f_in = log["fin_hz"]
    proof = prove_lock(inj.time, inj["vi"], inj["vq"], f_in, floor, what=what)
    figures["locked"] = float(proof.locked)
    figures["lock_phase_spread_deg"] = proof.phase_spread_deg
    figures["lock_swing_v"] = min(proof.swings_v)
    figures["power_mw"] = 1e3 * mean(inj.time, inj["vdd"] * inj["idd"], proof.t_start,
                                     proof.t_stop, what)
    cycles = LOCK_WINDOWS * LOCK_CYCLES
    z_i = fundamental(inj.time, inj["vi"], f_in / 4.0, proof.t_stop, cycles, what)
    z_q = fundamental(inj.time, inj["vq"], f_in / 4.0, proof.t_stop, cycles, what)
    if z_i != 0 and z_q != 0:
        figures["phase_error_signed_deg"] = phase_error_deg(z_i, z_q)
        figures["imbalance_signed_db"] = imbalance_db(z_i, z_q)
    if proof.locked:
        figures["phase_error_deg"] = abs(figures["phase_error_signed_deg"])
        figures["imbalance_db"] = abs(figures["imbalance_signed_db"])
    else:
        figures["phase_error_deg"] = UNLOCKED_PHASE_DEG
        figures["imbalance_db"] = UNLOCKED_IMBALANCE_DB
    return figures, proof


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dapsize.measure",
                                     description="Figures of a bench run from its records")
    parser.add_argument("bench", choices=("free", "quad"))
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        if args.bench == "free":
            figures = free_figures(Path(folder))
        else:
            figures, proof = quad_figures(Path(folder))
            print(f"* lock: {proof.reason}")
    except MeasureError as err:
        print(f"measure: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
