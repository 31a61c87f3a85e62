// ---------------------------------------------------------------------------
// issrim_rect_bench.sv   rectifier model alone on the fitting sines
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// The six sines of the rect's block run, in its order: 0.1, 1 and 10 uA peak
// of isp - isn at 35 kHz, then at 500 kHz. 500 kHz runs 5 periods and
// averages the last 2, 35 kHz runs 3 and averages the last.
module issrim_rect_bench #(
    parameter real Q_DZ     = `ISSRIM_RECT_Q_DZ,
    parameter real Q_MIRROR = `ISSRIM_RECT_Q_MIRROR
);
    localparam real PI = 3.141592653589793;
    localparam real STEP_NS = 5.0;

    real  i = 0.0, ix;
    logic on = 1'b0;

    issrim_rect #(.STEP_NS(STEP_NS), .Q_DZ(Q_DZ), .Q_MIRROR(Q_MIRROR)) u_rect (.i(i), .on(on), .ix(ix));

    real peaks [0:2] = '{0.1e-6, 1.0e-6, 10.0e-6};
    real freqs [0:1] = '{35e3, 500e3};
    real period, start, sum, square, t;
    integer f, p, n, total, counted, index;

    initial begin
        index = 0;
        for (f = 0; f < 2; f++) begin
            for (p = 0; p < 3; p++) begin
                on = 1'b0;
                #(STEP_NS);
                on = 1'b1;
                start = $realtime;
                period = 1e9 / freqs[f];
                total = (f == 1) ? 5 : 3;
                counted = (f == 1) ? 2 : 1;
                sum = 0.0;
                square = 0.0;
                n = 0;
                while ($realtime - start < total * period) begin
                    t = ($realtime - start) * 1e-9;
                    i = peaks[p] * $sin(2.0 * PI * freqs[f] * t);
                    #(STEP_NS);
                    if ($realtime - start > (total - counted) * period) begin
                        sum += ix;
                        square += ix * ix;
                        n++;
                    end
                end
                $display("mean_%0d = %.9e", index, sum / n * 1e6);
                $display("rms_%0d = %.9e", index, $sqrt(square / n) * 1e6);
                index++;
            end
        end
        $finish;
    end
endmodule
