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

// Clock gate: the kit's integrated cell in synthesis, a latch and an AND in simulation.
module smd_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    ICGx1_ASAP7_75t_L icg (.CLK(clock), .ENA(enable), .SE(1'b0), .GCLK(gated));
`else
    logic open;

    always_latch
        if (!clock)
            open = enable;

    assign gated = clock & open;
`endif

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

    // Reference decode of a quadrature code, for the cosimulation's preset.
    function automatic logic [7:0] quadrature_code(input logic [4:0] c, input logic [4:0] f,
                                                   input logic [4:0] steps_per_unit,
                                                   input logic signed [6:0] offset);
        integer total, shift, q_steps;
        total   = c * steps_per_unit + f;
        shift   = offset;
        q_steps = total / 4 + shift;
        if (q_steps < 0)
            q_steps = 0;
        if (q_steps > 16 * steps_per_unit - 1)
            q_steps = 16 * steps_per_unit - 1;
        return {4'(q_steps / steps_per_unit), 4'(q_steps % steps_per_unit)};
    endfunction

    // Units and steps of raw by restoring division. Below zero raw is kept as the steps of
    // unit 0 and past the top as the steps of unit 16, so that a quarter step back into the
    // range still finds its code. Returns {units, steps}, both signed.
    function automatic logic [11:0] split_units(input logic signed [8:0] raw,
                                                input logic signed [8:0] raw_top,
                                                input logic [4:0] steps_per_unit);
        logic signed [8:0] rest;
        logic [3:0] units;
        rest  = raw;
        units = '0;
        for (int b = 3; b >= 0; b--) begin
            if (rest >= $signed({4'd0, steps_per_unit} << b)) begin
                rest     = rest - $signed({4'd0, steps_per_unit} << b);
                units[b] = 1'b1;
            end
        end
        if (raw < 0)
            return {6'sd0, raw[5:0]};
        if (raw > raw_top)
            return {6'sd16, 6'(raw - raw_top - 9'sd1)};
        return {2'b00, units, rest[5:0]};
    endfunction

    // The codes of raw - 1, raw and raw + 1 (a quarter of a fine step either way), from the
    // units and steps of raw. Outside 0 to raw_top the code clamps. Returns them in
    // that order from the least significant byte.
    function automatic logic [23:0] quarter_codes(input logic signed [5:0] units,
                                                  input logic signed [5:0] steps,
                                                  input logic signed [8:0] raw,
                                                  input logic signed [8:0] raw_top,
                                                  input logic [4:0] steps_per_unit);
        logic signed [8:0] above;
        logic [7:0] top, down, stay, up;
        above = raw - raw_top;
        top   = {4'd15, 4'(steps_per_unit - 1'b1)};
        stay  = {units[3:0], steps[3:0]};
        down  = steps == 0 ? {4'(units - 1'b1), 4'(steps_per_unit - 1'b1)}
                           : {units[3:0], 4'(steps - 1'b1)};
        up    = steps == $signed({1'b0, steps_per_unit}) - 6'sd1
                ? {4'(units + 1'b1), 4'd0} : {units[3:0], 4'(steps + 1'b1)};
        if (raw <= 0)        down = 8'd0;
        else if (above > 1)  down = top;
        if (raw < 0)         stay = 8'd0;
        else if (above > 0)  stay = top;
        if (raw < -1)        up = 8'd0;
        else if (above >= 0) up = top;
        return {up, stay, down};
    endfunction

    // A step of up to four moves f and carries into c past either end of f, where f wraps
    // by NF. Sequentially: at f = F_TOP a step up sets c + 1 and f = F_TOP + 1 - NF, at f = 0
    // a step down sets c - 1 and f = NF - 1, and f stops at its end once c is at its own. The
    // closed form takes as many carries as the overshoot needs (up to four at NF = 1), at most
    // as many as c has room for. multiple holds 0 to 4 NF. Returns {coarse, fine, carry}.
    function automatic logic [10:0] ring_shift(input logic [4:0] c, input logic [4:0] f,
                                               input logic [4:0][6:0] multiple,
                                               input logic to_down, input logic [2:0] count);
        logic signed [6:0] moved, past;
        logic [4:0] room;
        logic [2:0] carries;
        moved = to_down ? $signed({2'b00, f}) - $signed({4'd0, count})
                        : $signed({2'b00, f}) + $signed({4'd0, count});
        past  = to_down ? -moved : moved - 7'sd16;
        room  = to_down ? c : 5'(C_TOP) - c;
        carries = '0;
        for (int k = 0; k < 4; k++)
            if (past > $signed({1'b0, multiple[k]}) && room > 5'(k))
                carries = 3'(k + 1);
        if (to_down) begin
            moved = moved + $signed({1'b0, multiple[carries]});
            return {5'(c - carries), moved < 0 ? 5'd0 : 5'(moved), carries != 0};
        end
        moved = moved - $signed({1'b0, multiple[carries]});
        return {5'(c + carries), moved > 7'sd16 ? 5'(F_TOP) : 5'(moved), carries != 0};
    endfunction

    // Smallest and largest of the kept values, {low, high}.
    function automatic logic [15:0] kept_range(input logic [HISTORY-2:0][7:0] values);
        logic signed [7:0] low, high;
        low  = $signed(values[0]);
        high = low;
        for (int i = 1; i < HISTORY - 1; i++) begin
            if ($signed(values[i]) < low)  low  = $signed(values[i]);
            if ($signed(values[i]) > high) high = $signed(values[i]);
        end
        return {low, high};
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

    // core outputs as the previous edge took them
    logic              port_ready;
    logic              stby_port;
    logic              pass_port;
    logic              ovf_port;
    logic [4:0]        c_port;

    // fine loop
    logic        fine_locked;
    logic        fine_settled_held;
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

    // CLOCK GATES
    // Only stby_port and ovf_port see every ckdiv edge. The sequencer, the searches, the codes
    // and the rest of the port register run on ckdiv_active, which stops while the logic sits
    // in standby with stby_sync taken high, because none of them changes there; a write that
    // releases the override opens it, since it clears the trim. The register block runs on
    // ckdiv_write, open for a write and for the edge that first sets ovf_seen.
    logic active_on, write_on, ckdiv_active, ckdiv_write;

    assign active_on = state != STANDBY || !stby_port || release_override;
    assign write_on  = reg_we || (ovf_port && !ovf_seen);

    smd_clock_gate active_gate (.clock(ckdiv), .enable(active_on), .gated(ckdiv_active));
    smd_clock_gate write_gate (.clock(ckdiv), .enable(write_on), .gated(ckdiv_write));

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

    always_ff @(posedge ckdiv_write or negedge rstn) begin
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
            if (ovf_port)
                ovf_seen <= 1'b1;
            else if (write_status && reg_wdata[6])
                ovf_seen <= 1'b0;
        end
    end

    // CORE PORT
    // stby_sync, pass_done, c_code and c_ovf are taken here and acted on one edge later, so
    // each needs only this flop's setup within the edge that first sees it. pass_done and
    // c_code are read only outside standby and on the edge that leaves it, when ckdiv_active
    // runs again.
    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            stby_port <= 1'b0;
            ovf_port  <= 1'b0;
        end else begin
            stby_port <= stby_sync;
            ovf_port  <= c_ovf;
        end
    end

    always_ff @(posedge ckdiv_active or negedge rstn) begin
        if (!rstn) begin
            port_ready <= 1'b0;
            pass_port  <= 1'b0;
            c_port     <= '0;
        end else begin
            port_ready <= 1'b1;
            pass_port  <= pass_done;
            c_port     <= c_code;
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

    // Both windows' settled flags are kept in flops beside the histories (fine_settled_held
    // and trim_done), each loaded with the result for the history it goes with. The functions
    // above give the same from the histories and preset the flags in the cosimulation.

    // SEQUENCE
    // Everything but the two votes is decided from registers. A pass_done taken on the edge
    // of the logic's own request can be left from an earlier pass, so it is read from the
    // second edge after the request on. After a standby exit the pass is read from the edge
    // after the one that leaves STANDBY, since stby_sync comes through the same register.
    logic [2:0] plan_state;
    logic       plan_request, plan_clear;
    logic       take_pass, repeat_pass, restart_fine, to_override, voting;

    always @(*) begin
        plan_state   = state;
        plan_request = 1'b0;
        plan_clear   = 1'b0;
        take_pass    = 1'b0;
        repeat_pass  = 1'b0;
        restart_fine = 1'b0;
        voting       = 1'b0;

        case (state)
            START: begin
                if (port_ready && stby_port) begin
                    plan_state = STANDBY;
                end else if (port_ready) begin
                    plan_state   = MEASURE;
                    plan_request = 1'b1;
                end
            end

            // A second empty pass in a row is taken with the c that edet kept, because the
            // lock point can still lie within reach of the fine loop at the bottom of the code.
            MEASURE: begin
                if (stby_port) begin
                    plan_state = STANDBY;
                end else if (pass_port && !meas_req) begin
                    if (ovf_port && !pass_repeated) begin
                        plan_state  = START;
                        repeat_pass = 1'b1;
                    end else begin
                        take_pass    = 1'b1;
                        restart_fine = 1'b1;
                        plan_state   = override ? OVERRIDE : ACQUIRE;
                    end
                end
            end

            ACQUIRE, TRACK: begin
                if (stby_port) begin
                    plan_state = STANDBY;
                    plan_clear = 1'b1;
                end else if (override) begin
                    plan_state = OVERRIDE;
                    plan_clear = 1'b1;
                end else if (force_pass) begin
                    plan_state   = MEASURE;
                    plan_request = 1'b1;
                    plan_clear   = 1'b1;
                end else begin
                    voting = 1'b1;
                end
            end

            STANDBY: begin
                if (!stby_port)
                    plan_state = MEASURE;
            end

            OVERRIDE: begin
                if (stby_port) begin
                    plan_state = STANDBY;
                end else if (!override) begin
                    plan_state   = ACQUIRE;
                    restart_fine = 1'b1;
                end
            end

            default: plan_state = START;
        endcase

        // written out from the registers alone, so that the register port's force_pass,
        // which has no say in it, is kept off the decoder's input select
        to_override = override && !stby_port
                      && (state == ACQUIRE || state == TRACK || state == OVERRIDE
                          || (state == MEASURE && pass_port && !meas_req
                              && !(ovf_port && !pass_repeated)));
    end

    // SEARCHES

    logic            accept_now;
    logic [1:0]      fine_step, fine_down, fine_turning;
    logic [1:0][2:0] fine_size;
    logic [1:0]      trim_step, trim_down;
    logic [1:0][2:0] trim_size;

    smd_search fine_search (
        .ckdiv(ckdiv_active), .rstn, .restart(restart_fine), .take(accept_now), .late(pd_late),
        .step(fine_step), .down(fine_down), .size(fine_size), .turning(fine_turning)
    );

    smd_search trim_search (
        .ckdiv(ckdiv_active), .rstn, .restart(release_override), .take(accept_now), .late(qd_late),
        .step(trim_step), .down(trim_down), .size(trim_size), .turning()
    );

    // QUADRATURE DECODE
    // The codes that this edge loads when it takes a pass or enters OVERRIDE, and the present
    // codes otherwise, which the votes then move by a few steps.
    logic [4:0]        load_c, load_f;
    logic signed [6:0] load_offset;
    logic [9:0]        total;                   // c * NF + f
    logic signed [8:0] raw_top;                 // 16 NF - 1, the top of the decode
    logic              loading;

    always @(*) begin
        loading = to_override || take_pass;
        if (to_override) begin
            load_c      = override_c;
            load_f      = override_f;
            load_offset = override_q;
        end else if (take_pass) begin
            load_c      = c_port;
            load_f      = 5'(F_CENTRE);
            load_offset = trim_offset;
        end else begin
            load_c      = coarse;
            load_f      = fine;
            load_offset = trim_offset;
        end
        total   = 10'(load_c) * 10'(nf) + 10'(load_f);
        raw_top = $signed({nf, 4'b0000}) - 9'sd1;
    end

    // VOTES
    // Every result of either vote is worked out from the registers, and pd_late and qd_late
    // pick among them last, because they reach the logic late in the ckdiv cycle.
    logic [9:0]        total_top;
    logic [4:0][6:0]   multiple;                // 0 to 4 NF
    logic [HISTORY-2:0][7:0] fine_kept, trim_kept;
    logic signed [7:0] fine_low, fine_high, trim_low, trim_high;
    logic signed [8:0] fine_floor, fine_ceiling, trim_floor, trim_ceiling;
    logic              fine_kept_spread, trim_kept_spread;

    logic [1:0][4:0]   shift_coarse, shift_fine;
    logic [1:0]        shift_carry, shift_moved, coarse_moved;
    logic [9:0]        vote_total;
    logic [1:0]        quarter_move [2];        // 0, 1 or 2 for -1, 0 or +1
    logic [1:0]        fine_settled_next;
    logic [1:0][2:0]   loss_run_next;
    logic [1:0]        loss_down_next, accept;

    logic signed [7:0] sum;
    logic [1:0][6:0]   clamp_offset, vote_offset;
    logic [1:0]        clamp_end, trim_settled_next;
    logic signed [8:0] trim_raw [2];
    logic [2:0][7:0]   trim_codes [2];          // for a quarter move of -1, 0 and +1
    logic signed [5:0] trim_units [2], trim_steps [2];

    logic [3:0][7:0]   q_vote;                  // fine vote * 2 + trim vote
    logic [3:0]        q_vote_differs;
    logic [7:0]        q_load;
    logic              pass_differs, override_differs;

    always @(*) begin
        // Each step of the ring shifter moves coarse * NF + fine by exactly one, and the
        // shifter stops only at 0 and at C_TOP * NF + F_TOP, so the total after a step of any
        // size is a clamped sum. This holds for fine up to F_TOP and NF from 1 to 17.
        total_top = 10'(C_TOP) * 10'(nf) + 10'(F_TOP);
        for (int k = 0; k < 5; k++)
            multiple[k] = 7'(k) * 7'(nf);

        for (int i = 0; i < HISTORY - 1; i++) begin
            fine_kept[i] = {3'd0, fine_history[i]};
            trim_kept[i] = 8'($signed(trim_history[i]));
        end
        // a new value settles the window when it lies from floor to ceiling and the kept
        // values span at most SPAN already
        {fine_low, fine_high} = kept_range(fine_kept);
        {trim_low, trim_high} = kept_range(trim_kept);
        fine_floor       = 9'(fine_high) - 9'(SPAN);
        fine_ceiling     = 9'(fine_low) + 9'(SPAN);
        trim_floor       = 9'(trim_high) - 9'(SPAN);
        trim_ceiling     = 9'(trim_low) + 9'(SPAN);
        fine_kept_spread = 9'(fine_high) <= fine_ceiling;
        trim_kept_spread = 9'(trim_high) <= trim_ceiling;

        // fine loop, for either vote
        for (int vote = 0; vote < 2; vote++) begin
            {shift_coarse[vote], shift_fine[vote], shift_carry[vote]} =
                ring_shift(coarse, fine, multiple, fine_down[vote], fine_size[vote]);
            shift_moved[vote]  = shift_coarse[vote] != coarse || shift_fine[vote] != fine;
            coarse_moved[vote] = shift_coarse[vote] != coarse;

            if (!fine_step[vote])
                vote_total = total;
            else if (fine_down[vote])
                vote_total = total > 10'(fine_size[vote]) ? total - fine_size[vote] : '0;
            else
                vote_total = total_top - total > 10'(fine_size[vote])
                             ? total + fine_size[vote] : total_top;
            quarter_move[vote] = 2'({2'b00, vote_total[9:2]} - {2'b00, total[9:2]} + 10'd1);

            fine_settled_next[vote] = fine_settled_held;
            if (fine_step[vote])
                fine_settled_next[vote] = &fine_history_valid[HISTORY-2:0]
                                          && !(|fine_history_carry[HISTORY-2:0])
                                          && !shift_carry[vote]
                                          && fine_kept_spread
                                          && $signed({4'd0, shift_fine[vote]}) >= fine_floor
                                          && $signed({4'd0, shift_fine[vote]}) <= fine_ceiling;

            // loss of lock and time-out look at the fine loop's own lock, so that a failed
            // trim never restarts it
            loss_run_next[vote]  = loss_run;
            loss_down_next[vote] = loss_down;
            if (fine_step[vote] && fine_locked) begin
                loss_down_next[vote] = fine_down[vote];
                loss_run_next[vote]  = (loss_run != 0 && loss_down == fine_down[vote])
                                       ? loss_run + 1'b1 : 3'd1;
            end
            accept[vote] = !(loss_run_next[vote] == LOSS_RUN && fine_step[vote] && fine_locked)
                           && !(!fine_locked && !fine_settled_next[vote]
                                && timeout_count == 8'(TIMEOUT - 1));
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
            // one decoder for each trim vote, the first also for the codes loaded
            trim_raw[vote] = $signed({1'b0, total[9:2]})
                             + (loading ? load_offset : $signed(vote_offset[vote]));
            {trim_units[vote], trim_steps[vote]} = split_units(trim_raw[vote], raw_top, nf);
            trim_codes[vote] = quarter_codes(trim_units[vote], trim_steps[vote], trim_raw[vote],
                                             raw_top, nf);

            trim_settled_next[vote] = trim_done;
            if (trim_step[vote])
                trim_settled_next[vote] = &trim_history_valid[HISTORY-2:0]
                                          && !(|trim_history_end[HISTORY-2:0])
                                          && !clamp_end[vote]
                                          && trim_kept_spread
                                          && 9'($signed(clamp_offset[vote])) >= trim_floor
                                          && 9'($signed(clamp_offset[vote])) <= trim_ceiling;
        end

        // quadrature code for each pair of votes: the fine vote's quarter move picks one of
        // the trim vote's three codes
        for (int pair = 0; pair < 4; pair++) begin
            case (quarter_move[pair / 2])
                2'd0:    q_vote[pair] = trim_codes[pair % 2][0];
                2'd2:    q_vote[pair] = trim_codes[pair % 2][2];
                default: q_vote[pair] = trim_codes[pair % 2][1];
            endcase
            q_vote_differs[pair] = q_vote[pair] != q_code;
        end

        q_load           = trim_codes[0][1];
        pass_differs     = c_port != coarse || fine != 5'(F_CENTRE) || q_load != q_code;
        override_differs = override_c != coarse || override_f != fine || q_load != q_code;
    end

    // SEQUENCER AND CODES

    logic       lost_vote, reload;
    logic [2:0] state_next;
    logic [4:0] coarse_next, fine_next;

    always @(*) begin
        accept_now = voting && accept[pd_late];
        lost_vote  = voting && !accept[pd_late];

        state_next = plan_state;
        if (accept_now && fine_turning[pd_late])
            state_next = TRACK;
        if (lost_vote)
            state_next = MEASURE;

        coarse_next = coarse;
        fine_next   = fine;
        reload      = 1'b0;
        if (to_override) begin
            coarse_next = override_c;
            fine_next   = override_f;
            // forced on the edge that enters OVERRIDE from a pass or from the fine loop
            reload      = override_differs || state != OVERRIDE;
        end else if (take_pass) begin
            coarse_next = c_port;
            fine_next   = 5'(F_CENTRE);
            reload      = pass_differs;
        end else if (accept_now) begin
            if (fine_step[pd_late]) begin
                coarse_next = shift_coarse[pd_late];
                fine_next   = shift_fine[pd_late];
            end
            reload = (fine_step[pd_late] && shift_moved[pd_late])
                     || q_vote_differs[{pd_late, qd_late}];
        end
    end

    always_ff @(posedge ckdiv_active or negedge rstn) begin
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
            state    <= state_next;
            meas_req <= plan_request || lost_vote;
            run_req  <= 1'b1;
            q_trim   <= 1'b1;
            if (repeat_pass)
                pass_repeated <= 1'b1;
            else if (take_pass)
                pass_repeated <= 1'b0;

            coarse <= coarse_next;
            fine   <= fine_next;
            f_th   <= thermometer(fine_next);
            if (to_override) begin
                trim_offset <= override_q;
                q_code      <= q_load;
                if (reload) c_ld <= 1'b1;
            end else if (take_pass) begin
                q_code <= q_load;
                if (reload) c_ld <= 1'b0;
            end else if (accept_now) begin
                if (trim_step[qd_late])
                    trim_offset <= clamp_offset[qd_late];
                q_code <= q_vote[{pd_late, qd_late}];
                if (reload) c_ld <= fine_step[pd_late] && coarse_moved[pd_late];
            end
            upd <= upd ^ reload;
        end
    end

    // FINE LOOP AND LOCK

    always_ff @(posedge ckdiv_active or negedge rstn) begin
        if (!rstn) begin
            fine_locked        <= 1'b0;
            lock               <= 1'b0;
            loss_run           <= '0;
            loss_down          <= 1'b0;
            timeout_count      <= '0;
            fine_history_carry <= '0;
            fine_history_valid <= '0;
            fine_history       <= '0;
            fine_settled_held  <= 1'b0;
        end else if (restart_fine) begin
            fine_locked        <= 1'b0;
            lock               <= 1'b0;
            loss_run           <= '0;
            timeout_count      <= '0;
            fine_history_carry <= '0;
            fine_history_valid <= '0;
            fine_settled_held  <= 1'b0;
        end else if (plan_clear || lost_vote) begin
            fine_locked <= 1'b0;
            lock        <= 1'b0;
            loss_run    <= '0;
        end else if (accept_now) begin
            loss_run  <= loss_run_next[pd_late];
            loss_down <= loss_down_next[pd_late];
            if (fine_step[pd_late]) begin
                fine_history       <= {fine_history[HISTORY-2:0], shift_fine[pd_late]};
                fine_history_carry <= {fine_history_carry[HISTORY-2:0], shift_carry[pd_late]};
                fine_history_valid <= {fine_history_valid[HISTORY-2:0], 1'b1};
            end
            fine_settled_held <= fine_settled_next[pd_late];
            if (!fine_locked)
                timeout_count <= timeout_count + 1'b1;
            if (fine_settled_next[pd_late])
                fine_locked <= 1'b1;
            if (fine_settled_next[pd_late] && trim_settled_next[qd_late])
                lock <= 1'b1;
        end
    end

    // QUADRATURE TRIM
    // Entering or holding OVERRIDE loads q_off from OVR_Q, which the trim never judged, so
    // trim_done must not read the old history as settled.

    always_ff @(posedge ckdiv_active or negedge rstn) begin
        if (!rstn) begin
            cal_fail           <= 1'b0;
            trim_history_end   <= '0;
            trim_history_valid <= '0;
            trim_history       <= '0;
            trim_done          <= 1'b0;
        end else if (release_override || to_override) begin
            trim_history_end   <= '0;
            trim_history_valid <= '0;
            trim_done          <= 1'b0;
        end else if (accept_now && trim_step[qd_late]) begin
            trim_done          <= trim_settled_next[qd_late];
            trim_history       <= {trim_history[HISTORY-2:0], clamp_offset[qd_late]};
            trim_history_end   <= {trim_history_end[HISTORY-2:0], clamp_end[qd_late]};
            trim_history_valid <= {trim_history_valid[HISTORY-2:0], 1'b1};
            if (clamp_end[qd_late])
                cal_fail <= 1'b1;
        end
    end

endmodule
