`timescale 1ns / 1ps

module model_words;
    `include "tl_params.svh"

    // same order as bench/words.txt
    localparam logic [63:0] WORDS = 64'h0364_fd9a_17e8_2bc5;
    localparam int WORDS_PER_PHASE = 16;
    localparam real T_SETTLE = 500.0;
    localparam real T_SETUP = 0.3;
    localparam real T_REACT = 0.05;
    localparam real T_STALL = 2000.0;
    localparam real T_TIMEOUT = 1000.0;
    localparam real T_TICK = 10.0;
    localparam real T_TAIL = 100.0;
    localparam real ROUTE_DELAY_FACTOR = 0.38;
    localparam real LAST_SEGMENT = 100.0;
    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    // a latency or cycle within 0.5 % and 5 ps of its known answer passes
    localparam real RELATIVE_TOLERANCE = 0.005;
    localparam real ABSOLUTE_TOLERANCE = 0.005;

    real iref = 10.0e-6;
    real vdd = 1.2;
    real vrx = 1.2;
    real vss = 0.0;
    logic range_fast = 1'b0;
    logic range_slow = 1'b1;
    logic assist = 1'b1;
    logic req_in = 1'b0;
    logic [3:0] data_in = 4'b0;
    logic rx_ack = 1'b0;
    logic ack;
    logic done;
    logic wack;
    logic valid;
    logic [3:0] req_out;
    logic [3:0] data_out;
    real w [3:0];
    real wbias;

    int failures = 0;
    logic timed_out = 1'b0;
    logic tick;

    tl_tx tx (
        .vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in, .data_in,
        .ack, .w, .wbias, .wack
    );

    tl_rx rx (
        .vrx, .vss, .vack(vrx), .vsack(vss), .w, .wbias, .req_out, .data_out, .done, .rx_ack, .wack, .valid
    );

    // a second receiver on bench currents, for wire levels that no encoder makes
    real probe_w [3:0];
    real probe_bias;
    // verilator lint_off UNUSEDSIGNAL
    // the probe's outputs are read only under Icarus
    logic [3:0] probe_req_out;
    logic [3:0] probe_data_out;
    logic probe_done;
    logic probe_wack;
    // verilator lint_on UNUSEDSIGNAL
    logic probe_valid;

    tl_rx probe (
        .vrx, .vss, .vack(vrx), .vsack(vss), .w(probe_w), .wbias(probe_bias), .req_out(probe_req_out),
        .data_out(probe_data_out), .done(probe_done), .rx_ack(1'b0), .wack(probe_wack), .valid(probe_valid)
    );

    task automatic fail(input string what);
        failures++;
        $display("model_words: %s at %0.3f ns", what, $realtime);
    endtask

    // known answers from the node equation, written apart from tl_rx
    function automatic real node_after(input real start, input real drive, input real elapsed, input real charge);
        if (drive * drive < 1.0e-24)
            return start / (1.0 + start * elapsed / charge);
        if (-drive * elapsed / charge > 700.0)
            return 0.0;
        return drive / (1.0 + (drive / start - 1.0) * $exp(-drive * elapsed / charge));
    endfunction

    function automatic real overdrive(input real start, input real drive, input real elapsed, input real charge,
                                      input real trip, input real sign);
        real finish;

        finish = node_after(start, drive, elapsed, charge);
        return sign * ((drive - trip) * elapsed - charge * $ln((finish > 1.0e-30 ? finish : 1.0e-30) / start));
    endfunction

    function automatic real route_mm(input int bit_index);
        return bit_index < 2 ? 1.0 : 5.0;
    endfunction

    // wire current at the decoder by segment, from req_in's rise: the pulse's early step, its
    // plateau, the symbol's level and idle after the release
    localparam int SEGMENTS = 4;
    real starts [SEGMENTS];
    real drives [SEGMENTS];

    // time at which the node, driven by drives[k] from starts[k] on, first crosses trip and then
    // puts 'wanted' on the comparator node, each step in closed form; -1 when it never does
    function automatic real answer_time(input real node_start, input real charge, input real trip, input real wanted);
        real node;
        real sign;
        real taken;
        real length;
        real offset;
        real result;
        real low;
        real high;
        real middle;
        real crossing;
        real end_level;
        logic crossed;
        int segment;
        int step;

        node = node_start;
        sign = node > trip ? -1.0 : 1.0;
        crossed = 1'b0;
        taken = 0.0;
        result = -1.0;
        segment = 0;
        while (segment < SEGMENTS && result < 0.0) begin
            length = segment < SEGMENTS - 1 ? starts[segment + 1] - starts[segment] : LAST_SEGMENT;
            offset = 0.0;
            if (length > 0.0 && !crossed) begin
                end_level = drives[segment] > 0.0 ? drives[segment] : 0.0;
                crossing = -1.0;
                if ((node - trip) * (end_level - trip) < 0.0)
                    crossing = drives[segment] * drives[segment] < 1.0e-24 ? charge * (1.0 / trip - 1.0 / node)
                        : charge / drives[segment] * $ln((drives[segment] / node - 1.0) / (drives[segment] / trip - 1.0));
                if (crossing >= 0.0 && crossing < length) begin
                    crossed = 1'b1;
                    node = trip;
                    offset = crossing;
                end
            end
            if (length > 0.0 && crossed) begin
                if (taken + overdrive(node, drives[segment], length - offset, charge, trip, sign) >= wanted) begin
                    low = 0.0;
                    high = length - offset;
                    for (step = 0; step < 60; step++) begin
                        middle = 0.5 * (low + high);
                        if (taken + overdrive(node, drives[segment], middle, charge, trip, sign) < wanted)
                            low = middle;
                        else
                            high = middle;
                    end
                    result = starts[segment] + offset + high;
                end else begin
                    taken += overdrive(node, drives[segment], length - offset, charge, trip, sign);
                end
            end
            if (length > 0.0)
                node = node_after(node, drives[segment], length - offset, charge);
            segment++;
        end
        return result;
    endfunction

    function automatic int range_in_use();
        return range_fast ? FAST : SLOW;
    endfunction

    function automatic real node_charge(input real route);
        return (range_value(range_in_use(), INPUT_CAPACITANCE) * 1.0e-15 + parameter_value[ROUTE_CAPACITANCE] * 1.0e-15 * route)
            * range_value(range_in_use(), SLOPE_FACTOR) * BOLTZMANN_OVER_Q * (parameter_value[TEMPERATURE] + 273.15) * 1.0e9;
    endfunction

    function automatic real arrival(input real route);
        return range_value(range_in_use(), ENCODER_DELAY) + ROUTE_DELAY_FACTOR * parameter_value[ROUTE_RESISTANCE] * route
            * parameter_value[ROUTE_CAPACITANCE] * 1.0e-15 * route * 1.0e9;
    endfunction

    // wire current at the decoder through a symbol from a settled idle
    function automatic int symbol_drives(input logic symbol, input real route, input real held);
        int range;
        real level_now;
        real early;
        real early_width;
        real pulse;
        real width;

        range = range_in_use();
        level_now = symbol ? level(range, ONE_LEVEL) : level(range, ZERO_LEVEL);
        early = !assist ? 0.0 : symbol ? level(range, ASSIST_SOURCE_EARLY) : -level(range, ASSIST_SINK_EARLY);
        early_width = !assist ? 0.0 : range_value(range, symbol ? ASSIST_SOURCE_EARLY_WIDTH : ASSIST_SINK_EARLY_WIDTH);
        pulse = !assist ? 0.0 : symbol ? level(range, ASSIST_SOURCE) : -level(range, ASSIST_SINK);
        width = !assist ? 0.0 : range_value(range, symbol ? ASSIST_SOURCE_WIDTH : ASSIST_SINK_WIDTH);
        starts[0] = arrival(route);
        starts[1] = starts[0] + (early_width < held ? early_width : held);
        starts[2] = starts[0] + (width < held ? width : held);
        starts[3] = starts[0] + held;
        drives[0] = level_now + early;
        drives[1] = level_now + pulse;
        drives[2] = level_now;
        drives[3] = level(range, IDLE_LEVEL);
        return 0;
    endfunction

    function automatic int forward_kind(input logic symbol);
        return symbol ? COMPARATOR_HIGH_RISE : COMPARATOR_LOW_FALL;
    endfunction

    // latency of one bit from req_in's rise to its req_out and data_out
    function automatic real forward_answer(input logic symbol, input real route);
        int range;
        real when;

        range = range_in_use();
        void'(symbol_drives(symbol, route, 1.0e4));
        when = answer_time(level(range, IDLE_LEVEL), node_charge(route),
            level(range, symbol ? TRIP_HIGH : TRIP_LOW), range_value(range, forward_kind(symbol)) * 1.0e-6);
        return when < 0.0 ? -1.0 : when + range_value(range, forward_kind(symbol) + 1);
    endfunction

    // release of one bit from req_in's fall, req_in having risen 'high' before
    // the node at the release, then its way back past the same trip
    function automatic real release_answer(input logic symbol, input real route, input real high);
        int range;
        real when;
        real release_time;
        real node;
        int kind;

        range = range_in_use();
        kind = symbol ? COMPARATOR_HIGH_FALL : COMPARATOR_LOW_RISE;
        void'(symbol_drives(symbol, route, high));
        release_time = starts[SEGMENTS - 1];
        node = level(range, IDLE_LEVEL);
        for (int segment = 0; segment < SEGMENTS - 1; segment++)
            if (starts[segment + 1] > starts[segment])
                node = node_after(node, drives[segment], starts[segment + 1] - starts[segment], node_charge(route));
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            starts[segment] = 0.0;
            drives[segment] = level(range, IDLE_LEVEL);
        end
        when = answer_time(node, node_charge(route), level(range, symbol ? TRIP_HIGH : TRIP_LOW),
            range_value(range, kind) * 1.0e-6);
        return when < 0.0 ? -1.0 : release_time + when + range_value(range, kind + 1) - high;
    endfunction

    function automatic logic near(input real measured, input real expected);
        real error;

        error = measured - expected;
        return error * error <= (RELATIVE_TOLERANCE * expected + ABSOLUTE_TOLERANCE) ** 2;
    endfunction

    // bounded wait for ack, counted in simulated time
    // A free-running tick wakes the wait, because in Verilator 5.046 a disable fork
    // after join_any stops the run with a null pointer.
    initial begin
        tick = 1'b0;
        forever #(T_TICK) tick = !tick;
    end

    task automatic wait_for_ack(input logic level_wanted);
        realtime deadline;

        deadline = $realtime + T_TIMEOUT;
        while (ack !== level_wanted && !timed_out) begin
            @(ack or tick);
            timed_out = ack !== level_wanted && $realtime >= deadline;
        end
    endtask

    // arrival of each bit's symbol after req_in's rise, and its return to idle after req_in's fall
    realtime rise_time;
    realtime fall_time;
    real arrived_at [4];
    real released_at [4];
    logic [3:0] expected_word;

    for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : watch
        always @(req_out[bit_index] or data_out[bit_index]) begin
            if (req_in && req_out[bit_index] === 1'b1 && data_out[bit_index] === expected_word[bit_index]
                && arrived_at[bit_index] < 0.0)
                arrived_at[bit_index] = $realtime - rise_time;
            if (!req_in && req_out[bit_index] === 1'b0 && data_out[bit_index] === 1'b0 && released_at[bit_index] < 0.0)
                released_at[bit_index] = $realtime - fall_time;
        end
    end

    // island b: capture on done, then rx_ack, released after done falls
    logic [3:0] captured;
    int captures = 0;

    initial begin
        forever begin
            wait (done === 1'b1);
            #(T_REACT);
            captured = data_out;
            if (req_out !== 4'b1111 || valid !== 1'b1)
                fail("done with a bit not at a symbol, or not valid");
            captures++;
            #(T_REACT) rx_ack = 1'b1;
            wait (done === 1'b0);
            #(T_REACT) rx_ack = 1'b0;
        end
    end

    // island a: one four-phase word; with 'checked' each bit's latency and release and the
    // handshake's two halves are held to their known answers
    task automatic send(input logic [3:0] sent, input logic checked);
        int previous_captures;
        real latest;
        real answer;
        real high;
        real ack_rise;
        real ack_fall;

        expected_word = sent;
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
            arrived_at[bit_index] = -1.0;
            released_at[bit_index] = -1.0;
        end
        previous_captures = captures;
        data_in = sent;
        #(T_SETUP) req_in = 1'b1;
        rise_time = $realtime;
        wait_for_ack(1'b1);
        if (timed_out)
            return;
        ack_rise = $realtime - rise_time;
        #(T_REACT) req_in = 1'b0;
        fall_time = $realtime;
        high = fall_time - rise_time;
        wait_for_ack(1'b0);
        if (timed_out)
            return;
        ack_fall = $realtime - fall_time;
        if (captures != previous_captures + 1 || captured !== sent)
            fail($sformatf("sent %h captured as %h", sent, captured));

        if (checked) begin
            latest = 0.0;
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                answer = forward_answer(sent[bit_index], route_mm(bit_index));
                if (answer < 0.0)
                    fail($sformatf("bit %0d: the equations never decode a %b", bit_index, sent[bit_index]));
                else if (!near(arrived_at[bit_index], answer))
                    fail($sformatf("bit %0d latency %0.4f ns, known answer %0.4f ns", bit_index, arrived_at[bit_index], answer));
                latest = answer > latest ? answer : latest;
            end
            answer = latest + parameter_value[DONE_RISE] + 2 * T_REACT + parameter_value[ACK_RISE];
            if (!near(ack_rise, answer))
                fail($sformatf("req_in to ack %0.4f ns, known answer %0.4f ns", ack_rise, answer));

            latest = 0.0;
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                answer = release_answer(sent[bit_index], route_mm(bit_index), high);
                if (answer < 0.0)
                    fail($sformatf("bit %0d: the equations never release a %b", bit_index, sent[bit_index]));
                else if (!near(released_at[bit_index], answer))
                    fail($sformatf("bit %0d release %0.4f ns, known answer %0.4f ns", bit_index, released_at[bit_index], answer));
                latest = answer > latest ? answer : latest;
            end
            answer = latest + parameter_value[DONE_FALL] + T_REACT + parameter_value[ACK_FALL];
            if (!near(ack_fall, answer))
                fail($sformatf("req_in fall to ack %0.4f ns, known answer %0.4f ns", ack_fall, answer));
        end
        #(T_REACT);
    endtask

    task automatic set_range(input logic fast);
        {range_fast, range_slow} = {fast, !fast};
        #(T_SETTLE);
    endtask

    // one illegal state: valid must fall and, where four states exist, the outputs be x
    task automatic expect_invalid(input string what, input logic probe_side);
        logic shown_valid;

        #(T_TAIL);
        shown_valid = probe_side ? probe_valid : valid;
        if (shown_valid !== 1'b0)
            fail({what, ": valid stays high"});
`ifndef VERILATOR
        // two-state Verilator shows x as 0, so only Icarus can see it
        begin
            logic [7:0] outputs;

            outputs = probe_side ? {probe_req_out, probe_data_out} : {req_out, data_out};
            if (!$isunknown(outputs))
                fail({what, ": outputs are not x"});
        end
`endif
    endtask

    task automatic expect_valid(input string what, input logic probe_side);
        #(T_TAIL);
        if ((probe_side ? probe_valid : valid) !== 1'b1)
            fail({what, ": valid is not high"});
    endtask

    // a probe wire current at a fraction of I past a trip, the bias at the slow range's level
    task automatic probe_level(input int kind, input real offset);
        probe_bias = level(SLOW, BIAS_LEVEL);
        for (int bit_index = 0; bit_index < 4; bit_index++)
            probe_w[bit_index] = bit_index == 0 ? level(SLOW, kind) + offset * level(SLOW, IDLE_LEVEL)
                                                : level(SLOW, IDLE_LEVEL);
    endtask

    // words from a settled idle with known answers, then at the shortest turnaround, in both
    // ranges with the assist on and off, then the illegal states
    initial begin
        for (int bit_index = 0; bit_index < 4; bit_index++)
            probe_w[bit_index] = 0.0;
        probe_bias = 0.0;
        wait (parameters_loaded);
        #(T_SETTLE);

        for (int phase = 0; phase < 4 && !timed_out; phase++) begin
            if (phase == 1 || phase == 3)
                set_range(!range_fast);
            assist = phase < 2;
            for (int index = 0; index < WORDS_PER_PHASE && !timed_out; index++) begin
                #(T_STALL);
                send(WORDS[63 - 4 * index -: 4], 1'b1);
            end
            for (int index = 0; index < WORDS_PER_PHASE && !timed_out; index++)
                send(WORDS[63 - 4 * index -: 4], 1'b0);
        end
        if (timed_out)
            fail("ack never came");
        #(T_TAIL);
        if (captures != 8 * WORDS_PER_PHASE)
            fail($sformatf("%0d captures of %0d words", captures, 8 * WORDS_PER_PHASE));

        // supplies out of range
        vdd = 1.07;
        expect_invalid("vdd at 1.07 V", 1'b0);
        vdd = 1.33;
        expect_invalid("vdd at 1.33 V", 1'b0);
        vdd = 1.2;
        #(T_SETTLE);
        expect_valid("vdd back at 1.2 V", 1'b0);
        vrx = 1.07;
        expect_invalid("vrx at 1.07 V", 1'b0);
        vrx = 1.33;
        expect_invalid("vrx at 1.33 V", 1'b0);
        vrx = 1.2;
        expect_valid("vrx back at 1.2 V", 1'b0);

        // range pins not one-hot
        {range_fast, range_slow} = 2'b11;
        expect_invalid("both range pins high", 1'b0);
        {range_fast, range_slow} = 2'b00;
        expect_invalid("both range pins low", 1'b0);
        set_range(1'b0);
        expect_valid("slow range again", 1'b0);

        // bias missing, then settling after it returns, and a word within t_settle of a range change
        iref = 0.0;
        expect_invalid("no reference current", 1'b0);
        iref = 10.0e-6;
        data_in = 4'b0000;
        #(T_SETUP) req_in = 1'b1;
        expect_invalid("a word while the bias settles", 1'b0);
        req_in = 1'b0;
        #(T_SETTLE);
        expect_valid("bias settled", 1'b0);
        {range_fast, range_slow} = 2'b10;
        data_in = 4'b1111;
        #(T_SETUP) req_in = 1'b1;
        expect_invalid("a word within t_settle of a range change", 1'b0);
        req_in = 1'b0;
        #(T_SETTLE);
        expect_valid("range settled", 1'b0);

        // a wire within a tenth of I of a trip, and just outside that band
        probe_level(TRIP_HIGH, 0.05);
        expect_invalid("wire 5 % of I above the high trip", 1'b1);
        probe_level(TRIP_LOW, -0.05);
        expect_invalid("wire 5 % of I below the low trip", 1'b1);
        probe_level(IDLE_LEVEL, 0.0);
        #(T_SETTLE);
        expect_valid("probe wire idle", 1'b1);
        probe_level(TRIP_HIGH, 0.12);
        expect_valid("wire 12 % of I above the high trip", 1'b1);

        #(T_TAIL);
        $display("failures = %0d", failures);
        $finish;
    end

    initial read_parameters();
endmodule
