// Self-checking testbench of smd_ctrl closed around the behavioural core, one loop per case.
`timescale 1ps/1fs

module smd_ctrl_tb;

    localparam int  NF         = 11;
    localparam real U          = 14.0;
    localparam real S          = 1.3;
    localparam real S_EXACT    = U / NF;      // carry cases: a carry moves the delay by exactly one step
    localparam int  LOCK_LIMIT = 400;         // reference cycles from reset to lock

    int failures = 0;
    int cases    = 0;

    // Lock is expected at coarse code c with f dithering on the two codes around the
    // point where the tree end crosses the detector offset.
    task automatic judge(input string name, input bit done, input bit lock_held, input int lock_cycle,
                         input real mean_error, input int c_measured, input int c_final, input int f_final,
                         input int carries_up, input int carries_down, input int passes, input int errors,
                         input real t, input real u, input real s, input real d_fix, input real offset,
                         input int passes_expect, input int c_meas_expect, input int c_expect,
                         input int up_expect, input int down_expect);
        real   crossing;
        int    f_low;
        string misses;
        crossing = (t + offset - d_fix - c_expect * u) / s;
        f_low    = $floor(crossing);
        misses   = "";
        cases++;
        if (!done)
            misses = {misses, " not finished;"};
        if (errors != 0)
            misses = {misses, $sformatf(" %0d protocol errors;", errors)};
        if (!lock_held)
            misses = {misses, " lock not held;"};
        if (lock_cycle < 0 || lock_cycle > LOCK_LIMIT)
            misses = {misses, $sformatf(" lock after %0d cycles;", lock_cycle)};
        if (passes != passes_expect)
            misses = {misses, $sformatf(" %0d measure passes, expected %0d;", passes, passes_expect)};
        if (c_meas_expect >= 0 && c_measured != c_meas_expect)
            misses = {misses, $sformatf(" measured c %0d, expected %0d;", c_measured, c_meas_expect)};
        if (c_final != c_expect || (f_final != f_low && f_final != f_low + 1))
            misses = {misses, $sformatf(" final (%0d, %0d), expected (%0d, %0d or %0d);",
                                        c_final, f_final, c_expect, f_low, f_low + 1)};
        if (carries_up != up_expect || carries_down != down_expect)
            misses = {misses, $sformatf(" carries %0d up %0d down, expected %0d and %0d;",
                                        carries_up, carries_down, up_expect, down_expect)};
        if (mean_error - offset > s || offset - mean_error > s)
            misses = {misses, $sformatf(" mean error %.2f ps;", mean_error)};
        if (misses == "")
            $display("case %-20s pass   lock at %0d cycles, mean error %.2f ps", name, lock_cycle, mean_error);
        else begin
            failures++;
            $display("case %-20s MISS  %s", name, misses);
        end
    endtask

`define LOOP(inst, t, u, s, d_fix, d_samp, offset, preset, preset_c, preset_f, q_off, noise = 0.0, pass_delay = 0, empty = 0) \
    smd_loop #(.T(t), .U(u), .S(s), .D_FIX(d_fix), .D_SAMP(d_samp), .OFFSET(offset), .PRESET(preset), \
               .NOISE(noise), .PASS_DELAY(pass_delay), .EMPTY_PASSES(empty), \
               .PRESET_C(preset_c), .PRESET_F(preset_f), .NF(NF), .Q_OFF(q_off), \
               .MAX_CYCLES(2 * LOCK_LIMIT)) inst ();

`define JUDGE(inst, name, t, u, s, d_fix, offset, pass_count, c_meas, c_expect, up, down) \
    judge(name, inst.done, inst.lock_held, inst.lock_cycle, inst.mean_error_ps, inst.c_measured, \
          inst.c_final, inst.f_final, inst.carries_up, inst.carries_down, inst.core.passes, inst.errors, \
          t, u, s, d_fix, offset, pass_count, c_meas, c_expect, up, down);

    // COLD LOCK
    // The centred replica is D_FIX + D_SAMP + (16 - NF) S / 2, 100 ps at 4 GHz. The
    // quadrature offsets of cold_3g and preset_early check the code in and below its range.

    `LOOP(cold_4g,      250.0,  U,    S,    86.75,  10.0, 0.0, 0, 0, 8, 0)
    `LOOP(cold_3g,      333.33, U,    S,    86.75,  10.0, 0.0, 0, 0, 8, 5)
    `LOOP(cold_slow,    250.0,  21.0, 1.95, 130.1,  15.0, 0.0, 0, 0, 8, 0)
    `LOOP(cold_offset,  250.0,  U,    S,    86.75,  10.0, 1.5, 0, 0, 8, 0)

    // Fast lines and a large quadrature offset, so the quadrature code saturates.
    `LOOP(cold_fast,    250.0,  9.8,  0.91, 60.7,   7.0,  0.0, 0, 0, 8, 127)

    // Detector noise of 0.5 ps rms, so the three votes of a tracking step can differ, an rtm
    // that starts the requested pass six reference cycles late, and a first pass that finds
    // no pulse (c_ovf), so the pass must be repeated.
    `LOOP(noisy_4g,     250.0,  U,    S,    86.75,  10.0, 0.0, 0, 0, 8, 0, 0.5)
    `LOOP(late_pass,    250.0,  U,    S,    86.75,  10.0, 0.0, 0, 0, 8, 0, 0.0, 6)
    `LOOP(empty_pass,   250.0,  U,    S,    86.75,  10.0, 0.0, 0, 0, 8, 0, 0.0, 0, 1)

    // ENDS OF THE FINE RANGE
    // Crossings at f = 0.5 and 15.5 of c = 11.

    `LOOP(fine_low,     250.0,  U, S_EXACT, 250.0 - 11 * U - 0.5 * S_EXACT,  10.0, 0.0, 1, 11, 6, 0)
    `LOOP(fine_high,    250.0,  U, S_EXACT, 250.0 - 11 * U - 15.5 * S_EXACT, 10.0, 0.0, 1, 11, 10, 0)

    // FORCED CARRIES
    // Crossings at f = 17.5 and -1.5 of c = 11, so the loop must carry once.

    `LOOP(carry_up,     250.0,  U, S_EXACT, 250.0 - 11 * U - 17.5 * S_EXACT, 10.0, 0.0, 1, 11, 12, 0)
    `LOOP(carry_down,   250.0,  U, S_EXACT, 250.0 - 11 * U + 1.5 * S_EXACT,  10.0, 0.0, 1, 11, 4, 0)

    // PRESET 10 PS FROM LOCK
    // The crossing of cold_4g is f = 7.1 at c = 11, so (11, 15) is 10.25 ps late and
    // (10, 10) is 10.25 ps early.

    `LOOP(preset_late,  250.0,  U,    S,    86.75,  10.0, 0.0, 1, 11, 15, 0)
    `LOOP(preset_early, 250.0,  U,    S,    86.75,  10.0, 0.0, 1, 10, 10, -40)

    initial begin
        wait (cold_4g.done && cold_3g.done && cold_slow.done && cold_offset.done && cold_fast.done &&
              noisy_4g.done && late_pass.done && empty_pass.done &&
              fine_low.done && fine_high.done && carry_up.done && carry_down.done &&
              preset_late.done && preset_early.done);

        `JUDGE(cold_4g,      "cold_4g",      250.0,  U,    S,    86.75, 0.0, 1, 11, 11, 0, 0)
        `JUDGE(cold_3g,      "cold_3g",      333.33, U,    S,    86.75, 0.0, 1, 17, 17, 0, 0)
        `JUDGE(cold_slow,    "cold_slow",    250.0,  21.0, 1.95, 130.1, 0.0, 1,  5, 5, 0, 0)
        `JUDGE(cold_offset,  "cold_offset",  250.0,  U,    S,    86.75, 1.5, 1, 11, 11, 0, 0)
        `JUDGE(cold_fast,    "cold_fast",    250.0,  9.8,  0.91, 60.7,  0.0, 1, 19, 19, 0, 0)
        `JUDGE(noisy_4g,     "noisy_4g",     250.0,  U,    S,    86.75, 0.0, 1, 11, 11, 0, 0)
        `JUDGE(late_pass,    "late_pass",    250.0,  U,    S,    86.75, 0.0, 1, 11, 11, 0, 0)
        `JUDGE(empty_pass,   "empty_pass",   250.0,  U,    S,    86.75, 0.0, 2, 11, 11, 0, 0)
        `JUDGE(fine_low,     "fine_low",     250.0,  U, S_EXACT, 250.0 - 11 * U - 0.5 * S_EXACT,  0.0, 0, -1, 11, 0, 0)
        `JUDGE(fine_high,    "fine_high",    250.0,  U, S_EXACT, 250.0 - 11 * U - 15.5 * S_EXACT, 0.0, 0, -1, 11, 0, 0)
        `JUDGE(carry_up,     "carry_up",     250.0,  U, S_EXACT, 250.0 - 11 * U - 17.5 * S_EXACT, 0.0, 0, -1, 12, 1, 0)
        `JUDGE(carry_down,   "carry_down",   250.0,  U, S_EXACT, 250.0 - 11 * U + 1.5 * S_EXACT,  0.0, 0, -1, 10, 0, 1)
        `JUDGE(preset_late,  "preset_late",  250.0,  U,    S,    86.75, 0.0, 0, -1, 11, 0, 0)
        `JUDGE(preset_early, "preset_early", 250.0,  U,    S,    86.75, 0.0, 0, -1, 11, 1, 0)

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
