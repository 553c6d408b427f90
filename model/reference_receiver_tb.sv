// ----------------------------------------------------------------------
// reference_receiver_tb.sv  self-checking test of the reference receiver
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module reference_receiver_tb;

    parameter real    STEP_PS = 10.0;
    parameter real    F3DB_HZ = 112.5e6;
    localparam integer SAMPLES = 65536;
    localparam real    PI      = 3.14159265358979323846;
    localparam real    DT      = STEP_PS * 1.0e-12;

    real vin, vout;
    real response [0:SAMPLES-1];

    reference_receiver #(.F3DB_HZ(F3DB_HZ), .STEP_PS(STEP_PS)) dut (.vin(vin), .vout(vout));

    // |H| at f from the impulse response of a one-step unit pulse
    function automatic real magnitude(input real f);
        real re, im;
        integer k;
        re = 0.0;
        im = 0.0;
        for (k = 0; k < SAMPLES; k = k + 1) begin
            re = re + response[k] * $cos(2.0 * PI * f * k * DT);
            im = im - response[k] * $sin(2.0 * PI * f * k * DT);
        end
        magnitude = $sqrt(re * re + im * im);
    endfunction

    // Attenuation at twice and four times the corner, worked out from
    // the delay-normalised poles of the fourth-order Bessel-Thomson
    // response.
    localparam real ATTENUATION_2_DB = -13.405;
    localparam real ATTENUATION_4_DB = -34.434;

    real    dc_gain, low, high, middle, f3db, error_pct, at_2_db, at_4_db;
    integer k, iteration, failures;
    string  reasons;

    initial begin
        failures = 0;
        reasons  = "";
        vin      = 0.0;

        // impulse after rest
        repeat (8) #(STEP_PS);
        vin <= 1.0;
        #(STEP_PS);
        vin <= 0.0;
        for (k = 0; k < SAMPLES; k = k + 1) begin
            #(STEP_PS);
            response[k] = vout;
        end

        dc_gain = magnitude(0.0);

        // bisect for |H| = 1/sqrt(2)
        low  = 0.5 * F3DB_HZ;
        high = 2.0 * F3DB_HZ;
        for (iteration = 0; iteration < 30; iteration = iteration + 1) begin
            middle = 0.5 * (low + high);
            if (magnitude(middle) > dc_gain / $sqrt(2.0))
                low = middle;
            else
                high = middle;
        end
        f3db      = 0.5 * (low + high);
        error_pct = 100.0 * (f3db - F3DB_HZ) / F3DB_HZ;

        at_2_db = 20.0 * $log10(magnitude(2.0 * F3DB_HZ) / dc_gain);
        at_4_db = 20.0 * $log10(magnitude(4.0 * F3DB_HZ) / dc_gain);

        if (!($abs(dc_gain - 1.0) < 1.0e-3)) begin
            failures = failures + 1;
            reasons  = {reasons, $sformatf(" DC gain %g is not unity", dc_gain)};
        end
        if (!($abs(error_pct) < 1.0)) begin
            failures = failures + 1;
            reasons  = {reasons, $sformatf(" -3 dB point %g Hz is %.3f %% off %g Hz",
                                           f3db, error_pct, F3DB_HZ)};
        end

        if (!($abs(at_2_db - ATTENUATION_2_DB) < 0.05)) begin
            failures = failures + 1;
            reasons  = {reasons, $sformatf(" %.3f dB at twice the corner, not %.3f dB",
                                           at_2_db, ATTENUATION_2_DB)};
        end
        if (!($abs(at_4_db - ATTENUATION_4_DB) < 0.05)) begin
            failures = failures + 1;
            reasons  = {reasons, $sformatf(" %.3f dB at four times the corner, not %.3f dB",
                                           at_4_db, ATTENUATION_4_DB)};
        end

        $display("dc_gain = %e", dc_gain);
        $display("f3db_hz = %e", f3db);
        $display("error_pct = %e", error_pct);
        $display("attenuation_2x_db = %.4f", at_2_db);
        $display("attenuation_4x_db = %.4f", at_4_db);
        if (failures == 0) begin
            $display("PASS");
            $finish;
        end else begin
            $display("FAIL%s", reasons);
            $fatal(1, "reference_receiver_tb failed");
        end
    end

endmodule
