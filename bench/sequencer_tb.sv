// Self-checking testbench: the test sequencer driving the receiver's real-number model
`timescale 1ns / 1fs

module sequencer_tb;

    localparam int SETTLE_CYCLES = 8;
    localparam int DWELL_CYCLES = 24;
    localparam int GAP_CYCLES = 2;
    localparam int PHASES = 8;
    localparam real TCLK_HZ = 8.0e6;
    localparam int SAMPLES_PER_CYCLE = 8;
    localparam real SAMPLE_RATE_HZ = TCLK_HZ * SAMPLES_PER_CYCLE;
    localparam real TONE_HZ = 1.0e6;
    localparam int WINDOW_SAMPLES = 64;          // the last 1 us of a dwell
    localparam real MIN_RATIO = 10.0;
    localparam int IDLE_WITHIN = 2;
    localparam int RUN_CYCLES = 300;
    localparam int ABORT_PHASE = 5;              // s90
    localparam int ABORT_AFTER = 12;             // cycles into that dwell
    localparam real PI = 3.14159265358979323846;
    localparam real QUARTER_NS = 1.0e9 / SAMPLE_RATE_HZ / 4.0;

    string phase_names [PHASES] = '{"p0", "p90", "p180", "p270", "s0", "s90", "s180", "s270"};
    string pair_names [4] = '{"out_pi", "out_pq", "out_si", "out_sq"};

    logic clk = 1'b0;
    logic tclk = 1'b0;
    logic rst_n = 1'b0;
    logic test_en = 1'b0;
    logic hold;
    logic [7:0] force_sw;
    logic [2:0] index;
    logic done;
    real out_pi, out_pq, out_si, out_sq;

    // the sequencer keeps its own parameters, as in production
    test_sequencer sequencer (
        .tclk    (tclk),
        .rst_n   (rst_n),
        .test_en (test_en),
        .hold    (hold),
        .force_sw(force_sw),
        .index   (index),
        .done    (done)
    );

    kemix_model model (
        .clk     (clk),
        .hold    (hold),
        .force_sw(force_sw),
        .out_pi  (out_pi),
        .out_pq  (out_pq),
        .out_si  (out_si),
        .out_sq  (out_sq)
    );

    int failures = 0;

    function automatic void fail(string text);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, text);
    endfunction

    // clocks
    // Eight model samples to a tclk period. The model clock rises a quarter sample after
    // each tclk edge, so the model never samples hold and force_sw as they change.
    initial begin
        forever begin
            for (int sample = 0; sample < SAMPLES_PER_CYCLE; sample++) begin
                if (sample == 0) tclk = 1'b1;
                if (sample == SAMPLES_PER_CYCLE / 2) tclk = 1'b0;
                #(QUARTER_NS) clk = 1'b1;
                #(2.0 * QUARTER_NS) clk = 1'b0;
                #(QUARTER_NS);
            end
        end
    end

    // tone as the model is given it
    real tone_hz = 0.0;
    real tone_phase = 0.0;
    real sample_rate = 0.0;

    task automatic read_tone();
        string path, line, name;
        real first, second, third;
        int fd, count, tones;
        tones = 0;
        if (!$value$plusargs("model_params=%s", path)) begin
            fail("no +model_params=FILE");
            return;
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            fail($sformatf("cannot open %s", path));
            return;
        end
        // The $sscanf of Verilator gives -1 for a line shorter than its format, so each
        // line is read again with exactly the fields that its name calls for.
        while ($fgets(line, fd) != 0) begin
            name = "";
            void'($sscanf(line, "%s", name));
            if (name == "tone") begin
                count = $sscanf(line, "%s %f %f %f", name, first, second, third);
                if (count != 4) fail($sformatf("parameter file: unread tone line %s", line));
                tones++;
                tone_hz = first;
                tone_phase = third;
            end else if (name == "sample_rate_hz") begin
                count = $sscanf(line, "%s %f", name, first);
                if (count != 2) fail($sformatf("parameter file: unread sample rate line %s", line));
                sample_rate = first;
            end
        end
        $fclose(fd);
        if (tones != 1 || tone_hz != TONE_HZ)
            fail($sformatf("parameter file: %0d tones, last at %g Hz, where one at %g Hz is needed",
                           tones, tone_hz, TONE_HZ));
        if (sample_rate != SAMPLE_RATE_HZ)
            fail($sformatf("parameter file: sample rate %g Hz, the bench clocks the model at %g Hz",
                           sample_rate, SAMPLE_RATE_HZ));
    endtask

    // model samples
    // Each output is read between model clock edges. After rising edge k (from 0) the
    // model holds sample k, taken at k / sample rate.
    longint model_edges = 0;
    always @(posedge clk) model_edges <= model_edges + 1;

    real dwell_samples [PHASES][4][WINDOW_SAMPLES];
    real dwell_times [PHASES][WINDOW_SAMPLES];
    int dwell_count [PHASES];
    real idle_samples [4][WINDOW_SAMPLES];
    real idle_times [WINDOW_SAMPLES];
    int idle_count = 0;
    bit idle_capture = 1'b0;

    always @(negedge clk) begin
        real outputs [4];
        real t;
        int slot;
        outputs = '{out_pi, out_pq, out_si, out_sq};
        t = real'(model_edges - 1) / SAMPLE_RATE_HZ;
        if ($countones(force_sw) == 1) begin
            for (int phase = 0; phase < PHASES; phase++)
                if (force_sw[phase]) begin
                    slot = dwell_count[phase] % WINDOW_SAMPLES;
                    for (int pair = 0; pair < 4; pair++) dwell_samples[phase][pair][slot] = outputs[pair];
                    dwell_times[phase][slot] = t;
                    dwell_count[phase]++;
                end
        end
        if (idle_capture && idle_count < WINDOW_SAMPLES) begin
            for (int pair = 0; pair < 4; pair++) idle_samples[pair][idle_count] = outputs[pair];
            idle_times[idle_count] = t;
            idle_count++;
        end
    end

    // one dwell's reading
    real reference_amplitude = 0.0;
    real reading_in_phase [PHASES];
    real reading_quadrature [PHASES];
    bit reading_taken [PHASES];

    function automatic void tone_phasor(input real samples [WINDOW_SAMPLES],
                                        input real times [WINDOW_SAMPLES],
                                        output real in_phase, output real quadrature);
        real angle;
        in_phase = 0.0;
        quadrature = 0.0;
        for (int k = 0; k < WINDOW_SAMPLES; k++) begin
            angle = 2.0 * PI * tone_hz * times[k] + tone_phase;
            in_phase += samples[k] * $cos(angle);
            quadrature += samples[k] * $sin(angle);
        end
        in_phase *= 2.0 / WINDOW_SAMPLES;
        quadrature *= 2.0 / WINDOW_SAMPLES;
    endfunction

    function automatic real magnitude(real in_phase, real quadrature);
        return $sqrt(in_phase * in_phase + quadrature * quadrature);
    endfunction

    function automatic int pair_of(int phase);
        return (phase / 4) * 2 + phase % 2;
    endfunction

    // The primary TIA inverts once and the secondary path twice (Gm cell and TIA), so a
    // primary 0 or 90 degree reading lies against the tone and a secondary one with it.
    // A 180 or 270 degree reading must also oppose its pair's own 0 or 90 degree reading.
    function automatic void judge_dwell(int phase);
        real in_phase [4];
        real quadrature [4];
        real amplitude [4];
        int pair = pair_of(phase);
        int partner = phase - 2;
        real largest_other = 0.0;
        real along;
        if (dwell_count[phase] < WINDOW_SAMPLES) begin
            fail($sformatf("dwell %s: %0d model samples, fewer than the %0d of its window",
                           phase_names[phase], dwell_count[phase], WINDOW_SAMPLES));
            return;
        end
        for (int p = 0; p < 4; p++) begin
            tone_phasor(dwell_samples[phase][p], dwell_times[phase], in_phase[p], quadrature[p]);
            amplitude[p] = magnitude(in_phase[p], quadrature[p]);
        end
        for (int p = 0; p < 4; p++)
            if (p != pair) begin
                if (amplitude[p] > largest_other) largest_other = amplitude[p];
                if (amplitude[pair] < MIN_RATIO * amplitude[p])
                    fail($sformatf("dwell %s: %s carries %.3g V, not %g times the %.3g V on %s",
                                   phase_names[phase], pair_names[pair], amplitude[pair], MIN_RATIO,
                                   amplitude[p], pair_names[p]));
            end
        if ((((phase < 4) != (phase % 4 >= 2)) ? -in_phase[pair] : in_phase[pair]) <= 0.0)
            fail($sformatf("dwell %s: in-phase part on %s is %.3g V, of the wrong sign for its path",
                           phase_names[phase], pair_names[pair], in_phase[pair]));
        reading_in_phase[phase] = in_phase[pair];
        reading_quadrature[phase] = quadrature[pair];
        reading_taken[phase] = 1'b1;
        if (reference_amplitude == 0.0 || amplitude[pair] < reference_amplitude)
            reference_amplitude = amplitude[pair];

        if (phase % 4 >= 2) begin
            if (!reading_taken[partner]) begin
                fail($sformatf("dwell %s: no %s reading to take its sign against",
                               phase_names[phase], phase_names[partner]));
                return;
            end
            along = (in_phase[pair] * reading_in_phase[partner] + quadrature[pair] * reading_quadrature[partner])
                    / magnitude(reading_in_phase[partner], reading_quadrature[partner]);
            if (along >= 0.0)
                fail($sformatf("dwell %s: in-phase part on %s is %.3g V along %s, not negative",
                               phase_names[phase], pair_names[pair], along, phase_names[partner]));
            $display("dwell %s: %s %.4g V, %.4g V along %s, %.4g V in phase with the tone, largest other pair %.3g V",
                     phase_names[phase], pair_names[pair], amplitude[pair], along, phase_names[partner],
                     in_phase[pair], largest_other);
        end else begin
            $display("dwell %s: %s %.4g V, %.4g V in phase with the tone, largest other pair %.3g V",
                     phase_names[phase], pair_names[pair], amplitude[pair], in_phase[pair], largest_other);
        end
    endfunction

    function automatic void judge_idle(string when);
        real in_phase, quadrature, amplitude;
        if (idle_count != WINDOW_SAMPLES) begin
            fail($sformatf("idle %s: %0d model samples read, not %0d", when, idle_count, WINDOW_SAMPLES));
            return;
        end
        if (reference_amplitude == 0.0) begin
            fail($sformatf("idle %s: no dwell reading to compare the noise with", when));
            return;
        end
        for (int p = 0; p < 4; p++) begin
            tone_phasor(idle_samples[p], idle_times, in_phase, quadrature);
            amplitude = magnitude(in_phase, quadrature);
            if (amplitude * MIN_RATIO > reference_amplitude)
                fail($sformatf("idle %s: %s still carries %.3g V of the tone", when, pair_names[p], amplitude));
        end
    endfunction

    // sequence checks, between tclk edges
    bit monitoring = 1'b0;
    int cycle, hold_cycle, dwell_start, dwell_end, dwells, current_phase;
    bit hold_seen, done_seen, index_wrong;
    bit forced [PHASES];
    logic [7:0] previous_force;

    function automatic void begin_run();
        cycle = 0;
        dwells = 0;
        hold_seen = 1'b0;
        done_seen = 1'b0;
        previous_force = force_sw;
        for (int phase = 0; phase < PHASES; phase++) begin
            forced[phase] = 1'b0;
            dwell_count[phase] = 0;
            reading_taken[phase] = 1'b0;
        end
        monitoring = 1'b1;
    endfunction

    always @(negedge tclk) begin
        int ones, phase, length;
        if (monitoring) begin
            cycle++;
            ones = $countones(force_sw);
            phase = -1;
            for (int bit_index = 0; bit_index < PHASES; bit_index++)
                if (force_sw[bit_index]) phase = bit_index;

            if (ones > 1) fail($sformatf("force lines %b high together", force_sw));
            if (force_sw != 0 && !hold) fail($sformatf("force_sw %b with hold low", force_sw));
            if (hold && !hold_seen) begin
                hold_seen = 1'b1;
                hold_cycle = cycle;
            end
            if (test_en && hold_seen && !hold && !done_seen) fail("hold dropped before done");
            if (done && !done_seen) begin
                done_seen = 1'b1;
                if (dwells != PHASES) fail($sformatf("done rose after %0d dwells, not %0d", dwells, PHASES));
                if (force_sw != 0) fail("done rose during a dwell");
            end

            // an aborted dwell is the idle check's business
            if (test_en) begin
                if ($countones(previous_force) == 1 && force_sw != previous_force) begin
                    length = cycle - dwell_start;
                    if (length != DWELL_CYCLES)
                        fail($sformatf("dwell %s lasted %0d cycles, not %0d",
                                       phase_names[current_phase], length, DWELL_CYCLES));
                    judge_dwell(current_phase);
                    dwells++;
                    dwell_end = cycle;
                end

                if (ones == 1 && force_sw != previous_force) begin
                    if (phase != dwells)
                        fail($sformatf("%s forced where %s was due", phase_names[phase],
                                       dwells < PHASES ? phase_names[dwells] : "no phase"));
                    if (previous_force != 0) begin
                        fail($sformatf("%s followed the last dwell with no gap", phase_names[phase]));
                    end else if (dwells == 0) begin
                        if (!hold_seen) fail("first force line rose before hold");
                        else if (cycle - hold_cycle != SETTLE_CYCLES)
                            fail($sformatf("settle of %0d cycles from hold to the first force line, not %0d",
                                           cycle - hold_cycle, SETTLE_CYCLES));
                    end else if (cycle - dwell_end != GAP_CYCLES) begin
                        fail($sformatf("gap of %0d cycles before %s, not %0d",
                                       cycle - dwell_end, phase_names[phase], GAP_CYCLES));
                    end
                    forced[phase] = 1'b1;
                    index_wrong = 1'b0;
                    dwell_start = cycle;
                    current_phase = phase;
                end

                if (ones == 1 && index != 3'(phase) && !index_wrong) begin
                    index_wrong = 1'b1;
                    fail($sformatf("index %0d during the %s dwell", index, phase_names[phase]));
                end
            end
            previous_force = force_sw;
        end
    end

    // stimulus, applied just after a falling tclk edge
    function automatic bit idle();
        return hold === 1'b0 && force_sw === 8'b0 && index === 3'b0 && done === 1'b0;
    endfunction

    task automatic drop_test_enable(string when);
        bit stayed = 1'b1;
        #1 test_en = 1'b0;
        repeat (IDLE_WITHIN) @(negedge tclk);
        if (!idle())
            fail($sformatf("%s: not idle %0d cycles after test_en fell (hold %b force_sw %b index %0d done %b)",
                           when, IDLE_WITHIN, hold, force_sw, index, done));

        // the model's outputs over the last 1 us of a dwell's length
        for (int count = IDLE_WITHIN; count < DWELL_CYCLES; count++) begin
            if (count == DWELL_CYCLES - WINDOW_SAMPLES / SAMPLES_PER_CYCLE) begin
                idle_count = 0;
                idle_capture = 1'b1;
            end
            @(negedge tclk);
            if (stayed && !idle()) begin
                stayed = 1'b0;
                fail($sformatf("%s: left idle with test_en low", when));
            end
        end
        idle_capture = 1'b0;
        judge_idle(when);
    endtask

    initial begin
        read_tone();

        repeat (4) @(negedge tclk);
        #1 rst_n = 1'b1;
        repeat (2) @(negedge tclk);
        if (!idle()) fail("not idle after reset");

        // whole sequence
        begin_run();
        #1 test_en = 1'b1;
        for (int count = 0; count < RUN_CYCLES && !done_seen; count++) @(negedge tclk);
        repeat (4) @(negedge tclk);
        if (!done_seen) fail($sformatf("done did not rise within %0d cycles", RUN_CYCLES));
        for (int phase = 0; phase < PHASES; phase++)
            if (!forced[phase]) fail($sformatf("%s was never forced", phase_names[phase]));
        drop_test_enable("after done");

        // test_en dropped during a dwell
        begin_run();
        #1 test_en = 1'b1;
        for (int count = 0; count < RUN_CYCLES && !force_sw[ABORT_PHASE]; count++) @(negedge tclk);
        if (!force_sw[ABORT_PHASE]) begin
            fail($sformatf("second run: %s was not reached", phase_names[ABORT_PHASE]));
        end else begin
            repeat (ABORT_AFTER) @(negedge tclk);
            if (!force_sw[ABORT_PHASE]) fail($sformatf("second run: %s ended early", phase_names[ABORT_PHASE]));
        end
        drop_test_enable("during a dwell");
        monitoring = 1'b0;

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
