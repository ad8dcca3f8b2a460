`timescale 1ns / 1ps

// Both islands sit in one module because the Icarus engine behind d_cosim
// holds one design a process.
module bit_islands (
    input  wire [2:0] in,   // {ack, done, data_out}
    output reg  [3:0] out   // {finished, req_in, data_in, rx_ack}
);
    `include "bit_handshake.svh"

    // same order as SYMBOLS in bench/bitmeas.py: 0 from idle, then 00, 01, 11, 10 and 01
    localparam int SYMBOLS = 6;
    localparam logic [SYMBOLS - 1:0] SEQUENCE = 6'b001101;
    localparam real T_START = 20.0;

    integer index;

    initial out = 4'b0;

    initial begin
        #(T_START);
        for (index = 0; index < SYMBOLS; index = index + 1)
            send(SEQUENCE[SYMBOLS - 1 - index]);

        // the bench stops the analog run here, so a stray capture must show by then
        #(T_TAIL) out[3] = 1'b1;
    end

    initial acknowledge;

    localparam int FINISHED = 3;
    `include "stall_watch.svh"
endmodule
