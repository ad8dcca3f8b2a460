`timescale 1ns / 1ps

module protocol_check #(
    parameter real T_SU = 0.3
) (
    input  logic       rst_n,
    input  logic       req_in,
    input  logic [3:0] data_in,
    input  logic       ack,
    output integer     failures
);
    // word held from t_su before req_in rises until ack rises
    // A reset of the sending island drops req_in and data_in on purpose, so it
    // ends the word and none of its edges is judged.
    real changed_at = -1.0e9;
    logic open = 1'b0;
    integer setup_failures = 0;
    integer hold_failures = 0;
    integer order_failures = 0;

    always @(data_in) begin
        changed_at = $realtime;
        if (rst_n === 1'b1 && open)
            hold_failures = hold_failures + 1;
    end

    always @(negedge rst_n)
        open = 1'b0;

    // four-phase order
    always @(posedge req_in)
        if (rst_n === 1'b1) begin
            if ($realtime - changed_at < T_SU || $isunknown(data_in))
                setup_failures = setup_failures + 1;
            if (ack !== 1'b0)
                order_failures = order_failures + 1;
            open = 1'b1;
        end

    always @(negedge req_in)
        if (rst_n === 1'b1 && ack !== 1'b1)
            order_failures = order_failures + 1;

    always @(posedge ack) begin
        if (rst_n === 1'b1 && req_in !== 1'b1)
            order_failures = order_failures + 1;
        open = 1'b0;
    end

    always @(negedge ack)
        if (rst_n === 1'b1 && req_in !== 1'b0)
            order_failures = order_failures + 1;

    assign failures = setup_failures + hold_failures + order_failures;
endmodule
