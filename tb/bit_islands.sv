`timescale 1ns / 1ps

// Both islands sit in one module because the Icarus engine behind d_cosim
// holds one design a process.
module bit_islands (
    input  wire [2:0] in,   // {ack, done, data_out}
    output reg  [3:0] out   // {finished, req_in, data_in, rx_ack}
);
    // same order as SYMBOLS in bench/bitmeas.py: 0 from idle, then 00, 01, 11, 10 and 01
    localparam int SYMBOLS = 6;
    localparam logic [SYMBOLS - 1:0] SEQUENCE = 6'b001101;
    localparam real T_START = 20.0;
    localparam real T_SETUP = 0.3;
    localparam real T_REACT = 0.05;
    localparam real T_TAIL = 10.0;

    wire ack = in[2];
    wire done = in[1];
    integer index;

    initial out = 4'b0;

    // island a: four-phase sender with the link's own turnaround
    initial begin
        #(T_START);
        for (index = 0; index < SYMBOLS; index = index + 1) begin
            out[1] = SEQUENCE[SYMBOLS - 1 - index];
            #(T_SETUP) out[2] = 1'b1;
            wait (ack === 1'b1);
            #(T_REACT) out[2] = 1'b0;
            wait (ack === 1'b0);
            #(T_REACT);
        end

        // the bench stops the analog run here, so a stray capture must show by then
        #(T_TAIL) out[3] = 1'b1;
    end

    // island b: rx_ack after done, released after done falls
    initial begin
        forever begin
            wait (done === 1'b1);
            #(T_REACT) out[0] = 1'b1;
            wait (done === 1'b0);
            #(T_REACT) out[0] = 1'b0;
        end
    end
endmodule
