`timescale 1ns / 1ps

module tl_tx (
    // verilator lint_off UNUSEDSIGNAL
    // the supplies are pins for a chip bench only, the model draws no current
    input  real vdd,
    input  real vss,
    // verilator lint_on UNUSEDSIGNAL
    input  real iref,
    input  logic range_fast,
    input  logic range_slow,
    input  logic req_in,
    input  logic [3:0] data_in,
    output logic ack,
    output real w [3:0],
    output real wbias,
    input  logic wack
);
    `include "tl_params.svh"

    localparam real IREF_NOMINAL = 10.0e-6;

    // tl_rx puts the whole acknowledge delay up to this end of the route, so ack is wack
    assign ack = wack;

    // current of one encoder in one range, legs steered by the request
    function automatic real encoder(input int range, input logic leg1_on, input logic leg2_on);
        return level(range, ZERO_LEVEL)
            + (level(range, IDLE_LEVEL) - level(range, ZERO_LEVEL)) * leg1_on
            + (level(range, ONE_LEVEL) - level(range, ZERO_LEVEL)) * leg2_on;
    endfunction

    // an unknown steering or range pin gives an unknown current, which tl_rx decodes as x
    function automatic real unknown();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // The range ramp of tl_bias (t_settle, 500 ns) is not modelled. Wire levels and wbias
    // step together here, which the ramp only guarantees to within a ratio of 0.75 to 1.25.
    task automatic drive;
        real scale;
        logic leg1_on;
        logic leg2_on;
        logic [1:0] ranges;

        scale = iref / IREF_NOMINAL;
        ranges = {range_slow, range_fast};
        leg1_on = !req_in;

        // both pins high add the two ranges, both low give no current
        if ($isunknown(ranges))
            wbias = unknown();
        else
            wbias = scale * (level(FAST, BIAS_LEVEL) * ranges[FAST] + level(SLOW, BIAS_LEVEL) * ranges[SLOW]);

        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            leg2_on = req_in & data_in[bit_index];
            if ($isunknown(ranges) || $isunknown(leg1_on) || $isunknown(leg2_on))
                w[bit_index] = unknown();
            else
                w[bit_index] = scale * (encoder(FAST, leg1_on, leg2_on) * ranges[FAST]
                    + encoder(SLOW, leg1_on, leg2_on) * ranges[SLOW]);
        end
    endtask

    initial begin
        read_parameters();
        forever begin
            drive();
            @(iref or range_fast or range_slow or req_in or data_in);
        end
    end
endmodule
