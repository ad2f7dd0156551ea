// ==============================================================================
// texsar_sequencer.sv   SAR sequencer with flash bits and redundancy
// ==============================================================================

module texsar_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp_p,
    input  logic       cmp_n,
    input  logic [2:0] flash,
    output logic [9:0] ctlp,
    output logic [9:0] ctln,
    output logic       sample,
    output logic       thr,
    output logic       fire,
    output logic       cmp_clk,
    output logic [9:0] dout,
    output logic       dvalid
);

    localparam logic [3:0] LAST_CYCLE = 4'd11;

    // reset synchroniser
    // No flop reads the first stage, so the first conversion starts one edge
    // after the second stage releases.
    logic [1:0] release_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    logic running;
    assign running = release_sync[1];

    // cycle counter
    logic       active;
    logic [3:0] cycle;
    logic [3:0] cycle_next;

    assign cycle_next = (!active || cycle == LAST_CYCLE) ? 4'd0 : cycle + 4'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= 1'b0;
            cycle  <= 4'd0;
        end else if (running) begin
            active <= 1'b1;
            cycle  <= cycle_next;
        end
    end

    // decisions
    // An undecided comparator leaves both outputs low and counts as 0.
    logic decision;
    logic [1:0] count;
    logic msb;
    logic second;

    assign decision = cmp_p & ~cmp_n;
    assign count    = {1'b0, flash[0]} + {1'b0, flash[1]} + {1'b0, flash[2]};
    assign msb      = count[1];
    assign second   = count[0];

    // DAC controls
    // Decision k is registered as cycle 3 + k starts and switches group 8 - k.
    logic [3:0] step;

    assign step = 4'd11 - cycle_next;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctlp <= '0;
            ctln <= '0;
        end else if (running) begin
            if (cycle_next == 4'd0) begin
                ctlp <= '0;
                ctln <= '0;
            end else if (cycle_next == 4'd3) begin
                ctlp[9] <= msb;
                ctln[9] <= ~msb;
                ctlp[8] <= second;
                ctln[8] <= ~second;
            end else if (cycle_next >= 4'd4) begin
                ctlp[step] <= decision;
                ctln[step] <= ~decision;
            end
        end
    end

    // code
    logic [11:0] weighted;
    logic [11:0] offset_code;

    assign weighted = 12'd512 * ctlp[9] + 12'd256 * ctlp[8]
                    + 12'd128 * ctlp[7] + 12'd128 * ctlp[6]
                    + 12'd64  * ctlp[5] + 12'd32  * ctlp[4]
                    + 12'd16  * ctlp[3] + 12'd8   * ctlp[2]
                    + 12'd4   * ctlp[1] + 12'd2   * ctlp[0]
                    + {11'd0, decision};

    assign offset_code = weighted - 12'd64;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout   <= '0;
            dvalid <= 1'b0;
        end else if (running) begin
            dvalid <= active && cycle == LAST_CYCLE;
            if (active && cycle == LAST_CYCLE) begin
                if (weighted < 12'd64)        dout <= 10'd0;
                else if (offset_code > 12'd1023) dout <= 10'd1023;
                else                           dout <= offset_code[9:0];
            end
        end
    end

    // threshold plates
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)       thr <= 1'b0;
        else if (running) thr <= cycle_next >= 4'd2;
    end

    // dual-edge strobes
    // Each strobe is the exclusive OR of a flop toggled on the rising edge that
    // ends a pulse and one toggled on the falling edge that starts it, so no
    // clock reaches an output through logic.
    logic sample_rise, sample_fall;
    logic fire_rise, fire_fall;
    logic cmp_rise, cmp_fall;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_rise <= 1'b0;
            fire_fall   <= 1'b0;
            cmp_fall    <= 1'b0;
        end else if (running) begin
            if (cycle_next == 4'd0) sample_rise <= ~sample_rise;
            if (active && cycle == 4'd2) fire_fall <= ~fire_fall;
            if (active && cycle >= 4'd3) cmp_fall <= ~cmp_fall;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_fall <= 1'b0;
            fire_rise   <= 1'b0;
            cmp_rise    <= 1'b0;
        end else if (active) begin
            if (cycle == 4'd1) sample_fall <= ~sample_fall;
            if (cycle == 4'd2) fire_rise   <= ~fire_rise;
            if (cycle >= 4'd3) cmp_rise    <= ~cmp_rise;
        end
    end

    assign sample  = sample_rise ^ sample_fall;
    assign fire    = fire_rise ^ fire_fall;
    assign cmp_clk = cmp_rise ^ cmp_fall;

endmodule
