// Replays a list of detector votes into smd_ctrl_cosim, so the logic reaches the state that a loop deck would.
`timescale 1ps/1ps

module smd_ctrl_replay #(
    parameter int PRESET_C = 12,
    parameter int PRESET_F = 8,
    parameter int NF       = 11,
    parameter int Q_OFF    = 0,
    parameter     VOTES    = "votes.txt",  // pd_late qd_late, one line a ckdiv edge
    parameter     TRACE    = "replay_trace.txt"
);

    logic [11:0] in = '0;
    logic [31:0] out;
    logic [8:0]  out_ctl;

    smd_ctrl_cosim #(.PRESET_C(PRESET_C), .PRESET_F(PRESET_F), .NF(NF), .Q_OFF(Q_OFF),
                     .TRACE(TRACE)) logic_under_test (.in(in), .out(out), .out_ctl(out_ctl));

    // RESET AND VOTES
    // The deck's order: reset falls and rises two reference cycles later. Every ckdiv edge after
    // it reads one line of votes; the wrapper holds the first edge from the logic, as in the
    // deck, so that edge's line is read but no vote is taken.
    integer fd, count, late, quad_late;
    initial begin
        fd = $fopen(VOTES, "r");
        if (fd == 0) $fatal(1, "no votes file %s", VOTES);
        in[1] = 1'b1;
        #10 in[1] = 1'b0;
        #490 in[1] = 1'b1;
        #500;
        while (!$feof(fd)) begin
            count = $fscanf(fd, "%d %d\n", late, quad_late);
            if (count == 2) begin
                in[2] = late[0];
                in[3] = quad_late[0];
                #10 in[0] = 1'b1;
                #1000 in[0] = 1'b0;
                #990;
            end else if (count > 0) begin
                $fatal(1, "garbled vote line in %s", VOTES);
            end
        end
        $finish;
    end

endmodule
