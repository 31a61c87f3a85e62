// ---------------------------------------------------------------------------
// bench.sv   issrim_ctl driving the real-number model of the macro
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD      = 62.5;
    localparam int  OFF_CYCLES  = 16000;
    localparam int  READY_LIMIT = 6400;
    localparam real STEP        = 20.0;
    localparam real SAMPLE      = 1000.0;
    localparam int  WINDOW      = 100;
    localparam real BAND        = 0.05;
    localparam real SETTLED     = 0.005;
    localparam real FULL_SCALE  = 0.25;
    localparam real SMALL       = 0.025;
    localparam real TWO_PI      = 6.283185307179586;

    // ports
    logic       CLK = 1'b0, RST_N = 1'b0, EN_REQ = 1'b0, LOAD = 1'b0, TEST_IN = 1'b0;
    logic [4:0] GAIN_IN = 5'd20;
    logic [5:0] OFS_IN  = 6'd0;
    wire        EN, READY, TEST;
    wire  [4:0] TRIM;
    wire  [5:0] OFS;
    real        VDD = 1.8, VSS = 0.0, INP = 0.5, INN = 0.5, IXT = 0.0, IWT = 0.0;
    real        IBIAS, IOUT;

    issrim_ctl ctl (
        .CLK(CLK), .RST_N(RST_N), .EN_REQ(EN_REQ), .LOAD(LOAD),
        .GAIN_IN(GAIN_IN), .OFS_IN(OFS_IN), .TEST_IN(TEST_IN),
        .EN(EN), .READY(READY), .TRIM(TRIM), .OFS(OFS), .TEST(TEST));

    issrim_model macro (
        .VDD(VDD), .VSS(VSS), .INP(INP), .INN(INN), .IOUT(IOUT), .IBIAS(IBIAS),
        .EN(EN), .TEST(TEST), .IXT(IXT), .IWT(IWT), .TRIM(TRIM), .OFS(OFS));

    // bias reference, off with the macro as on the chip
    always @(EN) IBIAS = (EN === 1'b1) ? 10e-6 : 0.0;

    always #(PERIOD / 2) CLK = !CLK;

    // ---------------------------------------------------------------------
    // input: differential sine at 0.5 V common mode
    // ---------------------------------------------------------------------

    // A new level or frequency takes effect at the next zero crossing.
    real amplitude = 0.0, amplitude_next = 0.0;
    real frequency = 500e3, frequency_next = 500e3;
    real phase = 0.0;

    always #(STEP) begin
        phase = phase + TWO_PI * frequency * STEP * 1e-9;
        if (phase >= TWO_PI) begin
            phase     = phase - TWO_PI;
            amplitude = amplitude_next;
            frequency = frequency_next;
        end
        INP = 0.5 + amplitude / 2.0 * $sin(phase);
        INN = 0.5 - amplitude / 2.0 * $sin(phase);
    end

    task automatic set_input(input real peak, input real hertz);
        amplitude_next = peak;
        frequency_next = hertz;
    endtask

    // ---------------------------------------------------------------------
    // checks
    // ---------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    function automatic real now_us();
        return $realtime / 1000.0;
    endfunction

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %.3f us: %s", now_us(), what);
        end
    endtask

    // edges of EN and READY, by clock cycle
    longint cycle = 0;
    longint en_rise, en_fall, ready_rise, ready_fall;
    int     en_rises = 0, en_falls = 0, ready_rises = 0, ready_falls = 0;

    always @(posedge CLK) cycle++;
    always @(posedge EN) begin en_rise = cycle; en_rises++; end
    always @(negedge EN) begin en_fall = cycle; en_falls++; end
    always @(posedge READY) begin ready_rise = cycle; ready_rises++; end
    always @(negedge READY) begin ready_fall = cycle; ready_falls++; end

    task automatic wait_en_rise(input int limit, output bit seen);
        int earlier = en_rises;
        seen = 1'b0;
        repeat (limit) begin
            @(negedge CLK);
            if (en_rises != earlier) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    task automatic wait_ready_rise(input int limit, output bit seen);
        int earlier = ready_rises;
        seen = 1'b0;
        repeat (limit) begin
            @(negedge CLK);
            if (ready_rises != earlier) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    // EN rises OFF_CYCLES after `from`, or up to `late` cycles later where the
    // synchronisers add their own, and READY follows after its count
    task automatic expect_start(input string what, input longint from, input int late);
        bit seen;
        wait_en_rise(OFF_CYCLES + late + 10, seen);
        check(seen, {what, ": EN never rose"});
        if (!seen)
            return;
        check(en_rise - from >= OFF_CYCLES && en_rise - from <= OFF_CYCLES + late,
              $sformatf("%s: EN rose %0d cycles after the fall or release, off time %0d", what, en_rise - from, OFF_CYCLES));
        expect_ready(what, en_rise);
    endtask

    task automatic expect_ready(input string what, input longint from);
        bit seen;
        wait_ready_rise(ctl.READY_CYCLES + 10, seen);
        check(seen, {what, ": READY never rose"});
        if (!seen)
            return;
        check(ready_rise - from == ctl.READY_CYCLES,
              $sformatf("%s: READY rose %0d cycles after the start of its count, not %0d", what, ready_rise - from, ctl.READY_CYCLES));
    endtask

    // states that must never be seen, sampled with IOUT
    // Icarus 13 gives $isunknown of a concatenation as 1, so the outputs are
    // gathered on a wire and checked by their parity.
    wire [13:0] outputs  = {EN, READY, TRIM, OFS, TEST};
    bit         watching = 1'b0;

    task automatic watch();
        check((^outputs) !== 1'bx, $sformatf("an output is unknown: %b", outputs));
        check(!(READY === 1'b1 && EN !== 1'b1), "READY high while EN is low");
        check(!(READY === 1'b1 && TEST === 1'b1), "READY high while TEST is high");
        check(IOUT == IOUT, "IOUT is not a number");
    endtask

    // ---------------------------------------------------------------------
    // IOUT against its final value, one segment a steady input and code
    // ---------------------------------------------------------------------

    string segment = "";
    real   segment_iout[$];
    bit    segment_ready[$];
    real   segment_time[$];

    always #(SAMPLE) begin
        if (watching)
            watch();
        if (segment != "") begin
            segment_iout.push_back(IOUT);
            segment_ready.push_back(READY === 1'b1);
            segment_time.push_back(now_us());
        end
    end

    task automatic open_segment(input string name);
        segment = name;
        segment_iout.delete();
        segment_ready.delete();
        segment_time.delete();
    endtask

    function automatic real mean(input int first, input int count);
        real sum = 0.0;
        for (int index = first; index < first + count; index++)
            sum += segment_iout[index];
        return sum / count;
    endfunction

    // The final value is the mean of the last 100 us, and it must repeat the
    // mean of the 100 us before it; every READY-high sample is held to it.
    task automatic close_segment();
        int  size = segment_iout.size();
        int  ready_samples = 0, outside = 0;
        real final_value, previous, worst = 0.0, error;
        check(size >= 3 * WINDOW, {segment, ": segment too short for a final value"});
        if (size < 3 * WINDOW) begin
            segment = "";
            return;
        end
        final_value = mean(size - WINDOW, WINDOW);
        previous    = mean(size - 2 * WINDOW, WINDOW);
        check(final_value > 1e-8, $sformatf("%s: final IOUT %g A is not positive", segment, final_value));
        check(final_value > 1e-8 && (previous - final_value <= SETTLED * final_value)
              && (final_value - previous <= SETTLED * final_value),
              $sformatf("%s: IOUT not settled, %.4f uA then %.4f uA", segment, previous * 1e6, final_value * 1e6));
        for (int index = 0; index < size; index++) begin
            if (!segment_ready[index])
                continue;
            ready_samples++;
            error = (segment_iout[index] - final_value) / final_value;
            if (error < 0.0)
                error = -error;
            if (error > worst)
                worst = error;
            checks++;
            if (!(error <= BAND)) begin
                failures++;
                if (outside++ < 3)
                    $display("FAIL at %.3f us: %s: IOUT %.4f uA with READY high, %.1f %% from its final %.4f uA",
                             segment_time[index], segment, segment_iout[index] * 1e6, error * 100.0, final_value * 1e6);
            end
        end
        check(ready_samples >= WINDOW, {segment, ": READY was high for under 100 us"});
        $display("segment %s: final %.4f uA, %0d samples with READY high, worst %.2f %%",
                 segment, final_value * 1e6, ready_samples, worst * 100.0);
        segment = "";
    endtask

    // ---------------------------------------------------------------------
    // stimulus helpers
    // ---------------------------------------------------------------------

    // one LOAD cycle; returns the cycle of its edge
    task automatic load(input logic [4:0] gain, input logic [5:0] offset, input logic test, output longint at);
        @(negedge CLK);
        GAIN_IN = gain;
        OFS_IN  = offset;
        TEST_IN = test;
        LOAD    = 1'b1;
        @(negedge CLK);
        LOAD = 1'b0;
        at   = cycle;
    endtask

    task automatic run_us(input real time_us);
        #(time_us * 1000.0);
        @(negedge CLK);
    endtask

    task automatic pulse_request(input int cycles, output longint at);
        @(negedge CLK);
        EN_REQ = 1'b0;
        at     = cycle;
        repeat (cycles) @(negedge CLK);
        EN_REQ = 1'b1;
    endtask

    task automatic expect_fall(input string what, input longint from, input int late);
        check(en_falls > 0 && en_fall >= from && en_fall <= from + late,
              $sformatf("%s: EN fell %0d cycles after its cause", what, en_fall - from));
        check(EN === 1'b0 && READY === 1'b0, {what, ": EN or READY still high"});
    endtask

    task automatic assert_reset(input string what);
        @(negedge CLK);
        #(PERIOD / 8) RST_N = 1'b0;
        #1;
        check(EN === 1'b0 && READY === 1'b0 && TRIM === 5'd20 && OFS === 6'd0 && TEST === 1'b0,
              $sformatf("%s: outputs %b %b %0d %0d %b at once in reset", what, EN, READY, TRIM, OFS, TEST));
    endtask

    task automatic release_reset(output longint at);
        @(negedge CLK);
        RST_N = 1'b1;
        at    = cycle;
    endtask

    // ---------------------------------------------------------------------
    // sequence
    // ---------------------------------------------------------------------

    localparam real HOLD_US = 1500.0;

    longint mark;
    int     falls_before;
    bit     seen;

    initial begin
        check(ctl.READY_CYCLES > 0 && ctl.READY_CYCLES <= READY_LIMIT,
              $sformatf("READY count %0d outside 1 to %0d cycles", ctl.READY_CYCLES, READY_LIMIT));

        // start from reset, full scale at 500 kHz
        set_input(FULL_SCALE, 500e3);
        EN_REQ = 1'b1;
        #1000;
        release_reset(mark);
        watching = 1'b1;
        open_segment("full scale 500 kHz from reset");
        expect_start("start after reset", mark, 3);
        run_us(HOLD_US);
        close_segment();

        // short request pulse, then full scale to 25 mV
        pulse_request(4, mark);
        run_us(1.0);
        expect_fall("request pulse", mark, 3);
        set_input(SMALL, 50e3);
        open_segment("25 mV 50 kHz after a request pulse");
        expect_start("start after a request pulse", en_fall, 0);
        run_us(HOLD_US);
        close_segment();

        // trim mode, left by a LOAD with the trimmed codes
        set_input(FULL_SCALE, 50e3);
        IWT = 10e-6;
        IXT = 15e-6;
        load(5'd20, 6'd0, 1'b1, mark);
        check(READY === 1'b0 && ready_fall == mark, "READY did not fall on entering TEST");
        check(EN === 1'b1 && TEST === 1'b1, "EN or TEST low in trim mode");
        falls_before = en_falls;
        run_us(1000.0);
        check(en_falls == falls_before && EN === 1'b1, "EN did not stay high in trim mode");
        set_input(SMALL, 50e3);
        load(5'd22, 6'd3, 1'b0, mark);
        expect_fall("TEST exit", mark, 0);
        IWT = 0.0;
        IXT = 0.0;
        open_segment("25 mV 50 kHz after a TEST exit");
        expect_start("start after a TEST exit", mark, 0);
        run_us(1000.0);

        // LOAD of the codes held: READY stays high
        falls_before = ready_falls;
        load(5'd22, 6'd3, 1'b0, mark);
        run_us(100.0);
        check(ready_falls == falls_before && READY === 1'b1, "READY fell on a LOAD of equal codes");
        run_us(HOLD_US);
        close_segment();

        // LOAD of a new gain code: READY counts again
        load(5'd24, 6'd3, 1'b0, mark);
        check(READY === 1'b0 && ready_fall == mark && EN === 1'b1, "READY did not fall on a new code");
        open_segment("25 mV 50 kHz after a new gain code");
        expect_ready("new gain code", mark);
        run_us(HOLD_US);
        close_segment();

        // reset in the middle of the off time
        pulse_request(4, mark);
        run_us(500.0);
        assert_reset("reset in the off time");
        run_us(1.0);
        release_reset(mark);
        open_segment("25 mV 50 kHz after a reset in the off time");
        expect_start("start after a reset in the off time", mark, 3);
        run_us(HOLD_US);
        close_segment();

        // reset in the middle of the READY count
        pulse_request(4, mark);
        wait_en_rise(OFF_CYCLES + 10, seen);
        check(seen, "EN never rose before the reset in the READY count");
        repeat (ctl.READY_CYCLES / 2) @(negedge CLK);
        assert_reset("reset in the READY count");
        run_us(1.0);
        release_reset(mark);
        open_segment("25 mV 50 kHz after a reset in the READY count");
        expect_start("start after a reset in the READY count", mark, 3);
        run_us(HOLD_US);
        close_segment();

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("end of test");
        $finish;
    end

    // A run that hangs ends without its last line, which the runner fails.
    initial begin
        #40ms;
        $display("FAIL: the sequence did not end in 40 ms");
        $finish;
    end

endmodule
