`timescale 1ns / 1ps

// Both islands sit in one module because the Icarus engine behind d_cosim
// holds one design a process. d_cosim passes a port as one 32-bit word, so
// no port is wider than 32 bits; the ports take their nodes in this order.
module bus32_islands (
    input  wire [1:0]  handshake,  // {ack, done}
    input  wire [31:0] data_out,
    output reg  [2:0]  control,    // {finished, req_in, rx_ack}
    output reg  [31:0] data_in
);
    // same order as WORDS in bench/bus32meas.py
    localparam logic [255:0] WORDS = 256'h36664ccc_a5556aa8_0fd03f02_4eaa34f2_ab2ca9fe_d12dd34f_5c671613_802ffb84;
    localparam integer COUNT = 8;
    localparam real T_START = 2.0;
    localparam real T_SETUP = 0.3;
    localparam real T_REACT = 0.05;
    localparam real T_TAIL = 10.0;

    wire ack = handshake[1];
    wire done = handshake[0];
    integer index;

    initial begin
        control = 3'b0;
        data_in = 32'b0;
    end

    // island a: four-phase sender, next word as soon as ack falls
    initial begin
        #(T_START);
        for (index = 0; index < COUNT; index = index + 1) begin
            data_in = WORDS[255 - 32 * index -: 32];
            #(T_SETUP) control[1] = 1'b1;
            wait (ack === 1'b1);
            #(T_REACT) control[1] = 1'b0;
            wait (ack === 1'b0);
            #(T_REACT);
        end

        // the bench stops the analog run here, so a stray ninth word must show by then
        #(T_TAIL) control[2] = 1'b1;
    end

    // island b: rx_ack after done, released after done falls
    initial begin
        forever begin
            wait (done === 1'b1);
            #(2 * T_REACT) control[0] = 1'b1;
            wait (done === 1'b0);
            #(T_REACT) control[0] = 1'b0;
        end
    end
endmodule
