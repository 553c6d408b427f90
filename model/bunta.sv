// ----------------------------------------------------------------------
// bunta.sv  real-number model of the BUNTA receiver
// ----------------------------------------------------------------------

`timescale 1ps/1fs

module bunta
    import section::*;
#(
    // fitted by the model bench, zero until set
    parameter real    ZT1_OHM = 0.0,
    parameter real    F1_HZ   = 0.0,
    parameter real    Q1      = 0.0,
    parameter real    AF      = 0.0,
    parameter real    A2      = 0.0,
    parameter real    F2_HZ   = 0.0,
    parameter real    VCLIP_V = 0.0,
    parameter real    VOCM_V  = 0.0,
    parameter real    IN_A    = 0.0,
    parameter real    EN_V    = 0.0,
    parameter real    CIN_F   = 0.0,
    parameter real    EO2_V   = 0.0,

    // simulation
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

    // A testbench that forgets the parameter file would otherwise run a
    // made-up amplifier, so every fitted parameter must be set and
    // positive, and the run stops on the first that is not.
    task automatic require(input string name, input real value);
        if (!(value > 0.0))
            $fatal(1, "bunta: %s is %g; give every fitted parameter, from the bunta_params.svh of the model bench",
                   name, value);
    endtask

    initial begin
        require("ZT1_OHM", ZT1_OHM);
        require("F1_HZ",   F1_HZ);
        require("Q1",      Q1);
        require("AF",      AF);
        require("A2",      A2);
        require("F2_HZ",   F2_HZ);
        require("VCLIP_V", VCLIP_V);
        require("VOCM_V",  VOCM_V);
        require("IN_A",    IN_A);
        require("EN_V",    EN_V);
        require("CIN_F",   CIN_F);
        require("EO2_V",   EO2_V);
        require("STEP_PS", STEP_PS);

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
