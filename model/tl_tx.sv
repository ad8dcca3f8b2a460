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
    input  logic assist,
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

    function automatic real scale();
        return iref / IREF_NOMINAL;
    endfunction

    // both pins high add the two ranges, both low give no current
    function automatic real in_ranges(input int kind);
        real fast_current;
        real slow_current;

        fast_current = level(FAST, kind);
        slow_current = level(SLOW, kind);
        return scale() * (fast_current * range_fast + slow_current * range_slow);
    endfunction

    function automatic real wire_level(input logic leg1_on, input logic leg2_on);
        real fast_current;
        real slow_current;

        fast_current = encoder(FAST, leg1_on, leg2_on);
        slow_current = encoder(SLOW, leg1_on, leg2_on);
        return scale() * (fast_current * range_fast + slow_current * range_slow);
    endfunction

    // The range ramp of tl_bias (t_settle, 500 ns) is not modelled. Wire levels and wbias
    // step together here, which the ramp only guarantees to within a ratio of 0.75 to 1.25.
    // Icarus 13 can find x in a concatenation of known ports given straight to $isunknown, so
    // every such test goes through a variable.
    always begin
        logic [1:0] ranges;

        wait (parameters_loaded);
        ranges = {range_slow, range_fast};
        if ($isunknown(ranges))
            wbias = unknown();
        else
            wbias = in_ranges(BIAS_LEVEL);
        @(iref or range_fast or range_slow);
    end

    // encoders with their assist pulses
    // A pulse starts when req_in and assist are both high, sinks on a zero and sources on a one
    // for the file's width, and stops early when either falls. The wire carries it on top of the
    // encoder's level, so tl_rx sees the excursion past the outer level. An unknown assist pin
    // makes the wire unknown for the width of the pulse that it may have started.
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : bits
        logic started_before = 1'b0;
        logic pulsing = 1'b0;
        int unsigned pulses = 0;
        logic [31:0] due = 32'b0;

        // verilator lint_off ZERODLY
        task automatic start_pulse;
            real width;
            int range;

            range = range_fast === 1'b1 ? FAST : SLOW;
            if (data_in[bit_index] === 1'b0)
                width = pulse_width(range, ASSIST_SINK_WIDTH);
            else if (data_in[bit_index] === 1'b1)
                width = pulse_width(range, ASSIST_SOURCE_WIDTH);
            else
                width = pulse_width(range, ASSIST_SINK_WIDTH) > pulse_width(range, ASSIST_SOURCE_WIDTH)
                    ? pulse_width(range, ASSIST_SINK_WIDTH) : pulse_width(range, ASSIST_SOURCE_WIDTH);
            pulses++;
            pulsing = width > 0.0;
            if (pulsing)
                due <= #(width) pulses;
        endtask
        // verilator lint_on ZERODLY

        function automatic real pulse(input logic started);
            if (!pulsing)
                return 0.0;
            if ($isunknown(started))
                return unknown();
            if (data_in[bit_index] === 1'b0)
                return -in_ranges(ASSIST_SINK);
            if (data_in[bit_index] === 1'b1)
                return in_ranges(ASSIST_SOURCE);
            return unknown();
        endfunction

        task automatic update;
            logic started;
            logic leg1_on;
            logic leg2_on;
            logic [3:0] steering;

            started = req_in & assist;
            if (due == pulses || started === 1'b0)
                pulsing = 1'b0;
            if (started !== 1'b0 && started_before === 1'b0)
                start_pulse();
            started_before = started;

            leg1_on = !req_in;
            leg2_on = req_in & data_in[bit_index];
            steering = {range_slow, range_fast, leg1_on, leg2_on};
            if ($isunknown(steering))
                w[bit_index] = unknown();
            else
                w[bit_index] = wire_level(leg1_on, leg2_on) + pulse(started);
        endtask

        always begin
            wait (parameters_loaded);
            update();
            @(iref or range_fast or range_slow or assist or req_in or data_in[bit_index] or due);
        end
    end

    initial read_parameters();
endmodule
