import json
import os
from dataclasses import replace
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from smd import model
from smd.model import Core, Logic, LogicOutputs

ROOT = Path(__file__).resolve().parents[1]
PLANT = ROOT / "tests" / "cases" / "plant_tt.txt"
RESET_NF = 11          # NF register after reset
HALF = 1000            # half a ckdiv period in the simulator, ps

# outputs compared with the model's logic on every edge
COMPARED = ("state", "coarse", "fine", "q_off", "lock", "trim_done", "cal_fail",
            "meas_req", "run_req", "q_code", "f_th", "upd", "q_en", "q_trim")


def plant(**changes):
    """Plant parameters of the typical corner, with changes."""
    p = model.read_params(model.read_params_file(PLANT))
    return replace(p, **changes)


def signed7(value):
    return (value & 63) - (value & 64)


class CaseFailed(Exception):
    pass


class Bench:
    """smd_ctrl closed around the model's core, with the model's logic run beside it on
    the same core outputs. One ckdiv edge advances the core by eight reference cycles."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = 0
        self.misses = []
        self.notes = []
        self.mismatches = 0
        self.first_mismatch = None
        self.unknown = 0
        self.edges = 0
        self.stby_schedule = {}
        self.plant_changes = {}       # reference cycle -> callable(core)
        self.records = []
        self.windows = {}             # name -> (first, last) rising edge of ckdiv, ps

    # CHECKS

    def check(self, label, condition, detail=""):
        self.checks += 1
        if not condition:
            self.misses.append(f"{label}" + (f" ({detail})" if detail else ""))
        return bool(condition)

    def note(self, text):
        self.notes.append(text)

    def window(self, name, first, last):
        """Activity window from the edge of record first to that of record last, for the
        flow's power figures."""
        self.windows[name] = (first["time"], last["time"])

    def finish(self):
        """Close the case: agreement with the model and the protocol counts become checks."""
        self.check("agrees with the model's logic", self.mismatches == 0,
                   f"{self.mismatches} edges differ, first {self.first_mismatch}")
        self.check("no unknown output", self.unknown == 0, f"{self.unknown} edges")
        self.check("every code load well formed", self.core.bad_loads == 0,
                   f"{self.core.bad_loads} malformed")
        record = {"case": self.name, "finished": True, "checks": self.checks,
                  "misses": self.misses, "notes": self.notes, "windows": self.windows}
        results = os.environ.get("LOGIC_RESULTS")
        if results:
            with open(results, "a") as stream:
                stream.write(json.dumps(record) + "\n")
        if self.misses:
            raise CaseFailed("; ".join(self.misses))

    # RESET

    async def reset(self, p, core=None):
        """Reset the logic with the core as given (or powered up from p)."""
        dut = self.dut
        self.p = p
        self.core = core or Core(p, c=0, f=0)
        self.model = Logic(replace(p, nf=RESET_NF, q_off_start=0))
        self.records = []
        self.stby_schedule = {}
        self.plant_changes = {}
        dut.rstn.value = 0
        dut.ckdiv.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self._drive(self.core.outputs())
        for _ in range(2):
            await Timer(HALF, "ps")
            dut.ckdiv.value = 1
            await Timer(HALF, "ps")
            dut.ckdiv.value = 0
        await Timer(HALF // 2, "ps")
        dut.rstn.value = 1
        await Timer(HALF // 2, "ps")
        self.edges = 0

    def _drive(self, outputs):
        dut = self.dut
        dut.pd_late.value = int(outputs.pd_late)
        dut.qd_late.value = int(outputs.qd_late)
        dut.c_code.value = outputs.c_code
        dut.c_ovf.value = int(outputs.c_ovf)
        dut.pass_done.value = int(outputs.pass_done)
        dut.stby_sync.value = int(outputs.stby_sync)

    # ONE EDGE

    def _value(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            return None
        return int(value)

    def rtl(self):
        names = COMPARED + ("c_ld", "c_set")
        values = {name: self._value(name) for name in names}
        if values["q_off"] is not None:
            values["q_off"] = signed7(values["q_off"])
        return values

    def model_values(self):
        logic = self.model
        out = logic.out
        return {"state": logic.state, "coarse": logic.coarse, "fine": logic.fine,
                "q_off": logic.q_off, "lock": int(logic.lock), "trim_done": int(logic.trim_done),
                "cal_fail": int(logic.cal_fail), "meas_req": int(out.meas_req),
                "run_req": int(out.run_req), "q_code": out.q_code, "f_th": out.f_th,
                "upd": int(out.upd), "q_en": int(out.q_en), "q_trim": int(out.q_trim)}

    async def edge(self, write=None):
        """One rising edge of ckdiv, an optional register write (address, data) taken on it,
        then eight reference cycles of the core."""
        dut = self.dut
        core = self.core
        inputs = core.outputs()
        if write is not None:
            dut.reg_we.value = 1
            dut.reg_addr.value = write[0]
            dut.reg_wdata.value = write[1] & 0xFFFF
        await Timer(HALF, "ps")
        dut.ckdiv.value = 1
        rise = get_sim_time("ps")
        await Timer(HALF // 2, "ps")
        dut.reg_we.value = 0

        rtl = self.rtl()
        self.model.edge(inputs, write)
        expected = self.model_values()
        if any(value is None for value in rtl.values()):
            self.unknown += 1
        differing = [name for name in COMPARED if rtl[name] != expected[name]]
        if differing:
            self.mismatches += 1
            if self.first_mismatch is None:
                self.first_mismatch = (f"edge {self.edges} cycle {core.n}: "
                                       + ", ".join(f"{name} {rtl[name]} against {expected[name]}"
                                                   for name in differing))

        # the core takes the logic's outputs, the RTL's, not the model's
        if None not in rtl.values():
            core.apply(LogicOutputs(
                meas_req=bool(rtl["meas_req"]), run_req=bool(rtl["run_req"]),
                c_ld=bool(rtl["c_ld"]), c_set=rtl["c_set"], f_th=rtl["f_th"],
                q_code=rtl["q_code"], upd=bool(rtl["upd"]), q_en=bool(rtl["q_en"]),
                q_trim=bool(rtl["q_trim"])))
        self.records.append(dict(rtl, cycle=core.n, edge=self.edges, time=rise, inputs=inputs))
        for _ in range(model.DIVIDE):
            k = core.n
            if k in self.stby_schedule:
                core.stby = self.stby_schedule.pop(k)
            if k in self.plant_changes:
                self.plant_changes.pop(k)(core)
            core.cycle()

        await Timer(HALF // 2, "ps")
        dut.ckdiv.value = 0
        self._drive(core.outputs())
        self.edges += 1
        return self.records[-1]

    async def run(self, edges):
        for _ in range(edges):
            await self.edge()

    async def run_until(self, condition, limit):
        """Edges until condition(record) holds; the record, or None at the limit."""
        for _ in range(limit):
            record = await self.edge()
            if condition(record):
                return record
        return None

    async def write(self, address, data):
        return await self.edge((address, data))

    async def read(self, address):
        """Combinational read of a register, checked against the model's."""
        self.dut.reg_addr.value = address
        await Timer(1, "ps")
        value = self._value("reg_rdata")
        expected = self.model.read(address)
        self.check(f"reg {address} reads as the model's", value == expected,
                   f"read {value}, model {expected}")
        return value

    # FIGURES

    def lock_edges(self):
        return [record["edge"] for record in self.records if record["lock"] == 1]
