`timescale 1ns / 1ps

// sender: four-phase return-to-zero, next word as soon as ack falls
module island_a (
    input  wire [0:0] in,    // ack
    output reg  [4:0] out    // {req_in, data_in[3:0]}
);
    // same order as bench/words.txt
    localparam logic [63:0] WORDS = 64'h0364_fd9a_17e8_2bc5;
    localparam real T_START = 2.0;
    localparam real T_SETUP = 0.3;
    localparam real T_REACT = 0.05;

    integer index;

    initial begin
        out = 5'b0;
        #(T_START);
        for (index = 0; index < 16; index = index + 1) begin
            out[3:0] = WORDS[63 - 4 * index -: 4];
            #(T_SETUP) out[4] = 1'b1;
            wait (in[0] === 1'b1);
            #(T_REACT) out[4] = 1'b0;
            wait (in[0] === 1'b0);
            #(T_REACT);
        end
    end
endmodule
