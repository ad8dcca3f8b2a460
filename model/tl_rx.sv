`timescale 1ns / 1ps

module tl_rx #(
    parameter logic [3:0] LONG_ROUTE = 4'b1100  // bits on 5 mm routes, the others on 1 mm
) (
    // verilator lint_off UNUSEDSIGNAL
    // the supplies are pins for a chip bench only, the model draws no current
    input  real vrx,
    input  real vss,
    input  real vack,
    input  real vsack,
    // verilator lint_on UNUSEDSIGNAL
    input  real w [3:0],
    input  real wbias,
    output logic [3:0] req_out,
    output logic [3:0] data_out,
    output logic done,
    input  logic rx_ack,
    output logic wack
);
    `include "tl_params.svh"

    localparam int NO_RANGE = -1;
    localparam logic [1:0] IDLE = 2'b00;

    // exponent all ones, mantissa not zero
    function automatic logic not_a_number(input real value);
        return ($realtobits(value) & 64'h7fff_ffff_ffff_ffff) > 64'h7ff0_0000_0000_0000;
    endfunction

    // range whose bias level is nearer wbias on a log scale, none below half the slow one
    function automatic int found_range(input real bias);
        real to_fast;
        real to_slow;

        if (not_a_number(bias) || bias < 0.5 * level(SLOW, BIAS_LEVEL))
            return NO_RANGE;
        to_fast = $ln(bias / level(FAST, BIAS_LEVEL));
        to_slow = $ln(bias / level(SLOW, BIAS_LEVEL));
        return to_fast * to_fast < to_slow * to_slow ? FAST : SLOW;
    endfunction

    // An assist pulse carries the wire past the outer level of its symbol, and the decoder takes
    // the assisted latencies when it sees that excursion as the symbol arrives. The margin of a
    // tenth of the idle level keeps rounding of the iref scaling from looking like a pulse.
    function automatic int mode(input int range, input real current, input logic one);
        real margin;

        margin = 0.1 * level(range, IDLE_LEVEL) * wbias / level(range, BIAS_LEVEL);
        if (one)
            return current > level(range, ONE_LEVEL) * wbias / level(range, BIAS_LEVEL) + margin ? ASSISTED : PLAIN;
        return current < level(range, ZERO_LEVEL) * wbias / level(range, BIAS_LEVEL) - margin ? ASSISTED : PLAIN;
    endfunction

    initial read_parameters();

    // A latency of 0 ns in the file is legal, so Verilator must allow for a #0.
    // verilator lint_off ZERODLY

    // decoders
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : slices
        localparam logic LONG = LONG_ROUTE[bit_index];

        logic [1:0] shown;
        logic [1:0] decided = 2'bxx;
        logic previous = 1'b0;
        logic fresh = 1'b1;
        int mode_seen = PLAIN;
        int range_seen = NO_RANGE;
        int unsigned issued = 0;
        logic [33:0] due;

        assign {req_out[bit_index], data_out[bit_index]} = shown;

        // {req_out, data_out} after the table's latency, a newer decision cancels a pending one
        task automatic decide;
            int range;
            logic a;
            logic b;
            logic [1:0] symbol;
            real delay;

            range = found_range(wbias);
            if (range != range_seen)
                fresh = 1'b1;
            range_seen = range;

            // an unknown bias or wire is x here, but zeros on a and b under two-state Verilator
            if (range == NO_RANGE || not_a_number(w[bit_index])) begin
                a = 1'bx;
                b = 1'bx;
            end else begin
                a = w[bit_index] < level(range, TRIP_LOW) * wbias / level(range, BIAS_LEVEL);
                b = w[bit_index] < level(range, TRIP_HIGH) * wbias / level(range, BIAS_LEVEL);
            end
            symbol = a && !b ? 2'bxx : {a ~^ b, !b};
            if (symbol === decided)
                return;

            if ($isunknown(symbol)) begin
                fresh = 1'b1;
                delay = 0.0;
            end else if (symbol == IDLE) begin
                delay = $isunknown(decided) ? 0.0 : latency(range, mode_seen, LONG, RELEASE + decided[0]);
            end else begin
                mode_seen = mode(range, w[bit_index], symbol[0]);
                delay = latency(range, mode_seen, LONG, fresh ? FIRST + symbol[0] : PAIR + 2 * previous + symbol[0]);
                previous = symbol[0];
                fresh = 1'b0;
            end

            decided = symbol;
            issued++;
            if (delay == NOT_DECODED)
                return;
            if (delay == 0.0)
                shown = symbol;
            else
                due <= #(delay) {issued, symbol};
        endtask

        always @(due)
            if (due[33:2] == issued)
                shown = due[1:0];

        always begin
            wait (parameters_loaded);
            decide();
            @(w[bit_index] or wbias);
        end
    end

    // completion
    tl_rx_c_element #(.WIDTH(4)) completion (
        .inputs(req_out), .ready(parameters_loaded),
        .rise_ns(parameter_value[DONE_RISE]), .fall_ns(parameter_value[DONE_FALL]), .out(done)
    );

    // acknowledge
    // The delay runs to island A's end of the acknowledge route, so tl_tx passes wack straight to ack.
    tl_rx_c_element #(.WIDTH(2)) acknowledge (
        .inputs({done, rx_ack}), .ready(parameters_loaded),
        .rise_ns(parameter_value[ACK_RISE]), .fall_ns(parameter_value[ACK_FALL]), .out(wack)
    );

    // verilator lint_on ZERODLY
endmodule
