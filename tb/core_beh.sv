// Behavioural SMD core for the logic benches: real-valued delays, one decision per ckdiv.
`timescale 1ps/1fs

module core_beh #(
    parameter real T       = 250.0,
    parameter real U       = 14.0,
    parameter real S       = 1.3,
    parameter int  NF      = 11,
    parameter real D_FIX   = 60.0,
    parameter real D_REP   = -1.0,    // negative: centred replica, D_FIX + D_SAMP + (16 - NF) S / 2
    parameter real D_SAMP  = 10.0,
    parameter real OFFSET  = 0.0,
    parameter real NOISE   = 0.0,     // rms of the detector's input-referred noise, ps
    parameter int  PASS_DELAY = 0,    // extra reference cycles before rtm starts a requested pass
    parameter int  EMPTY_PASSES = 0,  // first passes that find no pulse in the line
    parameter int  C_INIT  = 0,
    parameter int  F_INIT  = 8,
    parameter bit  PLUSARGS = 1'b0
) (
    output logic        ckdiv,
    output logic        pd_late,
    output logic        qd_late,
    output logic [4:0]  c_code,
    output logic        c_ovf,
    output logic        pass_done,
    output logic        stby_sync,

    input  logic        meas_req,
    input  logic        run_req,
    input  logic        c_ld,
    input  logic [4:0]  c_set,
    input  logic [15:0] f_th,
    input  logic [7:0]  q_code,
    input  logic        upd,
    input  logic        q_en,
    input  logic        q_trim,

    output int          cycle,          // reference cycle of the last ck_r edge
    output real         error_ps,       // tree end minus input for the pulse of this cycle
    output int          c_now,
    output int          f_now,
    output int          passes,
    output int          bad_codes
);

    real t, u, s, d_fix, d_rep, d_samp, offset, noise;
    int  nf, c_init, f_init, pass_delay;
    int  seed = 1;

    // PARAMETERS

    initial begin
        t      = T;
        u      = U;
        s      = S;
        nf     = NF;
        d_fix  = D_FIX;
        d_rep  = D_REP;
        d_samp = D_SAMP;
        offset = OFFSET;
        noise  = NOISE;
        pass_delay = PASS_DELAY;
        c_init = C_INIT;
        f_init = F_INIT;
        if (PLUSARGS) begin
            void'($value$plusargs("T=%f", t));
            void'($value$plusargs("u=%f", u));
            void'($value$plusargs("s=%f", s));
            void'($value$plusargs("NF=%d", nf));
            void'($value$plusargs("D_fix=%f", d_fix));
            void'($value$plusargs("D_rep=%f", d_rep));
            void'($value$plusargs("d_samp=%f", d_samp));
            void'($value$plusargs("offset=%f", offset));
            void'($value$plusargs("noise=%f", noise));
            void'($value$plusargs("seed=%d", seed));
            void'($value$plusargs("c=%d", c_init));
            void'($value$plusargs("f=%d", f_init));
        end
        if (d_rep < 0.0)
            d_rep = d_fix + d_samp + (16 - nf) * s / 2.0;
    end

    // HELPERS

    function automatic int ones(input logic [15:0] code);
        int n = 0;
        for (int i = 0; i < 16; i++)
            n += code[i];
        return n;
    endfunction

    function automatic bit is_thermometer(input logic [15:0] code);
        return $isunknown(code) ? 1'b0 : (code == 16'((32'd1 << ones(code)) - 1));
    endfunction

    // STATE

    int   c_reg, f_reg;              // code registers
    int   c_pulse, f_pulse;          // codes met by this cycle's p0
    logic upd_meta, upd_sync, ldt_follow;
    logic meas_meta, meas_sync, meas_seen;
    logic run_meta, run_sync;
    int   pass_cycle;
    bit   late_hist [0:1];

    function automatic real delay(input int c, input int f);
        return d_fix + c * u + f * s;
    endfunction

    // REFERENCE CYCLES

    // Each step runs at a ck_r rising edge, before ckdiv rises in the same time step, so the
    // logic's outputs are seen as they were before that edge, as after a real clock-to-output delay.
    initial begin
        ckdiv     = 1'b0;
        pd_late   = 1'b0;
        qd_late   = 1'b0;
        c_ovf     = 1'b0;
        pass_done = 1'b1;
        stby_sync = 1'b0;
        cycle     = -1;
        passes    = 0;
        bad_codes = 0;
        upd_meta  = 1'b0;
        upd_sync  = 1'b0;
        ldt_follow = 1'b0;
        meas_meta = 1'b0;
        meas_sync = 1'b0;
        meas_seen = 1'b0;
        run_meta  = 1'b0;
        run_sync  = 1'b0;
        pass_cycle = -10;
        late_hist[0] = 1'b0;
        late_hist[1] = 1'b0;
        #0;
        c_reg  = c_init;
        f_reg  = f_init;
        c_code = 5'(c_init);
        c_pulse = c_reg;
        f_pulse = f_reg;

        forever begin
            cycle = cycle + 1;

            // p0 of this cycle meets the registers as loaded so far
            c_pulse  = c_reg;
            f_pulse  = f_reg;
            c_now    = c_pulse;
            f_now    = f_pulse;
            error_ps = delay(c_pulse, f_pulse) - t;

            // sapd compares this ck_r edge with the tree end of the previous pulse, which
            // stays low (late) while pgen is stopped
            late_hist[1] = late_hist[0];
            late_hist[0] = !run_sync || (error_ps + noise * $dist_normal(seed, 0, 1000) / 1000.0 > offset);
            run_sync = run_meta;
            run_meta = (run_req === 1'b1);

            // upd synchroniser, then the load on the trailing edge of pm, ready for the next p0
            upd_sync = upd_meta;
            upd_meta = upd;
            if (upd_sync === ~ldt_follow) begin
                ldt_follow = upd_sync;
                if (!is_thermometer(f_th) || $isunknown(c_ld) || (c_ld && $isunknown(c_set)))
                    bad_codes = bad_codes + 1;
                else begin
                    f_reg = ones(f_th);
                    if (c_ld) begin
                        c_reg  = c_set;
                        c_code = c_set;
                    end
                end
            end

            // measure pass: request synchronised, pass, sample, load
            meas_sync = meas_meta;
            meas_meta = meas_req;
            if (meas_sync === 1'b1 && !meas_seen)
                pass_cycle = cycle + 1 + pass_delay;
            meas_seen = (meas_sync === 1'b1);
            if (cycle == pass_cycle + 1) begin
                int c_meas;
                c_meas = $floor((t - d_rep + d_samp) / u);
                passes = passes + 1;
                if (!run_sync || passes <= EMPTY_PASSES || c_meas < 0 || c_meas > 31)
                    c_ovf = 1'b1;
                else begin
                    c_ovf  = 1'b0;
                    c_reg  = c_meas;
                    c_code = 5'(c_meas);
                end
                f_reg = 8;
            end
            if (cycle == pass_cycle + 2)
                pass_done = 1'b1;

            if (cycle % 8 == 0)
                ckdiv = 1'b1;
            if (cycle % 8 == 4)
                ckdiv = 1'b0;

            #(t / 2.0);

            // falling edge of ck_r
            if (cycle == pass_cycle - 1)
                pass_done = 1'b0;
            if (cycle % 8 == 7)
                pd_late = late_hist[1];

            #(t / 2.0);
        end
    end

endmodule
