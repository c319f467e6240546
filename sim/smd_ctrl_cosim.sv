// smd_ctrl packed into vectors for ngspice d_cosim (Icarus, ivlng), preset at reset release.
`timescale 1ps/1ps

module smd_ctrl_cosim #(
    parameter int PRESET_C = 12,
    parameter int PRESET_F = 8,
    parameter int NF       = 11,
    parameter int Q_OFF    = 0,
    parameter     TRACE    = "",      // state after every vote, one line a ckdiv cycle
    parameter     STATE    = "",      // a state line to start from in place of the codes above
    parameter bit PRESET   = 1'b1     // 0: the logic leaves reset as from power-up
) (
    // ivlng passes at most 32 bits a port. Node lists give the ports in this order, each
    // from its most significant bit down.
    // in:      11 stby_sync, 10 pass_done, 9 c_ovf, 8..4 c_code[4:0], 3 qd_late, 2 pd_late, 1 rstn, 0 ckdiv
    // out:     31..24 q_code[7:0], 23..8 f_th[15:0], 7..3 c_set[4:0], 2 c_ld, 1 run_req, 0 meas_req
    // out_ctl: 8..6 state[2:0], 5 cal_fail, 4 trim_done, 3 lock, 2 q_trim, 1 q_en, 0 upd
    input  logic [11:0] in,
    output logic [31:0] out,
    output logic [8:0]  out_ctl
);

    // HELD FIRST EDGE
    // A deck that starts the logic from its preset or from a state line gives it ckdiv from
    // the second edge after reset release. The first edge comes about 0.7 ns after the release,
    // before any pulse has reached a detector, so the decisions that rtm latched for it (xpc in
    // count 1, xqc in count 2) are the detectors' rest state and no vote at all. The product
    // never votes there: after reset the logic starts a pass. smd.model's preset loop holds the
    // same edge. The power-up bench (PRESET 0, no state line) sees every edge.
    localparam bit HOLD_FIRST = PRESET || STATE != "";
    logic started = 1'b0;
    always @(negedge in[0] or negedge in[1])
        if (!in[1]) started <= 1'b0;
        else        started <= 1'b1;
    wire ckdiv = in[0] & (started | !HOLD_FIRST);

    smd_ctrl ctrl (
        .ckdiv     (ckdiv),
        .rstn      (in[1]),
        .pd_late   (in[2]),
        .qd_late   (in[3]),
        .c_code    (in[8:4]),
        .c_ovf     (in[9]),
        .pass_done (in[10]),
        .stby_sync (in[11]),
        .reg_we    (1'b0),
        .reg_addr  (4'd0),
        .reg_wdata (16'd0),
        .meas_req  (out[0]),
        .run_req   (out[1]),
        .c_ld      (out[2]),
        .c_set     (out[7:3]),
        .f_th      (out[23:8]),
        .q_code    (out[31:24]),
        .upd       (out_ctl[0]),
        .q_en      (out_ctl[1]),
        .q_trim    (out_ctl[2]),
        .lock      (out_ctl[3]),
        .trim_done (out_ctl[4]),
        .cal_fail  (out_ctl[5]),
        .state     (out_ctl[8:6]),
        .reg_rdata (),
        .coarse    (),
        .fine      (),
        .q_off     ()
    );

    // STATE LINE
    // Every register that the next vote reads, in one fixed order. upd ends the line but is
    // never preset: its level only counts the loads, and the core's synchronisers start at rest
    // with it low.
    task automatic write_state(input integer fd);
        $fdisplay(fd, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
            ctrl.state, ctrl.coarse, ctrl.fine, ctrl.q_code, ctrl.c_ld, ctrl.pass_repeated, ctrl.nf,
            ctrl.fine_search.reversals, ctrl.fine_search.have_vote, ctrl.fine_search.last_late,
            ctrl.fine_search.votes, ctrl.fine_search.late_votes, ctrl.fine_locked, ctrl.lock,
            ctrl.loss_run, ctrl.loss_down, ctrl.timeout_count, ctrl.fine_history,
            ctrl.fine_history_carry, ctrl.fine_history_valid, $signed(ctrl.trim_offset),
            ctrl.trim_search.reversals, ctrl.trim_search.have_vote, ctrl.trim_search.last_late,
            ctrl.trim_search.votes, ctrl.trim_search.late_votes, ctrl.trim_history,
            ctrl.trim_history_end, ctrl.trim_history_valid, ctrl.cal_fail, ctrl.upd);
    endtask

    // The core's outputs as the edge before the first one would have left them: no standby,
    // and the pass that gave the codes done.
    task automatic set_port(input integer coarse);
        ctrl.port_ready = 1'b1;
        ctrl.stby_port  = 1'b0;
        ctrl.pass_port  = 1'b1;
        ctrl.ovf_port   = 1'b0;
        ctrl.c_port     = 5'(coarse);
    endtask

    task automatic read_state(input integer fd);
        integer state, coarse, fine, q_code, c_ld, pass_repeated, nf, reversals, have_vote;
        integer last_late, votes, late_votes, fine_locked, lock, loss_run, loss_down, timeout;
        integer carry, valid, offset, trim_reversals, trim_have_vote, trim_last_late, trim_votes;
        integer trim_late_votes, trim_end, trim_valid, cal_fail, upd, count;
        logic [29:0] fine_history;
        logic [41:0] trim_history;
        count = $fscanf(fd, "%d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d",
            state, coarse, fine, q_code, c_ld, pass_repeated, nf, reversals, have_vote, last_late,
            votes, late_votes, fine_locked, lock, loss_run, loss_down, timeout, fine_history,
            carry, valid, offset, trim_reversals, trim_have_vote, trim_last_late, trim_votes,
            trim_late_votes, trim_history, trim_end, trim_valid, cal_fail, upd);
        if (count != 31) $fatal(1, "state line: %0d of 31 fields read", count);
        ctrl.state                  = 3'(state);
        ctrl.coarse                 = 5'(coarse);
        ctrl.fine                   = 5'(fine);
        ctrl.f_th                   = ctrl.thermometer(5'(fine));
        ctrl.q_code                 = 8'(q_code);
        ctrl.c_ld                   = 1'(c_ld);
        ctrl.pass_repeated          = 1'(pass_repeated);
        ctrl.nf                     = 5'(nf);
        ctrl.fine_search.reversals  = 2'(reversals);
        ctrl.fine_search.have_vote  = 1'(have_vote);
        ctrl.fine_search.last_late  = 1'(last_late);
        ctrl.fine_search.votes      = 2'(votes);
        ctrl.fine_search.late_votes = 2'(late_votes);
        ctrl.fine_locked            = 1'(fine_locked);
        ctrl.lock                   = 1'(lock);
        ctrl.loss_run               = 3'(loss_run);
        ctrl.loss_down              = 1'(loss_down);
        ctrl.timeout_count          = 8'(timeout);
        ctrl.fine_history           = fine_history;
        ctrl.fine_history_carry     = 6'(carry);
        ctrl.fine_history_valid     = 6'(valid);
        ctrl.trim_offset            = 7'(offset);
        ctrl.trim_search.reversals  = 2'(trim_reversals);
        ctrl.trim_search.have_vote  = 1'(trim_have_vote);
        ctrl.trim_search.last_late  = 1'(trim_last_late);
        ctrl.trim_search.votes      = 2'(trim_votes);
        ctrl.trim_search.late_votes = 2'(trim_late_votes);
        ctrl.trim_history           = trim_history;
        ctrl.trim_history_end       = 6'(trim_end);
        ctrl.trim_history_valid     = 6'(trim_valid);
        ctrl.cal_fail               = 1'(cal_fail);
        ctrl.fine_settled_held      = ctrl.fine_settled(fine_history, 6'(carry), 6'(valid));
        ctrl.trim_done              = ctrl.trim_settled(trim_history, 6'(trim_end), 6'(trim_valid));
        ctrl.run_req                = 1'b1;
        ctrl.q_trim                 = 1'b1;
        set_port(coarse);
    endtask

    integer trace_fd = 0;
    initial if (TRACE != "") trace_fd = $fopen(TRACE, "w");

    // half a divided period after each vote, when the codes have settled
    always @(negedge in[0])
        if (trace_fd != 0 && in[1]) begin
            write_state(trace_fd);
            $fflush(trace_fd);
        end

    // PRESET
    // Taken on the rising edge of rstn, after the reset has cleared every register: the logic
    // leaves reset in fine acquisition at the deck's codes with the trim already tracking, so
    // the first edge it sees (the second after reset, see HELD FIRST EDGE) takes a vote and no
    // register write or extra load is spent. A state line, where one is given, sets every
    // register instead. The power-up bench turns both off.
    always @(posedge in[1]) begin
        if (STATE != "") begin : from_line
            integer fd;
            fd = $fopen(STATE, "r");
            if (fd == 0) $fatal(1, "no state line %s", STATE);
            read_state(fd);
            $fclose(fd);
        end else if (PRESET) begin
            ctrl.state                  = 3'd2;
            ctrl.run_req                = 1'b1;
            ctrl.q_trim                 = 1'b1;
            ctrl.nf                     = 5'(NF);
            ctrl.coarse                 = 5'(PRESET_C);
            ctrl.fine                   = 5'(PRESET_F);
            ctrl.f_th                   = ctrl.thermometer(5'(PRESET_F));
            ctrl.trim_offset            = 7'(Q_OFF);
            ctrl.q_code                 = ctrl.quadrature_code(5'(PRESET_C), 5'(PRESET_F), 5'(NF), 7'(Q_OFF));
            ctrl.trim_search.reversals  = 2'd3;
            ctrl.trim_history           = {6{7'(Q_OFF)}};
            ctrl.trim_history_valid     = '1;
            ctrl.trim_done              = 1'b1;
            set_port(PRESET_C);
        end
    end

endmodule
