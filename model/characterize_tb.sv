// ----------------------------------------------------------------------
// characterize_tb.sv  impulse response and noise of the BUNTA model
// ----------------------------------------------------------------------

`timescale 1ps/1fs
`include "bunta_params.svh"

module characterize_tb;

    parameter  real    STEP_PS       = 10.0;
    localparam real    PULSE_A       = 1.0e-6;
    localparam integer REST_STEPS    = 16;
    localparam integer SAMPLES       = 65536;
    localparam integer SETTLE_STEPS  = 20000;

    real inp, inn;
    real quiet_outp, quiet_outn;
    real noisy_outp, noisy_outn;
    real filtered;

    // The quiet copy serves the impulse and the noisy copy the noise, so
    // that one compiled bench holds both modes.
    bunta #(`BUNTA_PARAMS, .STEP_PS(STEP_PS), .NOISE(0)) quiet (
        .inp(inp), .inn(inn), .outp(quiet_outp), .outn(quiet_outn));

    bunta #(`BUNTA_PARAMS, .STEP_PS(STEP_PS), .NOISE(1)) noisy (
        .inp(0.0), .inn(0.0), .outp(noisy_outp), .outn(noisy_outn));

    reference_receiver #(.STEP_PS(STEP_PS)) receiver (
        .vin(noisy_outp - noisy_outn), .vout(filtered));

    // ------------------------------------------------------------------
    // Impulse
    // ------------------------------------------------------------------

    task automatic impulse(input string path);
        integer file, k;
        real    rest_v;

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "characterize_tb: cannot write %s", path);

        repeat (REST_STEPS) #(STEP_PS);
        rest_v = quiet_outp - quiet_outn;

        // one step of current, then dark
        inp <= PULSE_A;
        #(STEP_PS);
        inp <= 0.0;
        for (k = 0; k < SAMPLES; k = k + 1) begin
            #(STEP_PS);
            $fdisplay(file, "%.12e", quiet_outp - quiet_outn - rest_v);
        end
        $fclose(file);

        $display("step_ps = %g", STEP_PS);
        $display("samples = %0d", SAMPLES);
    endtask

    // ------------------------------------------------------------------
    // Noise
    // ------------------------------------------------------------------

    task automatic noise(input integer steps);
        integer k, counted;
        real    out_v, out_sum, out_square, filtered_sum, filtered_square;
        real    out_mean, filtered_mean;

        if (steps <= SETTLE_STEPS + 1000)
            $fatal(1, "characterize_tb: +steps=%0d leaves too few steps after %0d of settling",
                   steps, SETTLE_STEPS);

        counted         = 0;
        out_sum         = 0.0;
        out_square      = 0.0;
        filtered_sum    = 0.0;
        filtered_square = 0.0;
        for (k = 0; k < steps; k = k + 1) begin
            #(STEP_PS);
            if (k >= SETTLE_STEPS) begin
                out_v           = noisy_outp - noisy_outn;
                out_sum         = out_sum + out_v;
                out_square      = out_square + out_v * out_v;
                filtered_sum    = filtered_sum + filtered;
                filtered_square = filtered_square + filtered * filtered;
                counted         = counted + 1;
            end
        end

        // rms about the record's mean
        out_mean      = out_sum / counted;
        filtered_mean = filtered_sum / counted;
        $display("sigma_out_v = %e", $sqrt(out_square / counted - out_mean * out_mean));
        $display("sigma_filtered_v = %e",
                 $sqrt(filtered_square / counted - filtered_mean * filtered_mean));
        $display("steps = %0d", steps);
    endtask

    // ------------------------------------------------------------------
    // Mode
    // ------------------------------------------------------------------

    integer seed = 1;
    integer steps;
    string  mode, path;

    initial begin
        inp = 0.0;
        inn = 0.0;

        // The seed arrives at run time, so it is written over the model's
        // own after the zero-delay wait has let every initial block finish.
        void'($value$plusargs("seed=%d", seed));
        #0;
        noisy.seed = seed;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "characterize_tb: give +mode=impulse or +mode=noise");

        if (mode == "impulse") begin
            if (!$value$plusargs("out=%s", path))
                $fatal(1, "characterize_tb: +mode=impulse needs +out=FILE");
            impulse(path);
        end else if (mode == "noise") begin
            if (!$value$plusargs("steps=%d", steps))
                $fatal(1, "characterize_tb: +mode=noise needs +steps=N");
            noise(steps);
        end else begin
            $fatal(1, "characterize_tb: unknown mode '%s'", mode);
        end
        $finish;
    end

endmodule
