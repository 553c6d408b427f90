// ----------------------------------------------------------------------
// reference_receiver.sv  fourth-order Bessel-Thomson reference receiver
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module reference_receiver
    import section::*;
#(
    parameter real F3DB_HZ = 112.5e6,
    parameter real STEP_PS = 10.0
) (
    input  real vin,
    output real vout
);

    localparam real PI = 3.14159265358979323846;
    localparam real DT = STEP_PS * 1.0e-12;

    // Delay-normalised poles -2.8962 +- j0.8672 and -2.1038 +- j2.6574
    // have their -3 dB point at 2.1139 rad/s.
    localparam real SCALE = 2.0 * PI * F3DB_HZ / 2.1139;
    localparam real WA    = SCALE * $sqrt(2.8962 * 2.8962 + 0.8672 * 0.8672);
    localparam real QA    = $sqrt(2.8962 * 2.8962 + 0.8672 * 0.8672) / (2.0 * 2.8962);
    localparam real WB    = SCALE * $sqrt(2.1038 * 2.1038 + 2.6574 * 2.6574);
    localparam real QB    = $sqrt(2.1038 * 2.1038 + 2.6574 * 2.6574) / (2.0 * 2.1038);


    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    real a_p11, a_p12, a_p21, a_p22, a_g1, a_g2;
    real b_p11, b_p12, b_p21, b_p22, b_g1, b_g2;
    real a, a_rate, a_next;
    real b, b_rate, b_next;

    initial begin
        if (STEP_PS <= 0.0 || F3DB_HZ <= 0.0)
            $fatal(1, "reference_receiver: STEP_PS and F3DB_HZ must be positive");

        hold_step(WA, QA, DT, a_p11, a_p12, a_p21, a_p22, a_g1, a_g2);
        hold_step(WB, QB, DT, b_p11, b_p12, b_p21, b_p22, b_g1, b_g2);

        a      = 0.0;
        a_rate = 0.0;
        b      = 0.0;
        b_rate = 0.0;
        vout   = 0.0;
    end

    // ------------------------------------------------------------------
    // Step
    // ------------------------------------------------------------------

    always #(STEP_PS) begin

        // first section, lower Q
        a_next = a_p11 * a + a_p12 * a_rate + a_g1 * vin;
        a_rate = a_p21 * a + a_p22 * a_rate + a_g2 * vin;
        a      = a_next;

        // second section, higher Q
        b_next = b_p11 * b + b_p12 * b_rate + b_g1 * a;
        b_rate = b_p21 * b + b_p22 * b_rate + b_g2 * a;
        b      = b_next;

        vout <= b;
    end

endmodule
