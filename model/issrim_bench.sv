// ---------------------------------------------------------------------------
// issrim_bench.sv   testbench of the model: DC, signal and start-up runs
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

module issrim_bench;
    localparam real PI = 3.141592653589793;
    localparam int  MAX_TONES = 64;

    // run settings, from plusargs
    real    vdd        = 1.8;
    real    peak       = 0.25;      // V, differential
    real    first_hz   = 500e3;
    real    step_hz    = 0.0;
    real    width_s    = 0.0;       // pulse width, 0 for tones
    real    edge_s     = 50e-9;     // pulse edges
    real    settle_s   = 500e-6;
    real    average_s  = 100e-6;
    real    start_s    = 1.6e-3;    // start-up run length, past the final windows
    integer tones      = 1;
    integer seed       = 0;         // 0: in-phase tones
    integer trim_code  = 20;
    integer ofs_code   = 0;
    integer startup    = 0;
    reg [8*256-1:0] wave_file;

    // macro pins
    real vss = 0.0, inp = 0.5, inn = 0.5, iout, ibias = 0.0, ixt = 0.0, iwt = 0.0, vsupply = 0.0;
    logic en = 1'b0, test = 1'b0;
    logic [4:0] trim;
    logic [5:0] ofs;

    issrim_model dut (.VDD(vsupply), .VSS(vss), .INP(inp), .INN(inn), .IOUT(iout), .IBIAS(ibias),
        .EN(en), .TEST(test), .IXT(ixt), .IWT(iwt), .TRIM(trim), .OFS(ofs));

    // waveform
    real amplitude;
    real phase [0:MAX_TONES-1];
    real period_s;
    real vrms;
    real crest;
    real level;       // V, DC input, or 0 while the signal runs
    logic signal_on = 1'b0;
    real t;
    real v_now;

    function automatic real wave(input real time_s);
        real value, x;
        int k;
        value = 0.0;
        if (width_s > 0.0) begin
            x = time_s / period_s;
            x = (x - $floor(x)) * period_s;
            value = pulse(x) - pulse(x - 0.5 * period_s);
        end else begin
            for (k = 0; k < tones; k++)
                value += $cos(2.0 * PI * (first_hz + k * step_hz) * time_s + phase[k]);
        end
        return amplitude * value;
    endfunction

    // one trapezoidal pulse starting at zero
    function automatic real pulse(input real x);
        if (x < 0.0 || x > width_s + edge_s)
            return 0.0;
        if (x < edge_s)
            return x / edge_s;
        if (x > width_s)
            return 1.0 - (x - width_s) / edge_s;
        return 1.0;
    endfunction

    // fixed-seed phases, a plain LCG so that every simulator draws the same
    integer state;
    function automatic real draw();
        state = (state * 1103515245 + 12345) & 32'h7fffffff;
        return state / 2147483648.0;
    endfunction

    // one period in a table at the input step, with its peak and RMS
    localparam int MAX_SAMPLES = 400000;
    real shape [0:MAX_SAMPLES];
    integer samples;

    task automatic scale_wave;
        integer k;
        real top, sum, v;
        samples = $rtoi($ceil(period_s / 5e-9));
        if (samples > MAX_SAMPLES) begin
            $display("error: a period of %g s is too long for the table", period_s);
            $finish;
        end
        amplitude = 1.0;
        top = 0.0;
        sum = 0.0;
        for (k = 0; k <= samples; k++) begin
            v = wave(k * period_s / samples);
            shape[k] = v;
            if ((v < 0.0 ? -v : v) > top) top = (v < 0.0 ? -v : v);
            if (k < samples) sum += v * v;
        end
        amplitude = peak / top;
        for (k = 0; k <= samples; k++)
            shape[k] = shape[k] * amplitude;
        vrms = peak / top * $sqrt(sum / samples);
        crest = peak / vrms;
    endtask

    function automatic real from_table(input real time_s);
        real x, f;
        integer k;
        x = time_s / period_s;
        x = (x - $floor(x)) * samples;
        k = $rtoi(x);
        if (k >= samples) k = samples - 1;
        f = x - k;
        return shape[k] + f * (shape[k+1] - shape[k]);
    endfunction

    // mean of IOUT over a window, sampled every 5 ns
    task automatic average(input real length_s, output real mean);
        real sum;
        integer n;
        sum = 0.0;
        n = 0;
        repeat ($rtoi(length_s / 5e-9)) begin
            #5;
            sum += iout;
            n++;
        end
        mean = sum / n;
    endtask

    always #5 begin
        t = $realtime * 1e-9;
        if (signal_on) begin
            v_now = from_table(t);
            inp = 0.5 + v_now / 2.0;
            inn = 0.5 - v_now / 2.0;
        end else begin
            inp = 0.5 + level / 2.0;
            inn = 0.5 - level / 2.0;
        end
    end

    integer k, out;
    real dc_positive, dc_negative, signal;
    real repeat_s;

    initial begin
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("peak=%f", peak));
        void'($value$plusargs("first=%f", first_hz));
        void'($value$plusargs("step=%f", step_hz));
        void'($value$plusargs("width=%f", width_s));
        void'($value$plusargs("edge=%f", edge_s));
        void'($value$plusargs("settle=%f", settle_s));
        void'($value$plusargs("average=%f", average_s));
        void'($value$plusargs("length=%f", start_s));
        void'($value$plusargs("tones=%d", tones));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("trim=%d", trim_code));
        void'($value$plusargs("ofs=%d", ofs_code));
        void'($value$plusargs("startup=%d", startup));
        if (!$value$plusargs("wave=%s", wave_file))
            wave_file = "startup.dat";
        if (tones < 1 || tones > MAX_TONES) begin
            $display("error: tones must be 1 to %0d", MAX_TONES);
            $finish;
        end

        trim = trim_code;
        ofs = {ofs_code > 0, 5'(ofs_code < 0 ? -ofs_code : ofs_code)};
        state = seed;
        for (k = 0; k < tones; k++)
            phase[k] = (seed == 0) ? 0.0 : 2.0 * PI * draw();

        // the waveform repeats at the tone spacing, or at the first tone
        period_s = 1.0 / ((tones > 1 && step_hz > 0.0) ? step_hz : first_hz);
        if (tones > 1 && step_hz > 0.0 && first_hz / step_hz != $floor(first_hz / step_hz)) begin
            $display("error: the first tone must be a multiple of the spacing");
            $finish;
        end
        scale_wave();

        // supply and bias at once, EN after 10 us
        vsupply = vdd;
        ibias = 10e-6;
        level = 0.0;
        #10000 en = 1'b1;

        if (startup != 0) begin
            signal_on = 1'b1;
            out = $fopen(wave_file, "w");
            if (out == 0) begin
                $display("error: cannot write %0s", wave_file);
                $finish;
            end
            $fdisplay(out, "time iout");
            $fdisplay(out, "%.9e %.9e", $realtime * 1e-9, iout);
            repeat ($rtoi(start_s / 1e-6)) begin
                #1000;
                $fdisplay(out, "%.9e %.9e", $realtime * 1e-9, iout);
            end
            $fclose(out);
            $display("vrms_mv = %.6f", vrms * 1e3);
            $finish;
        end

        // DC of equal RMS, both polarities, then the signal from that state
        level = vrms;
        #(790000);
        average(100e-6, dc_positive);
        level = -vrms;
        #(200000);
        average(100e-6, dc_negative);
        signal_on = 1'b1;
        #(settle_s * 1e9);
        repeat_s = period_s * $ceil(average_s / period_s);
        average(repeat_s, signal);

        $display("vrms_mv = %.6f", vrms * 1e3);
        $display("crest = %.6f", crest);
        $display("dc_positive_ua = %.9f", dc_positive * 1e6);
        $display("dc_negative_ua = %.9f", dc_negative * 1e6);
        $display("iout_ua = %.9f", signal * 1e6);
        $finish;
    end
endmodule
