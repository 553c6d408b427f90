// ----------------------------------------------------------------------
// bunta_tb.sv  self-checking testbench of the BUNTA model
// ----------------------------------------------------------------------

`timescale 1ps/1fs
`include "bunta_params.svh"

module bunta_tb;

    localparam real STEP_PS = 10.0;
    localparam real PI      = 3.14159265358979323846;

    real inp, inn;
    real quiet_outp, quiet_outn;
    real noisy_outp, noisy_outn;

    bunta #(`BUNTA_PARAMS, .STEP_PS(STEP_PS), .NOISE(0)) dut (
        .inp(inp), .inn(inn), .outp(quiet_outp), .outn(quiet_outn));

    bunta #(`BUNTA_PARAMS, .STEP_PS(STEP_PS), .NOISE(1), .SEED(7)) noisy (
        .inp(inp), .inn(inn), .outp(noisy_outp), .outn(noisy_outn));

    // ------------------------------------------------------------------
    // Finite outputs at every step
    // ------------------------------------------------------------------

    integer nonfinite_steps = 0;
    integer first_nonfinite = -1;
    integer step_count      = 0;

    function automatic bit finite(input real x);
        finite = (x - x) == 0.0;
    endfunction

    always #(STEP_PS) begin
        step_count = step_count + 1;
        if (!(finite(quiet_outp) && finite(quiet_outn) && finite(noisy_outp) && finite(noisy_outn))) begin
            if (first_nonfinite < 0)
                first_nonfinite = step_count;
            nonfinite_steps = nonfinite_steps + 1;
        end
    end

    // ------------------------------------------------------------------
    // Step response
    // ------------------------------------------------------------------

    real    expected_ohm, step_a, slow_rate, settle_s;
    real    rest_v, settled_v, late_v, measured_ohm, error_pct;
    real    rise_p, rise_n;
    integer settle_steps;
    integer failures;
    string  reasons;

    task automatic fail(input string reason);
        failures = failures + 1;
        reasons  = {reasons, (failures > 1) ? "; " : "", reason};
    endtask

    initial begin
        failures = 0;
        reasons  = "";
        inp      = 0.0;
        inn      = 0.0;

        expected_ohm = dut.ZT1_OHM * dut.AF * dut.A2;

        // Stay a quarter of the swing clear of the clip, overshoot included.
        step_a = 0.25 * dut.VCLIP_V / expected_ohm;

        // Settle for twenty time constants of the slowest pole.
        if (dut.Q1 <= 0.5)
            slow_rate = 2.0 * PI * dut.F1_HZ * (1.0 - $sqrt(1.0 - 4.0 * dut.Q1 * dut.Q1)) / (2.0 * dut.Q1);
        else
            slow_rate = 2.0 * PI * dut.F1_HZ / (2.0 * dut.Q1);
        if (2.0 * PI * dut.F2_HZ < slow_rate)
            slow_rate = 2.0 * PI * dut.F2_HZ;
        settle_s     = 20.0 / slow_rate;
        settle_steps = $rtoi(settle_s / (STEP_PS * 1.0e-12)) + 100;

        repeat (100) #(STEP_PS);
        rest_v = quiet_outp - quiet_outn;

        inp <= step_a;
        repeat (settle_steps) #(STEP_PS);
        settled_v = quiet_outp - quiet_outn;
        rise_p    = quiet_outp - dut.VOCM_V;
        rise_n    = quiet_outn - dut.VOCM_V;
        repeat (100) #(STEP_PS);
        late_v = quiet_outp - quiet_outn;

        measured_ohm = (settled_v - rest_v) / step_a;
        error_pct    = 100.0 * (measured_ohm - expected_ohm) / expected_ohm;

        // ------------------------------------------------------------------
        // Checks
        // ------------------------------------------------------------------

        if (!(error_pct < 1.0 && error_pct > -1.0))
            fail($sformatf("step gain %g ohm is %.3f %% off ZT1*AF*A2 = %g ohm",
                           measured_ohm, error_pct, expected_ohm));
        if (!($abs(late_v - settled_v) <= 1.0e-4 * $abs(settled_v - rest_v)))
            fail($sformatf("output still moving after %0d steps", settle_steps));
        if (!(rise_p > 0.0 && rise_n < 0.0))
            fail($sformatf("light on inp moved outp by %g V and outn by %g V", rise_p, rise_n));
        if (nonfinite_steps > 0)
            fail($sformatf("non-finite output at %0d steps, first at step %0d",
                           nonfinite_steps, first_nonfinite));

        $display("step_ohm = %e", measured_ohm);
        $display("expected_ohm = %e", expected_ohm);
        $display("error_pct = %e", error_pct);
        if (failures == 0) begin
            $display("PASS");
            $finish;
        end else begin
            $display("FAIL %s", reasons);
            $fatal(1, "bunta_tb failed");
        end
    end

endmodule
