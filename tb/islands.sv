`timescale 1ns / 1ps

// Both islands sit in one module because the Icarus engine behind d_cosim
// holds one design a process: a second d_cosim instance finds no ports.
module islands (
    input  wire [5:0]  in,   // {ack, done, data_out[3:0]}
    output reg  [15:0] out   // {finished, req_in, data_in[3:0], rx_ack, word[3:0], count[4:0]}
);
    // same order as bench/words.txt
    localparam logic [63:0] WORDS = 64'h0364_fd9a_17e8_2bc5;
    localparam real T_START = 2.0;
    localparam real T_SETUP = 0.3;
    localparam real T_REACT = 0.05;
    localparam real T_TAIL = 10.0;

    wire ack = in[5];
    wire done = in[4];
    integer index;

    initial out = 16'b0;

    // island a: four-phase sender, next word as soon as ack falls
    initial begin
        #(T_START);
        for (index = 0; index < 16; index = index + 1) begin
            out[13:10] = WORDS[63 - 4 * index -: 4];
            #(T_SETUP) out[14] = 1'b1;
            wait (ack === 1'b1);
            #(T_REACT) out[14] = 1'b0;
            wait (ack === 1'b0);
            #(T_REACT);
        end

        // the bench stops the analog run here, so a stray seventeenth word must show by then
        #(T_TAIL) out[15] = 1'b1;
    end

    // island b: capture on done, then rx_ack, released after done falls
    initial begin
        forever begin
            wait (done === 1'b1);
            #(T_REACT);
            out[8:5] = in[3:0];
            out[4:0] = out[4:0] + 5'd1;
            #(T_REACT) out[9] = 1'b1;
            wait (done === 1'b0);
            #(T_REACT) out[9] = 1'b0;
        end
    end
endmodule
