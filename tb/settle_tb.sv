// Settling run of smd_ctrl around the behavioural core fitted to one corner by plusargs.
`timescale 1ps/1fs

module settle_tb #(
    parameter bit PRESET     = 1'b1,
    parameter int PRESET_C   = 11,
    parameter int PRESET_F   = 15,
    parameter int NF         = 11,
    parameter int Q_OFF      = 0,
    parameter int MAX_CYCLES = 2000
);

    smd_loop #(
        .PRESET(PRESET), .PRESET_C(PRESET_C), .PRESET_F(PRESET_F), .NF(NF), .Q_OFF(Q_OFF),
        .MAX_CYCLES(MAX_CYCLES), .PLUSARGS(1'b1)
    ) loop ();

    // TRACE
    // One line a reference cycle from the start of the run: cycle, error, c, f, lock.
    string trace_file;
    int    trace;

    initial begin
        trace = 0;
        if ($value$plusargs("trace=%s", trace_file))
            trace = $fopen(trace_file, "w");
    end

    always @(loop.cycle) begin
        if (trace != 0 && loop.cycle >= loop.START_CYCLE) begin
            #1;
            $fwrite(trace, "%0d %.3f %0d %0d %0d\n", loop.cycle - loop.START_CYCLE, loop.error_ps,
                    loop.c_now, loop.f_now, loop.lock === 1'b1);
        end
    end

    initial begin
        wait (loop.done);
        if (trace != 0)
            $fclose(trace);
        $display("start_error_ps = %.3f", loop.start_error);
        $display("lock_held = %0d", loop.lock_held);
        if (loop.lock_cycle >= 0) begin
            $display("settle_cycles = %0d", loop.lock_cycle);
            $display("code_move_steps = %0d", loop.code_lock - loop.code_start);
            $display("static_phase_error_ps = %.3f", loop.mean_error_ps < 0.0 ? -loop.mean_error_ps : loop.mean_error_ps);
            $display("static_phase_error_signed_ps = %.3f", loop.mean_error_ps);
        end
        $display("final_c = %0d", loop.c_final);
        $display("final_f = %0d", loop.f_final);
        $display("protocol_errors = %0d", loop.errors);
        $display("ref_cycles = %0d", loop.ran_cycles);
        $finish;
    end

endmodule
