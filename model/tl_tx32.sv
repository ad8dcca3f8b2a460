`timescale 1ns / 1ps

// 32-bit bus of eight tl_tx slices on one bias line and one acknowledge
module tl_tx32 (
    input  real vdd,
    input  real vss,
    input  real iref,
    input  logic range_fast,
    input  logic range_slow,
    input  logic assist,
    input  logic req_in,
    input  logic [31:0] data_in,
    output logic ack,
    output real w [31:0],
    output real wbias,
    input  logic wack
);
    assign ack = wack;

    for (genvar slice = 0; slice < 8; slice++) begin : slices
        real slice_w [3:0];
        // verilator lint_off UNUSEDSIGNAL
        real slice_bias;
        logic slice_ack;
        // verilator lint_on UNUSEDSIGNAL

        tl_tx tx (
            .vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in,
            .data_in(data_in[4 * slice +: 4]), .ack(slice_ack), .w(slice_w), .wbias(slice_bias), .wack
        );

        for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : wires
            always @(slice_w[bit_index])
                w[4 * slice + bit_index] = slice_w[bit_index];
        end

        // the bus has one bias line, from the first slice's tl_bias
        if (slice == 0) begin : bias
            always @(slice_bias)
                wbias = slice_bias;
        end
    end
endmodule
