`timescale 1ns / 1ps

// receiver: capture on done, then rx_ack; release after done falls
module island_b (
    input  wire [4:0] in,    // {done, data_out[3:0]}
    output reg  [9:0] out    // {rx_ack, word[3:0], count[4:0]}
);
    localparam real T_CAPTURE = 0.05;
    localparam real T_REACT = 0.05;

    initial begin
        out = 10'b0;
        forever begin
            wait (in[4] === 1'b1);
            #(T_CAPTURE);
            out[8:5] = in[3:0];
            out[4:0] = out[4:0] + 5'd1;
            #(T_REACT) out[9] = 1'b1;
            wait (in[4] === 1'b0);
            #(T_REACT) out[9] = 1'b0;
        end
    end
endmodule
