// ==============================================================================
// texsar_cosim.v   sequencer wrapper for ngspice d_cosim
// ==============================================================================

// The co-simulation glue reads each port bit with a 32-bit shift, so no vector
// here may be wider than 32 bits.
module texsar_cosim (
    input  wire [6:0]  inputs,
    output wire [23:0] controls,
    output wire [10:0] code
);

    wire clk    = inputs[6];
    wire rst_n  = inputs[5];
    wire cmp_p  = inputs[4];
    wire cmp_n  = inputs[3];
    wire [2:0] flash = inputs[2:0];

    wire [9:0] ctlp;
    wire [9:0] ctln;
    wire sample, thr, fire, cmp_clk;
    wire [9:0] dout;
    wire dvalid;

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

    assign controls = {sample, thr, fire, cmp_clk, ctlp, ctln};
    assign code     = {dvalid, dout};

endmodule
