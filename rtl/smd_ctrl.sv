// Sequencer, fine-tune loop, quadrature trim and register block of the SMD deskew loop.
`timescale 1ps/1ps

// Bang-bang search of one code, shared by the fine loop and the quadrature trim.
module smd_search (
    input  logic       ckdiv,
    input  logic       rstn,
    input  logic       restart,     // fresh votes, steps of 4 again
    input  logic       voting,
    input  logic       take,        // keep this edge's vote
    input  logic       late,
    output logic       step,
    output logic       down,
    output logic [2:0] size,
    output logic       turning      // third reversal, tracking from the next vote
);

    logic [1:0] reversals;          // 3 is tracking
    logic       have_vote;
    logic       last_late;
    logic [1:0] votes;
    logic [1:0] late_votes;

    logic [1:0] reversals_next;
    logic       have_vote_next, last_late_next;
    logic [1:0] votes_next, late_votes_next;
    logic       tracking;

    assign tracking = reversals == 2'd3;

    // VOTE
    // Acquisition steps by 4, 2, then 1 as reversals are seen. Tracking steps by one on the
    // majority of three fresh votes.
    always_comb begin
        step            = 1'b0;
        down            = late;
        size            = 3'd1;
        turning         = 1'b0;
        reversals_next  = reversals;
        have_vote_next  = have_vote;
        last_late_next  = last_late;
        votes_next      = votes;
        late_votes_next = late_votes;

        if (voting && !tracking) begin
            step           = 1'b1;
            have_vote_next = 1'b1;
            last_late_next = late;
            if (have_vote && late != last_late) begin
                reversals_next = reversals + 1'b1;
                if (reversals == 2'd2) begin
                    turning         = 1'b1;
                    votes_next      = '0;
                    late_votes_next = '0;
                end
            end
            case (reversals_next)
                2'd0:    size = 3'd4;
                2'd1:    size = 3'd2;
                default: size = 3'd1;
            endcase
        end else if (voting) begin
            if (votes == 2'd2) begin
                step            = 1'b1;
                down            = (late_votes + late) >= 2;
                votes_next      = '0;
                late_votes_next = '0;
            end else begin
                votes_next      = votes + 1'b1;
                late_votes_next = late_votes + late;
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
            reversals  <= reversals_next;
            have_vote  <= have_vote_next;
            last_late  <= last_late_next;
            votes      <= votes_next;
            late_votes <= late_votes_next;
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
    function automatic logic [7:0] quadrature_code(input logic [4:0] c, input logic [4:0] f,
                                                   input logic [4:0] steps_per_unit,
                                                   input logic signed [6:0] offset);
        logic        [9:0] total;
        logic signed [9:0] q_steps;
        logic        [3:0] units;
        logic        [8:0] remainder;
        total   = c * steps_per_unit + f;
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

    logic [2:0]        state_next;
    logic              meas_req_next;
    logic              clear_lock;
    logic              take_pass;
    logic              repeat_pass;
    logic              restart_fine;
    logic              restart_trim;
    logic              load_codes;
    logic              force_load;
    logic [4:0]        coarse_next;
    logic [4:0]        fine_next;
    logic signed [6:0] trim_offset_next;
    logic [7:0]        q_code_next;
    logic              c_ld_next;

    logic        fine_step, fine_down, fine_turning, carry;
    logic [2:0]  fine_size;

    logic        trim_step, trim_down, trim_at_end;
    logic [2:0]  trim_size;

    logic [2:0]  loss_run_next;
    logic        loss_down_next;
    logic        loss_of_lock;
    logic        timed_out;

    logic [HISTORY-1:0][4:0] fine_history_next;
    logic [HISTORY-1:0] fine_history_carry_next;
    logic [HISTORY-1:0] fine_history_valid_next;
    logic [HISTORY-1:0][6:0] trim_history_next;
    logic [HISTORY-1:0] trim_history_end_next;
    logic [HISTORY-1:0] trim_history_valid_next;
    logic               fine_settled_next;
    logic               trim_settled_next;

    logic        voting;
    logic        accept;
    logic signed [7:0] trim_sum;

    // SEARCHES
    // voting is decoded outside the next-state block because that block reads the searches'
    // outputs. Written inside it, voting would glitch on every pass through the block, and
    // Icarus would loop round the searches without end.

    assign voting = (state == ACQUIRE || state == TRACK) && !stby_sync && !override
                    && !force_pass;

    smd_search fine_search (
        .ckdiv, .rstn, .restart(restart_fine), .voting, .take(accept), .late(pd_late),
        .step(fine_step), .down(fine_down), .size(fine_size), .turning(fine_turning)
    );

    smd_search trim_search (
        .ckdiv, .rstn, .restart(restart_trim), .voting, .take(accept), .late(qd_late),
        .step(trim_step), .down(trim_down), .size(trim_size), .turning()
    );

    always @(*) begin
        // SEQUENCE
        state_next    = state;
        meas_req_next = 1'b0;
        clear_lock    = 1'b0;
        take_pass     = 1'b0;
        repeat_pass   = 1'b0;
        restart_fine  = 1'b0;
        // Clearing the override bit restarts the trim on the edge of the write in any state.
        // Votes kept from before the override would otherwise steer it from OVR_Q after a
        // release in standby or in a pass.
        restart_trim  = release_override;
        force_load    = 1'b0;

        case (state)
            START: begin
                if (stby_sync) begin
                    state_next = STANDBY;
                end else begin
                    state_next    = MEASURE;
                    meas_req_next = 1'b1;
                end
            end

            // Entered on the request edge or on the first edge after standby: a pass_done seen
            // there may be left from an earlier pass, so it is read from the next edge on.
            // A second empty pass in a row is taken with the c that edet kept, because the
            // lock point can still lie within reach of the fine loop at the bottom of the code.
            MEASURE: begin
                if (stby_sync) begin
                    state_next = STANDBY;
                end else if (pass_done) begin
                    if (c_ovf && !pass_repeated) begin
                        state_next  = START;
                        repeat_pass = 1'b1;
                    end else begin
                        take_pass    = 1'b1;
                        restart_fine = 1'b1;
                        state_next   = override ? OVERRIDE : ACQUIRE;
                        force_load   = override;
                    end
                end
            end

            ACQUIRE, TRACK: begin
                if (stby_sync) begin
                    state_next = STANDBY;
                    clear_lock = 1'b1;
                end else if (override) begin
                    state_next = OVERRIDE;
                    clear_lock = 1'b1;
                    force_load = 1'b1;
                end else if (force_pass) begin
                    state_next    = MEASURE;
                    meas_req_next = 1'b1;
                    clear_lock    = 1'b1;
                end
            end

            STANDBY: begin
                if (!stby_sync)
                    state_next = MEASURE;
            end

            OVERRIDE: begin
                if (stby_sync) begin
                    state_next = STANDBY;
                end else if (!override) begin
                    state_next   = ACQUIRE;
                    restart_fine = 1'b1;
                end
            end

            default: state_next = START;
        endcase

        // FINE STATE
        if (voting && fine_turning)
            state_next = TRACK;

        // RING SHIFTER
        // A multiple step is taken one step at a time, so that a carry and its wrap by NF
        // can fall anywhere inside it.
        coarse_next = coarse;
        fine_next   = fine;
        carry       = 1'b0;
        if (fine_step) begin
            for (int i = 0; i < 4; i++) begin
                if (i < fine_size) begin
                    if (fine_down) begin
                        if (fine_next != 0) begin
                            fine_next = fine_next - 1'b1;
                        end else if (coarse_next != 0) begin
                            coarse_next = coarse_next - 1'b1;
                            fine_next   = nf - 1'b1;
                            carry       = 1'b1;
                        end
                    end else begin
                        if (fine_next != F_TOP) begin
                            fine_next = fine_next + 1'b1;
                        end else if (coarse_next != C_TOP) begin
                            coarse_next = coarse_next + 1'b1;
                            fine_next   = 5'(F_TOP + 1) - nf;
                            carry       = 1'b1;
                        end
                    end
                end
            end
        end

        // TRIM CLAMP
        trim_offset_next = trim_offset;
        trim_at_end      = 1'b0;
        if (trim_step) begin
            trim_sum = trim_down ? 8'(trim_offset) - $signed({5'd0, trim_size})
                                 : 8'(trim_offset) + $signed({5'd0, trim_size});
            if (trim_sum <= Q_LOW)
                trim_offset_next = 7'(Q_LOW);
            else if (trim_sum >= Q_HIGH)
                trim_offset_next = 7'(Q_HIGH);
            else
                trim_offset_next = trim_sum[6:0];
            trim_at_end = (trim_sum <= Q_LOW) || (trim_sum >= Q_HIGH);
        end else begin
            trim_sum = 8'(trim_offset);
        end

        // LOSS OF LOCK AND TIME-OUT
        // Both look at the fine loop's own lock, so that a failed trim never restarts it.
        loss_run_next  = loss_run;
        loss_down_next = loss_down;
        loss_of_lock   = 1'b0;
        if (fine_step && fine_locked) begin
            loss_down_next = fine_down;
            loss_run_next  = (loss_run != 0 && loss_down == fine_down) ? loss_run + 1'b1 : 3'd1;
            loss_of_lock   = loss_run_next == LOSS_RUN;
        end

        // HISTORIES
        fine_history_next       = fine_history;
        fine_history_carry_next = fine_history_carry;
        fine_history_valid_next = fine_history_valid;
        if (fine_step) begin
            fine_history_next       = {fine_history[HISTORY-2:0], fine_next};
            fine_history_carry_next = {fine_history_carry[HISTORY-2:0], carry};
            fine_history_valid_next = {fine_history_valid[HISTORY-2:0], 1'b1};
        end
        fine_settled_next = fine_settled(fine_history_next, fine_history_carry_next,
                                         fine_history_valid_next);

        trim_history_next     = trim_history;
        trim_history_end_next = trim_history_end;
        trim_history_valid_next = trim_history_valid;
        if (trim_step) begin
            trim_history_next       = {trim_history[HISTORY-2:0], trim_offset_next};
            trim_history_end_next   = {trim_history_end[HISTORY-2:0], trim_at_end};
            trim_history_valid_next = {trim_history_valid[HISTORY-2:0], 1'b1};
        end
        trim_settled_next = trim_settled(trim_history_next, trim_history_end_next,
                                         trim_history_valid_next);

        timed_out = voting && !fine_locked && !fine_settled_next
                    && timeout_count == 8'(TIMEOUT - 1);

        // The edge that asks for a new pass moves no code, so the pass meets no load from the logic.
        accept = voting && !(loss_of_lock || timed_out);
        if (!accept && voting) begin
            state_next       = MEASURE;
            meas_req_next    = 1'b1;
            clear_lock       = 1'b1;
            coarse_next      = coarse;
            fine_next        = fine;
            trim_offset_next = trim_offset;
        end

        // CODES
        if (take_pass) begin
            coarse_next = c_code;
            fine_next   = 5'(F_CENTRE);
        end
        if (state_next == OVERRIDE) begin
            coarse_next      = override_c;
            fine_next        = override_f;
            trim_offset_next = override_q;
        end

        load_codes = take_pass || accept || state_next == OVERRIDE;
        q_code_next = quadrature_code(coarse_next, fine_next, nf, trim_offset_next);
        if (state_next == OVERRIDE)
            c_ld_next = 1'b1;
        else if (take_pass)
            c_ld_next = 1'b0;
        else
            c_ld_next = coarse_next != coarse;
    end

    // SEQUENCER AND CODES

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            state       <= START;
            meas_req    <= 1'b0;
            run_req     <= 1'b0;
            q_trim      <= 1'b0;
            coarse      <= '0;
            fine        <= '0;
            f_th        <= '0;
            q_code      <= '0;
            trim_offset <= '0;
            c_ld        <= 1'b0;
            upd         <= 1'b0;
            pass_repeated <= 1'b0;
        end else begin
            state    <= state_next;
            meas_req <= meas_req_next;
            run_req  <= 1'b1;
            q_trim   <= 1'b1;
            if (repeat_pass)
                pass_repeated <= 1'b1;
            else if (take_pass)
                pass_repeated <= 1'b0;
            if (load_codes) begin
                trim_offset <= trim_offset_next;
                if (force_load || coarse_next != coarse || fine_next != fine
                        || q_code_next != q_code) begin
                    coarse <= coarse_next;
                    fine   <= fine_next;
                    f_th   <= thermometer(fine_next);
                    q_code <= q_code_next;
                    c_ld   <= c_ld_next;
                    upd    <= ~upd;
                end
            end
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
        end else if (restart_fine) begin
            fine_locked        <= 1'b0;
            lock               <= 1'b0;
            loss_run           <= '0;
            timeout_count      <= '0;
            fine_history_carry <= '0;
            fine_history_valid <= '0;
        end else if (clear_lock) begin
            fine_locked <= 1'b0;
            lock        <= 1'b0;
            loss_run    <= '0;
        end else if (voting) begin
            loss_run           <= loss_run_next;
            loss_down          <= loss_down_next;
            fine_history       <= fine_history_next;
            fine_history_carry <= fine_history_carry_next;
            fine_history_valid <= fine_history_valid_next;
            if (!fine_locked)
                timeout_count <= timeout_count + 1'b1;
            if (fine_settled_next)
                fine_locked <= 1'b1;
            if (fine_settled_next && trim_settled_next)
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
        end else if (restart_trim) begin
            trim_history_end   <= '0;
            trim_history_valid <= '0;
        end else if (state_next == OVERRIDE) begin
            // q_off is loaded from OVR_Q, which the trim never judged, so trim_done must
            // not read its old history as settled
            trim_history_end   <= '0;
            trim_history_valid <= '0;
        end else if (accept) begin
            trim_history       <= trim_history_next;
            trim_history_end   <= trim_history_end_next;
            trim_history_valid <= trim_history_valid_next;
            if (trim_at_end)
                cal_fail <= 1'b1;
        end
    end

endmodule
