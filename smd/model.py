import argparse
import math
import sys
from collections import deque
from dataclasses import dataclass, fields, replace

import numpy as np

UNITS = 32            # coarse units in each line
LOADS = 16            # fine loads, so f runs from 0 to 16
CENTRE = 8            # f after every measure pass
DIVIDE = 8            # reference cycles per ckdiv cycle (one vote each)
VOTES = 3             # fresh votes per tracking step
LOCK_DEPTH = 6        # decisions the lock detector looks back over
LOCK_SPAN = 3         # largest f less smallest f, in fine steps
LOSS_RUN = 6          # tracking decisions in one direction that start a new pass
TRACK_PERIOD = VOTES * DIVIDE


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Params:
    """Loop parameters, delays in ps, latencies in reference cycles."""
    period: float = 250.0           # T
    unit: float = 14.0              # u, coarse unit
    fine_step: float = 1.3          # s
    nf: int = 11                    # NF, fine steps per coarse unit (register)
    d_fix: float = 86.75            # output path at c = 0, f = 0
    d_rep: float = 100.0            # replica
    d_samp: float = 10.0            # sampling-clock buffer
    offset: float = 1.5             # detector offset, added to the phase error
    noise: float = 0.4              # rms jitter at the detector, per cycle
    seed: int = 1
    exit_latency: int = 5           # stby edge to the pass cycle
    request_latency: int = 3        # ckdiv edge of a logic request to the pass cycle
    code_latency: int = 3           # ckdiv edge of a code change to the first pulse that has it
    ckdiv_phase: int = 0            # ckdiv rises on cycles n with n % 8 == ckdiv_phase

    def __post_init__(self):
        if not (self.period > 0 and self.unit > 0 and self.fine_step > 0):
            raise ModelError("period, unit and fine_step must be positive")
        if not 1 <= self.nf <= LOADS:
            raise ModelError(f"nf must lie in 1 to {LOADS}")
        if self.noise < 0:
            raise ModelError("noise must not be negative")
        for name in ("exit_latency", "request_latency", "code_latency"):
            if getattr(self, name) < 1:
                raise ModelError(f"{name} must be at least one cycle")


def wrap(x, T):
    """Phase error folded into [-T/2, T/2)."""
    return (x + T / 2) % T - T / 2


def measure_code(T, u, D_rep, d_samp):
    """Coarse code of a measure pass, or None when no pulse is in the line (c_ovf)."""
    c = math.floor((T - D_rep + d_samp) / u)
    return c if 0 <= c < UNITS else None


def ring_step(c, f, direction, NF):
    """One fine step on the ring. Past either end, carry into c and wrap f by NF."""
    f += direction
    if f > LOADS:
        if c + 1 >= UNITS:
            return c, LOADS, False
        return c + 1, f - NF, True
    if f < 0:
        if c == 0:
            return c, 0, False
        return c - 1, f + NF, True
    return c, f, False


# FINE CONTROLLER AND LOCK DETECTOR

class FineControl:
    """One step a vote until the first reversal, then a step by majority of three votes."""

    def __init__(self):
        self.tracking = False
        self.last = 0
        self.votes = []

    def vote(self, late):
        direction = -1 if late else 1
        if not self.tracking:
            if self.last and direction != self.last:
                self.tracking = True
            self.last = direction
            return direction
        self.votes.append(direction)
        if len(self.votes) < VOTES:
            return 0
        majority = 1 if sum(self.votes) > 0 else -1
        self.votes = []
        return majority


class LockDetect:
    def __init__(self):
        self.history = deque(maxlen=LOCK_DEPTH)
        self.direction = 0
        self.run = 0

    def record(self, f, carry, direction, tracking):
        self.history.append((f, carry))
        if tracking:
            self.run = self.run + 1 if direction == self.direction else 1
            self.direction = direction

    @property
    def locked(self):
        if len(self.history) < LOCK_DEPTH:
            return False
        codes = [f for f, _ in self.history]
        carried = any(carry for _, carry in self.history)
        return not carried and max(codes) - min(codes) <= LOCK_SPAN

    @property
    def lost(self):
        return self.run >= LOSS_RUN


# LOOP, ONE REFERENCE CYCLE A STEP

class Loop:
    """Core registers, pulse generator and logic, advanced one reference cycle at a time.

    Pulse p0(n) leaves on reference edge n with the codes then in the core
    registers. Its tree-end edge is compared with reference edge n + 1, so the
    error of edge n + 1 is D_fix + c u + f s - T. The vote taken on a ckdiv edge
    n is the detector's result of edge n - 1, captured half a cycle earlier.
    """

    def __init__(self, p, cycles, c=0, f=0, mode="reset"):
        self.p = p
        self.T = p.period
        self.D_fix = p.d_fix
        self.D_rep = p.d_rep
        self.size = cycles
        self.jitter = p.noise * np.random.default_rng(p.seed).standard_normal(cycles + 2)

        # core
        self.c, self.f = c, f
        self.loads = []
        self.running = False
        self.pass_cycle = None
        self.request = None

        # logic
        self.mode = mode
        self.logic_c, self.logic_f = c, f
        self.fresh_from = 0
        self.control = FineControl()
        self.lock = LockDetect()

        # records
        self.error = np.full(cycles + 2, np.nan)     # by reference edge
        self.late = np.zeros(cycles + 2, dtype=bool)
        self.code = np.full(cycles + 1, np.nan)      # c NF + f of p0(n)
        self.coarse = np.zeros(cycles + 1, dtype=int)
        self.fine = np.zeros(cycles + 1, dtype=int)
        self.locked = np.zeros(cycles + 1, dtype=bool)
        self.passes = 0
        self.carries = 0
        self.overflows = 0
        self.n = 0

    def start_pass(self, at, request=None):
        self.pass_cycle = at
        self.request = request
        self.mode = "measure"
        self.passes += 1

    def cycle(self):
        n = self.n
        if n > self.size:
            raise ModelError(f"run longer than its {self.size} cycles")
        p = self.p
        T, u, s, NF = self.T, p.unit, p.fine_step, p.nf

        # measure pass: p0(n) runs the replica, p0(n + 1) samples, p0(n + 2) has the codes
        if n == self.pass_cycle:
            self.running = True
            c = measure_code(T, u, self.D_rep, p.d_samp)
            if c is None:
                self.overflows += 1
                c = self.c
            self.loads.append((n + 2, c, CENTRE))

        # code registers
        for load in [load for load in self.loads if load[0] <= n]:
            _, self.c, self.f = load
            self.loads.remove(load)
        self.coarse[n], self.fine[n] = self.c, self.f
        self.code[n] = self.c * NF + self.f

        # output edge against the next reference edge
        if self.running:
            e = wrap(self.D_fix + self.c * u + self.f * s - T, T)
            self.error[n + 1] = e
            self.late[n + 1] = e + p.offset + self.jitter[n + 1] > 0

        if (n - p.ckdiv_phase) % DIVIDE == 0:
            self.decide(n)
        self.locked[n] = self.mode == "fine" and self.lock.locked
        self.n += 1

    def decide(self, n):
        p = self.p
        if self.mode == "reset":
            self.start_pass(n + p.request_latency, request=n)
            return

        # pass_done rises at the end of the sample cycle. After its own request the logic
        # ignores the first ckdiv edge, where pass_done can still be high from an earlier pass.
        # The edge that takes c_code casts no vote.
        if self.mode == "measure":
            if self.pass_cycle is None or n < self.pass_cycle + 3:
                return
            if self.request is not None and n < self.request + 2 * DIVIDE:
                return
            self.mode = "fine"
            self.logic_c, self.logic_f = self.c, self.f
            self.fresh_from = self.pass_cycle + 2
            self.control = FineControl()
            self.lock = LockDetect()
            return

        # a vote counts only when its pulse had the logic's present codes
        if n - 2 < self.fresh_from:
            return
        tracking = self.control.tracking
        direction = self.control.vote(self.late[n - 1])
        if direction:
            c, f, carry = ring_step(self.logic_c, self.logic_f, direction, p.nf)
            if (c, f) != (self.logic_c, self.logic_f):
                self.logic_c, self.logic_f = c, f
                self.loads.append((n + p.code_latency, c, f))
                self.fresh_from = n + p.code_latency
            self.carries += carry
            self.lock.record(f, carry, direction, tracking)
        if self.lock.lost:
            self.start_pass(n + p.request_latency, request=n)

    def run(self, cycles):
        for _ in range(cycles):
            self.cycle()

    def first_lock(self, start=0):
        hits = np.flatnonzero(self.locked[start:self.n])
        return int(hits[0]) + start if hits.size else None


# RUNS

@dataclass
class ColdLock:
    cycles: int
    passes: int
    code: float


def cold_lock(p, limit=2000):
    """Reset at cycle 0, codes at zero, to the lock flag."""
    loop = Loop(p, limit)
    while loop.n < limit and not loop.locked[max(loop.n - 1, 0)]:
        loop.cycle()
    locked = loop.first_lock()
    if locked is None:
        raise ModelError(f"no lock within {limit} cycles")
    return ColdLock(locked, loop.passes, float(loop.code[locked]))


@dataclass
class Relock:
    error8: float          # at reference edge 8, in coarse units
    error350: float        # at reference edge 350, in fine steps
    loop: Loop


def relock(p, drift, entry_f=CENTRE, cycles=400):
    """Standby exit with the delays drifted by drift coarse units.

    Reference edge 0 is the first edge after stby falls. Before standby the
    loop was locked with f = entry_f and the c nearest lock for it. Both the
    output path and the replica drift.
    """
    T, u, s = p.period, p.unit, p.fine_step
    entry_c = min(max(round((T - p.d_fix - entry_f * s) / u), 0), UNITS - 1)
    drifted = replace(p, d_fix=p.d_fix + drift * u, d_rep=p.d_rep + drift * u)
    loop = Loop(drifted, cycles, c=entry_c, f=entry_f, mode="measure")
    loop.start_pass(p.exit_latency)
    loop.run(cycles)
    for edge in (8, 350):
        if edge > cycles or np.isnan(loop.error[edge]):
            raise ModelError(f"no output edge at reference cycle {edge} "
                             f"(exit latency {p.exit_latency}, {cycles} cycles)")
    return Relock(loop.error[8] / u, loop.error[350] / s, loop)


def relock_sweep(p, drifts=np.arange(-2.5, 2.51, 0.5), entry_codes=(0, CENTRE, LOADS)):
    """Worst relock errors over drift, entry f and the phase of ckdiv."""
    worst8 = worst350 = 0.0
    for drift in drifts:
        for entry_f in entry_codes:
            for phase in range(DIVIDE):
                result = relock(replace(p, ckdiv_phase=phase), drift, entry_f)
                worst8 = max(worst8, abs(result.error8))
                worst350 = max(worst350, abs(result.error350))
    return worst8, worst350


@dataclass
class StepResponse:
    settle: int            # cycles until the code stays in its final dither span
    move: float            # mean code over the lock window after less before, fine steps
    passes: int            # measure passes the step caused
    start: int             # cycle of the step
    loop: Loop


def step_response(p, step=10.0, cycles=600, limit=2000):
    """Lock from reset, hold for a lock window, then lengthen the output path by step ps.

    The replica does not see the step, so a measure pass started by loss of
    lock keeps the step's error.
    """
    loop = Loop(p, limit + LOCK_DEPTH * TRACK_PERIOD + cycles)
    while loop.n < limit and not loop.locked[max(loop.n - 1, 0)]:
        loop.cycle()
    if loop.first_lock() is None:
        raise ModelError(f"no lock within {limit} cycles")
    loop.run(LOCK_DEPTH * TRACK_PERIOD)

    start = loop.n
    before = loop.code[start - LOCK_DEPTH * TRACK_PERIOD:start].mean()
    passes = loop.passes
    loop.D_fix += step
    loop.run(cycles)

    end = loop.n
    window = loop.code[end - LOCK_DEPTH * TRACK_PERIOD:end]
    low, high = window.min(), window.max()
    outside = np.flatnonzero((loop.code[start:end] < low) | (loop.code[start:end] > high))
    settle = int(outside[-1]) + 1 if outside.size else 0
    return StepResponse(settle, float(window.mean() - before), loop.passes - passes, start, loop)


@dataclass
class Drift:
    worst: float           # largest phase error after the first lock, fine steps
    carries: int
    passes: int


def drift_ramp(p, rate, cycles=4000, limit=2000):
    """Path and replica delays ramp by rate ps per 1000 cycles after the first lock."""
    loop = Loop(p, limit + cycles)
    while loop.n < limit and not loop.locked[max(loop.n - 1, 0)]:
        loop.cycle()
    if loop.first_lock() is None:
        raise ModelError(f"no lock within {limit} cycles")
    start = loop.n
    carries, passes = loop.carries, loop.passes
    for _ in range(cycles):
        loop.D_fix += rate / 1000
        loop.D_rep += rate / 1000
        loop.cycle()
    errors = loop.error[start + 1:loop.n + 1]
    errors = errors[~np.isnan(errors)]
    return Drift(float(np.abs(errors).max() / p.fine_step), loop.carries - carries,
                 loop.passes - passes)


# COMMAND LINE

def _value(field, text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{field.name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{field.name}: '{text}' is not a finite number")
    if field.type is int:
        if value != int(value):
            raise ModelError(f"{field.name}: '{text}' is not a whole number")
        return int(value)
    return value


def read_params(pairs, base=None):
    """Params from name=value pairs; an unknown name is an error."""
    known = {field.name: field for field in fields(Params)}
    values = {}
    for name, text in pairs:
        if name not in known:
            raise ModelError(f"unknown parameter '{name}'")
        values[name] = _value(known[name], text)
    return replace(base or Params(), **values)


def read_params_file(path):
    pairs = []
    try:
        with open(path) as stream:
            for number, line in enumerate(stream, 1):
                line = line.split("#")[0].strip()
                if not line:
                    continue
                if "=" not in line:
                    raise ModelError(f"{path} line {number}: expected 'name = value'")
                name, text = (part.strip() for part in line.split("=", 1))
                pairs.append((name, text))
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    return pairs


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ModelError(f"{self.prog}: {message}")


def _parser():
    parser = _Parser(prog="smd.model",
                     description="Phase-domain model of the SMD loop. Figures print as "
                                 "'name = value'.")
    parser.add_argument("run", nargs="?", default="all",
                        choices=["all", "cold", "relock", "step", "drift"])
    parser.add_argument("--params", action="append", default=[],
                        help="file of 'name = value' lines (parameter names as in --set)")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="one parameter: " + ", ".join(f.name for f in fields(Params)))
    parser.add_argument("--drift", type=float,
                        help="relock with this drift in coarse units (default: sweep -2.5 to 2.5)")
    parser.add_argument("--entry-f", type=int, default=CENTRE,
                        help="f at standby entry for --drift")
    parser.add_argument("--step", type=float, default=10.0, help="output path step in ps")
    parser.add_argument("--rate", type=float, default=2.0,
                        help="drift ramp in ps per 1000 cycles")
    return parser


def main(argv=None):
    try:
        options = _parser().parse_args(argv)
        pairs = []
        for path in options.params:
            pairs += read_params_file(path)
        for item in options.set:
            if "=" not in item:
                raise ModelError(f"--set needs NAME=VALUE, not '{item}'")
            pairs.append(tuple(part.strip() for part in item.split("=", 1)))
        p = read_params(pairs)

        figures = []
        if options.run in ("all", "cold"):
            result = cold_lock(p)
            figures += [("cold_lock_cycles", result.cycles), ("cold_lock_passes", result.passes)]
        if options.run in ("all", "relock"):
            if options.drift is None:
                worst8, worst350 = relock_sweep(p)
            else:
                result = relock(p, options.drift, options.entry_f)
                worst8, worst350 = abs(result.error8), abs(result.error350)
            figures += [("relock_error_cycle8_units", worst8),
                        ("relock_error_cycle350_steps", worst350)]
        if options.run in ("all", "step"):
            result = step_response(p, options.step)
            figures += [("step_settle_cycles", result.settle),
                        ("step_code_move_steps", result.move),
                        ("step_passes", result.passes)]
        if options.run in ("all", "drift"):
            result = drift_ramp(p, options.rate)
            figures += [("drift_error_steps", result.worst), ("drift_carries", result.carries),
                        ("drift_passes", result.passes)]
    except ModelError as error:
        print(f"smd.model: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
