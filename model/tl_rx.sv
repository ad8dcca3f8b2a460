`timescale 1ns / 1ps

module tl_rx #(
    // route length of each bit in mm
    parameter real ROUTE0_MM = 1.0,
    parameter real ROUTE1_MM = 1.0,
    parameter real ROUTE2_MM = 5.0,
    parameter real ROUTE3_MM = 5.0
) (
    input  real vrx,
    // verilator lint_off UNUSEDSIGNAL
    // the other supplies are pins for a chip bench only, the model draws no current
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
    output logic wack,
    output logic valid
);
    `include "tl_params.svh"

    // parameters_loaded gates both waits and event controls, which is no flop in a model
    // verilator lint_off SYNCASYNCNET

    localparam int NO_RANGE = -1;
    localparam real SUPPLY_LOW = 1.08;
    localparam real SUPPLY_HIGH = 1.32;
    localparam real T_SETTLE = 500.0;
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real ROUTE_DELAY_FACTOR = 0.38;

    // A wire current within a tenth of I of either trip decodes as x: three sigma of the 1.5I
    // trip's mismatch (3.16 % of I, 100 samples at tt) rounded up.
    localparam real BAND = 0.1;

    function automatic real route_mm(input int bit_index);
        case (bit_index)
            0: return ROUTE0_MM;
            1: return ROUTE1_MM;
            2: return ROUTE2_MM;
            default: return ROUTE3_MM;
        endcase
    endfunction

    // range whose bias level is nearer wbias on a log scale, none below half the slow one
    function automatic int found_range(input real bias);
        real to_fast;
        real to_slow;

        if (unknown_current(bias) || bias < 0.5 * level(SLOW, BIAS_LEVEL))
            return NO_RANGE;
        to_fast = $ln(bias / level(FAST, BIAS_LEVEL));
        to_slow = $ln(bias / level(SLOW, BIAS_LEVEL));
        return to_fast * to_fast < to_slow * to_slow ? FAST : SLOW;
    endfunction

    // trips and levels follow the bias line
    function automatic real at_bias(input int range, input int kind);
        return level(range, kind) * wbias / level(range, BIAS_LEVEL);
    endfunction

    // input node
    // The diode current i of the input node obeys C n Ut di/dt = i (j - i) for a wire current j
    // at the decoder, so it falls as i0 / (1 + t / tau0) with tau0 = C n Ut / i0 when j is 0 and
    // approaches j exponentially with C n Ut / j otherwise.
    function automatic real node_after(input real start, input real drive, input real elapsed, input real charge);
        real rate;

        if (drive * drive < 1.0e-24)
            return start / (1.0 + start * elapsed / charge);
        rate = -drive * elapsed / charge;
        if (rate > 700.0)
            return 0.0;
        return drive / (1.0 + (drive / start - 1.0) * $exp(rate));
    endfunction

    // time to cross a trip current, or -1 when the node never reaches it
    function automatic real time_to(input real start, input real drive, input real trip, input real charge);
        real end_level;

        end_level = drive > 0.0 ? drive : 0.0;
        if (!((start > trip && trip > end_level) || (start < trip && trip < end_level)))
            return -1.0;
        if (drive * drive < 1.0e-24)
            return charge * (1.0 / trip - 1.0 / start);
        return charge / drive * $ln((drive / start - 1.0) / (drive / trip - 1.0));
    endfunction

    // charge that the overdrive past a trip puts on a comparator node, in A ns
    // The integral of i follows from C n Ut d(ln i)/dt = j - i. sign is +1 above the trip, -1 below.
    function automatic real overdrive_charge(input real start, input real drive, input real elapsed, input real charge,
                                             input real trip, input real sign);
        real finish;

        finish = node_after(start, drive, elapsed, charge);
        if (finish < 1.0e-30)
            finish = 1.0e-30;
        return sign * ((drive - trip) * elapsed - charge * $ln(finish / start));
    endfunction

    // time until the overdrive has put 'wanted' on the comparator node, or -1 if not within limit
    function automatic real time_for_charge(input real start, input real drive, input real charge, input real trip,
                                            input real sign, input real wanted, input real limit);
        real low;
        real high;
        real middle;

        if (wanted <= 0.0)
            return 0.0;
        if (overdrive_charge(start, drive, limit, charge, trip, sign) < wanted)
            return -1.0;
        low = 0.0;
        high = limit;
        for (int step = 0; step < 60; step++) begin
            middle = 0.5 * (low + high);
            if (overdrive_charge(start, drive, middle, charge, trip, sign) < wanted)
                low = middle;
            else
                high = middle;
        end
        return high;
    endfunction

    function automatic real comparator_value(input int range, input int kind);
        real value;

        value = range_value(range, kind);
        if (value == NOT_DECODED)
            $fatal(1, "%m: %s is marked as not decoded in the parameter file, so the model cannot run this edge",
                   key_name(range * RANGE_KEYS + kind));
        return value;
    endfunction

    // supply and bias
    logic supply_good;
    int range_now;
    logic settling;
    int unsigned settles;
    int unsigned settle_due;

    always_comb supply_good = vrx >= SUPPLY_LOW && vrx <= SUPPLY_HIGH;

    // t_settle restarts whenever the range seen on the bias line changes, from none too
    // verilator lint_off ZERODLY
    initial begin
        int range;

        range_now = NO_RANGE;
        settling = 1'b1;
        settles = 0;
        wait (parameters_loaded);

        // a bias present at time 0 is taken as settled, like a transistor run's operating point
        forever begin
            range = found_range(wbias);
            if (range != range_now) begin
                range_now = range;
                settling = $realtime > 0.0 || range == NO_RANGE;
                settles++;
            end
            @(wbias);
        end
    end

    // Under Verilator 5.046 each delayed nonblocking assignment keeps one pending update, so a second
    // one before the first is due replaces it. There every update gets its own process.
    task automatic settle_after(input int unsigned value);
`ifdef VERILATOR
        fork
            #(T_SETTLE) settle_due = value;
        join_none
`else
        settle_due <= #(T_SETTLE) value;
`endif
    endtask

    always @(settles)
        if (range_now != NO_RANGE && settling)
            settle_after(settles);

    always @(settle_due)
        if (settle_due == settles)
            settling = 1'b0;

    initial read_parameters();

    // decoders
    localparam int LOW = 0;
    localparam int HIGH = 1;
    localparam real NO_LIMIT = 1.0e4;

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : slices
        real arrived;
        real drive;
        real node;
        realtime node_time;
        logic started = 1'b0;
        logic bit_valid;
        logic [1:0] shown;

        // per comparator, low (0.5I) and high (1.5I): the node below its trip, the state that its
        // output heads for, the charge its node has taken since the crossing, and the output
        logic below [2];
        logic decided [2];
        real taken [2];
        logic output_state [2];

        // pending events carry the count of node moves or output changes that scheduled them
        int unsigned moves = 0;
        int unsigned cross_due [2];
        int unsigned flip_due [2];
        int unsigned shows [2];
        logic [32:0] output_due [2];

        function automatic real route_resistance();
            return parameter_value[ROUTE_RESISTANCE] * route_mm(bit_index);
        endfunction

        function automatic real route_capacitance();
            return parameter_value[ROUTE_CAPACITANCE] * 1.0e-15 * route_mm(bit_index);
        endfunction

        function automatic int range_used();
            return range_now == NO_RANGE ? SLOW : range_now;
        endfunction

        // C n Ut of the input node with its route, in A ns
        function automatic real node_charge();
            real thermal;

            thermal = BOLTZMANN_OVER_Q * (parameter_value[TEMPERATURE] + 273.15);
            return (range_value(range_used(), INPUT_CAPACITANCE) * 1.0e-15 + route_capacitance())
                * range_value(range_used(), SLOPE_FACTOR) * thermal * 1.0e9;
        endfunction

        // route as a distributed RC line, whose 50 % delay is 0.38 R C, in ns
        // Its capacitance is also in the node's C, so this term carries only the line's own delay.
        function automatic real route_delay();
            return ROUTE_DELAY_FACTOR * route_resistance() * route_capacitance() * 1.0e9;
        endfunction

        function automatic real trip(input int comparator);
            return at_bias(range_used(), comparator == LOW ? TRIP_LOW : TRIP_HIGH);
        endfunction

        // verilator lint_off UNUSEDSIGNAL
        function automatic real side(input int comparator);
            return below[comparator] ? -1.0 : 1.0;
        endfunction
        // verilator lint_on UNUSEDSIGNAL

        // parameter key of the edge that a comparator is making
        function automatic int edge_kind(input int comparator);
            if (comparator == LOW)
                return below[LOW] ? COMPARATOR_LOW_FALL : COMPARATOR_LOW_RISE;
            return below[HIGH] ? COMPARATOR_HIGH_FALL : COMPARATOR_HIGH_RISE;
        endfunction

        // delayed updates, each in its own process under Verilator
        task automatic arrive_after(input real delay, input real value);
`ifdef VERILATOR
            fork
                #(delay) arrived = value;
            join_none
`else
            arrived <= #(delay) value;
`endif
        endtask

        // verilator lint_off UNUSEDSIGNAL
        task automatic cross_after(input real delay, input int comparator, input int unsigned value);
`ifdef VERILATOR
            fork
                #(delay) cross_due[comparator] = value;
            join_none
`else
            cross_due[comparator] <= #(delay) value;
`endif
        endtask

        task automatic flip_after(input real delay, input int comparator, input int unsigned value);
`ifdef VERILATOR
            fork
                #(delay) flip_due[comparator] = value;
            join_none
`else
            flip_due[comparator] <= #(delay) value;
`endif
        endtask

        task automatic show_after(input real delay, input int comparator, input logic [32:0] value);
`ifdef VERILATOR
            fork
                #(delay) output_due[comparator] = value;
            join_none
`else
            output_due[comparator] <= #(delay) value;
`endif
        endtask
        // verilator lint_on UNUSEDSIGNAL

        // wire current at the decoder end
        always begin
            wait (parameters_loaded);
            arrive_after(route_delay(), w[bit_index]);
            @(w[bit_index]);
        end

        // the node and every charging comparator up to now, at the drive of the segment
        task automatic advance;
            real elapsed;

            elapsed = $realtime - node_time;
            for (int comparator = LOW; comparator <= HIGH; comparator++)
                if (decided[comparator] !== below[comparator])
                    taken[comparator] += overdrive_charge(node, drive, elapsed, node_charge(), trip(comparator),
                                                          side(comparator));
            node = node_after(node, drive, elapsed, node_charge());
            node_time = $realtime;
        endtask

        // the next crossing of each trip, and the end of each comparator's charge before it
        task automatic reschedule;
            real crossing;
            real flip;

            moves++;
            for (int comparator = LOW; comparator <= HIGH; comparator++) begin
                crossing = time_to(node, drive, trip(comparator), node_charge());
                if (crossing >= 0.0)
                    cross_after(crossing, comparator, moves);
                if (decided[comparator] !== below[comparator]) begin
                    flip = time_for_charge(node, drive, node_charge(), trip(comparator), side(comparator),
                        comparator_value(range_used(), edge_kind(comparator)) * 1.0e-6 - taken[comparator],
                        crossing >= 0.0 ? crossing : NO_LIMIT);
                    if (flip >= 0.0)
                        flip_after(flip, comparator, moves);
                end
            end
        endtask

        task automatic start;
            node = arrived > 1.0e-12 ? arrived : 1.0e-12;
            node_time = $realtime;
            drive = arrived;
            for (int comparator = LOW; comparator <= HIGH; comparator++) begin
                below[comparator] = node < trip(comparator);
                decided[comparator] = below[comparator];
                output_state[comparator] = below[comparator];
                taken[comparator] = 0.0;
            end
            started = 1'b1;
        endtask

        // a new wire current at the decoder; the node carries over
        always begin
            wait (parameters_loaded);
            if (!unknown_current(arrived)) begin
                if (!started) begin
                    start();
                end else begin
                    advance();
                    drive = arrived;
                end

                // the trips follow the bias line, so a bias step can move a trip past the node
                for (int comparator = LOW; comparator <= HIGH; comparator++)
                    if ((node < trip(comparator)) !== below[comparator]) begin
                        below[comparator] = node < trip(comparator);
                        taken[comparator] = 0.0;
                    end
                reschedule();
            end
            @(arrived or wbias);
        end

        // The levels step at a range change where tl_bias ramps them, so the node starts again
        // from its settled level once t_settle has run out.
        always @(negedge settling)
            if (started && !unknown_current(arrived)) begin
                start();
                reschedule();
            end

        // a crossing restarts the comparator's charge, and cancels it when the node comes back
        for (genvar comparator = LOW; comparator <= HIGH; comparator++) begin : comparators
            always @(cross_due[comparator])
                if (cross_due[comparator] == moves) begin
                    advance();
                    // the node sits on the trip exactly, so rounding never finds the crossing again
                    node = trip(comparator);
                    below[comparator] = !below[comparator];
                    taken[comparator] = 0.0;
                    reschedule();
                end

            always @(flip_due[comparator])
                if (flip_due[comparator] == moves) begin
                    advance();
                    decided[comparator] = below[comparator];
                    shows[comparator]++;
                    show_after(comparator_value(range_used(), edge_kind(comparator) + 1), comparator,
                               {shows[comparator], decided[comparator]});
                    reschedule();
                end

            always @(output_due[comparator])
                if (output_due[comparator][32:1] == shows[comparator])
                    output_state[comparator] = output_due[comparator][0];
        end

        // x where the transistors are undefined
        logic wire_defined;
        logic wire_idle;

        initial arrived = UNKNOWN_CURRENT;

        always @(arrived or wbias or range_now or supply_good or parameters_loaded) begin
            int range;
            real unit;

            range = range_now == NO_RANGE ? SLOW : range_now;
            unit = BAND * at_bias(range, IDLE_LEVEL);
            wire_defined = supply_good && range_now != NO_RANGE && !unknown_current(arrived) && parameters_loaded
                && (arrived - at_bias(range, TRIP_LOW)) ** 2 > unit ** 2
                && (arrived - at_bias(range, TRIP_HIGH)) ** 2 > unit ** 2;
            wire_idle = arrived > at_bias(range, TRIP_LOW) && arrived < at_bias(range, TRIP_HIGH);
        end

        // a symbol that arrives while the bias settles is x, an idle wire shows idle
        // req_out is low only at idle, data_out follows comparator b alone
        always @(wire_defined or wire_idle or settling or output_state[LOW] or output_state[HIGH]) begin
            bit_valid = wire_defined && (!settling || wire_idle) && !(output_state[LOW] && !output_state[HIGH]);
            if (!bit_valid)
                shown = 2'bxx;
            else if (settling)
                shown = 2'b00;
            else
                shown = {output_state[LOW] | !output_state[HIGH], !output_state[HIGH]};
        end

        assign {req_out[bit_index], data_out[bit_index]} = shown;
    end

    assign valid = slices[0].bit_valid & slices[1].bit_valid & slices[2].bit_valid & slices[3].bit_valid;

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
