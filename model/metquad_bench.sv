// Testbench of the Metquad model that writes the band-pass record of one run to a file.
`timescale 1ps / 1fs
// The table's path comes as the macro MODEL_TABLE, because Icarus binds a string parameter
// of an instance only to a literal.
`ifndef MODEL_TABLE
`define MODEL_TABLE ""
`endif
module metquad_bench #(
    parameter real STEP_S = 1.0e-10,
    parameter int unsigned SEED = 1
);

    localparam real PI = 3.14159265358979323846;

    logic step = 0;
    logic pd = 0;
    logic [3:0] code = 0;
    real vsense = 0.0;
    real hp_quiet, bp_quiet, lp_quiet, hp_noisy, bp_noisy, lp_noisy;

    // The quiet copy has its noise off, for responses that a noise draw would blur.
    metquad #(.TABLE(`MODEL_TABLE), .STEP_S(STEP_S), .SEED(0)) quiet (
        .step(step), .pd(pd), .code(code), .vsense(vsense), .hp(hp_quiet), .bp(bp_quiet), .lp(lp_quiet));
    metquad #(.TABLE(`MODEL_TABLE), .STEP_S(STEP_S), .SEED(SEED)) noisy (
        .step(step), .pd(pd), .code(code), .vsense(vsense), .hp(hp_noisy), .bp(bp_noisy), .lp(lp_noisy));

    string mode, out;
    int handle, row;
    longint count, settle, every, release_step, n, last_big;
    real amplitude, frequency, peak;

    task automatic advance();
        step = 1;
        #(STEP_S * 0.5e12);
        step = 0;
        #(STEP_S * 0.5e12);
    endtask

    function automatic real tone(input longint index);
        return amplitude * $sin(2.0 * PI * frequency * STEP_S * index);
    endfunction

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "metquad_bench: no +mode");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "metquad_bench: no +out");
        if (!$value$plusargs("code=%d", row)) row = 8;
        if (!$value$plusargs("count=%d", count)) count = 65536;
        if (!$value$plusargs("settle=%d", settle)) settle = 0;
        if (!$value$plusargs("every=%d", every)) every = 1;
        if (!$value$plusargs("release=%d", release_step)) release_step = 1000;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 100.0e6;
        code = row[3:0];
        handle = $fopen(out, "w");
        if (handle == 0) $fatal(1, "metquad_bench: cannot write %s", out);
        $fdisplay(handle, "time bp");

        // One step of the sense input at amplitude, then nothing. The record stops early
        // once the ringing has stayed below a millionth of its peak for 2000 steps.
        if (mode == "impulse") begin
            peak = 0.0;
            last_big = 0;
            for (n = 0; n < count; n++) begin
                vsense = n == 0 ? amplitude : 0.0;
                advance();
                $fdisplay(handle, "%.9e %.12e", n * STEP_S, bp_quiet);
                if (bp_quiet > peak || -bp_quiet > peak) peak = bp_quiet > 0 ? bp_quiet : -bp_quiet;
                if (bp_quiet > 1.0e-6 * peak || -bp_quiet > 1.0e-6 * peak) last_big = n;
                if (n > 1000 && n - last_big > 2000) break;
            end
        end

        // The noise alone, no input, one sample every 'every' steps after settling.
        else if (mode == "noise") begin
            vsense = 0.0;
            for (n = 0; n < settle + count * every; n++) begin
                advance();
                if (n >= settle && (n - settle) % every == 0) $fdisplay(handle, "%.9e %.12e", n * STEP_S, bp_noisy);
            end
        end

        // pd falls at the release step under a running tone. The quiet copy is recorded from
        // the release, one sample every 'every' steps.
        else if (mode == "wake") begin
            pd = 1;
            for (n = 0; n < release_step + count * every; n++) begin
                if (n == release_step) pd = 0;
                vsense = tone(n);
                advance();
                if (n >= release_step && (n - release_step) % every == 0) $fdisplay(handle, "%.9e %.12e", n * STEP_S, bp_quiet);
            end
        end

        // A tone with the noise on, sampled once every 'every' steps after settling.
        else if (mode == "tone") begin
            for (n = 0; n < settle + count * every; n++) begin
                vsense = tone(n);
                advance();
                if (n >= settle && (n - settle) % every == 0) $fdisplay(handle, "%.9e %.12e", n * STEP_S, bp_noisy);
            end
        end

        else $fatal(1, "metquad_bench: unknown mode %s", mode);
        $fclose(handle);
        $finish;
    end

endmodule
