import json
import math
import os

import cocotb
import numpy as np

from harness import Bench, plant
from smd import model
from smd.model import CTRL, CTRL_OVERRIDE, CTRL_Q_EN, NF_REG, OVR_C, OVR_F, OVR_Q

DITHER = 2 * model.TRACK_PERIOD


def preset_codes(p, step):
    """The c of a fresh pass, and the f whose delay lies nearest to step ps past the
    point where the output edge meets the reference, carried into c when out of range."""
    c = model.measure_code(p.period, p.unit, p.d_rep, p.d_samp)
    if c is None:
        raise ValueError("a fresh pass finds no pulse in the line")
    f = round((p.period + step - p.d_fix - c * p.unit) / p.fine_step)
    while f > model.LOADS:
        f -= p.nf
        c += 1
    while f < 0:
        f += p.nf
        c -= 1
    if not 0 <= c < model.UNITS:
        raise ValueError(f"no preset code: c = {c}")
    return c, f


@cocotb.test()
async def settle(dut):
    fit = json.loads(os.environ["SETTLE_FIT"])
    step = fit.pop("step")
    limit = fit.pop("max_cycles")
    p = plant(**fit)
    c, f = preset_codes(p, step)
    q_off = model.trim_point(p, c, f)

    # override start from the preset codes, then release into acquisition
    bench = Bench(dut, "settle")
    await bench.reset(p)
    for address, data in ((NF_REG, p.nf), (OVR_C, c), (OVR_F, f), (OVR_Q, q_off & 127),
                          (CTRL, CTRL_Q_EN | CTRL_OVERRIDE)):
        await bench.write(address, data)
    await bench.run_until(lambda record: record["state"] == model.OVERRIDE, 4)
    await bench.run(1)
    start = (await bench.write(CTRL, CTRL_Q_EN))["cycle"]
    start_error = bench.core.error[start]
    if not math.isfinite(start_error):
        raise ValueError("no output edge at the start of the settling run")
    start_code = bench.core.coarse[start] * p.nf + bench.core.fine[start]

    record = await bench.run_until(lambda record: record["lock"] == 1, limit // model.DIVIDE)
    figures = {"preset_c": c, "preset_f": f, "preset_q_off": q_off,
               "start_error_ps": round(start_error, 3)}
    held = False
    if record is not None:
        locked = record["cycle"]
        code = bench.core.coarse[locked] * p.nf + bench.core.fine[locked]
        held = True
        for _ in range(DITHER // model.DIVIDE):
            held &= (await bench.edge())["lock"] == 1
        mean = float(np.mean(bench.core.error[locked + 1:locked + 1 + DITHER]))
        figures.update(settle_cycles=locked - start, code_move_steps=code - start_code,
                       static_phase_error_ps=round(abs(mean), 3),
                       static_phase_error_signed_ps=round(mean, 3))
    figures.update(lock_held=int(held), final_c=bench.core.c, final_f=bench.core.f,
                   ref_cycles=bench.core.n - start,
                   protocol_errors=bench.mismatches + bench.unknown + bench.core.bad_loads)
    if bench.first_mismatch:
        figures["first_mismatch"] = bench.first_mismatch
    with open(os.environ["SETTLE_RESULTS"], "w") as stream:
        json.dump(figures, stream)
