// Reset test of smd_ctrl: no output may be unknown once reset has been asserted.
`timescale 1ps/1ps

module reset_tb;

    localparam int PERIOD = 2000;    // ckdiv at 500 MHz
    localparam int OUTPUT_BITS = 48;

    logic       ckdiv = 1'b0;
    logic       rstn_edge;            // falls after time zero, no clock in reset
    logic       rstn_zero = 1'b0;     // low from time zero, reset seen at the first ckdiv edge
    logic       pd_late = 1'b0;
    logic       qd_late = 1'b0;
    logic [4:0] c_code = 5'd12;
    logic       c_ovf = 1'b0;
    logic       pass_done = 1'b1;
    logic       stby_sync = 1'b0;

    logic [OUTPUT_BITS-1:0] outputs [4];
    logic [OUTPUT_BITS-1:0] unknown [4];

`define DUT(index, preset, reset) \
    smd_ctrl #(.PRESET(preset), .PRESET_C(20), .PRESET_F(3)) dut_``index ( \
        .ckdiv, .rstn(reset), .pd_late, .qd_late, .c_code, .c_ovf, .pass_done, .stby_sync, \
        .meas_req(outputs[index][0]), .run_req(outputs[index][1]), .c_ld(outputs[index][2]), \
        .c_set(outputs[index][7:3]), .f_th(outputs[index][23:8]), .q_code(outputs[index][31:24]), \
        .upd(outputs[index][32]), .q_en(outputs[index][33]), .q_trim(outputs[index][34]), \
        .lock(outputs[index][35]), .state(outputs[index][37:36]), .coarse(outputs[index][42:38]), \
        .fine(outputs[index][47:43]) \
    );

    `DUT(0, 1'b0, rstn_edge)
    `DUT(1, 1'b1, rstn_edge)
    `DUT(2, 1'b0, rstn_zero)
    `DUT(3, 1'b1, rstn_zero)

    task automatic check(input int duts);
        for (int i = 0; i < duts; i++)
            for (int b = 0; b < OUTPUT_BITS; b++)
                if (outputs[i][b] !== 1'b0 && outputs[i][b] !== 1'b1) begin
                    if (!unknown[i][b])
                        $display("unknown output bit %0d of dut_%0d at %0t", b, i, $time);
                    unknown[i][b] = 1'b1;
                end
    endtask

    always #(PERIOD / 2) if ($time > 5000) ckdiv = ~ckdiv;

    initial begin
        int count;
        for (int i = 0; i < 4; i++)
            unknown[i] = '0;
        rstn_edge = 1'b1;
        #1000 rstn_edge = 1'b0;
        #10 check(2);

        repeat (4) begin
            @(posedge ckdiv);
            #10 check(4);
        end

        #(PERIOD / 4);
        rstn_edge = 1'b1;
        rstn_zero = 1'b1;
        for (int n = 0; n < 40; n++) begin
            @(posedge ckdiv);
            #10 check(4);
            pd_late = (n % 5) < 2;
        end

        count = 0;
        for (int i = 0; i < 4; i++)
            count += $countones(unknown[i]);
        $display("reset_unknown_outputs = %0d", count);
        $finish;
    end

endmodule
