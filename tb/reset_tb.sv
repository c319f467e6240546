// Reset test of smd_ctrl: no output may be unknown once reset has been asserted.
`timescale 1ps/1ps

module reset_tb;

    localparam int PERIOD = 2000;    // ckdiv at 500 MHz
    localparam int OUTPUT_BITS = 74;
    localparam int DUTS = 2;

    logic        ckdiv = 1'b0;
    logic        clock_on = 1'b0;
    logic        rstn_edge = 1'b1;    // falls after time zero, before the clock starts
    logic        rstn_zero = 1'b0;    // low from time zero, so reset acts on the first ckdiv edge
    logic        pd_late = 1'b0;
    logic        qd_late = 1'b0;
    logic [4:0]  c_code = 5'd12;
    logic        c_ovf = 1'b0;
    logic        pass_done = 1'b1;
    logic        stby_sync = 1'b0;
    logic        reg_we = 1'b0;
    logic [3:0]  reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;

    int seed = 7;

    logic [OUTPUT_BITS-1:0] outputs [DUTS];
    logic [OUTPUT_BITS-1:0] unknown [DUTS];

`define DUT(index, reset) \
    smd_ctrl dut_``index ( \
        .ckdiv, .rstn(reset), .pd_late, .qd_late, .c_code, .c_ovf, .pass_done, .stby_sync, \
        .reg_we, .reg_addr, .reg_wdata, \
        .meas_req(outputs[index][0]), .run_req(outputs[index][1]), .c_ld(outputs[index][2]), \
        .c_set(outputs[index][7:3]), .f_th(outputs[index][23:8]), .q_code(outputs[index][31:24]), \
        .upd(outputs[index][32]), .q_en(outputs[index][33]), .q_trim(outputs[index][34]), \
        .reg_rdata(outputs[index][50:35]), .lock(outputs[index][51]), \
        .trim_done(outputs[index][52]), .cal_fail(outputs[index][53]), \
        .state(outputs[index][56:54]), .coarse(outputs[index][61:57]), \
        .fine(outputs[index][66:62]), .q_off(outputs[index][73:67]) \
    );

    `DUT(0, rstn_edge)
    `DUT(1, rstn_zero)

    task automatic check(input int first, input int last);
        for (int i = first; i <= last; i++)
            for (int b = 0; b < OUTPUT_BITS; b++)
                if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1) begin
                    if (!unknown[i][b])
                        $display("unknown output bit %0d of dut_%0d at %0t", b, i, $time);
                    unknown[i][b] = 1'b1;
                end
    endtask

    // INPUTS AND REGISTER PORT
    // Everything moves away from the clock edge, so the register port is exercised both
    // in and out of reset, and reg_rdata is checked at every address.
    task automatic shake(input int n);
        pd_late   = $urandom % 2;
        qd_late   = $urandom % 2;
        c_code    = $urandom % 32;
        c_ovf     = ($urandom % 8) == 0;
        pass_done = ($urandom % 4) != 0;
        stby_sync = (n % 37) > 30;
        reg_we    = $urandom % 2;
        reg_addr  = $urandom % 16;
        reg_wdata = $urandom % 65536;
    endtask

    always #(PERIOD / 2) if (clock_on) ckdiv = ~ckdiv;

    initial begin
        int count;
        void'($urandom(seed));
        for (int i = 0; i < DUTS; i++)
            unknown[i] = '0;

        // reset of dut_0 with no clock, while the inputs move
        #1000 rstn_edge = 1'b0;
        #10 check(0, 0);
        for (int n = 0; n < 8; n++) begin
            #200 shake(n);
            #10 check(0, 0);
        end

        // a few edges in reset, then both released off the edge
        clock_on = 1'b1;
        repeat (4) begin
            @(posedge ckdiv);
            #10 check(0, 1);
            shake(0);
            #10 check(0, 1);
        end
        #(PERIOD / 4);
        rstn_edge = 1'b1;
        rstn_zero = 1'b1;

        for (int n = 0; n < 200; n++) begin
            @(posedge ckdiv);
            #10 check(0, 1);
            #(PERIOD / 4) shake(n);
            #10 check(0, 1);
        end

        // reset asserted again while the clock and the inputs run
        #(PERIOD / 3);
        rstn_edge = 1'b0;
        rstn_zero = 1'b0;
        #10 check(0, 1);
        for (int n = 0; n < 4; n++) begin
            @(posedge ckdiv);
            #10 check(0, 1);
            shake(n);
            #10 check(0, 1);
        end
        #(PERIOD / 4);
        rstn_edge = 1'b1;
        rstn_zero = 1'b1;
        for (int n = 0; n < 100; n++) begin
            @(posedge ckdiv);
            #10 check(0, 1);
            #(PERIOD / 4) shake(n);
            #10 check(0, 1);
        end

        count = 0;
        for (int i = 0; i < DUTS; i++)
            count += $countones(unknown[i]);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
