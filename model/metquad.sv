// Real-number model of the Metquad filter macro, a biquad for each code from a fitted table.
`timescale 1ps / 1fs
module metquad #(
    parameter string TABLE = "",
    parameter real STEP_S = 1.0e-10,
    parameter int unsigned SEED = 1 // 0 turns the noise off
) (
    input logic step,
    input logic pd,
    input logic [3:0] code,
    input real vsense,
    output real hp,
    output real bp,
    output real lp
);

    localparam real PI = 3.14159265358979323846;

    // TABLE, ONE ROW A CODE
    real f0 [16];
    real q [16];
    real gain_lp [16];  // A/V at DC
    real gain_bp [16];  // A/V at f0
    real gain_hp [16];  // A/V at high frequency
    real noise [16];    // V/rtHz at the sense input
    real wake [16];     // s from pd falling

    // EXACT STEP OF EACH BIQUAD
    // The state is the band-pass and low-pass voltage of a unit biquad driven by the sense
    // input. The input is held over a step, so the state moves by the matrix exponential.
    real p11 [16], p12 [16], p21 [16], p22 [16], g1 [16], g2 [16];

    real band, low, awake;
    longint unsigned random;
    real spare;
    bit has_spare;

    function automatic bit finite(input real value);
        return value == value && value < 1.0e30 && value > -1.0e30;
    endfunction

    task automatic read_table();
        int handle, count, row, seen;
        string line;
        real values [7];
        bit present [16];

        if (TABLE == "") $fatal(1, "metquad: no TABLE given");
        handle = $fopen(TABLE, "r");
        if (handle == 0) $fatal(1, "metquad: cannot open table %s", TABLE);
        seen = 0;
        while (!$feof(handle)) begin
            line = "";
            if ($fgets(line, handle) == 0) break;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#" || line.substr(0, 3) == "code") continue;
            count = $sscanf(line, "%d,%f,%f,%f,%f,%f,%f,%f", row, values[0], values[1], values[2],
                values[3], values[4], values[5], values[6]);
            if (count != 8) $fatal(1, "metquad: %s: garbled row '%s'", TABLE, line);
            if (row < 0 || row > 15 || present[row]) $fatal(1, "metquad: %s: bad or repeated code %0d", TABLE, row);
            foreach (values[k])
                if (!finite(values[k])) $fatal(1, "metquad: %s: code %0d holds a value that is not a number", TABLE, row);
            if (values[0] <= 0 || values[1] <= 0 || values[5] < 0 || values[6] < 0)
                $fatal(1, "metquad: %s: code %0d needs f0 and Q above zero and no negative noise or wake-up", TABLE, row);
            present[row] = 1;
            seen++;
            f0[row] = values[0];
            q[row] = values[1];
            gain_lp[row] = values[2];
            gain_bp[row] = values[3];
            gain_hp[row] = values[4];
            noise[row] = values[5];
            wake[row] = values[6];
        end
        $fclose(handle);
        if (seen != 16) $fatal(1, "metquad: %s holds %0d of the 16 codes", TABLE, seen);
    endtask

    // Phi = exp(A h) and Gamma = A^-1 (Phi - I) B for A = [-w0/Q -w0; w0 0], B = [w0; 0].
    task automatic discretize(input int row);
        real w0, mu, delta, root, c, s, e;
        w0 = 2.0 * PI * f0[row];
        mu = -w0 / (2.0 * q[row]);
        delta = mu * mu - w0 * w0;
        if (delta < 0) begin
            root = $sqrt(-delta);
            c = $cos(root * STEP_S);
            s = $sin(root * STEP_S) / root;
        end else if (delta > 0) begin
            root = $sqrt(delta);
            c = $cosh(root * STEP_S);
            s = $sinh(root * STEP_S) / root;
        end else begin
            c = 1.0;
            s = STEP_S;
        end
        e = $exp(mu * STEP_S);
        p11[row] = e * (c + s * (-w0 / q[row] - mu));
        p12[row] = -e * s * w0;
        p21[row] = e * s * w0;
        p22[row] = e * (c - s * mu);
        g1[row] = -p12[row];
        g2[row] = 1.0 - p22[row];
    endtask

    // NOISE
    // xorshift64 after a splitmix64 seed, then Box-Muller, so that every simulator draws
    // the same numbers.
    function automatic longint unsigned mix(input longint unsigned value);
        value = value + 64'h9E3779B97F4A7C15;
        value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
        value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
        return value ^ (value >> 31);
    endfunction

    function automatic real uniform();
        random ^= random << 13;
        random ^= random >> 7;
        random ^= random << 17;
        return (real'(random >> 11) + 1.0) * (2.0 ** -53);
    endfunction

    function automatic real gauss();
        real radius, angle;
        if (has_spare) begin
            has_spare = 0;
            return spare;
        end
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        spare = radius * $sin(angle);
        has_spare = 1;
        return radius * $cos(angle);
    endfunction

    initial begin
        read_table();
        for (int row = 0; row < 16; row++) discretize(row);
        random = mix(longint'(SEED));
        if (random == 0) random = 1;
        has_spare = 0;
        band = 0.0;
        low = 0.0;
        awake = 1.0e9;
        hp = 0.0;
        bp = 0.0;
        lp = 0.0;
    end

    // STEP
    // In power-down and until the wake-up delay has passed the outputs are zero and the
    // state is cleared. A pd or code that is unknown counts as power-down. Outputs come
    // from the state before the step.
    always @(posedge step) begin
        real drive, next_band;
        int row;
        row = int'(code);
        if (pd !== 1'b0 || $isunknown(code)) begin
            awake = 0.0;
            band = 0.0;
            low = 0.0;
            hp = 0.0;
            bp = 0.0;
            lp = 0.0;
        end else if (awake < wake[row]) begin
            awake += STEP_S;
            hp = 0.0;
            bp = 0.0;
            lp = 0.0;
        end else begin
            drive = vsense;
            if (SEED != 0) drive += noise[row] / $sqrt(2.0 * STEP_S) * gauss();
            hp = gain_hp[row] * (drive - band / q[row] - low);
            bp = gain_bp[row] / q[row] * band;
            lp = gain_lp[row] * low;
            next_band = p11[row] * band + p12[row] * low + g1[row] * drive;
            low = p21[row] * band + p22[row] * low + g2[row] * drive;
            band = next_band;
        end
    end

endmodule
