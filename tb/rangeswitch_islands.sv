`timescale 1ns / 1ps

// Both islands sit in one module because the Icarus engine behind d_cosim
// holds one design a process.
module rangeswitch_islands (
    input  wire [2:0] in,   // {ack, done, data_out}
    output reg  [6:0] out   // {finished, rx_ready, range_slow, range_fast, req_in, data_in, rx_ack}
);
    `include "bit_handshake.svh"

    // same order as SYMBOLS in bench/rangemeas.py: slow from reset, fast, slow again
    localparam int SYMBOLS = 9;
    localparam int GROUP = 3;
    localparam logic [SYMBOLS - 1:0] SEQUENCE = 9'b011101101;
    localparam real T_RESET = 5.0;
    localparam real T_SETTLE = 500.0;

    integer index;

    initial out = 7'b0;

    // island a: range_slow from reset, a range change after each group while the link is idle
    initial begin
        #(T_RESET) out[4] = 1'b1;
        #(T_SETTLE);
        for (index = 0; index < SYMBOLS; index = index + 1) begin
            if (index > 0 && index % GROUP == 0) begin
                out[4] = ~out[4];
                out[3] = ~out[3];
                #(T_SETTLE);
            end
            send(SEQUENCE[SYMBOLS - 1 - index]);
        end

        // the bench stops the analog run here, so a stray capture must show by then
        #(T_TAIL) out[6] = 1'b1;
    end

    // island b: held in reset until t_settle after range_slow rises, then rx_ack after done
    initial begin
        #(T_RESET + T_SETTLE) out[5] = 1'b1;
        acknowledge;
    end
endmodule
