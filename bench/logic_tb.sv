// ==============================================================================
// logic_tb.sv   self-checking bench of the sequencer around the model
// ==============================================================================

`timescale 1ns/1ps

module logic_tb #(
    parameter real    VREF    = 1.1,
    parameter real    ALPHA   = 0.855,
    parameter integer SEED    = 11,
    parameter integer RANDOM  = 200
);

    localparam real PERIOD = 1000.0 / 60.0;
    localparam real LSB    = ALPHA * VREF / 512.0;
    localparam real COMMON = 0.9;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vinp = COMMON;
    real        vinn = COMMON;
    logic       cmp_p, cmp_n;
    logic [2:0] flash;
    logic [9:0] ctlp, ctln;
    logic       sample, thr, fire, cmp_clk;
    logic [9:0] dout;
    logic       dvalid;

    texsar_sequencer sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp_p   (cmp_p),
        .cmp_n   (cmp_n),
        .flash   (flash),
        .ctlp    (ctlp),
        .ctln    (ctln),
        .sample  (sample),
        .thr     (thr),
        .fire    (fire),
        .cmp_clk (cmp_clk),
        .dout    (dout),
        .dvalid  (dvalid)
    );

    texsar_analog_model #(
        .VREF  (VREF),
        .ALPHA (ALPHA)
    ) model (
        .vinp    (vinp),
        .vinn    (vinn),
        .sample  (sample),
        .thr     (thr),
        .fire    (fire),
        .cmp_clk (cmp_clk),
        .ctlp    (ctlp),
        .ctln    (ctln),
        .cmp_p   (cmp_p),
        .cmp_n   (cmp_n),
        .flash   (flash)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ==========================================================================
    // Input sequence
    // ==========================================================================
    // Fixed levels at the clipping ends, beside each flash threshold and
    // around zero, then seeded random levels over 1.05 times the full scale.
    // Each conversion listed in undecided has the comparison of that number
    // forced undecided (both outputs low).

    localparam integer FIXED = 16;
    localparam integer TOTAL = FIXED + RANDOM;

    real    level     [0:TOTAL-1];
    integer undecided [0:TOTAL-1];
    integer seed = SEED;
    integer index;

    initial begin
        level[0]  =  1.2;
        level[1]  = -1.2;
        level[2]  =  511.6 * LSB;
        level[3]  = -511.6 * LSB;
        level[4]  =  256.3 * LSB;
        level[5]  =  255.7 * LSB;
        level[6]  = -255.7 * LSB;
        level[7]  = -256.3 * LSB;
        level[8]  =  0.3 * LSB;
        level[9]  = -0.3 * LSB;
        level[10] =  100.4 * LSB;
        level[11] = -300.6 * LSB;
        level[12] =  40.2 * LSB;
        level[13] =  300.5 * LSB;
        level[14] = -33.3 * LSB;
        level[15] =  450.8 * LSB;
        for (index = FIXED; index < TOTAL; index = index + 1)
            level[index] = (($dist_uniform(seed, -1050000, 1050000)) / 1.0e6) * 512.0 * LSB;
        for (index = 0; index < TOTAL; index = index + 1)
            undecided[index] = 0;
        undecided[10] = 1;
        undecided[11] = 2;
        undecided[12] = 5;
        undecided[13] = 9;
        undecided[14] = 3;
    end

    // ==========================================================================
    // Reset and stimulus
    // ==========================================================================

    integer conversion = -1;
    real    start_time;
    integer failures = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20) $display("failure at %0.3f ns: %s", $realtime, message);
    endtask

    // The first conversion starts on the third rising edge after release.
    initial begin
        #(3.5 * PERIOD + 0.1) rst_n = 1'b1;
    end

    always @(posedge sample) begin
        conversion = conversion + 1;
        start_time = $realtime;
    end

    // new level in the hold phase of the conversion before
    always @(negedge sample) begin
        #(PERIOD);
        if (conversion + 1 < TOTAL) begin
            vinp = COMMON + level[conversion + 1] / 2;
            vinn = COMMON - level[conversion + 1] / 2;
        end
    end

    initial begin
        vinp = COMMON + level[0] / 2;
        vinn = COMMON - level[0] / 2;
    end

    // ==========================================================================
    // Strobe order
    // ==========================================================================
    // Each strobe is read 1 ns after every clock edge and compared with the
    // half cycle in which it must be high.

    integer cycle;
    integer half;
    logic   sample_want, thr_want, fire_want, cmp_want;

    always @(clk) begin
        #1.0;
        if (conversion >= 0 && conversion < TOTAL) begin
            cycle = $rtoi(($realtime - start_time + 0.5) / PERIOD);
            half  = $rtoi(($realtime - start_time + 0.5) / (PERIOD / 2)) % 2;
            if (cycle >= 0 && cycle < 12) begin
                sample_want = (cycle == 0) || (cycle == 1 && half == 0);
                thr_want    = cycle >= 2;
                fire_want   = cycle == 2 && half == 1;
                cmp_want    = cycle >= 3 && half == 1;
                if (sample !== sample_want)
                    fail($sformatf("conversion %0d cycle %0d.%0d: sample %b", conversion, cycle, half, sample));
                if (thr !== thr_want)
                    fail($sformatf("conversion %0d cycle %0d.%0d: thr %b", conversion, cycle, half, thr));
                if (fire !== fire_want)
                    fail($sformatf("conversion %0d cycle %0d.%0d: fire %b", conversion, cycle, half, fire));
                if (cmp_clk !== cmp_want)
                    fail($sformatf("conversion %0d cycle %0d.%0d: cmp_clk %b", conversion, cycle, half, cmp_clk));
            end
        end
    end

    // ==========================================================================
    // Decisions and DAC controls
    // ==========================================================================
    // The flash count is read just before the edge that starts cycle 3, and
    // decision k just before the edge that starts cycle 3 + k. The controls
    // are read just after those edges.

    integer count;
    integer decisions [1:9];
    integer step;
    integer code;
    integer expected_code [0:TOTAL-1];
    logic   forcing = 1'b0;

    always @(posedge clk) begin
        if (conversion >= 0 && conversion < TOTAL) begin
            cycle = $rtoi(($realtime - start_time + 0.5) / PERIOD);
            if (cycle == 3) begin
                count = flash[0] + flash[1] + flash[2];
                if (flash !== 3'b000 && flash !== 3'b001 && flash !== 3'b011 && flash !== 3'b111)
                    fail($sformatf("conversion %0d: flash %b is not a thermometer code", conversion, flash));
                #0.5;
                if (ctlp[9] !== (count >= 2) || ctln[9] !== (count < 2) || ctlp[8] !== (count % 2) || ctln[8] !== !(count % 2))
                    fail($sformatf("conversion %0d: flash count %0d gave C256 %b%b C128 %b%b",
                                   conversion, count, ctlp[9], ctln[9], ctlp[8], ctln[8]));
            end else if (cycle >= 4 && cycle <= 11) begin
                step = cycle - 3;
                decisions[step] = (cmp_p === 1'b1 && cmp_n === 1'b0);
                #0.5;
                if (ctlp[8 - step] !== decisions[step] || ctln[8 - step] !== !decisions[step])
                    fail($sformatf("conversion %0d: decision %0d = %0d gave controls %b%b", conversion, step,
                                   decisions[step], ctlp[8 - step], ctln[8 - step]));
            end else if (cycle == 12) begin
                // The ninth decision is read at the edge that forms the code,
                // which also starts the next conversion and resets the plates.
                decisions[9] = (cmp_p === 1'b1 && cmp_n === 1'b0);
                code = 512 * (count >= 2) + 256 * (count % 2) + 128 * decisions[1] + 128 * decisions[2]
                     + 64 * decisions[3] + 32 * decisions[4] + 16 * decisions[5] + 8 * decisions[6]
                     + 4 * decisions[7] + 2 * decisions[8] + decisions[9] - 64;
                if (code < 0) code = 0;
                if (code > 1023) code = 1023;
                expected_code[conversion] = code;
                #0.5;
                if (ctlp !== 10'd0 || ctln !== 10'd0)
                    fail($sformatf("conversion %0d: controls %b %b not reset at the next start", conversion, ctlp, ctln));
            end
        end
    end

    // forced undecided comparisons
    always @(posedge cmp_clk) begin
        if (conversion >= 0 && conversion < TOTAL && undecided[conversion] != 0) begin
            cycle = $rtoi(($realtime - start_time + 0.5) / PERIOD);
            if (cycle - 2 == undecided[conversion]) begin
                force cmp_p = 1'b0;
                force cmp_n = 1'b0;
                forcing = 1'b1;
            end
        end
    end

    always @(negedge cmp_clk) begin
        if (forcing) begin
            release cmp_p;
            release cmp_n;
            forcing = 1'b0;
        end
    end

    // ==========================================================================
    // Codes
    // ==========================================================================
    // A code stands while dvalid is high, in cycle 0 of the next conversion.
    // It must follow the code formula from the registered bits, and without a
    // forced comparison it must lie within 1 LSB of the ideal transfer
    // 512 + v / LSB, clipped to 0 to 1023.

    integer codes = 0;
    integer valid_edges = 0;
    integer finished;
    real    ideal;

    always @(negedge clk) begin
        if (dvalid === 1'b1) begin
            finished = conversion - 1;
            valid_edges = valid_edges + 1;
            if (finished < 0 || finished >= TOTAL) begin
                fail("dvalid outside a conversion");
            end else begin
                codes = codes + 1;
                if (^dout === 1'bx)
                    fail($sformatf("conversion %0d: unknown code", finished));
                else if (dout !== expected_code[finished])
                    fail($sformatf("conversion %0d: code %0d, formula gives %0d", finished, dout, expected_code[finished]));
                if (undecided[finished] == 0) begin
                    ideal = 512.0 + level[finished] / LSB;
                    if (ideal < 0.0) ideal = 0.0;
                    if (ideal > 1023.0) ideal = 1023.0;
                    if (dout - ideal > 1.0 || ideal - dout > 1.0)
                        fail($sformatf("conversion %0d: code %0d for %0.2f LSB of input", finished, dout, level[finished] / LSB));
                end
            end
        end else if (dvalid !== 1'b0 && rst_n === 1'b1) begin
            fail("dvalid unknown");
        end
    end

    // ==========================================================================
    // End
    // ==========================================================================

    initial begin
        wait (conversion == TOTAL);
        #(PERIOD);
        if (valid_edges != codes || codes != TOTAL)
            fail($sformatf("%0d codes with dvalid for %0d conversions", codes, TOTAL));
        $display("conversions %0d failures %0d", codes, failures);
        $finish;
    end

endmodule
