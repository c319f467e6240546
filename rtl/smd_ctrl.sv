// Sequencer, fine-tune controller and code generation of the SMD deskew loop.
`timescale 1ps/1ps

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

    localparam bit PRESET   = 1'b0;
    localparam int PRESET_C = 12;
    localparam int PRESET_F = 8;
    localparam int NF       = 11;
    localparam int Q_OFF    = 0;
    localparam int C_MAX    = 31;

    localparam logic [2:0] START   = 3'd0;
    localparam logic [2:0] MEASURE = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] TRACK   = 3'd3;

    localparam int F_CENTRE  = 8;
    localparam int LOCK_SPAN = 3;    // fine steps
    localparam int WINDOW    = 6;    // decisions

    // HELPERS

    function automatic logic [15:0] thermometer(input logic [4:0] count);
        logic [15:0] code;
        for (int i = 0; i < 16; i++)
            code[i] = (i < count);
        return code;
    endfunction

    // Units are found by comparison against every multiple of NF, so no divider is built.
    function automatic logic [7:0] quadrature_code(input logic [4:0] c, input logic [4:0] f,
                                                   input logic [4:0] nf, input logic signed [7:0] offset);
        logic        [9:0] total;
        logic signed [9:0] q_steps;
        logic        [3:0] units;
        logic        [8:0] remainder;
        total   = c * nf + f;
        q_steps = $signed({2'b00, total[9:2]}) + offset;
        units   = '0;
        for (int k = 1; k < 16; k++)
            if (q_steps >= $signed(10'(k * nf)))
                units = 4'(k);
        if (q_steps < 0)
            return 8'd0;
        if (q_steps >= $signed(10'(16 * nf)))
            return {4'd15, 4'(nf - 1)};
        remainder = 9'(q_steps) - 9'(units * nf);
        return {units, remainder[3:0]};
    endfunction

    // REGISTERS

    logic [4:0]        nf;
    logic signed [7:0] q_offset;
    assign q_off = q_offset[6:0];
    assign reg_rdata = '0;
    assign cal_fail = 1'b0;

    logic        meas_armed;
    logic        have_vote;
    logic        last_late;
    logic [1:0]  votes;
    logic [1:0]  late_votes;

    logic [4:0]  window_f [WINDOW];
    logic [WINDOW-1:0] window_carry;
    logic [WINDOW-1:0] window_valid;

    // FINE STEP

    logic        step, step_down, stepped, carry;
    logic [4:0]  next_coarse, next_fine;
    logic [15:0] next_th, th_up, th_down;

    assign th_up   = {f_th[14:0], 1'b1};
    assign th_down = {1'b0, f_th[15:1]};

    always_comb begin
        next_coarse = coarse;
        next_fine   = fine;
        next_th     = f_th;
        stepped     = 1'b0;
        carry       = 1'b0;
        if (step && step_down) begin
            if (fine != 0) begin
                next_fine = fine - 1'b1;
                next_th   = th_down;
                stepped   = 1'b1;
            end else if (coarse != 0) begin
                next_coarse = coarse - 1'b1;
                next_fine   = nf - 1'b1;
                next_th     = thermometer(nf - 1'b1);
                stepped     = 1'b1;
                carry       = 1'b1;
            end
        end else if (step) begin
            if (fine != 16) begin
                next_fine = fine + 1'b1;
                next_th   = th_up;
                stepped   = 1'b1;
            end else if (coarse != 5'(C_MAX)) begin
                next_coarse = coarse + 1'b1;
                next_fine   = 5'd17 - nf;
                next_th     = thermometer(5'd17 - nf);
                stepped     = 1'b1;
                carry       = 1'b1;
            end
        end
    end

    // VOTES

    logic majority_late;
    assign majority_late = (late_votes + pd_late) >= 2;

    always_comb begin
        step      = 1'b0;
        step_down = pd_late;
        if (state == ACQUIRE)
            step = 1'b1;
        else if (state == TRACK && votes == 2) begin
            step      = 1'b1;
            step_down = majority_late;
        end
    end

    // SEQUENCER

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            state      <= START;
            run_req    <= 1'b0;
            meas_req   <= 1'b0;
            meas_armed <= 1'b0;
            nf         <= 5'(NF);
            q_offset   <= 8'(Q_OFF);
            q_en       <= 1'b1;
            q_trim     <= 1'b0;
            coarse     <= PRESET ? 5'(PRESET_C) : 5'd0;
            fine       <= PRESET ? 5'(PRESET_F) : 5'(F_CENTRE);
            f_th       <= thermometer(PRESET ? 5'(PRESET_F) : 5'(F_CENTRE));
            c_set      <= PRESET ? 5'(PRESET_C) : 5'd0;
            c_ld       <= 1'b0;
            q_code     <= '0;
            upd        <= 1'b0;
            have_vote  <= 1'b0;
            last_late  <= 1'b0;
            votes      <= '0;
            late_votes <= '0;
        end else begin
            run_req <= 1'b1;

            case (state)
                START: begin
                    if (PRESET) begin
                        c_set  <= coarse;
                        c_ld   <= 1'b1;
                        q_code <= quadrature_code(coarse, fine, nf, q_offset);
                        upd    <= ~upd;
                        state  <= ACQUIRE;
                    end else begin
                        meas_req   <= 1'b1;
                        meas_armed <= 1'b0;
                        state      <= MEASURE;
                    end
                end

                // pass_done can still be high from an earlier pass on the first edge after the
                // request, so c_code is taken from the second edge on.
                MEASURE: begin
                    meas_req   <= 1'b0;
                    meas_armed <= 1'b1;
                    if (meas_armed && pass_done) begin
                        if (c_ovf) begin
                            meas_req   <= 1'b1;
                            meas_armed <= 1'b0;
                        end else begin
                            coarse    <= c_code;
                            fine      <= 5'(F_CENTRE);
                            f_th      <= thermometer(5'(F_CENTRE));
                            c_set     <= c_code;
                            c_ld      <= 1'b0;
                            q_code    <= quadrature_code(c_code, 5'(F_CENTRE), nf, q_offset);
                            upd       <= ~upd;
                            have_vote <= 1'b0;
                            state     <= ACQUIRE;
                        end
                    end
                end

                ACQUIRE: begin
                    have_vote <= 1'b1;
                    last_late <= pd_late;
                    if (have_vote && pd_late != last_late) begin
                        votes      <= '0;
                        late_votes <= '0;
                        state      <= TRACK;
                    end
                end

                TRACK: begin
                    if (votes == 2) begin
                        votes      <= '0;
                        late_votes <= '0;
                    end else begin
                        votes      <= votes + 1'b1;
                        late_votes <= late_votes + pd_late;
                    end
                end
            endcase

            if (stepped) begin
                coarse <= next_coarse;
                fine   <= next_fine;
                f_th   <= next_th;
                c_set  <= next_coarse;
                c_ld   <= carry;
                q_code <= quadrature_code(next_coarse, next_fine, nf, q_offset);
                upd    <= ~upd;
            end
        end
    end

    // LOCK

    always_ff @(posedge ckdiv or negedge rstn) begin
        if (!rstn) begin
            window_valid <= '0;
            window_carry <= '0;
            for (int i = 0; i < WINDOW; i++)
                window_f[i] <= '0;
        end else if (state == START || state == MEASURE) begin
            window_valid <= '0;
            window_carry <= '0;
        end else if (step) begin
            window_valid <= {window_valid[WINDOW-2:0], 1'b1};
            window_carry <= {window_carry[WINDOW-2:0], carry};
            window_f[0]  <= next_fine;
            for (int i = 1; i < WINDOW; i++)
                window_f[i] <= window_f[i-1];
        end
    end

    logic [4:0] window_min, window_max;
    logic       fine_settled;

    always_comb begin
        window_min = window_f[0];
        window_max = window_f[0];
        for (int i = 1; i < WINDOW; i++) begin
            if (window_f[i] < window_min) window_min = window_f[i];
            if (window_f[i] > window_max) window_max = window_f[i];
        end
        fine_settled = &window_valid && !(|window_carry) && (window_max - window_min <= LOCK_SPAN);
    end

    // QUADRATURE TRIM

    assign trim_done = 1'b1;

    assign lock = fine_settled && (trim_done || !q_en);

endmodule
