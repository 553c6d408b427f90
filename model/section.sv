// ----------------------------------------------------------------------
// section.sv  exact step of a second-order low-pass section
// ----------------------------------------------------------------------

`timescale 1ps/1fs

package section;

// The section x' = A x + B u with x = (v, dv/dt) is stepped exactly
// for an input held over the step, x <- PHI x + GAMMA u, where
// PHI = exp(A dt) and GAMMA = A^-1 (PHI - I) B. This puts the poles
// where the equations put them at any Q, where an Euler step would
// shift their damping by about w dt. The power series is summed over
// a step halved until it is short against both poles, and the result
// is then doubled back up to dt.

task automatic hold_step(input real w, input real q, input real dt,
                         output real p11, output real p12,
                         output real p21, output real p22,
                         output real g1,  output real g2);
    real h, a11, a12, a21, a22;
    real t11, t12, t21, t22;
    real n11, n12, n21, n22;
    real s12, s22;
    integer k, halvings;

    h        = dt;
    halvings = 0;
    while (w * h > 0.5 || w / q * h > 0.5) begin
        h        = h / 2.0;
        halvings = halvings + 1;
    end

    a11 = 0.0;        a12 = h;
    a21 = -w * w * h; a22 = -w / q * h;

    // PHI = sum (A h)^k / k!, and S = sum (A h)^k / (k+1)! in its
    // second column, the only one that B reaches
    t11 = 1.0; t12 = 0.0; t21 = 0.0; t22 = 1.0;
    p11 = 1.0; p12 = 0.0; p21 = 0.0; p22 = 1.0;
    s12 = 0.0; s22 = 1.0;
    for (k = 1; k <= 20; k = k + 1) begin
        n11 = (t11 * a11 + t12 * a21) / k;
        n12 = (t11 * a12 + t12 * a22) / k;
        n21 = (t21 * a11 + t22 * a21) / k;
        n22 = (t21 * a12 + t22 * a22) / k;
        t11 = n11; t12 = n12; t21 = n21; t22 = n22;
        p11 = p11 + t11;           p12 = p12 + t12;
        p21 = p21 + t21;           p22 = p22 + t22;
        s12 = s12 + t12 / (k + 1); s22 = s22 + t22 / (k + 1);
    end

    // GAMMA = S h B with B = (0, w^2)
    g1 = s12 * h * w * w;
    g2 = s22 * h * w * w;

    // two steps of h make one of 2h
    repeat (halvings) begin
        n11 = p11 * g1 + p12 * g2 + g1;
        n21 = p21 * g1 + p22 * g2 + g2;
        g1  = n11;
        g2  = n21;
        n11 = p11 * p11 + p12 * p21;
        n12 = p11 * p12 + p12 * p22;
        n21 = p21 * p11 + p22 * p21;
        n22 = p21 * p12 + p22 * p22;
        p11 = n11; p12 = n12; p21 = n21; p22 = n22;
    end
endtask

endpackage
