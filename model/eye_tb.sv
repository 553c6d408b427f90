// ----------------------------------------------------------------------
// eye_tb.sv  PRBS7 eye of the BUNTA model behind the reference receiver
// ----------------------------------------------------------------------

`timescale 1ps/1fs
`include "bunta_params.svh"

module eye_tb;

    // The step is set so that a 150 Mb/s bit is a whole number of steps,
    // which keeps every edge on a step. 160 steps give 41.667 ps.
    parameter  integer STEPS_PER_UI = 160;
    localparam real    BIT_RATE     = 150.0e6;
    localparam real    STEP_PS      = 1.0e12 / (BIT_RATE * STEPS_PER_UI);

    // The sampling point is scanned over the two bits after the bit's
    // start, at every PHASE_STEPS steps.
    parameter  integer PHASE_STEPS  = 2;
    localparam integer WINDOW_UI    = 2;
    localparam integer PHASES       = WINDOW_UI * STEPS_PER_UI / PHASE_STEPS;

    localparam integer TAIL         = 32;

    // 0 leaves the model's noise out, for tests of the eye itself
    parameter  integer NOISE        = 1;

    localparam integer SETTLE_BITS  = 127;
    localparam integer TRACE_STRIDE = (STEPS_PER_UI + 159) / 160;

    real inp, inn;
    real outp, outn;
    real filtered;

    bunta #(`BUNTA_PARAMS, .STEP_PS(STEP_PS), .NOISE(NOISE)) dut (
        .inp(inp), .inn(inn), .outp(outp), .outn(outn));

    reference_receiver #(.STEP_PS(STEP_PS)) receiver (
        .vin(outp - outn), .vout(filtered));

    // ------------------------------------------------------------------
    // PRBS7
    // ------------------------------------------------------------------

    // Fibonacci register for x^7 + x^6 + 1 from 0x7F, as the prbs bench.
    bit pattern [0:126];

    task automatic make_pattern();
        integer k;
        bit [6:0] state;
        bit       next;
        state = 7'h7F;
        for (k = 0; k < 127; k = k + 1) begin
            next       = state[6] ^ state[5];
            state      = {state[5:0], next};
            pattern[k] = next;
        end
    endtask

    // ------------------------------------------------------------------
    // Statistics at each phase
    // ------------------------------------------------------------------

    // Slot 2*phase + bit holds the samples of that bit at that phase.
    localparam integer SLOTS = 2 * PHASES;

    integer count  [0:SLOTS-1];
    real    sum    [0:SLOTS-1];
    real    square [0:SLOTS-1];

    // Each tail keeps the TAIL lowest samples of its slot signed towards
    // the decision, x for a one and -x for a zero, so that they are the
    // eye's inner edge and count the errors at any threshold exactly up
    // to TAIL of each bit. worst points at the highest of them and bar
    // holds its value, or a huge one while the tail is still filling.
    localparam real UNFILLED = 1.0e300;

    real    tail   [0:SLOTS*TAIL-1];
    integer worst  [0:SLOTS-1];
    real    bar    [0:SLOTS-1];

    task automatic keep(input integer slot, input real signed_sample);
        integer base, i;
        base = slot * TAIL;
        if (count[slot] <= TAIL) begin
            tail[base + count[slot] - 1] = signed_sample;
            if (count[slot] == 1 || signed_sample > tail[base + worst[slot]])
                worst[slot] = count[slot] - 1;
        end else begin
            tail[base + worst[slot]] = signed_sample;
            for (i = 0; i < TAIL; i = i + 1)
                if (tail[base + i] > tail[base + worst[slot]])
                    worst[slot] = i;
        end
        if (count[slot] >= TAIL)
            bar[slot] = tail[base + worst[slot]];
    endtask

    function automatic real lowest(input integer slot);
        integer i;
        lowest = tail[slot * TAIL];
        for (i = 1; i < TAIL && i < count[slot]; i = i + 1)
            if (tail[slot * TAIL + i] < lowest)
                lowest = tail[slot * TAIL + i];
    endfunction

    // The lowest one lies above the highest zero.
    function automatic bit open(input integer phase);
        open = lowest(2 * phase + 1) + lowest(2 * phase) > 0.0;
    endfunction

    // signed samples below the limit
    function automatic integer below(input integer slot, input real limit);
        integer i;
        below = 0;
        for (i = 0; i < TAIL && i < count[slot]; i = i + 1)
            if (tail[slot * TAIL + i] < limit)
                below = below + 1;
    endfunction

    function automatic real mean(input real total, input integer count);
        mean = total / count;
    endfunction

    function automatic real deviation(input real total, input real square, input integer count);
        real m;
        m = total / count;
        deviation = $sqrt((square / count - m * m) > 0.0 ? (square / count - m * m) : 0.0);
    endfunction

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    integer seed, bits, trace_bits, total_bits;
    integer bit_index, position, countdown, offset, n, slot;
    integer trace_index, trace_length;
    real    i1, i0, x, signed_x;
    string  trace_path;
    real    trace [];
    bit     live       [0:WINDOW_UI-1];
    integer first_slot [0:WINDOW_UI-1];
    real    sign       [0:WINDOW_UI-1];

    initial begin
        make_pattern();

        if (STEPS_PER_UI % PHASE_STEPS != 0)
            $fatal(1, "eye_tb: PHASE_STEPS=%0d does not divide STEPS_PER_UI=%0d",
                   PHASE_STEPS, STEPS_PER_UI);
        if (!$value$plusargs("i1=%g", i1) || !$value$plusargs("i0=%g", i0))
            $fatal(1, "eye_tb: give the light levels as +i1=A +i0=A");
        if (!$value$plusargs("bits=%d", bits))
            bits = 100000;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        trace_bits = 0;
        if ($value$plusargs("trace=%s", trace_path) && !$value$plusargs("tracebits=%d", trace_bits))
            trace_bits = 200;
        if (bits < 1000)
            $fatal(1, "eye_tb: +bits=%0d is too short a record", bits);
        if (trace_bits > bits - 2)
            $fatal(1, "eye_tb: +tracebits=%0d leaves no room in +bits=%0d", trace_bits, bits);

        for (slot = 0; slot < SLOTS; slot = slot + 1) begin
            count[slot]  = 0;
            sum[slot]    = 0.0;
            square[slot] = 0.0;
            worst[slot]  = 0;
            bar[slot]    = UNFILLED;
        end
        trace_length = (trace_bits > 0) ? (trace_bits + WINDOW_UI + 2) * STEPS_PER_UI : 0;
        trace        = new[trace_length];
        trace_index  = -SETTLE_BITS * STEPS_PER_UI;

        // The seed arrives at run time, so it is written over the model's
        // own after the zero-delay wait has let every initial block finish.
        #0;
        dut.seed = seed;
        inn      = 0.0;

        // Bit n is driven over steps n*S to (n+1)*S-1, and its sample at
        // delay d is the filtered output at step n*S + d. During bit m the
        // samples belong to bit m at a delay of position and to bit m-1 at
        // position + S.
        total_bits = SETTLE_BITS + bits + WINDOW_UI;
        for (bit_index = 0; bit_index < total_bits; bit_index = bit_index + 1) begin
            inp <= pattern[bit_index % 127] ? i1 : i0;
            for (offset = 0; offset < WINDOW_UI; offset = offset + 1) begin
                n                  = bit_index - offset;
                live[offset]       = n >= SETTLE_BITS && n < SETTLE_BITS + bits;
                first_slot[offset] = 2 * offset * STEPS_PER_UI / PHASE_STEPS + pattern[(n + 127) % 127];
                sign[offset]       = pattern[(n + 127) % 127] ? 1.0 : -1.0;
            end

            countdown = 0;
            for (position = 0; position < STEPS_PER_UI; position = position + 1) begin
                #(STEP_PS);
                x = filtered;

                if (countdown == 0) begin
                    countdown = PHASE_STEPS;
                    for (offset = 0; offset < WINDOW_UI; offset = offset + 1) begin
                        if (live[offset]) begin
                            slot         = first_slot[offset] + 2 * (position / PHASE_STEPS);
                            count[slot]  = count[slot] + 1;
                            sum[slot]    = sum[slot] + x;
                            square[slot] = square[slot] + x * x;
                            signed_x     = sign[offset] * x;
                            if (signed_x < bar[slot])
                                keep(slot, signed_x);
                        end
                    end
                end
                countdown = countdown - 1;

                if (trace_index >= 0 && trace_index < trace_length)
                    trace[trace_index] = x;
                trace_index = trace_index + 1;
            end
        end

        report();
        $finish;
    end

    // ------------------------------------------------------------------
    // Report
    // ------------------------------------------------------------------

    task automatic report();
        integer phase, best, first, last, ones_wrong, zeros_wrong, complete;
        integer file, k, point, start;
        real    q, best_q, m1, m0, s1, s0, threshold;

        best   = -1;
        best_q = 0.0;
        for (phase = 0; phase < PHASES; phase = phase + 1) begin
            if (count[2 * phase + 1] < 2 || count[2 * phase] < 2)
                $fatal(1, "eye_tb: phase %0d holds too few ones or zeros", phase);
            m1 = mean(sum[2 * phase + 1], count[2 * phase + 1]);
            m0 = mean(sum[2 * phase], count[2 * phase]);
            s1 = deviation(sum[2 * phase + 1], square[2 * phase + 1], count[2 * phase + 1]);
            s0 = deviation(sum[2 * phase], square[2 * phase], count[2 * phase]);
            q  = (m1 - m0) / (s1 + s0);
            if (best < 0 || q > best_q) begin
                best   = phase;
                best_q = q;
            end
        end

        m1 = mean(sum[2 * best + 1], count[2 * best + 1]);
        m0 = mean(sum[2 * best], count[2 * best]);
        s1 = deviation(sum[2 * best + 1], square[2 * best + 1], count[2 * best + 1]);
        s0 = deviation(sum[2 * best], square[2 * best], count[2 * best]);

        // open phases on either side of the best
        first = best;
        last  = best;
        if (open(best)) begin
            while (first > 0 && open(first - 1))
                first = first - 1;
            while (last < PHASES - 1 && open(last + 1))
                last = last + 1;
        end

        // A bit is decided a one above the midpoint of the means.
        threshold   = 0.5 * (m1 + m0);
        ones_wrong  = below(2 * best + 1, threshold);
        zeros_wrong = below(2 * best, -threshold);
        complete    = !(ones_wrong == TAIL && count[2 * best + 1] > TAIL)
                   && !(zeros_wrong == TAIL && count[2 * best] > TAIL);

        $display("step_ps = %.6f", STEP_PS);
        $display("steps_per_ui = %0d", STEPS_PER_UI);
        $display("phases = %0d", PHASES);
        $display("seed = %0d", seed);
        $display("i1_a = %e", i1);
        $display("i0_a = %e", i0);
        $display("q_measured = %e", best_q);
        $display("mean1_v = %e", m1);
        $display("mean0_v = %e", m0);
        $display("sigma1_v = %e", s1);
        $display("sigma0_v = %e", s0);
        $display("eye_height_mv = %e", 1.0e3 * (lowest(2 * best + 1) + lowest(2 * best)));
        $display("eye_width_ui = %e",
                 open(best) ? 1.0 * (last - first + 1) * PHASE_STEPS / STEPS_PER_UI : 0.0);
        $display("bit_errors = %0d", ones_wrong + zeros_wrong);
        $display("bit_errors_complete = %0d", complete);
        $display("bits = %0d", bits);
        $display("best_delay_ps = %.3f", best * PHASE_STEPS * STEP_PS);

        // Each trace is two bits wide with the best sampling point in its
        // middle, one trace for every bit.
        if (trace_bits > 0) begin
            file = $fopen(trace_path, "w");
            if (file == 0)
                $fatal(1, "eye_tb: cannot write %s", trace_path);
            for (k = 1; k <= trace_bits; k = k + 1) begin
                start = k * STEPS_PER_UI + best * PHASE_STEPS - STEPS_PER_UI;
                for (point = 0; point < 2 * STEPS_PER_UI; point = point + TRACE_STRIDE)
                    $fdisplay(file, "%.1f %e", point * STEP_PS, trace[start + point]);
                $fdisplay(file, "");
            end
            $fclose(file);
        end
    endtask

endmodule
