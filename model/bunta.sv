// ----------------------------------------------------------------------
// bunta.sv  real-number model of the BUNTA receiver
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module bunta
    import section::*;
#(
    parameter real    ZT1_OHM = 6.1e3,
    parameter real    F1_HZ   = 2.0e8,
    parameter real    Q1      = 0.62,
    parameter real    AF      = 0.82,
    parameter real    A2      = 1.5,
    parameter real    F2_HZ   = 6.0e8,
    parameter real    VCLIP_V = 0.85,
    parameter real    VOCM_V  = 0.45,
    parameter real    IN_A    = 3.5e-12,
    parameter real    EN_V    = 1.2e-9,
    parameter real    CIN_F   = 1.0e-12,
    parameter real    EO2_V   = 2.0e-8,
    parameter real    STEP_PS = 10.0,
    parameter integer NOISE   = 1,
    parameter integer SEED    = 1
) (
    input  real inp,
    input  real inn,
    output real outp,
    output real outn
);

    localparam real PI = 3.14159265358979323846;
    localparam real DT = STEP_PS * 1.0e-12;
    localparam real W1 = 2.0 * PI * F1_HZ;
    localparam real W2 = 2.0 * PI * F2_HZ;

    // A density S one-sided per root hertz, held for one step, has this
    // deviation times S.
    localparam real WHITE     = $sqrt(1.0 / (2.0 * DT));
    localparam real IN_SCALE  = IN_A * WHITE * 1.0e-6;
    localparam real EN_SCALE  = EN_V * WHITE * 1.0e-6;
    localparam real EO2_SCALE = EO2_V * WHITE * 1.0e-6;


    // ------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------

    real stage1_p11, stage1_p12, stage1_p21, stage1_p22;
    real stage1_g1,  stage1_g2;
    real output_hold;

    real current;
    real en_now, en_last;
    real eo2;
    real d1, d1_rate, d1_next;
    real g2, drive, vout;
    integer seed;

    initial begin
        if (STEP_PS <= 0.0 || F1_HZ <= 0.0 || Q1 <= 0.0 || F2_HZ <= 0.0 || VCLIP_V <= 0.0)
            $fatal(1, "bunta: STEP_PS, F1_HZ, Q1, F2_HZ and VCLIP_V must be positive");

        hold_step(W1, Q1, DT, stage1_p11, stage1_p12, stage1_p21, stage1_p22,
                  stage1_g1, stage1_g2);
        output_hold = 1.0 - $exp(-W2 * DT);

        seed    = SEED;
        en_last = 0.0;
        eo2     = 0.0;
        d1      = 0.0;
        d1_rate = 0.0;
        vout    = 0.0;
        outp    = VOCM_V;
        outn    = VOCM_V;
    end

    // ------------------------------------------------------------------
    // Step
    // ------------------------------------------------------------------

    always #(STEP_PS) begin

        // input current and its noise, from unit normals in millionths
        current = inp - inn;
        if (NOISE != 0) begin
            en_now  = EN_SCALE * $dist_normal(seed, 0, 1000000);
            current = current + IN_SCALE * $dist_normal(seed, 0, 1000000)
                              + CIN_F * (en_now - en_last) / DT;
            en_last = en_now;
            eo2     = EO2_SCALE * $dist_normal(seed, 0, 1000000);
        end

        // stage 1, H1 = ZT1 w1^2 / (s^2 + s w1/Q1 + w1^2)
        d1_next = stage1_p11 * d1 + stage1_p12 * d1_rate + stage1_g1 * ZT1_OHM * current;
        d1_rate = stage1_p21 * d1 + stage1_p22 * d1_rate + stage1_g2 * ZT1_OHM * current;
        d1      = d1_next;

        // follower and stage 2, clipped at its swing
        g2    = AF * d1;
        drive = A2 * g2;
        drive = (drive > VCLIP_V) ? VCLIP_V : (drive < -VCLIP_V) ? -VCLIP_V : drive;
        drive = drive + eo2;

        // output pole, exact for a drive held over the step
        vout = vout + output_hold * (drive - vout);

        outp <= VOCM_V + vout / 2.0;
        outn <= VOCM_V - vout / 2.0;
    end

endmodule
