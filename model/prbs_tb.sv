// ----------------------------------------------------------------------
// prbs_tb.sv  PRBS7 record of the BUNTA model, noise off
// ----------------------------------------------------------------------

`timescale 1ps/1fs
`include "bunta_params.svh"

module prbs_tb;

    parameter  real    STEP_PS      = 10.0;
    parameter  integer OUTPUT_STEPS = 5;
    localparam integer MAX_POINTS   = 4096;

    real inp, inn;
    real outp, outn;

    // ngspice's devices are silent in transient, so the model runs
    // without its noise for a record that is compared with theirs.
    bunta #(`BUNTA_PARAMS, .STEP_PS(STEP_PS), .NOISE(0)) dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn));

    // ------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------

    // The pattern is the prbs bench's piecewise-linear source, one point
    // "time_s level" a line, with the level scaled by +peak.
    real    point_s [0:MAX_POINTS-1];
    real    level   [0:MAX_POINTS-1];
    integer points;

    task automatic read_points(input string path);
        integer file, found;
        real    t, v;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "prbs_tb: cannot read %s", path);
        points = 0;
        found  = $fscanf(file, "%f %f\n", t, v);
        while (found == 2) begin
            if (points == MAX_POINTS)
                $fatal(1, "prbs_tb: %s holds more than %0d points", path, MAX_POINTS);
            if (points > 0 && !(t > point_s[points - 1]))
                $fatal(1, "prbs_tb: time %g in %s does not rise", t, path);
            point_s[points] = t;
            level[points]   = v;
            points          = points + 1;
            found           = $fscanf(file, "%f %f\n", t, v);
        end
        if (!$feof(file))
            $fatal(1, "prbs_tb: %s has an unreadable line after point %0d", path, points);
        $fclose(file);
        if (points < 2 || point_s[0] != 0.0)
            $fatal(1, "prbs_tb: %s must start at time 0 and hold two points or more", path);
    endtask

    // ------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------

    real    peak, now_s, end_s, fraction;
    integer file, step, segment;
    string  stimulus_path, out_path;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "prbs_tb: give the pattern as +stimulus=FILE");
        if (!$value$plusargs("peak=%g", peak))
            $fatal(1, "prbs_tb: give the peak photocurrent as +peak=A");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "prbs_tb: give the output as +out=FILE");
        read_points(stimulus_path);
        end_s = point_s[points - 1];

        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "prbs_tb: cannot write %s", out_path);

        // The model steps on whole steps and holds its input over each, so
        // the input is set half a step in, to the pattern's value there,
        // and the output of the step before is read at the same moment.
        inp     = 0.0;
        inn     = 0.0;
        segment = 0;
        step    = 0;
        #(STEP_PS / 2.0);
        while (step * STEP_PS * 1.0e-12 <= end_s) begin
            if (step % OUTPUT_STEPS == 0)
                $fdisplay(file, "%.9e %.9e", step * STEP_PS * 1.0e-12, outp - outn);

            now_s = (step + 0.5) * STEP_PS * 1.0e-12;
            while (segment < points - 2 && point_s[segment + 1] <= now_s)
                segment = segment + 1;
            if (now_s >= end_s) begin
                inp = peak * level[points - 1];
            end else begin
                fraction = (now_s - point_s[segment]) / (point_s[segment + 1] - point_s[segment]);
                inp      = peak * (level[segment] + fraction * (level[segment + 1] - level[segment]));
            end

            step = step + 1;
            #(STEP_PS);
        end
        $fclose(file);
        $display("steps = %0d", step);
        $finish;
    end

endmodule
