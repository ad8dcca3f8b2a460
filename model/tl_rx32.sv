`timescale 1ns / 1ps

// 32-bit bus of eight tl_rx slices on one bias line, with one completion over the 32 req_out
// and one acknowledge
module tl_rx32 #(
    parameter real ROUTE_MM = 5.0
) (
    input  real vrx,
    input  real vss,
    input  real vack,
    input  real vsack,
    input  real w [31:0],
    input  real wbias,
    output logic [31:0] req_out,
    output logic [31:0] data_out,
    output logic done,
    input  logic rx_ack,
    output logic wack,
    output logic valid
);
    `include "tl_params.svh"

    // the completion tree of two-input C-elements is five deep for 32 inputs, against two for the
    // four of bench/ctree.spice, so its delays scale by 5/2
    localparam real TREE_DEPTH_RATIO = 5.0 / 2.0;

    logic [7:0] slice_valid;

    for (genvar slice = 0; slice < 8; slice++) begin : slices
        real slice_w [3:0];
        // verilator lint_off UNUSEDSIGNAL
        logic slice_done;
        logic slice_wack;
        // verilator lint_on UNUSEDSIGNAL

        for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : wires
            always @(w[4 * slice + bit_index])
                slice_w[bit_index] = w[4 * slice + bit_index];
        end

        tl_rx #(.ROUTE0_MM(ROUTE_MM), .ROUTE1_MM(ROUTE_MM), .ROUTE2_MM(ROUTE_MM), .ROUTE3_MM(ROUTE_MM)) rx (
            .vrx, .vss, .vack, .vsack, .w(slice_w), .wbias,
            .req_out(req_out[4 * slice +: 4]), .data_out(data_out[4 * slice +: 4]),
            .done(slice_done), .rx_ack(1'b0), .wack(slice_wack), .valid(slice_valid[slice])
        );
    end

    assign valid = &slice_valid;

    initial read_parameters();

    // completion over the bus
    tl_rx_c_element #(.WIDTH(32)) completion (
        .inputs(req_out), .ready(parameters_loaded),
        .rise_ns(TREE_DEPTH_RATIO * parameter_value[DONE_RISE]), .fall_ns(TREE_DEPTH_RATIO * parameter_value[DONE_FALL]),
        .out(done)
    );

    // acknowledge, to island A's end of the route
    tl_rx_c_element #(.WIDTH(2)) acknowledge (
        .inputs({done, rx_ack}), .ready(parameters_loaded),
        .rise_ns(parameter_value[ACK_RISE]), .fall_ns(parameter_value[ACK_FALL]), .out(wack)
    );
endmodule
