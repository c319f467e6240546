import argparse
import math
import sys
from collections import deque
from copy import deepcopy
from dataclasses import dataclass, fields, replace

import numpy as np

UNITS = 32            # coarse units in each line
LOADS = 16            # fine loads, so f runs from 0 to 16
CENTRE = 8            # f after every measure pass
DIVIDE = 8            # reference cycles per ckdiv cycle (one vote each)
VOTES = 3             # fresh votes per tracking step
ACQUIRE_STEPS = (4, 2, 1)   # step size before the first, second and third reversal
WINDOW = 6            # steps the lock and trim windows look back over
SPAN = 3              # largest code less smallest code inside a settled window
LOSS_RUN = 6          # tracking steps in one direction that clear lock
TIMEOUT = 160         # ckdiv cycles from the start of acquisition to a new pass
Q_OFF_MIN, Q_OFF_MAX = -64, 63
SECTION_STEPS = 11    # step codes 0 to 10 of the qreg cell's fine decode, so the top NF
TRACK_PERIOD = VOTES * DIVIDE
PRESET_HELD_EDGES = 1   # ckdiv edges that a preset deck's logic does not see after reset

# logic states, as read from STATUS
START, MEASURE, ACQUIRE, TRACK, STANDBY, OVERRIDE = range(6)

# register addresses
CTRL, OVR_C, OVR_F, OVR_Q, NF_REG, STATUS, CODES, QCODE = range(8)
CTRL_Q_EN, CTRL_MEASURE, CTRL_OVERRIDE = 1, 2, 4
STATUS_OVF_SEEN = 1 << 6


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
    noise: float = 0.0              # rms jitter at the detector, per cycle
    line_noise: float = 0.0         # rms random jitter of the output edge, per cycle
    seed: int = 1
    q_fixed: float = 31.7           # quadrature section at code (0, 0)
    q_unit: float = 10.7            # quadrature section, per unit
    q_step: float = 1.09            # quadrature section, per step
    trim_overhead: float = 0.0      # added to 4q before the trim detector compares it with T
    q_off_start: int = 0            # q_off after reset
    exit_latency: int = 3           # stby edge to the pass cycle
    request_latency: int = 3        # ckdiv edge of a logic request to the pass cycle
    code_latency: int = 3           # ckdiv edge of a code change to the first pulse that has it
    pd_capture: int = 3             # rtm latches the main decision in cycle n - pd_capture
    qd_capture: int = 2             # and the trim decision in cycle n - qd_capture of edge n
    ckdiv_phase: int = 0            # ckdiv rises on cycles n with n % 8 == ckdiv_phase

    def __post_init__(self):
        if not (self.period > 0 and self.unit > 0 and self.fine_step > 0):
            raise ModelError("period, unit and fine_step must be positive")
        if not (self.q_unit > 0 and self.q_step > 0 and self.q_fixed >= 0):
            raise ModelError("q_unit and q_step must be positive and q_fixed not negative")
        if not 1 <= self.nf <= SECTION_STEPS:
            raise ModelError(f"nf must lie in 1 to {SECTION_STEPS}, the step codes a quadrature "
                             "section decodes")
        if self.noise < 0 or self.line_noise < 0:
            raise ModelError("noise and line_noise must not be negative")
        if not Q_OFF_MIN <= self.q_off_start <= Q_OFF_MAX:
            raise ModelError(f"q_off_start must lie in {Q_OFF_MIN} to {Q_OFF_MAX}")
        if self.exit_latency < 2:
            raise ModelError("exit_latency must be at least two cycles (the stby synchroniser)")
        for name in ("request_latency", "code_latency", "pd_capture", "qd_capture"):
            if not 1 <= getattr(self, name) < DIVIDE:
                raise ModelError(f"{name} must lie in 1 to {DIVIDE - 1} cycles")
        if not 0 <= self.ckdiv_phase < DIVIDE:
            raise ModelError(f"ckdiv_phase must lie in 0 to {DIVIDE - 1}")


# EQUATIONS

def wrap(x, T):
    """Phase error folded into [-T/2, T/2)."""
    return (x + T / 2) % T - T / 2


def measure_code(T, u, D_rep, d_samp):
    """Coarse code of a measure pass, or None when no pulse is in the line (c_ovf)."""
    c = math.floor((T - D_rep + d_samp) / u)
    return c if 0 <= c < UNITS else None


def fine_step(c, f, step, NF):
    """f moved by step; past either end one unit is carried into c and f wraps by NF."""
    f += step
    if f > LOADS:
        if c + 1 >= UNITS:
            return c, LOADS, False
        return c + 1, f - NF, True
    if f < 0:
        if c == 0:
            return c, 0, False
        return c - 1, f + NF, True
    return c, f, False


def quadrature_code(c, f, NF, q_off):
    """(units, steps) of a quadrature section: a quarter of c NF + f, plus q_off."""
    q_steps = min(max((c * NF + f) // 4 + q_off, 0), LOADS * NF - 1)
    return divmod(q_steps, NF)


def section_delay(p, units, steps):
    """Delay of a quadrature section. A step code past the decode adds no load."""
    return p.q_fixed + units * p.q_unit + min(steps, SECTION_STEPS - 1) * p.q_step


def thermometer(f):
    return (1 << f) - 1


def thermometer_count(code):
    """Number of ones of a 16-bit thermometer code, or None when it is not one."""
    if code is None or not 0 <= code < 1 << LOADS or code & (code + 1):
        return None
    return code.bit_length()


# CORE (THE PLANT)

@dataclass
class CoreOutputs:
    """Core to logic, as a ckdiv edge takes them."""
    pd_late: bool
    qd_late: bool
    c_code: int
    c_ovf: bool
    pass_done: bool
    stby_sync: bool


@dataclass
class LogicOutputs:
    """Logic to core, as set on a ckdiv edge. f_th and q_code are the port values."""
    meas_req: bool = False
    run_req: bool = False
    c_ld: bool = False
    c_set: int = 0
    f_th: int = thermometer(CENTRE)
    q_code: int = 0
    upd: bool = False
    q_en: bool = True
    q_trim: bool = False


class Core:
    """Lines, code registers, detectors and rtm, one reference cycle a call.

    Pulse p0(k) leaves on reference edge k with the codes then in the registers. Its
    tree end is compared with edge k + 1, so the error of edge k + 1 is
    D_fix + c u + f s - T, and the second hp of its quadrature line with the pm of
    p0(k + 1), so the trim detector is late when 4q + overhead > T. The main decision
    is ready in cycle k + 1 and the trim decision, clocked by that pm, in cycle k + 2.
    The core samples stby on each edge; a stby level set before cycle k changed just
    after edge k - 1.
    """

    def __init__(self, p, c=0, f=CENTRE, q_code=0, standby=False, reset=True):
        self.p = p
        self.period, self.d_fix, self.d_rep = p.period, p.d_fix, p.d_rep
        self.rng = np.random.default_rng(p.seed)

        # code registers
        self.c, self.f = c, f
        self.q_units, self.q_steps = q_code >> 4, q_code & 15
        self.loads = []               # (first pulse, c or None, f, q_code or None)
        self.bad_loads = 0

        # rtm
        self.stby = standby
        self.stby_samples = deque([standby] * (p.exit_latency - 1), maxlen=p.exit_latency - 1)
        self.stby_sync = standby
        self.run = self.run_next = False
        self.replica = False
        self.pass_cycle = None
        self.pass_done = not reset
        self.c_code, self.c_ovf = c, False
        self.pd_late = self.qd_late = True
        self.late = {}
        self.qlate = {}

        # inputs from the logic
        self.inputs = LogicOutputs()
        self.upd = False

        # records: error by reference edge, codes by the pulse that met them
        self.error = [math.nan]
        self.coarse, self.fine, self.q_delay = [], [], []
        self.passes = self.overflows = 0
        self.n = 0

    def is_ckdiv(self, k):
        return (k - self.p.ckdiv_phase) % DIVIDE == 0

    def outputs(self):
        return CoreOutputs(self.pd_late, self.qd_late, self.c_code, self.c_ovf,
                           self.pass_done, self.stby_sync)

    def apply(self, logic):
        """Logic outputs set on the ckdiv edge of the present cycle."""
        n = self.n
        if logic.meas_req and not self.inputs.meas_req:
            self.pass_cycle = n + self.p.request_latency
        if logic.upd != self.upd:
            self.upd = logic.upd
            f = thermometer_count(logic.f_th)
            if f is None or not 0 <= logic.c_set < UNITS or not 0 <= logic.q_code < 256:
                self.bad_loads += 1
            else:
                c = logic.c_set if logic.c_ld else None
                self.loads.append((n + self.p.code_latency, c, f, logic.q_code))
        self.inputs = replace(logic)

    def cycle(self):
        k = self.n
        p = self.p
        T, u, s = self.period, p.unit, p.fine_step

        # stby synchroniser; its falling output starts a pass in the next cycle
        was_sync = self.stby_sync
        self.stby_samples.append(self.stby)
        self.stby_sync = self.stby_samples[0]
        if was_sync and not self.stby_sync:
            self.pass_cycle = k + 1

        # code registers load after the trailing edge of the previous cycle's pm
        if self.run:
            for load in [load for load in self.loads if load[0] <= k]:
                _, c, f, q_code = load
                if c is not None:
                    self.c = self.c_code = c
                self.f = f
                if q_code is not None:
                    self.q_units, self.q_steps = q_code >> 4, q_code & 15
                self.loads.remove(load)
        self.run = self.run_next

        # p0(k) against edge k + 1
        q = section_delay(p, self.q_units, self.q_steps)
        self.coarse.append(self.c)
        self.fine.append(self.f)
        self.q_delay.append(q)
        if self.run:
            e = wrap(self.d_fix + self.c * u + self.f * s - T, T)
            # the line's draw comes first, so a run without line noise keeps its detector draws
            if p.line_noise:
                e += p.line_noise * self.rng.standard_normal()
            jitter = p.noise * self.rng.standard_normal() if p.noise else 0.0
            self.error.append(e)
            self.late[k + 1] = e + p.offset + jitter > 0
            self.qlate[k + 2] = not (self.inputs.q_trim and 4 * q + p.trim_overhead < T)
        else:
            self.error.append(math.nan)
            self.late[k + 1] = True
            self.qlate[k + 2] = True

        # measure pass: p0(P) runs the replica, p0(P + 1) samples, p0(P + 2) has the codes
        if self.pass_cycle is not None:
            P = self.pass_cycle
            if k == P - 1:
                self.pass_done = False
            if k == P:
                self.replica = self.run
                self.passes += 1
            if k == P + 1:
                c = measure_code(T, u, self.d_rep, p.d_samp) if self.replica else None
                self.c_ovf = c is None
                if c is None:
                    self.overflows += 1
                else:
                    self.c_code = c
                self.loads.append((P + 2, c, CENTRE, None))
            if k == P + 2:
                self.pass_done = True

        # rtm latches each decision on a falling edge of its own count before ckdiv rises
        if self.is_ckdiv(k + p.pd_capture):
            self.pd_late = self.late.pop(k, True)
        if self.is_ckdiv(k + p.qd_capture):
            self.qd_late = self.qlate.pop(k, True)
        self.late.pop(k - DIVIDE, None)
        self.qlate.pop(k - DIVIDE, None)

        # pgen's run flop, taken on the falling edge
        self.run_next = self.inputs.run_req and not self.stby_sync
        self.n += 1


# LOGIC

class Search:
    """Bang-bang search of one code: steps of 4, 2 and 1 until the third reversal of
    the vote, which steps by 1 and starts tracking, then one step by the majority of
    three fresh votes."""

    def __init__(self):
        self.reversals = 0
        self.last = 0
        self.votes = []

    @property
    def tracking(self):
        return self.reversals >= len(ACQUIRE_STEPS)

    def vote(self, late):
        direction = -1 if late else 1
        if not self.tracking:
            if self.last and direction != self.last:
                self.reversals += 1
            self.last = direction
            return direction * ACQUIRE_STEPS[min(self.reversals, len(ACQUIRE_STEPS) - 1)]
        self.votes.append(direction)
        if len(self.votes) < VOTES:
            return 0
        majority = 1 if sum(self.votes) > 0 else -1
        self.votes = []
        return majority


class Window:
    """The code after each of the last six steps, with a flag for a step that carried
    (fine code) or ended at a limit (q_off)."""

    def __init__(self):
        self.codes = deque(maxlen=WINDOW)
        self.flags = deque(maxlen=WINDOW)

    def record(self, code, flag=False):
        self.codes.append(code)
        self.flags.append(flag)

    @property
    def settled(self):
        return (len(self.codes) == WINDOW and not any(self.flags)
                and max(self.codes) - min(self.codes) <= SPAN)


class Logic:
    """smd_ctrl, one ckdiv edge a call, with its register block.

    The loop acts on the registers as they were before the edge, and a register write
    takes effect at the edge, except the forced pass, which acts on the edge of its write.
    The votes act on the edge that takes them; stby_sync, pass_done, c_code and c_ovf
    are registered at the port and act one edge later.
    """

    def __init__(self, p):
        self.p = p

        # registers
        self.q_en, self.override = True, False
        self.ovr_c, self.ovr_f, self.ovr_q = 0, CENTRE, 0
        self.nf = p.nf
        self.ovf_seen = False

        # sequence and codes
        self.state = START
        self.pass_repeated = False
        self.coarse, self.fine = 0, 0
        self.q_off = p.q_off_start
        self.timer = 0
        self.fine_locked = self.lock = False
        self.cal_fail = False
        self.run_after, self.last_direction = 0, 0
        self.fine_search, self.trim_search = Search(), Search()
        self.fine_window, self.trim_window = Window(), Window()
        self.carries = 0

        self.out = LogicOutputs(f_th=0)
        self.port = None              # core outputs of the previous edge

    # register port

    def write(self, address, data):
        data &= 0xFFFF
        if address == CTRL:
            released = self.override and not data & CTRL_OVERRIDE
            self.q_en = bool(data & CTRL_Q_EN)
            self.override = bool(data & CTRL_OVERRIDE)
            # in any state, so that no vote from before the override steers the trim from OVR_Q
            if released:
                self.trim_search, self.trim_window = Search(), Window()
        elif address == OVR_C:
            self.ovr_c = data & 31
        elif address == OVR_F and data <= LOADS:
            self.ovr_f = data
        elif address == OVR_Q:
            self.ovr_q = (data & 63) - (data & 64)
        elif address == NF_REG and 1 <= data <= SECTION_STEPS:
            self.nf = data
        elif address == STATUS and data & STATUS_OVF_SEEN:
            self.ovf_seen = False

    def read(self, address):
        values = {
            CTRL: self.q_en | self.override << 2,
            OVR_C: self.ovr_c,
            OVR_F: self.ovr_f,
            OVR_Q: self.ovr_q & 127,
            NF_REG: self.nf,
            STATUS: (self.lock | self.trim_done << 1 | self.cal_fail << 2 | self.state << 3
                     | self.ovf_seen << 6),
            CODES: self.coarse | self.fine << 5,
            QCODE: self.out.q_code | (self.q_off & 127) << 8,
        }
        return values.get(address, 0)

    @property
    def trim_done(self):
        return self.trim_window.settled

    # codes

    def _q_code_of(self, c, f, q_off=None):
        units, steps = quadrature_code(c, f, self.nf, self.q_off if q_off is None else q_off)
        return units << 4 | steps

    def _set_codes(self, c, f, q_off, c_load, force=False):
        """New codes for the core; upd toggles when a code changes or when forced."""
        out = self.out
        q_code = self._q_code_of(c, f, q_off)
        self.q_off = q_off
        if (c, f, q_code) == (self.coarse, self.fine, out.q_code) and not force:
            return
        out.c_ld = c_load
        self.coarse, self.fine = c, f
        out.c_set = c
        out.f_th = thermometer(f)
        out.q_code = q_code
        out.upd = not out.upd

    def _override_codes(self, force):
        self._set_codes(self.ovr_c, self.ovr_f, self.ovr_q, c_load=True, force=force)
        # q_off now comes from OVR_Q, which the trim never judged
        self.trim_window = Window()

    def _restart_fine(self):
        self.fine_search, self.fine_window = Search(), Window()
        self.fine_locked = self.lock = False
        self.run_after = self.timer = 0

    def _clear_lock(self):
        self.fine_locked = self.lock = False
        self.run_after = 0

    def _request(self):
        self.state = MEASURE
        self.out.meas_req = True
        self._clear_lock()

    # sequence

    def edge(self, core, write=None):
        """One rising edge of ckdiv with the core's outputs and an optional register
        write (address, data)."""
        out = self.out
        force_pass = write is not None and write[0] == CTRL and bool(write[1] & CTRL_MEASURE)
        port, self.port = self.port, core
        requested = out.meas_req
        out.meas_req = False
        self._sequence(core, port, requested, force_pass)
        out.run_req = out.q_trim = True
        if write is not None:
            self.write(*write)
        if port is not None:
            self.ovf_seen |= port.c_ovf
        out.q_en = self.q_en

    def _sequence(self, core, port, requested, force_pass):
        state = self.state
        if state == START:
            if port is None:
                return
            if port.stby_sync:
                self.state = STANDBY
            else:
                self._request()
            return

        # the port taken on the edge of a request can hold pass_done from an earlier pass
        if state == MEASURE:
            if port.stby_sync:
                self.state = STANDBY
            elif port.pass_done and not requested:
                if port.c_ovf and not self.pass_repeated:
                    self.pass_repeated = True
                    self.state = START
                    return
                self.pass_repeated = False
                self._restart_fine()
                if self.override:
                    self.state = OVERRIDE
                    self._override_codes(force=True)
                else:
                    self.state = ACQUIRE
                    self._set_codes(port.c_code, CENTRE, self.q_off, c_load=False)
            return

        if state == STANDBY:
            if not port.stby_sync:
                self.state = MEASURE
            return

        if state == OVERRIDE:
            if port.stby_sync:
                self.state = STANDBY
            elif not self.override:
                self.state = ACQUIRE
                self._restart_fine()
            else:
                self._override_codes(force=False)
            return

        if port.stby_sync:
            self.state = STANDBY
            self._clear_lock()
        elif self.override:
            self.state = OVERRIDE
            self._clear_lock()
            self._override_codes(force=True)
        elif force_pass:
            self._request()
        else:
            self._vote(core)

    def _vote(self, core):
        """Votes of both detectors. The edge that asks for a new pass moves no code and
        keeps both searches as they were."""
        fine_search, trim_search = deepcopy(self.fine_search), deepcopy(self.trim_search)
        fine_window, trim_window = deepcopy(self.fine_window), deepcopy(self.trim_window)

        step = fine_search.vote(core.pd_late)
        c, f, carried = self.coarse, self.fine, False
        for _ in range(abs(step)):
            c, f, carry = fine_step(c, f, 1 if step > 0 else -1, self.nf)
            carried |= carry
        if step:
            fine_window.record(f, carried)

        trim = trim_search.vote(core.qd_late)
        q_off = self.q_off
        if trim:
            total = self.q_off + trim
            at_end = not Q_OFF_MIN < total < Q_OFF_MAX
            q_off = min(max(total, Q_OFF_MIN), Q_OFF_MAX)
            trim_window.record(q_off, at_end)

        run_after, last_direction = self.run_after, self.last_direction
        lost = False
        if step and self.fine_locked:
            direction = 1 if step > 0 else -1
            run_after = run_after + 1 if run_after and direction == last_direction else 1
            last_direction = direction
            lost = run_after == LOSS_RUN
        timed_out = (not self.fine_locked and not fine_window.settled
                     and self.timer == TIMEOUT - 1)
        if lost or timed_out:
            self._request()
            return

        self.fine_search, self.trim_search = fine_search, trim_search
        self.fine_window, self.trim_window = fine_window, trim_window
        self.run_after, self.last_direction = run_after, last_direction
        if trim and at_end:
            self.cal_fail = True
        self.carries += carried
        if not self.fine_locked:
            self.timer += 1
        self.fine_locked |= fine_window.settled
        self.lock |= fine_window.settled and trim_window.settled
        self.state = TRACK if fine_search.tracking else ACQUIRE
        self._set_codes(c, f, q_off, c_load=c != self.coarse)


# LOOP

class Loop:
    """Core and logic, one reference cycle a step. Register writes are given by the
    reference cycle of the ckdiv edge that takes them."""

    def __init__(self, p, core=None, logic=None, held_edges=0):
        self.p = p
        self.core = core or Core(p)
        self.logic = logic or Logic(p)
        self.writes = {}
        self.locked = []
        # ckdiv edges at the start that the logic does not see (a preset deck's first edge)
        self.held_edges = held_edges

    @property
    def n(self):
        return self.core.n

    def write(self, cycle, address, data):
        self.writes.setdefault(cycle, []).append((address, data))

    def cycle(self):
        core, logic = self.core, self.logic
        k = core.n
        if core.is_ckdiv(k) and self.held_edges:
            if k in self.writes:
                raise ModelError(f"a register write at cycle {k}, an edge the logic does not see")
            self.held_edges -= 1
        elif core.is_ckdiv(k):
            writes = self.writes.pop(k, [None])
            logic.edge(core.outputs(), writes[0])
            for write in writes[1:]:
                logic.write(*write)
            core.apply(logic.out)
        core.cycle()
        self.locked.append(logic.lock)

    def run(self, cycles):
        for _ in range(cycles):
            self.cycle()

    def run_to_lock(self, limit):
        start = self.n
        while self.n < start + limit:
            self.cycle()
            if self.locked[-1]:
                return self.n - 1
        raise ModelError(f"no lock within {limit} cycles")

    @property
    def error(self):
        return np.array(self.core.error)

    @property
    def code(self):
        """c NF + f met by each pulse."""
        return np.array(self.core.coarse) * self.p.nf + np.array(self.core.fine)


def trim_point(p, c, f, nf=None):
    """Least q_off whose 4q + overhead reaches T, for the codes (c, f)."""
    nf = nf or p.nf
    for q_off in range(Q_OFF_MIN, Q_OFF_MAX + 1):
        if 4 * section_delay(p, *quadrature_code(c, f, nf, q_off)) + p.trim_overhead >= p.period:
            return q_off
    return Q_OFF_MAX


# RUNS

@dataclass
class ColdLock:
    cycles: int
    passes: int
    code: float


def cold_lock(p, limit=2000):
    """Reset at cycle 0 to the lock flag, the quadrature trim included."""
    loop = Loop(p)
    locked = loop.run_to_lock(limit)
    return ColdLock(locked, loop.core.passes, float(loop.code[locked]))


@dataclass
class Relock:
    error8: float          # at reference edge 8, in coarse units
    error350: float        # at reference edge 350, in fine steps
    loop: Loop


def _logic_at(p, state, c, f, q_off):
    """Logic in state with the codes (c, f) sent to the core and its trim settled at q_off."""
    logic = Logic(p)
    logic.state = state
    logic.coarse, logic.fine, logic.q_off = c, f, q_off
    logic.trim_search.reversals = len(ACQUIRE_STEPS)
    for _ in range(WINDOW):
        logic.trim_window.record(q_off)
    out = logic.out
    out.run_req = True
    out.c_set, out.f_th = c, thermometer(f)
    out.q_code = logic._q_code_of(c, f)
    logic.port = CoreOutputs(True, True, c, False, True, state == STANDBY)
    return logic


def standby_loop(p, c, f, q_off):
    """A loop held in standby with the codes (c, f) and a settled trim at q_off."""
    logic = _logic_at(p, STANDBY, c, f, q_off)
    core = Core(p, c=c, f=f, q_code=logic.out.q_code, standby=True, reset=False)
    core.inputs = replace(logic.out)
    return Loop(p, core, logic)


def preset_loop(p, c, f, q_off):
    """The loop as the transistor deck starts it: the logic leaves reset in fine
    acquisition at (c, f) with the trim tracking at q_off, and the core's registers
    already hold the codes. The logic does not see the first ckdiv edge, which comes
    before any pulse has reached a detector (smd_ctrl_cosim, held first edge), so its
    first vote falls on the second."""
    logic = _logic_at(p, ACQUIRE, c, f, q_off)
    logic.out.q_trim = True
    core = Core(p, c=c, f=f, q_code=logic.out.q_code, reset=False)
    core.run = core.run_next = True
    core.inputs = replace(logic.out)
    return Loop(p, core, logic, held_edges=PRESET_HELD_EDGES)


def entry_plant(p, entry_f):
    """Delays drifted, path and replica alike, until the loop sits in lock at fine code
    entry_f of the coarse code c that a fresh pass of p gives. Returns them and c."""
    T, u, s = p.period, p.unit, p.fine_step
    c = measure_code(T, u, p.d_rep, p.d_samp)
    if c is None:
        raise ModelError("a fresh pass finds no pulse in the line")
    flip = (T - p.offset - p.d_fix - c * u) / s
    shift = (flip - min(max(entry_f + 0.5, 0.5), LOADS - 0.5)) * s
    return replace(p, d_fix=p.d_fix + shift, d_rep=p.d_rep + shift), c


def relock(p, drift, entry_f=CENTRE, cycles=400):
    """Standby exit with the delays drifted by drift coarse units during standby.

    Before standby the loop sat in lock at f = entry_f (see entry_plant). stby falls
    just after reference edge 0, the latest instant that the edge's synchroniser
    misses, and edges are counted from there.
    """
    entry, entry_c = entry_plant(p, entry_f)
    drifted = replace(entry, d_fix=entry.d_fix + drift * p.unit,
                      d_rep=entry.d_rep + drift * p.unit)
    loop = standby_loop(drifted, entry_c, entry_f, trim_point(entry, entry_c, entry_f))
    loop.cycle()
    loop.core.stby = False
    loop.run(cycles)
    for edge in (8, 350):
        if edge >= len(loop.core.error) or np.isnan(loop.core.error[edge]):
            raise ModelError(f"no output edge at reference cycle {edge} "
                             f"(exit latency {p.exit_latency}, {cycles} cycles)")
    return Relock(loop.core.error[8] / p.unit, loop.core.error[350] / p.fine_step, loop)


def relock_sweep(p, drifts=np.arange(-2.5, 2.51, 0.5), entry_codes=(0, CENTRE, LOADS)):
    """Worst relock errors over drift, entry f and the phase of stby against ckdiv."""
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


def settle_cycles(code, start, end, window):
    """Cycles from start until the code stays inside the span of its last window cycles."""
    final = code[end - window:end]
    outside = np.flatnonzero((code[start:end] < final.min()) | (code[start:end] > final.max()))
    return int(outside[-1]) + 1 if outside.size else 0


def step_response(p, step=10.0, cycles=600, limit=2000):
    """Lock from reset, hold for a lock window, then lengthen the output path by step ps.

    The replica does not see the step, so a measure pass started by loss of lock
    keeps the step's error.
    """
    loop = Loop(p)
    loop.run_to_lock(limit)
    loop.run(WINDOW * TRACK_PERIOD)

    start = loop.n
    before = loop.code[start - WINDOW * TRACK_PERIOD:start].mean()
    passes = loop.core.passes
    loop.core.d_fix += step
    loop.run(cycles)

    code = loop.code
    end = loop.n
    after = code[end - WINDOW * TRACK_PERIOD:end].mean()
    return StepResponse(settle_cycles(code, start, end, WINDOW * TRACK_PERIOD),
                        float(after - before), loop.core.passes - passes, start, loop)


@dataclass
class Drift:
    worst: float           # largest phase error after the first lock, fine steps
    carries: int
    passes: int


def drift_ramp(p, rate, cycles=4000, limit=2000):
    """Path and replica delays ramp by rate ps per 1000 cycles after the first lock."""
    loop = Loop(p)
    loop.run_to_lock(limit)
    start = loop.n
    carries, passes = loop.logic.carries, loop.core.passes
    for _ in range(cycles):
        loop.core.d_fix += rate / 1000
        loop.core.d_rep += rate / 1000
        loop.cycle()
    errors = loop.error[start + 1:]
    errors = errors[~np.isnan(errors)]
    return Drift(float(np.abs(errors).max() / p.fine_step), loop.logic.carries - carries,
                 loop.core.passes - passes)


# COMMAND LINE

def _value(field, text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{field.name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{field.name}: '{text}' is not a finite number")
    if field.type in (int, "int"):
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
    if p.noise:
        print(f"# model with {_format(p.noise)} ps rms of detector noise, seed {p.seed}")
    if p.line_noise:
        print(f"# model with {_format(p.line_noise)} ps rms of output edge jitter, seed {p.seed}")
    if not (p.noise or p.line_noise):
        print("# noiseless model: detector noise 0 ps rms, decisions deterministic")
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
