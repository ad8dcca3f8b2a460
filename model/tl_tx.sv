`timescale 1ns / 1ps

module tl_tx (
    input  real vdd,
    // verilator lint_off UNUSEDSIGNAL
    // ground is a pin for a chip bench only, the model draws no current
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
    localparam real SUPPLY_LOW = 1.08;
    localparam real SUPPLY_HIGH = 1.32;

    // tl_rx puts the whole acknowledge delay up to this end of the route, so ack is wack
    assign ack = wack;

    function automatic real unknown();
        return UNKNOWN_CURRENT;
    endfunction

    // the transistors are defined only at a supply within range and one-hot range pins
    function automatic logic defined();
        logic [1:0] ranges;

        ranges = {range_slow, range_fast};
        return !$isunknown(ranges) && ^ranges && vdd >= SUPPLY_LOW && vdd <= SUPPLY_HIGH;
    endfunction

    function automatic int selected_range();
        return range_fast === 1'b1 ? FAST : SLOW;
    endfunction

    function automatic real scaled(input int kind);
        return iref / IREF_NOMINAL * level(selected_range(), kind);
    endfunction

    // bias line
    // The range ramp of tl_bias (t_settle, 500 ns) is not modelled here. tl_rx shows x for a
    // symbol that arrives within t_settle of a range change instead.
    // Icarus 13 can find x in a concatenation of known ports given straight to $isunknown, so
    // every such test goes through a variable.
    always begin
        wait (parameters_loaded);
        wbias = defined() ? scaled(BIAS_LEVEL) : unknown();
        @(iref or vdd or range_fast or range_slow);
    end

    // encoders with their assist pulses
    // Under Verilator 5.046 each delayed nonblocking assignment keeps one pending update, so a second
    // one before the first is due replaces it. There every update gets its own process.
    // req_in and data_in reach the steering pairs and the assist after the encoder's switching
    // delay. A pulse starts when the delayed req_in and assist are both high, sinks on a zero and
    // sources on a one for the file's width, and stops early when either falls. It opens with the
    // early current, which carries the charge that the pulse legs' floating node dumps onto the
    // wire, and holds the plateau current for the rest of its width. The wire carries it on top of
    // the encoder's level. An unknown assist pin makes the wire unknown for the width of the pulse
    // that it may have started.
    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : bits
        logic [1:0] steered;
        logic started_before = 1'b0;
        logic pulsing = 1'b0;
        logic opening = 1'b0;
        int unsigned pulses = 0;
        logic [31:0] due = 32'b0;
        logic [31:0] opening_due = 32'b0;

        wire request = steered[1];
        wire data = steered[0];

        // verilator lint_off ZERODLY
        task automatic steer_after(input real delay, input logic [1:0] value);
`ifdef VERILATOR
            fork
                #(delay) steered = value;
            join_none
`else
            steered <= #(delay) value;
`endif
        endtask

        task automatic end_pulse_after(input real delay, input int unsigned value);
`ifdef VERILATOR
            fork
                #(delay) due = value;
            join_none
`else
            due <= #(delay) value;
`endif
        endtask

        task automatic end_opening_after(input real delay, input int unsigned value);
`ifdef VERILATOR
            fork
                #(delay) opening_due = value;
            join_none
`else
            opening_due <= #(delay) value;
`endif
        endtask

        always begin
            wait (parameters_loaded);
            steer_after(range_value(selected_range(), ENCODER_DELAY), {req_in, data_in[bit_index]});
            @(req_in or data_in[bit_index]);
        end

        task automatic start_pulse;
            real width;
            real early;

            if (data === 1'b0) begin
                width = range_value(selected_range(), ASSIST_SINK_WIDTH);
                early = range_value(selected_range(), ASSIST_SINK_EARLY_WIDTH);
            end else if (data === 1'b1) begin
                width = range_value(selected_range(), ASSIST_SOURCE_WIDTH);
                early = range_value(selected_range(), ASSIST_SOURCE_EARLY_WIDTH);
            end else begin
                width = range_value(selected_range(), ASSIST_SINK_WIDTH) > range_value(selected_range(), ASSIST_SOURCE_WIDTH)
                    ? range_value(selected_range(), ASSIST_SINK_WIDTH) : range_value(selected_range(), ASSIST_SOURCE_WIDTH);
                early = 0.0;
            end
            if (early > width)
                early = width;
            pulses++;
            pulsing = width > 0.0;
            opening = pulsing && early > 0.0;
            if (pulsing)
                end_pulse_after(width, pulses);
            if (opening)
                end_opening_after(early, pulses);
        endtask
        // verilator lint_on ZERODLY

        function automatic real pulse(input logic started);
            if (!pulsing)
                return 0.0;
            if ($isunknown(started))
                return unknown();
            if (data === 1'b0)
                return -scaled(opening ? ASSIST_SINK_EARLY : ASSIST_SINK);
            if (data === 1'b1)
                return scaled(opening ? ASSIST_SOURCE_EARLY : ASSIST_SOURCE);
            return unknown();
        endfunction

        // 1x leg at idle, 2x leg in a one, the zero level's leakage always
        function automatic real encoder(input logic leg1_on, input logic leg2_on);
            return scaled(ZERO_LEVEL)
                + (scaled(IDLE_LEVEL) - scaled(ZERO_LEVEL)) * leg1_on
                + (scaled(ONE_LEVEL) - scaled(ZERO_LEVEL)) * leg2_on;
        endfunction

        task automatic update;
            logic started;
            logic [1:0] legs;

            started = request & assist;
            if (due == pulses || started === 1'b0)
                pulsing = 1'b0;
            if (opening_due == pulses || !pulsing)
                opening = 1'b0;
            if (started !== 1'b0 && started_before === 1'b0)
                start_pulse();
            started_before = started;

            legs = {!request, request & data};
            if ($isunknown(legs) || !defined())
                w[bit_index] = unknown();
            else
                w[bit_index] = encoder(legs[1], legs[0]) + pulse(started);
        endtask

        always begin
            wait (parameters_loaded);
            update();
            @(iref or vdd or range_fast or range_slow or assist or steered or due or opening_due);
        end
    end

    initial read_parameters();
endmodule
