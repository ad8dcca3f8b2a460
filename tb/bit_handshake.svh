// island side of the one-bit benches, included inside the islands module
// in is {ack, done, data_out}; out[2] is req_in, out[1] data_in and out[0] rx_ack

localparam real T_SETUP = 0.3;
localparam real T_REACT = 0.05;
localparam real T_TAIL = 10.0;

wire ack = in[2];
wire done = in[1];

// island a: one four-phase symbol with the link's own turnaround
task automatic send(input logic symbol);
    out[1] = symbol;
    #(T_SETUP) out[2] = 1'b1;
    wait (ack === 1'b1);
    #(T_REACT) out[2] = 1'b0;
    wait (ack === 1'b0);
    #(T_REACT);
endtask

// island b: rx_ack after done, released after done falls
task automatic acknowledge;
    forever begin
        wait (done === 1'b1);
        #(T_REACT) out[0] = 1'b1;
        wait (done === 1'b0);
        #(T_REACT) out[0] = 1'b0;
    end
endtask
