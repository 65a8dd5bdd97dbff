// Real-number model of the kemix receiver: the dual-path 4-phase system model, with each
// path's baseband output the sum over the RF input's components near fLO, 3 fLO and 5 fLO
// of each phase's switch Fourier coefficients, the Gm cell's gain at that frequency for the
// secondary path and each TIA's transfer at the IF, plus seeded output noise. The RF node
// and the Gm cell's output are solved as switched networks on a harmonic grid (the LTI
// model of the M-phase mixer-first input), so the input match and the harmonic
// re-radiation follow from the block parameters. With hold high the LO is stopped and
// each forced switch passes the RF tone to its own pair.

`timescale 1ns / 1ps

module kemix_model (
    input  logic       clk,
    input  logic       hold,
    input  logic [7:0] force_sw,
    output real        out_pi,
    output real        out_pq,
    output real        out_si,
    output real        out_sq
);

    localparam int HARMONICS = 40;
    localparam int GRID = 2 * HARMONICS + 1;
    localparam int UNKNOWNS = 5 * GRID;
    localparam int MAX_TONES = 4;
    localparam real PI = 3.14159265358979323846;

    typedef struct {
        real re;
        real im;
    } complex_t;

    function automatic complex_t cplx(real re, real im);
        complex_t z;
        z.re = re;
        z.im = im;
        return z;
    endfunction

    function automatic complex_t cadd(complex_t a, complex_t b);
        return cplx(a.re + b.re, a.im + b.im);
    endfunction

    function automatic complex_t csub(complex_t a, complex_t b);
        return cplx(a.re - b.re, a.im - b.im);
    endfunction

    function automatic complex_t cmul(complex_t a, complex_t b);
        return cplx(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
    endfunction

    function automatic complex_t cscale(complex_t a, real s);
        return cplx(a.re * s, a.im * s);
    endfunction

    function automatic complex_t cconj(complex_t a);
        return cplx(a.re, -a.im);
    endfunction

    function automatic real cabs(complex_t a);
        return $sqrt(a.re * a.re + a.im * a.im);
    endfunction

    function automatic complex_t cdiv(complex_t a, complex_t b);
        real d = b.re * b.re + b.im * b.im;
        return cplx((a.re * b.re + a.im * b.im) / d, (a.im * b.re - a.re * b.im) / d);
    endfunction

    function automatic complex_t cexpj(real angle);
        return cplx($cos(angle), $sin(angle));
    endfunction

    // parameters from the block simulations
    real sample_rate, flo, rs, rsw, g_rf, c_rf, gm_rout, c_gmo, c_in_p, c_in_s, g_in_p, g_in_s;
    complex_t zd_p, zc_p, zt_p, zd_s, zc_s, zt_s, gm_1, gm_3, gm_5;
    real gm_test;
    real edges [8][4];                 // per phase: conduction starts, full, falls, stops (cycles)
    real noise_psd [4][4];             // output PSD matrix, V^2/Hz one-sided
    int unsigned seed;
    int tone_count;
    real tone_hz [MAX_TONES];
    complex_t tone_emf [MAX_TONES];
    bit given [string];

    // derived
    complex_t normal_out [MAX_TONES][4];
    complex_t forced_out [MAX_TONES][8];
    real normal_hz [MAX_TONES];
    real noise_factor [4][4];
    complex_t matrix [UNKNOWNS][UNKNOWNS];
    complex_t vector [UNKNOWNS];
    complex_t window_coefficient [8][4 * HARMONICS + 1];

    // parameter file
    string required [] = '{"sample_rate_hz", "seed", "flo_hz", "rs_ohm", "rsw_ohm", "g_rf_s",
                           "c_rf_f", "gm_rout_ohm", "c_gmo_f", "c_in_primary_f", "c_in_secondary_f",
                           "g_in_primary_s", "g_in_secondary_s",
                           "gm_test_s", "zd_primary", "zc_primary", "zt_primary", "zd_secondary",
                           "zc_secondary", "zt_secondary", "gm_1", "gm_3", "gm_5", "noise"};

    function automatic void need(string name);
        if (!given.exists(name)) $fatal(1, "kemix_model: parameter %s is missing", name);
    endfunction

    task automatic read_parameters(string path);
        int fd, count, row, column;
        string line, name;
        real a, b, c, d;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "kemix_model: cannot open %s", path);
        tone_count = 0;
        while ($fgets(line, fd) != 0) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            // a closing mark ends the fields, so that a short line counts its own fields
            // instead of reading as end of input
            count = $sscanf({line, " ;"}, "%s %f %f %f %f", name, a, b, c, d);
            if (count < 2) $fatal(1, "kemix_model: cannot read line: %s", line);
            given[name] = 1'b1;
            case (name)
                "sample_rate_hz": sample_rate = a;
                "seed":           seed = int'(a);
                "flo_hz":         flo = a;
                "rs_ohm":         rs = a;
                "rsw_ohm":        rsw = a;
                "g_rf_s":         g_rf = a;
                "c_rf_f":         c_rf = a;
                "gm_rout_ohm":    gm_rout = a;
                "c_gmo_f":        c_gmo = a;
                "c_in_primary_f": c_in_p = a;
                "c_in_secondary_f": c_in_s = a;
                "g_in_primary_s": g_in_p = a;
                "g_in_secondary_s": g_in_s = a;
                "gm_test_s":      gm_test = a;
                "zd_primary":     zd_p = cplx(a, b);
                "zc_primary":     zc_p = cplx(a, b);
                "zt_primary":     zt_p = cplx(a, b);
                "zd_secondary":   zd_s = cplx(a, b);
                "zc_secondary":   zc_s = cplx(a, b);
                "zt_secondary":   zt_s = cplx(a, b);
                "gm_1":           gm_1 = cplx(a, b);
                "gm_3":           gm_3 = cplx(a, b);
                "gm_5":           gm_5 = cplx(a, b);
                "window_p0", "window_p90", "window_p180", "window_p270",
                "window_s0", "window_s90", "window_s180", "window_s270": begin
                    if (count != 5) $fatal(1, "kemix_model: %s needs four edges", name);
                    row = phase_index(name.substr(7, name.len() - 1));
                    edges[row][0] = a;
                    edges[row][1] = b;
                    edges[row][2] = c;
                    edges[row][3] = d;
                end
                "noise": begin
                    if (count != 4) $fatal(1, "kemix_model: noise needs row, column and PSD");
                    row = int'(a);
                    column = int'(b);
                    if (row < 0 || row > 3 || column < 0 || column > 3)
                        $fatal(1, "kemix_model: noise entry out of range");
                    noise_psd[row][column] = c;
                    noise_psd[column][row] = c;
                end
                "tone": begin
                    if (count != 4) $fatal(1, "kemix_model: tone needs frequency, EMF and phase");
                    if (tone_count == MAX_TONES) $fatal(1, "kemix_model: more than %0d tones", MAX_TONES);
                    tone_hz[tone_count] = a;
                    tone_emf[tone_count] = cscale(cexpj(c), b);
                    tone_count++;
                end
                default: $fatal(1, "kemix_model: unknown parameter %s", name);
            endcase
        end
        $fclose(fd);
        foreach (required[i]) need(required[i]);
        for (int p = 0; p < 8; p++) need({"window_", phase_name(p)});
        if (sample_rate <= 0 || flo <= 0 || rs <= 0 || rsw <= 0 || gm_rout <= 0)
            $fatal(1, "kemix_model: a rate, frequency or resistance is not positive");
        for (int p = 0; p < 8; p++)
            if (!(edges[p][0] <= edges[p][1] && edges[p][1] <= edges[p][2] && edges[p][2] <= edges[p][3]
                  && edges[p][3] - edges[p][0] < 1.0))
                $fatal(1, "kemix_model: the edges of %s are out of order", phase_name(p));
    endtask

    function automatic string phase_name(int p);
        string names [8] = '{"p0", "p90", "p180", "p270", "s0", "s90", "s180", "s270"};
        return names[p];
    endfunction

    function automatic int phase_index(string name);
        for (int p = 0; p < 8; p++)
            if (phase_name(p) == name) return p;
        $fatal(1, "kemix_model: no phase %s", name);
        return 0;
    endfunction

    // Fourier coefficient n of a switch's conductance, a trapezoid through its edges
    function automatic complex_t switch_coefficient(int p, int n);
        real a = edges[p][0], b = edges[p][1], c = edges[p][2], d = edges[p][3];
        real w = 2.0 * PI * n;
        complex_t rising, falling;
        if (n == 0) return cplx((c + d - a - b) / 2.0, 0.0);
        rising = ramp_integral(a, b, w);
        falling = ramp_integral(c, d, w);
        return cdiv(csub(rising, falling), cplx(0.0, w));
    endfunction

    // mean of exp(-j w t) over [start, stop], the ramp's slope times its integral
    function automatic complex_t ramp_integral(real start, real stop, real w);
        if (stop - start < 1e-9) return cexpj(-w * start);
        return cdiv(csub(cexpj(-w * start), cexpj(-w * stop)), cplx(0.0, w * (stop - start)));
    endfunction

    function automatic complex_t gm_at(int m);
        int order = m < 0 ? -m : m;
        complex_t value;
        if (order == 0) return cplx(gm_test, 0.0);
        value = order <= 2 ? gm_1 : (order <= 4 ? gm_3 : gm_5);
        return m < 0 ? cconj(value) : value;
    endfunction

    // Baseband node impedance matrix at the IF, between a node and its pair's other node
    function automatic complex_t node_impedance(bit secondary, bit same);
        complex_t zd = secondary ? zd_s : zd_p;
        complex_t zc = secondary ? zc_s : zc_p;
        return same ? cscale(cadd(zd, zc), 0.5) : cscale(csub(zc, zd), 0.5);
    endfunction

    // One switched network: a Norton source (current source[m], admittance source_y[m]) on
    // a node that four switches of the path connect to the baseband nodes. Unknowns: the
    // node voltage at each harmonic m fLO + fIF, then each baseband node's voltage at each
    // harmonic. A baseband node is the TIA's input: its IF impedance matrix at the IF, its
    // input capacitance and conductance at the harmonics. Returns the node voltages and the IF currents.
    task automatic solve_network(input bit secondary, input complex_t source [GRID],
                                 input complex_t source_y [GRID], input real fif,
                                 output complex_t node [GRID], output complex_t currents [4]);
        real g = 1.0 / rsw;
        real c_in = secondary ? c_in_s : c_in_p;
        real g_in = secondary ? g_in_s : g_in_p;
        int first = secondary ? 4 : 0;
        complex_t z_same = node_impedance(secondary, 1'b1);
        complex_t z_other = node_impedance(secondary, 1'b0);
        complex_t y_same, y_other, det, t, sum;
        int centre = HARMONICS;

        // the IF admittance matrix of a pair from its impedance matrix
        det = csub(cmul(z_same, z_same), cmul(z_other, z_other));
        y_same = cdiv(z_same, det);
        y_other = cdiv(cscale(z_other, -1.0), det);

        for (int r = 0; r < UNKNOWNS; r++) begin
            vector[r] = cplx(0.0, 0.0);
            for (int c = 0; c < UNKNOWNS; c++) matrix[r][c] = cplx(0.0, 0.0);
        end

        // RF-side node: source, its admittance, and every switch
        for (int m = 0; m < GRID; m++) begin
            vector[m] = source[m];
            matrix[m][m] = source_y[m];
            for (int l = 0; l < 4; l++)
                for (int p = 0; p < GRID; p++) begin
                    t = cscale(window_coefficient[first + l][m - p + 2 * HARMONICS], g);
                    matrix[m][p] = cadd(matrix[m][p], t);
                    matrix[m][GRID * (l + 1) + p] = csub(matrix[m][GRID * (l + 1) + p], t);
                end
        end

        // baseband nodes: switch current in, TIA input out
        for (int l = 0; l < 4; l++)
            for (int n = 0; n < GRID; n++) begin
                int row = GRID * (l + 1) + n;
                for (int p = 0; p < GRID; p++) begin
                    t = cscale(window_coefficient[first + l][n - p + 2 * HARMONICS], g);
                    matrix[row][p] = cadd(matrix[row][p], t);
                    matrix[row][GRID * (l + 1) + p] = csub(matrix[row][GRID * (l + 1) + p], t);
                end
                if (n == centre) begin
                    int partner = (l + 2) % 4;
                    matrix[row][GRID * (l + 1) + n] = csub(matrix[row][GRID * (l + 1) + n], y_same);
                    matrix[row][GRID * (partner + 1) + n] =
                        csub(matrix[row][GRID * (partner + 1) + n], y_other);
                end else begin
                    // the shunt's series switch: a loss that grows as the square of frequency
                    real w = 2.0 * PI * ((n - centre) * flo + fif);
                    real ratio = w / (2.0 * PI * flo);
                    matrix[row][GRID * (l + 1) + n] =
                        csub(matrix[row][GRID * (l + 1) + n], cplx(g_in * ratio * ratio, w * c_in));
                end
            end

        eliminate();

        for (int m = 0; m < GRID; m++) node[m] = vector[m];
        for (int l = 0; l < 4; l++) begin
            sum = cplx(0.0, 0.0);
            for (int p = 0; p < GRID; p++)
                sum = cadd(sum, cmul(window_coefficient[first + l][centre - p + 2 * HARMONICS],
                                     csub(vector[p], vector[GRID * (l + 1) + p])));
            currents[l] = cscale(sum, g);
        end
    endtask

    // Gaussian elimination with partial pivoting; the solution replaces vector
    task automatic eliminate();
        complex_t factor, swap;
        for (int k = 0; k < UNKNOWNS; k++) begin
            int pivot = k;
            for (int r = k + 1; r < UNKNOWNS; r++)
                if (cabs(matrix[r][k]) > cabs(matrix[pivot][k])) pivot = r;
            if (cabs(matrix[pivot][k]) == 0.0) $fatal(1, "kemix_model: singular network");
            if (pivot != k) begin
                for (int c = 0; c < UNKNOWNS; c++) begin
                    swap = matrix[k][c];
                    matrix[k][c] = matrix[pivot][c];
                    matrix[pivot][c] = swap;
                end
                swap = vector[k];
                vector[k] = vector[pivot];
                vector[pivot] = swap;
            end
            for (int r = k + 1; r < UNKNOWNS; r++) begin
                if (matrix[r][k].re == 0.0 && matrix[r][k].im == 0.0) continue;
                factor = cdiv(matrix[r][k], matrix[k][k]);
                for (int c = k; c < UNKNOWNS; c++)
                    matrix[r][c] = csub(matrix[r][c], cmul(factor, matrix[k][c]));
                vector[r] = csub(vector[r], cmul(factor, vector[k]));
            end
        end
        for (int k = UNKNOWNS - 1; k >= 0; k--) begin
            complex_t sum = vector[k];
            for (int c = k + 1; c < UNKNOWNS; c++) sum = csub(sum, cmul(matrix[k][c], vector[c]));
            vector[k] = cdiv(sum, matrix[k][k]);
        end
    endtask

    // Outputs of both paths for one tone near harmonic k, as IF phasors
    task automatic tone_response(int index);
        real f = tone_hz[index];
        int k = int'($floor(f / flo + 0.5));
        real fif = f - k * flo;
        complex_t source [GRID], admittance [GRID], rf [GRID], gmo [GRID];
        complex_t primary [4], secondary [4];
        for (int pair = 0; pair < 4; pair++) normal_out[index][pair] = cplx(0.0, 0.0);
        normal_hz[index] = fif;
        if (k == 0) return;          // reaches the baseband in common mode only
        if (k != 1 && k != 3 && k != 5) $fatal(1, "kemix_model: tone %g Hz is not near fLO, 3 fLO or 5 fLO", f);
        if (fif <= 0.0) $fatal(1, "kemix_model: tone %g Hz must lie above its harmonic of the LO", f);

        for (int m = 0; m < GRID; m++) begin
            real w = 2.0 * PI * ((m - HARMONICS) * flo + fif);
            source[m] = (m - HARMONICS == k) ? cscale(tone_emf[index], 1.0 / rs) : cplx(0.0, 0.0);
            admittance[m] = cplx(1.0 / rs + g_rf, w * c_rf);
        end
        solve_network(1'b0, source, admittance, fif, rf, primary);

        for (int m = 0; m < GRID; m++) begin
            real w = 2.0 * PI * ((m - HARMONICS) * flo + fif);
            source[m] = cmul(gm_at(m - HARMONICS), rf[m]);
            admittance[m] = cplx(1.0 / gm_rout, w * c_gmo);
        end
        solve_network(1'b1, source, admittance, fif, gmo, secondary);

        normal_out[index][0] = cmul(zt_p, csub(primary[0], primary[2]));
        normal_out[index][1] = cmul(zt_p, csub(primary[1], primary[3]));
        normal_out[index][2] = cmul(zt_s, csub(secondary[0], secondary[2]));
        normal_out[index][3] = cmul(zt_s, csub(secondary[1], secondary[3]));
    endtask

    // A forced switch with the LO stopped: a forced input presents half its pair's Zbb
    task automatic forced_response(int index);
        complex_t current, share;
        current = cdiv(tone_emf[index], cadd(cplx(rs + rsw, 0.0), cscale(zd_p, 0.5)));
        share = cdiv(cplx(gm_rout * gm_test, 0.0), cadd(cplx(gm_rout + rsw, 0.0), cscale(zd_s, 0.5)));
        for (int p = 0; p < 8; p++) begin
            complex_t value = p < 4 ? cmul(zt_p, current) : cmul(zt_s, cmul(share, tone_emf[index]));
            forced_out[index][p] = (p % 4) >= 2 ? cscale(value, -1.0) : value;
        end
    endtask

    // noise: a Cholesky factor of the sample covariance, and a seeded Gaussian source
    longint unsigned state;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    task automatic factor_noise();
        real covariance [4][4];
        for (int r = 0; r < 4; r++)
            for (int c = 0; c < 4; c++) begin
                covariance[r][c] = noise_psd[r][c] * sample_rate / 2.0;
                noise_factor[r][c] = 0.0;
            end
        for (int c = 0; c < 4; c++) begin
            real diagonal = covariance[c][c];
            for (int k = 0; k < c; k++) diagonal -= noise_factor[c][k] * noise_factor[c][k];
            if (diagonal <= 0.0) $fatal(1, "kemix_model: the noise matrix is not positive definite");
            noise_factor[c][c] = $sqrt(diagonal);
            for (int r = c + 1; r < 4; r++) begin
                real value = covariance[r][c];
                for (int k = 0; k < c; k++) value -= noise_factor[r][k] * noise_factor[c][k];
                noise_factor[r][c] = value / noise_factor[c][c];
            end
        end
    endtask

    // set-up
    string parameter_path;
    longint step;

    initial begin
        if (!$value$plusargs("model_params=%s", parameter_path))
            $fatal(1, "kemix_model: no +model_params=FILE");
        read_parameters(parameter_path);
        for (int p = 0; p < 8; p++)
            for (int n = -2 * HARMONICS; n <= 2 * HARMONICS; n++)
                window_coefficient[p][n + 2 * HARMONICS] = switch_coefficient(p, n);
        for (int i = 0; i < tone_count; i++) begin
            tone_response(i);
            forced_response(i);
        end
        factor_noise();
        state = 64'h9e3779b97f4a7c15 ^ longint'(seed);
        if (state == 0) state = 1;
        step = 0;
        report();
    end

    // what the model carries, for the log
    task automatic report();
        complex_t p0 = window_coefficient[0][2 * HARMONICS + 1];
        complex_t s0 = window_coefficient[4][2 * HARMONICS + 1];
        real offset = (($atan2(p0.im, p0.re) - $atan2(s0.im, s0.re)) / (2.0 * PI)) * 360.0;
        if (offset < 0) offset += 360.0;
        $display("model: secondary_offset_deg = %.4f", offset);
        for (int i = 0; i < tone_count; i++)
            for (int pair = 0; pair < 4; pair++)
                $display("model: tone %0d pair %0d gain_db = %.4f", i, pair,
                         20.0 * $log10(cabs(normal_out[i][pair]) / (cabs(tone_emf[i]) / 2.0) + 1e-30));
    endtask

    // one output sample per clock edge
    always @(posedge clk) begin
        real t;
        real value [4];
        real white [4];
        complex_t turn;
        t = real'(step) / sample_rate;
        for (int pair = 0; pair < 4; pair++) begin
            value[pair] = 0.0;
            white[pair] = gaussian();
        end
        for (int i = 0; i < tone_count; i++) begin
            if (!hold) begin
                turn = cexpj(2.0 * PI * normal_hz[i] * t);
                for (int pair = 0; pair < 4; pair++)
                    value[pair] += cmul(normal_out[i][pair], turn).re;
            end else begin
                turn = cexpj(2.0 * PI * tone_hz[i] * t);
                for (int p = 0; p < 8; p++)
                    if (force_sw[p])
                        value[(p / 4) * 2 + (p % 2)] += cmul(forced_out[i][p], turn).re;
            end
        end
        for (int r = 0; r < 4; r++)
            for (int c = 0; c <= r; c++) value[r] += noise_factor[r][c] * white[c];
        out_pi <= value[0];
        out_pq <= value[1];
        out_si <= value[2];
        out_sq <= value[3];
        step <= step + 1;
    end

endmodule
