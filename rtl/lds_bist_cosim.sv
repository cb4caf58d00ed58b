// BIST co-simulation top

// vlnggen reorders the ports of the top module, so every signal travels in
// one input vector and one output vector with a fixed bit order.
module lds_bist_cosim (
    input  logic [33:0] din,
    output logic [36:0] dout
);

    logic        ce;
    logic        we;
    logic [3:0]  addr;
    logic [15:0] d;
    logic        done;
    logic        fail;
    logic [10:0] errors;

    lds_bist bist (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .q_hi   (din[17:2]),
        .q_lo   (din[33:18]),
        .ce     (ce),
        .we     (we),
        .addr   (addr),
        .d      (d),
        .done   (done),
        .fail   (fail),
        .errors (errors)
    );

    // Bits 36:35 are spare and held low
    assign dout = {2'b00, errors, fail, done, d, addr, we, ce};

endmodule
