// One closed loop of smd_ctrl around the behavioural core, with protocol checks and lock figures.
`timescale 1ps/1fs

module smd_loop #(
    parameter real T        = 250.0,
    parameter real U        = 14.0,
    parameter real S        = 1.3,
    parameter real D_FIX    = 86.75,
    parameter real D_REP    = -1.0,
    parameter real D_SAMP   = 10.0,
    parameter real OFFSET   = 0.0,
    parameter real NOISE    = 0.0,
    parameter int  PASS_DELAY = 0,
    parameter int  EMPTY_PASSES = 0,
    parameter bit  PRESET   = 1'b0,
    parameter int  PRESET_C = 12,
    parameter int  PRESET_F = 8,
    parameter int  NF       = 11,
    parameter int  Q_OFF    = 0,
    parameter int  MAX_CYCLES = 2000,
    parameter bit  PLUSARGS = 1'b0
) (
    output bit  done,
    output bit  lock_held,
    output int  lock_cycle,          // reference cycles from start
    output int  ran_cycles,          // reference cycles from start
    output real mean_error_ps,       // over the dither period after lock
    output int  code_start,          // c NF + f
    output real start_error,         // ps
    output int  code_lock,
    output int  c_measured,          // -1 before the first pass
    output int  c_final,
    output int  f_final,
    output int  carries_up,
    output int  carries_down,
    output int  errors
);

    localparam int START_CYCLE = 8;     // first ckdiv edge with rstn high
    localparam int DITHER = 48;         // two tracking steps of three ckdiv

    localparam logic [1:0] MEASURE_STATE = 2'd1;
    localparam logic [1:0] ACQUIRE_STATE = 2'd2;
    localparam logic [1:0] TRACK_STATE   = 2'd3;

    logic        ckdiv, rstn;
    logic        pd_late, qd_late, c_ovf, pass_done, stby_sync;
    logic [4:0]  c_code;
    logic        meas_req, run_req, c_ld, upd, q_en, q_trim, lock;
    logic [4:0]  c_set, coarse, fine;
    logic [15:0] f_th;
    logic [7:0]  q_code;
    logic [1:0]  state;

    int  cycle, c_now, f_now, passes, bad_codes;
    real error_ps;

    smd_ctrl #(
        .PRESET(PRESET), .PRESET_C(PRESET_C), .PRESET_F(PRESET_F), .NF(NF), .Q_OFF(Q_OFF)
    ) dut (.*);

    core_beh #(
        .T(T), .U(U), .S(S), .NF(NF), .D_FIX(D_FIX), .D_REP(D_REP), .D_SAMP(D_SAMP),
        .OFFSET(OFFSET), .NOISE(NOISE), .PASS_DELAY(PASS_DELAY), .EMPTY_PASSES(EMPTY_PASSES),
        .C_INIT(PRESET ? PRESET_C : 0), .F_INIT(PRESET ? PRESET_F : 8),
        .PLUSARGS(PLUSARGS)
    ) core (.*);

    // CHECKS

    task automatic fail(input string message);
        errors++;
        if (errors <= 5)
            $display("%m: cycle %0d: %s", cycle, message);
    endtask

    function automatic int ones(input logic [15:0] code);
        int n = 0;
        for (int i = 0; i < 16; i++)
            n += code[i];
        return n;
    endfunction

    function automatic logic [7:0] expected_q(input int c, input int f);
        int q_steps, units;
        q_steps = (c * NF + f) / 4 + Q_OFF;
        if (q_steps < 0)
            return 8'd0;
        if (q_steps >= 16 * NF)
            return {4'd15, 4'(NF - 1)};
        units = q_steps / NF;
        return {4'(units), 4'(q_steps - units * NF)};
    endfunction

    logic       last_upd;
    logic [2:0] vote_history;
    int         acquire_votes;
    bit         step_down;
    int         edge_index, last_toggle, last_c, last_f;
    logic [1:0] last_state;

    // Sampled on the falling edge of ckdiv, when the logic's outputs of the last edge are settled.
    always @(negedge ckdiv) begin
        if (rstn === 1'b1 && cycle >= START_CYCLE) begin
            edge_index++;
            vote_history = {vote_history[1:0], pd_late};
            acquire_votes = (last_state == ACQUIRE_STATE) ? acquire_votes + 1 : 0;
            if (last_state == ACQUIRE_STATE && acquire_votes >= 2 &&
                (vote_history[0] != vote_history[1]) != (state == TRACK_STATE))
                fail($sformatf("acquisition ends on votes %b", vote_history[1:0]));
            if (last_state == ACQUIRE_STATE && acquire_votes < 2 && state != ACQUIRE_STATE)
                fail("acquisition ends on its first vote");
            if ((^{meas_req, run_req, c_ld, c_set, f_th, q_code, upd, q_en, q_trim, lock, state}) === 1'bx)
                fail("unknown output");
            else begin
                if (f_th != 16'((32'd1 << ones(f_th)) - 1) || ones(f_th) != fine)
                    fail($sformatf("f_th %b is not a thermometer of %0d", f_th, fine));
                if (upd != last_upd) begin
                    if (q_code != expected_q(coarse, fine))
                        fail($sformatf("q_code %h for c %0d f %0d", q_code, coarse, fine));
                    if (state == TRACK_STATE && last_state == TRACK_STATE && edge_index - last_toggle != 3)
                        fail($sformatf("tracking step after %0d ckdiv", edge_index - last_toggle));
                    if (state == ACQUIRE_STATE && last_state == ACQUIRE_STATE && edge_index - last_toggle != 1)
                        fail($sformatf("acquisition step after %0d ckdiv", edge_index - last_toggle));
                    if (last_state >= ACQUIRE_STATE) begin
                        step_down = (coarse != last_c) ? (coarse < last_c) : (fine < last_f);
                        if (last_state == ACQUIRE_STATE && step_down != pd_late)
                            fail("acquisition step against the vote");
                        if (last_state == TRACK_STATE && step_down != ($countones(vote_history) >= 2))
                            fail($sformatf("tracking step against the votes %b", vote_history));
                        if (c_ld && coarse == last_c + 1) begin
                            carries_up++;
                            if (last_f != 16 || fine != 17 - NF)
                                fail($sformatf("carry up from f %0d to f %0d", last_f, fine));
                        end else if (c_ld && coarse == last_c - 1) begin
                            carries_down++;
                            if (last_f != 0 || fine != NF - 1)
                                fail($sformatf("carry down from f %0d to f %0d", last_f, fine));
                        end else if (c_ld || coarse != last_c)
                            fail($sformatf("coarse move %0d to %0d, c_ld %b", last_c, coarse, c_ld));
                        else if (fine - last_f != 1 && last_f - fine != 1)
                            fail($sformatf("fine move %0d to %0d", last_f, fine));
                    end
                    if (last_state == MEASURE_STATE && c_measured < 0)
                        c_measured = coarse;
                    last_toggle = edge_index;
                    last_c      = coarse;
                    last_f      = fine;
                end
                if (meas_req && state != MEASURE_STATE)
                    fail("meas_req outside the measure state");
                if (!run_req)
                    fail("run_req low after reset");
                last_upd   = upd;
                last_state = state;
            end
        end
    end

    // RUN

    initial begin
        real sum;
        int  held;
        rstn         = 1'b0;
        done         = 1'b0;
        lock_held    = 1'b0;
        lock_cycle   = -1;
        mean_error_ps = 0.0;
        c_measured   = -1;
        carries_up   = 0;
        carries_down = 0;
        errors       = 0;
        edge_index   = 0;
        acquire_votes = 0;
        last_toggle  = -100;
        last_upd     = 1'b0;
        last_state   = 2'd0;
        last_c       = PRESET ? PRESET_C : 0;
        last_f       = PRESET ? PRESET_F : 8;

        wait (cycle == START_CYCLE - 1);
        #(core.t / 4.0);
        rstn = 1'b1;
        wait (cycle == START_CYCLE);
        #1;
        code_start  = c_now * NF + f_now;
        start_error = error_ps;

        while (lock !== 1'b1 && cycle < START_CYCLE + MAX_CYCLES) begin
            @(cycle);
            #1;
        end

        if (lock === 1'b1) begin
            lock_cycle = cycle - START_CYCLE;
            code_lock = c_now * NF + f_now;
            sum  = 0.0;
            held = 0;
            repeat (DITHER) begin
                @(cycle);
                #1;
                sum += error_ps;
                if (lock === 1'b1)
                    held++;
            end
            mean_error_ps = sum / DITHER;
            lock_held = (held == DITHER);
            if (!lock_held)
                fail($sformatf("lock dropped in %0d of %0d cycles after it was asserted", DITHER - held, DITHER));
        end else
            fail("no lock");

        c_final    = c_now;
        f_final    = f_now;
        ran_cycles = cycle - START_CYCLE;
        if (bad_codes != 0)
            fail($sformatf("%0d loads of malformed codes", bad_codes));
        done = 1'b1;
    end

endmodule
