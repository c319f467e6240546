// smd_ctrl packed into vectors for ngspice d_cosim (Icarus, ivlng), preset at reset release.
`timescale 1ps/1ps

module smd_ctrl_cosim #(
    parameter int PRESET_C = 12,
    parameter int PRESET_F = 8,
    parameter int NF       = 11,
    parameter int Q_OFF    = 0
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

    smd_ctrl ctrl (
        .ckdiv     (in[0]),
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

    // PRESET
    // Taken on the rising edge of rstn, after the reset has cleared every register: the logic
    // leaves reset in fine acquisition at the deck's codes with the trim already tracking, so
    // its first edge takes a vote and no register write or extra load is spent.
    always @(posedge in[1]) begin
        ctrl.state              = 3'd2;
        ctrl.run_req            = 1'b1;
        ctrl.q_trim             = 1'b1;
        ctrl.nf                 = 5'(NF);
        ctrl.coarse             = 5'(PRESET_C);
        ctrl.fine               = 5'(PRESET_F);
        ctrl.f_th               = ctrl.thermometer(5'(PRESET_F));
        ctrl.trim_offset        = 7'(Q_OFF);
        ctrl.q_code             = ctrl.quadrature_code(5'(PRESET_C), 5'(PRESET_F), 5'(NF), 7'(Q_OFF));
        ctrl.trim_reversals     = 2'd3;
        ctrl.trim_history       = {6{7'(Q_OFF)}};
        ctrl.trim_history_valid = '1;
    end

endmodule
