// Sequencer, fine-tune loop, quadrature trim and register block of the SMD deskew loop.
`timescale 1ps/1ps

// Bang-bang search of one code, shared by the fine loop and the quadrature trim.
module smd_search (
    input  logic            ckdiv,
    input  logic            rstn,
    input  logic            restart,     // fresh votes, steps of 4 again
    input  logic            take,        // keep this edge's vote
    input  logic            late,
    output logic [1:0]      step,        // each output for a vote of 0 and of 1
    output logic [1:0]      down,
    output logic [1:0][2:0] size,
    output logic [1:0]      turning      // third reversal, tracking from the next vote
);

    logic [1:0] reversals;          // 3 is tracking
    logic       have_vote;
    logic       last_late;
    logic [1:0] votes;
    logic [1:0] late_votes;

    logic [1:0][1:0] reversals_next;
    logic [1:0]      have_vote_next, last_late_next;
    logic [1:0][1:0] votes_next, late_votes_next;
    logic            tracking;

    assign tracking = reversals == 2'd3;

    // VOTE
    // Acquisition steps by 4, 2, then 1 as reversals are seen. Tracking steps by one on the
    // majority of three fresh votes. Both votes are worked out from the registers alone, and
    // the decision picks one at the end, because it arrives late in the ckdiv cycle.
    always @(*) begin
        for (int vote = 0; vote < 2; vote++) begin
            step[vote]            = 1'b0;
            down[vote]            = 1'(vote);
            size[vote]            = 3'd1;
            turning[vote]         = 1'b0;
            reversals_next[vote]  = reversals;
            have_vote_next[vote]  = have_vote;
            last_late_next[vote]  = last_late;
            votes_next[vote]      = votes;
            late_votes_next[vote] = late_votes;

            if (!tracking) begin
                step[vote]           = 1'b1;
                have_vote_next[vote] = 1'b1;
                last_late_next[vote] = 1'(vote);
                if (have_vote && 1'(vote) != last_late) begin
                    reversals_next[vote] = reversals + 1'b1;
                    if (reversals == 2'd2) begin
                        turning[vote]         = 1'b1;
                        votes_next[vote]      = '0;
                        late_votes_next[vote] = '0;
                    end
                end
                case (reversals_next[vote])
                    2'd0:    size[vote] = 3'd4;
                    2'd1:    size[vote] = 3'd2;
                    default: size[vote] = 3'd1;
                endcase
            end else if (votes == 2'd2) begin
                step[vote]            = 1'b1;
                down[vote]            = (late_votes + vote) >= 2;
                votes_next[vote]      = '0;
                late_votes_next[vote] = '0;
            end else begin
                votes_next[vote]      = votes + 1'b1;
                late_votes_next[vote] = late_votes + 2'(vote);
            end
        end
    end

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            reversals  <= '0;
            have_vote  <= 1'b0;
            last_late  <= 1'b0;
            votes      <= '0;
            late_votes <= '0;
        end else if (restart) begin
            reversals  <= '0;
            have_vote  <= 1'b0;
            votes      <= '0;
            late_votes <= '0;
        end else if (take) begin
            reversals  <= reversals_next[late];
            have_vote  <= have_vote_next[late];
            last_late  <= last_late_next[late];
            votes      <= votes_next[late];
            late_votes <= late_votes_next[late];
        end
    end

endmodule

module smd_ctrl (
    input  logic        ckdiv,
    input  logic        rstn,

    input  logic        pd_late,
    input  logic        qd_late,
    input  logic [4:0]  c_code,
    input  logic        c_ovf,
    input  logic        pass_done,
    input  logic        stby_sync,

    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,

    output logic        meas_req,
    output logic        run_req,
    output logic        c_ld,
    output logic [4:0]  c_set,
    output logic [15:0] f_th,
    output logic [7:0]  q_code,
    output logic        upd,
    output logic        q_en,
    output logic        q_trim,

    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic        trim_done,
    output logic        cal_fail,
    output logic [2:0]  state,
    output logic [4:0]  coarse,
    output logic [4:0]  fine,
    output logic [6:0]  q_off
);

    localparam logic [2:0] START    = 3'd0;
    localparam logic [2:0] MEASURE  = 3'd1;
    localparam logic [2:0] ACQUIRE  = 3'd2;
    localparam logic [2:0] TRACK    = 3'd3;
    localparam logic [2:0] STANDBY  = 3'd4;
    localparam logic [2:0] OVERRIDE = 3'd5;

    localparam logic [3:0] ADDR_CTRL   = 4'd0;
    localparam logic [3:0] ADDR_OVR_C  = 4'd1;
    localparam logic [3:0] ADDR_OVR_F  = 4'd2;
    localparam logic [3:0] ADDR_OVR_Q  = 4'd3;
    localparam logic [3:0] ADDR_NF     = 4'd4;
    localparam logic [3:0] ADDR_STATUS = 4'd5;
    localparam logic [3:0] ADDR_CODES  = 4'd6;
    localparam logic [3:0] ADDR_QCODE  = 4'd7;

    localparam int F_CENTRE      = 8;
    localparam int F_TOP         = 16;
    localparam int C_TOP         = 31;
    localparam int HISTORY       = 6;    // steps seen by the lock and trim-done rules
    localparam int SPAN          = 3;    // widest settled span, in steps
    localparam int LOSS_RUN      = 6;    // steps in one direction that lose lock
    localparam int TIMEOUT       = 160;  // ckdiv edges from a pass to fine lock
    localparam int Q_LOW         = -64;
    localparam int Q_HIGH        = 63;
    localparam int SECTION_STEPS = 11;   // step codes a quadrature section decodes (top NF)

    // HELPERS

    function automatic logic [15:0] thermometer(input logic [4:0] count);
        logic [15:0] code;
        for (int i = 0; i < 16; i++)
            code[i] = (i < count);
        return code;
    endfunction

    // Units are found by comparison against every multiple of NF, so no divider is built.
    function automatic logic [7:0] quadrature_decode(input logic [9:0] total,
                                                     input logic [4:0] steps_per_unit,
                                                     input logic signed [6:0] offset);
        logic signed [9:0] q_steps;
        logic        [3:0] units;
        logic        [8:0] remainder;
        q_steps = $signed({2'b00, total[9:2]}) + offset;
        units   = '0;
        for (int k = 1; k < 16; k++)
            if (q_steps >= $signed(10'(k * steps_per_unit)))
                units = 4'(k);
        if (q_steps < 0)
            return 8'd0;
        if (q_steps >= $signed(10'(16 * steps_per_unit)))
            return {4'd15, 4'(steps_per_unit - 1'b1)};
        remainder = 9'(q_steps) - 9'(units * steps_per_unit);
        return {units, remainder[3:0]};
    endfunction

    function automatic logic [7:0] quadrature_code(input logic [4:0] c, input logic [4:0] f,
                                                   input logic [4:0] steps_per_unit,
                                                   input logic signed [6:0] offset);
        logic [9:0] total;
        total = c * steps_per_unit + f;
        return quadrature_decode(total, steps_per_unit, offset);
    endfunction

    // k * NF - offset for k = 0 to 16, so that a code is decoded without adding the offset
    // first or multiplying the units by NF after.
    function automatic logic [16:0][10:0] unit_thresholds(input logic [4:0] steps_per_unit,
                                                         input logic signed [6:0] offset);
        logic [16:0][10:0] threshold;
        for (int k = 0; k < 17; k++)
            threshold[k] = 11'(k * steps_per_unit) - 11'(offset);
        return threshold;
    endfunction

    // Same result as quadrature_decode with the thresholds of the same NF and offset.
    function automatic logic [7:0] quadrature_fast(input logic [9:0] total,
                                                   input logic [4:0] steps_per_unit,
                                                   input logic [16:0][10:0] threshold);
        logic signed [10:0] shifted;
        logic        [3:0]  units;
        logic        [10:0] remainder;
        shifted = $signed({3'b000, total[9:2]});
        units   = '0;
        for (int k = 1; k < 16; k++)
            if (shifted >= $signed(threshold[k]))
                units = 4'(k);
        if (shifted < $signed(threshold[0]))
            return 8'd0;
        if (shifted >= $signed(threshold[16]))
            return {4'd15, 4'(steps_per_unit - 1'b1)};
        remainder = shifted - threshold[units];
        return {units, remainder[3:0]};
    endfunction

    // True when quadrature_fast would not give code. The units of code pick their own threshold
    // ahead of the total, so one subtraction tells both the units and the remainder apart.
    function automatic logic quadrature_differs(input logic [9:0] total,
                                                input logic [4:0] steps_per_unit,
                                                input logic [16:0][10:0] threshold,
                                                input logic [7:0] code);
        logic signed [10:0] shifted, above;
        logic        [10:0] own;
        shifted = $signed({3'b000, total[9:2]});
        own     = threshold[code[7:4]];
        above   = shifted - own;
        if (shifted < $signed(threshold[0]))
            return code != 8'd0;
        if (shifted >= $signed(threshold[16]))
            return code != {4'd15, 4'(steps_per_unit - 1'b1)};
        return !(above >= 0 && above < $signed({6'd0, steps_per_unit})
                 && above[3:0] == code[3:0]);
    endfunction

    // A multiple step is taken one step at a time, so that a carry and its wrap by NF can fall
    // anywhere inside it. Returns {coarse, fine, carry}.
    function automatic logic [10:0] ring_shift(input logic [4:0] c, input logic [4:0] f,
                                               input logic [4:0] steps_per_unit,
                                               input logic to_down, input logic [2:0] count);
        logic carry;
        carry = 1'b0;
        for (int i = 0; i < 4; i++) begin
            if (i < count) begin
                if (to_down) begin
                    if (f != 0) begin
                        f = f - 1'b1;
                    end else if (c != 0) begin
                        c     = c - 1'b1;
                        f     = steps_per_unit - 1'b1;
                        carry = 1'b1;
                    end
                end else begin
                    if (f != F_TOP) begin
                        f = f + 1'b1;
                    end else if (c != C_TOP) begin
                        c     = c + 1'b1;
                        f     = 5'(F_TOP + 1) - steps_per_unit;
                        carry = 1'b1;
                    end
                end
            end
        end
        return {c, f, carry};
    endfunction

    // True when new and every value of old lie within SPAN of each other, given that the old
    // values already do. Same as the spread of all of them being at most SPAN.
    function automatic logic within_span(input logic signed [7:0] new_value,
                                         input logic [HISTORY-2:0][7:0] old);
        logic ok;
        logic signed [8:0] difference;
        ok = 1'b1;
        for (int i = 0; i < HISTORY - 1; i++) begin
            difference = 9'(new_value) - 9'($signed(old[i]));
            if (difference > SPAN || difference < -SPAN)
                ok = 1'b0;
        end
        return ok;
    endfunction

    function automatic logic spread_ok(input logic [HISTORY-2:0][7:0] values);
        logic signed [7:0] low, high;
        low  = $signed(values[0]);
        high = low;
        for (int i = 1; i < HISTORY - 1; i++) begin
            if ($signed(values[i]) < low)  low  = $signed(values[i]);
            if ($signed(values[i]) > high) high = $signed(values[i]);
        end
        return 9'(high) - 9'(low) <= SPAN;
    endfunction

    // REGISTERS

    logic [4:0]        nf;
    logic              override;
    logic [4:0]        override_c;
    logic [4:0]        override_f;
    logic signed [6:0] override_q;
    logic              ovf_seen;
    logic              pass_repeated;   // a pass ended with c_ovf since the last one taken

    logic signed [6:0] trim_offset;

    // fine loop
    logic        fine_locked;
    logic [2:0]  loss_run;
    logic        loss_down;
    logic [7:0]  timeout_count;

    logic [HISTORY-1:0][4:0] fine_history;
    logic [HISTORY-1:0] fine_history_carry;
    logic [HISTORY-1:0] fine_history_valid;

    // trim
    logic [HISTORY-1:0][6:0] trim_history;
    logic [HISTORY-1:0] trim_history_end;
    logic [HISTORY-1:0] trim_history_valid;

    assign c_set = coarse;
    assign q_off = trim_offset;

    // REGISTER PORT

    logic write_ctrl, write_ovr_c, write_ovr_f, write_ovr_q, write_nf, write_status;
    logic force_pass;
    logic release_override;

    // Blocks with part-selects use always @(*), since Icarus warns on them inside always_comb
    // and the warning on stderr stops the Tcl scripts that compile this file.
    always @(*) begin
        write_ctrl       = reg_we && reg_addr == ADDR_CTRL;
        write_ovr_c      = reg_we && reg_addr == ADDR_OVR_C;
        write_ovr_f      = reg_we && reg_addr == ADDR_OVR_F && reg_wdata <= 16'(F_TOP);
        write_ovr_q      = reg_we && reg_addr == ADDR_OVR_Q;
        write_nf         = reg_we && reg_addr == ADDR_NF && reg_wdata >= 16'd1
                           && reg_wdata <= 16'(SECTION_STEPS);
        write_status     = reg_we && reg_addr == ADDR_STATUS;
        force_pass       = write_ctrl && reg_wdata[1];
        release_override = write_ctrl && override && !reg_wdata[2];
    end

    always_comb begin
        case (reg_addr)
            ADDR_CTRL:   reg_rdata = {13'd0, override, 1'b0, q_en};
            ADDR_OVR_C:  reg_rdata = {11'd0, override_c};
            ADDR_OVR_F:  reg_rdata = {11'd0, override_f};
            ADDR_OVR_Q:  reg_rdata = {9'd0, override_q};
            ADDR_NF:     reg_rdata = {11'd0, nf};
            ADDR_STATUS: reg_rdata = {9'd0, ovf_seen, state, cal_fail, trim_done, lock};
            ADDR_CODES:  reg_rdata = {6'd0, fine, coarse};
            ADDR_QCODE:  reg_rdata = {1'b0, trim_offset, q_code};
            default:     reg_rdata = '0;
        endcase
    end

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            q_en       <= 1'b1;
            override   <= 1'b0;
            override_c <= '0;
            override_f <= 5'(F_CENTRE);
            override_q <= '0;
            nf         <= 5'd11;
            ovf_seen   <= 1'b0;
        end else begin
            if (write_ctrl) begin
                q_en     <= reg_wdata[0];
                override <= reg_wdata[2];
            end
            if (write_ovr_c) override_c <= reg_wdata[4:0];
            if (write_ovr_f) override_f <= reg_wdata[4:0];
            if (write_ovr_q) override_q <= reg_wdata[6:0];
            if (write_nf)    nf         <= reg_wdata[4:0];
            if (c_ovf)
                ovf_seen <= 1'b1;
            else if (write_status && reg_wdata[6])
                ovf_seen <= 1'b0;
        end
    end

    // SETTLED HISTORIES

    function automatic logic fine_settled(input logic [HISTORY-1:0][4:0] values,
                                          input logic [HISTORY-1:0] carry,
                                          input logic [HISTORY-1:0] valid);
        logic [4:0] low, high;
        low  = values[0];
        high = values[0];
        for (int i = 1; i < HISTORY; i++) begin
            if (values[i] < low)  low  = values[i];
            if (values[i] > high) high = values[i];
        end
        return &valid && !(|carry) && (high - low <= SPAN);
    endfunction

    function automatic logic trim_settled(input logic [HISTORY-1:0][6:0] values,
                                          input logic [HISTORY-1:0] at_end,
                                          input logic [HISTORY-1:0] valid);
        logic signed [7:0] low, high, width;
        low  = 8'($signed(values[0]));
        high = low;
        for (int i = 1; i < HISTORY; i++) begin
            if (8'($signed(values[i])) < low)  low  = 8'($signed(values[i]));
            if (8'($signed(values[i])) > high) high = 8'($signed(values[i]));
        end
        width = high - low;
        return &valid && !(|at_end) && (width <= SPAN);
    endfunction

    assign trim_done = trim_settled(trim_history, trim_history_end, trim_history_valid);

    // NEXT STATE
    // The late inputs (pd_late, qd_late, stby_sync, pass_done) pick the next state last. Every
    // result that does not depend on them is worked out from the registers first: both searches
    // for either vote, the ring shifter and the trim clamp for either vote, and the quadrature
    // code for each pair of votes. Sixteen copies of the sequence then run on constants in
    // place of the late inputs, and the inputs select one copy.

    typedef struct packed {
        logic [2:0]              state;
        logic                    meas_req;
        logic                    clear_lock;
        logic                    take_pass;
        logic                    repeat_pass;
        logic                    restart_fine;
        logic                    restart_trim;
        logic                    voting;
        logic                    accept;
        logic                    to_override;   // next state is OVERRIDE
        logic                    load_codes;
        logic                    reload;        // codes change, or a load is forced
        logic [4:0]              coarse;
        logic [4:0]              fine;
        logic [6:0]              trim_offset;
        logic [7:0]              q_code;
        logic                    c_ld;
        logic [2:0]              loss_run;
        logic                    loss_down;
        logic [HISTORY-1:0][4:0] fine_history;
        logic [HISTORY-1:0]      fine_history_carry;
        logic [HISTORY-1:0]      fine_history_valid;
        logic [HISTORY-1:0][6:0] trim_history;
        logic [HISTORY-1:0]      trim_history_end;
        logic [HISTORY-1:0]      trim_history_valid;
        logic                    trim_at_end;
        logic                    fine_settled;
        logic                    trim_settled;
    } next_t;

    next_t next_copy [16];
    next_t chosen;

    // SEARCHES

    logic [1:0]      fine_step, fine_down, fine_turning;
    logic [1:0][2:0] fine_size;
    logic [1:0]      trim_step, trim_down;
    logic [1:0][2:0] trim_size;

    smd_search fine_search (
        .ckdiv, .rstn, .restart(chosen.restart_fine), .take(chosen.accept), .late(pd_late),
        .step(fine_step), .down(fine_down), .size(fine_size), .turning(fine_turning)
    );

    smd_search trim_search (
        .ckdiv, .rstn, .restart(chosen.restart_trim), .take(chosen.accept), .late(qd_late),
        .step(trim_step), .down(trim_down), .size(trim_size), .turning()
    );

    // RESULTS FROM THE REGISTERS

    logic              voting_state;
    logic [9:0]        total;                   // coarse * NF + fine
    logic [9:0]        total_top;
    logic              settled_held, trim_settled_held;
    logic [31:0][9:0]  multiple;                // c * NF
    logic [9:0]        pass_total;
    logic [16:0][10:0] pass_threshold;
    logic [7:0]        q_pass, q_override;
    logic              pass_differs, override_differs;

    logic [1:0][4:0]   shift_coarse, shift_fine;
    logic [1:0]        shift_carry, shift_moved, coarse_moved;
    logic [1:0][9:0]   vote_total;
    logic [1:0]        settled_stepped;

    logic signed [7:0] sum;
    logic [1:0][6:0]   clamp_offset;
    logic [1:0]        clamp_end;
    logic [1:0][6:0]   vote_offset;
    logic [1:0]        trim_settled_stepped;

    logic [1:0][16:0][10:0] vote_threshold;
    logic [3:0][7:0]   q_vote;                  // fine vote * 2 + trim vote
    logic [3:0]        q_vote_differs;

    logic [HISTORY-2:0][7:0] fine_kept, trim_kept;
    logic                    fine_kept_spread, trim_kept_spread;

    always @(*) begin
        voting_state = (state == ACQUIRE || state == TRACK) && !override && !force_pass;

        // Each step of the ring shifter moves coarse * NF + fine by exactly one, and the
        // shifter stops only at 0 and at C_TOP * NF + F_TOP, so the code's total after a step
        // of any size is a clamped sum. This holds for fine up to F_TOP and NF from 1 to 17.
        total     = coarse * nf + fine;
        total_top = 10'(C_TOP) * nf + 10'(F_TOP);

        settled_held      = fine_settled(fine_history, fine_history_carry, fine_history_valid);
        trim_settled_held = trim_settled(trim_history, trim_history_end, trim_history_valid);
        for (int i = 0; i < HISTORY - 1; i++) begin
            fine_kept[i] = {3'd0, fine_history[i]};
            trim_kept[i] = 8'($signed(trim_history[i]));
        end
        fine_kept_spread = spread_ok(fine_kept);
        trim_kept_spread = spread_ok(trim_kept);

        // fine loop, for either vote
        for (int vote = 0; vote < 2; vote++) begin
            {shift_coarse[vote], shift_fine[vote], shift_carry[vote]} =
                ring_shift(coarse, fine, nf, fine_down[vote], fine_size[vote]);
            shift_moved[vote]  = shift_coarse[vote] != coarse || shift_fine[vote] != fine;
            coarse_moved[vote] = shift_coarse[vote] != coarse;

            if (!fine_step[vote])
                vote_total[vote] = total;
            else if (fine_down[vote])
                vote_total[vote] = total > 10'(fine_size[vote]) ? total - fine_size[vote] : '0;
            else
                vote_total[vote] = total_top - total > 10'(fine_size[vote])
                                   ? total + fine_size[vote] : total_top;

            settled_stepped[vote] = &fine_history_valid[HISTORY-2:0]
                                    && !(|fine_history_carry[HISTORY-2:0]) && !shift_carry[vote]
                                    && fine_kept_spread
                                    && within_span({3'd0, shift_fine[vote]}, fine_kept);
        end

        // trim clamp, for either vote
        for (int vote = 0; vote < 2; vote++) begin
            sum = trim_down[vote] ? 8'(trim_offset) - $signed({5'd0, trim_size[vote]})
                                  : 8'(trim_offset) + $signed({5'd0, trim_size[vote]});
            if (sum <= Q_LOW)
                clamp_offset[vote] = 7'(Q_LOW);
            else if (sum >= Q_HIGH)
                clamp_offset[vote] = 7'(Q_HIGH);
            else
                clamp_offset[vote] = sum[6:0];
            clamp_end[vote]   = (sum <= Q_LOW) || (sum >= Q_HIGH);
            vote_offset[vote] = trim_step[vote] ? clamp_offset[vote] : trim_offset;

            trim_settled_stepped[vote] = &trim_history_valid[HISTORY-2:0]
                                         && !(|trim_history_end[HISTORY-2:0]) && !clamp_end[vote]
                                         && trim_kept_spread
                                         && within_span(8'($signed(clamp_offset[vote])),
                                                        trim_kept);
        end

        // quadrature codes
        for (int vote = 0; vote < 2; vote++)
            vote_threshold[vote] = unit_thresholds(nf, vote_offset[vote]);
        for (int pair = 0; pair < 4; pair++) begin
            q_vote[pair]         = quadrature_fast(vote_total[pair / 2], nf,
                                                   vote_threshold[pair % 2]);
            q_vote_differs[pair] = quadrature_differs(vote_total[pair / 2], nf,
                                                      vote_threshold[pair % 2], q_code);
        end
        // c_code arrives late, so it picks its multiple of NF from a table
        for (int c = 0; c < 32; c++)
            multiple[c] = 10'(c) * 10'(nf);
        pass_total       = multiple[c_code] + 10'(F_CENTRE);
        pass_threshold   = unit_thresholds(nf, trim_offset);
        q_pass           = quadrature_fast(pass_total, nf, pass_threshold);
        pass_differs     = c_code != coarse || fine != 5'(F_CENTRE)
                           || quadrature_differs(pass_total, nf, pass_threshold, q_code);
        q_override       = quadrature_fast(10'(override_c) * 10'(nf) + 10'(override_f), nf,
                                           unit_thresholds(nf, override_q));
        override_differs = override_c != coarse || override_f != fine || q_override != q_code;
    end

    // SEQUENCE COPIES
    // Copy number {stby_sync, pass_done, pd_late, qd_late}

    for (genvar copy = 0; copy < 16; copy++) begin : sequence_copy
        localparam bit STANDBY_IN = (copy / 8) % 2;
        localparam bit PASS_DONE  = (copy / 4) % 2;
        localparam int FINE_VOTE  = (copy / 2) % 2;
        localparam int TRIM_VOTE  = copy % 2;

        next_t result;

        logic              fine_moves, fine_carry, trim_moves, loss_of_lock, timed_out;
        logic [4:0]        coarse_next, fine_next;
        logic signed [6:0] trim_offset_next;
        logic [2:0]        state_next;

        always @(*) begin
            result = '0;

            // SEQUENCE
            state_next          = state;
            result.restart_trim = release_override;

            case (state)
                START: begin
                    if (STANDBY_IN) begin
                        state_next = STANDBY;
                    end else begin
                        state_next      = MEASURE;
                        result.meas_req = 1'b1;
                    end
                end

                // Entered on the request edge or on the first edge after standby: a pass_done
                // seen there may be left from an earlier pass, so it is read from the next edge
                // on. A second empty pass in a row is taken with the c that edet kept, because
                // the lock point can still lie within reach of the fine loop at the bottom of
                // the code.
                MEASURE: begin
                    if (STANDBY_IN) begin
                        state_next = STANDBY;
                    end else if (PASS_DONE) begin
                        if (c_ovf && !pass_repeated) begin
                            state_next         = START;
                            result.repeat_pass = 1'b1;
                        end else begin
                            result.take_pass    = 1'b1;
                            result.restart_fine = 1'b1;
                            state_next          = override ? OVERRIDE : ACQUIRE;
                        end
                    end
                end

                ACQUIRE, TRACK: begin
                    if (STANDBY_IN) begin
                        state_next        = STANDBY;
                        result.clear_lock = 1'b1;
                    end else if (override) begin
                        state_next        = OVERRIDE;
                        result.clear_lock = 1'b1;
                    end else if (force_pass) begin
                        state_next        = MEASURE;
                        result.meas_req   = 1'b1;
                        result.clear_lock = 1'b1;
                    end
                end

                STANDBY: begin
                    if (!STANDBY_IN)
                        state_next = MEASURE;
                end

                OVERRIDE: begin
                    if (STANDBY_IN) begin
                        state_next = STANDBY;
                    end else if (!override) begin
                        state_next          = ACQUIRE;
                        result.restart_fine = 1'b1;
                    end
                end

                default: state_next = START;
            endcase

            // FINE STATE
            result.voting = voting_state && !STANDBY_IN;
            if (result.voting && fine_turning[FINE_VOTE])
                state_next = TRACK;

            // STEPS
            fine_moves       = result.voting && fine_step[FINE_VOTE];
            trim_moves       = result.voting && trim_step[TRIM_VOTE];
            fine_carry       = fine_moves && shift_carry[FINE_VOTE];
            coarse_next      = fine_moves ? shift_coarse[FINE_VOTE] : coarse;
            fine_next        = fine_moves ? shift_fine[FINE_VOTE] : fine;
            trim_offset_next = trim_moves ? clamp_offset[TRIM_VOTE] : trim_offset;
            result.trim_at_end = trim_moves && clamp_end[TRIM_VOTE];

            // LOSS OF LOCK AND TIME-OUT
            // Both look at the fine loop's own lock, so that a failed trim never restarts it.
            result.loss_run  = loss_run;
            result.loss_down = loss_down;
            loss_of_lock     = 1'b0;
            if (fine_moves && fine_locked) begin
                result.loss_down = fine_down[FINE_VOTE];
                result.loss_run  = (loss_run != 0 && loss_down == fine_down[FINE_VOTE])
                                   ? loss_run + 1'b1 : 3'd1;
                loss_of_lock     = result.loss_run == LOSS_RUN;
            end

            // HISTORIES
            result.fine_history       = fine_history;
            result.fine_history_carry = fine_history_carry;
            result.fine_history_valid = fine_history_valid;
            result.fine_settled       = settled_held;
            if (fine_moves) begin
                result.fine_history       = {fine_history[HISTORY-2:0], fine_next};
                result.fine_history_carry = {fine_history_carry[HISTORY-2:0], fine_carry};
                result.fine_history_valid = {fine_history_valid[HISTORY-2:0], 1'b1};
                result.fine_settled       = settled_stepped[FINE_VOTE];
            end

            result.trim_history       = trim_history;
            result.trim_history_end   = trim_history_end;
            result.trim_history_valid = trim_history_valid;
            result.trim_settled       = trim_settled_held;
            if (trim_moves) begin
                result.trim_history       = {trim_history[HISTORY-2:0], trim_offset_next};
                result.trim_history_end   = {trim_history_end[HISTORY-2:0], result.trim_at_end};
                result.trim_history_valid = {trim_history_valid[HISTORY-2:0], 1'b1};
                result.trim_settled       = trim_settled_stepped[TRIM_VOTE];
            end

            timed_out = result.voting && !fine_locked && !result.fine_settled
                        && timeout_count == 8'(TIMEOUT - 1);

            // The edge that asks for a new pass moves no code, so the pass meets no load from
            // the logic.
            result.accept = result.voting && !(loss_of_lock || timed_out);
            if (!result.accept && result.voting) begin
                state_next        = MEASURE;
                result.meas_req   = 1'b1;
                result.clear_lock = 1'b1;
                coarse_next       = coarse;
                fine_next         = fine;
                trim_offset_next  = trim_offset;
            end

            // CODES
            result.to_override = state_next == OVERRIDE;
            result.state       = state_next;
            result.load_codes  = result.take_pass || result.accept || result.to_override;
            result.c_ld        = c_ld;
            result.q_code      = q_code;
            if (result.to_override) begin
                result.coarse      = override_c;
                result.fine        = override_f;
                result.trim_offset = override_q;
                result.q_code      = q_override;
                // forced on the edge that enters OVERRIDE from a pass or from the fine loop
                result.reload      = override_differs || state != OVERRIDE;
                result.c_ld        = result.reload ? 1'b1 : c_ld;
            end else if (result.take_pass) begin
                result.coarse      = c_code;
                result.fine        = 5'(F_CENTRE);
                result.trim_offset = trim_offset;
                result.q_code      = q_pass;
                result.reload      = pass_differs;
                result.c_ld        = result.reload ? 1'b0 : c_ld;
            end else begin
                result.coarse      = coarse_next;
                result.fine        = fine_next;
                result.trim_offset = trim_offset_next;
                if (result.accept) begin
                    result.q_code = q_vote[FINE_VOTE * 2 + TRIM_VOTE];
                    result.reload = (fine_moves && shift_moved[FINE_VOTE])
                                    || q_vote_differs[FINE_VOTE * 2 + TRIM_VOTE];
                    result.c_ld   = result.reload ? fine_moves && coarse_moved[FINE_VOTE]
                                                  : c_ld;
                end
            end
        end

        assign next_copy[copy] = result;
    end

    assign chosen = next_copy[{stby_sync, pass_done, pd_late, qd_late}];

    // SEQUENCER AND CODES

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            state         <= START;
            meas_req      <= 1'b0;
            run_req       <= 1'b0;
            q_trim        <= 1'b0;
            coarse        <= '0;
            fine          <= '0;
            f_th          <= '0;
            q_code        <= '0;
            trim_offset   <= '0;
            c_ld          <= 1'b0;
            upd           <= 1'b0;
            pass_repeated <= 1'b0;
        end else begin
            state    <= chosen.state;
            meas_req <= chosen.meas_req;
            run_req  <= 1'b1;
            q_trim   <= 1'b1;
            if (chosen.repeat_pass)
                pass_repeated <= 1'b1;
            else if (chosen.take_pass)
                pass_repeated <= 1'b0;

            // Every code holds its value unless it is loaded, so the codes are written on every
            // edge and only the load toggles upd.
            coarse      <= chosen.coarse;
            fine        <= chosen.fine;
            f_th        <= thermometer(chosen.fine);
            q_code      <= chosen.q_code;
            trim_offset <= chosen.trim_offset;
            c_ld        <= chosen.c_ld;
            upd         <= upd ^ (chosen.load_codes && chosen.reload);
        end
    end

    // FINE LOOP AND LOCK

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            fine_locked        <= 1'b0;
            lock               <= 1'b0;
            loss_run           <= '0;
            loss_down          <= 1'b0;
            timeout_count      <= '0;
            fine_history_carry <= '0;
            fine_history_valid <= '0;
            fine_history       <= '0;
        end else if (chosen.restart_fine) begin
            fine_locked        <= 1'b0;
            lock               <= 1'b0;
            loss_run           <= '0;
            timeout_count      <= '0;
            fine_history_carry <= '0;
            fine_history_valid <= '0;
        end else if (chosen.clear_lock) begin
            fine_locked <= 1'b0;
            lock        <= 1'b0;
            loss_run    <= '0;
        end else if (chosen.voting) begin
            loss_run           <= chosen.loss_run;
            loss_down          <= chosen.loss_down;
            fine_history       <= chosen.fine_history;
            fine_history_carry <= chosen.fine_history_carry;
            fine_history_valid <= chosen.fine_history_valid;
            if (!fine_locked)
                timeout_count <= timeout_count + 1'b1;
            if (chosen.fine_settled)
                fine_locked <= 1'b1;
            if (chosen.fine_settled && chosen.trim_settled)
                lock <= 1'b1;
        end
    end

    // QUADRATURE TRIM

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            cal_fail           <= 1'b0;
            trim_history_end   <= '0;
            trim_history_valid <= '0;
            trim_history       <= '0;
        end else if (chosen.restart_trim) begin
            trim_history_end   <= '0;
            trim_history_valid <= '0;
        end else if (chosen.to_override) begin
            // q_off is loaded from OVR_Q, which the trim never judged, so trim_done must
            // not read its old history as settled
            trim_history_end   <= '0;
            trim_history_valid <= '0;
        end else if (chosen.accept) begin
            trim_history       <= chosen.trim_history;
            trim_history_end   <= chosen.trim_history_end;
            trim_history_valid <= chosen.trim_history_valid;
            if (chosen.trim_at_end)
                cal_fail <= 1'b1;
        end
    end

endmodule
