`timescale 1ns / 1ps

// Island A of the decoder block run, for a 5 mm bit and a 1 mm bit at once. The block run holds
// no completion tree, so each bit's acknowledge is emulated from its own req_out with the delays
// that the ctree run measured at the same corner (ACK_RISE_NS and ACK_FALL_NS, given to iverilog
// as defines), which keeps the one-bit bench's shortest turnaround.
module decode_islands (
    input  wire [3:0] in,   // {req_out, data_out} of the 5 mm bit, then of the 1 mm bit
    output reg  [4:0] out   // {finished, req_in, data_in of the 5 mm bit, req_in, data_in of the 1 mm bit}
);
    localparam real T_SETUP = 0.3;
    localparam real T_REACT = 0.05;
    localparam real T_IDLE = 20.0;
    localparam real T_TAIL = 10.0;
    localparam real T_ACK_RISE = `ACK_RISE_NS;
    localparam real T_ACK_FALL = `ACK_FALL_NS;

    // same order as SYMBOLS in model/characterise.py: 0 from idle, then 00, 01, 11, 10, 01,
    // and a 1 from idle
    localparam int SYMBOLS = 7;
    localparam logic [SYMBOLS - 1:0] SEQUENCE = 7'b0011011;

    logic [1:0] sent = 2'b0;

    initial out = 5'b0;

    task automatic send(input int bit_index, input logic symbol);
        out[2 * bit_index] = symbol;
        #(T_SETUP) out[2 * bit_index + 1] = 1'b1;
        wait (in[2 * bit_index + 1] === 1'b1);
        #(T_ACK_RISE + T_REACT) out[2 * bit_index + 1] = 1'b0;
        wait (in[2 * bit_index + 1] === 1'b0);
        #(T_ACK_FALL + T_REACT);
    endtask

    task automatic run(input int bit_index);
        #(T_IDLE);
        for (int index = 0; index < SYMBOLS; index++) begin
            if (index == SYMBOLS - 1)
                #(T_IDLE);
            send(bit_index, SEQUENCE[SYMBOLS - 1 - index]);
        end
        sent[bit_index] = 1'b1;
    endtask

    initial run(1);
    initial run(0);

    // the bench stops the analog run here
    initial begin
        wait (sent == 2'b11);
        #(T_TAIL) out[4] = 1'b1;
    end

    localparam int FINISHED = 4;
    `include "stall_watch.svh"
endmodule
