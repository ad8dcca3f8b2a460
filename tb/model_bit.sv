`timescale 1ns / 1ps

// one-bit bench of bench/bit.spice with the model in place of the transistors
module model_bit;
    localparam real T_SETUP = 0.3;
    localparam real T_LIMIT = 10000.0;
    localparam int EDGES = 64;
    localparam int REQ_OUT = 0;
    localparam int DATA_OUT = 1;

    real iref = 10.0e-6;
    real vdd = 1.2;
    real vrx = 1.2;
    real vss = 0.0;
    logic range_fast;
    logic range_slow;
    logic ack;
    logic done;
    logic wack;
    logic [3:0] req_out;
    logic [3:0] data_out;
    real w [3:0];
    real wbias;

    wire [3:0] island_out;
    wire finished = island_out[3];
    wire req_in = island_out[2];
    wire data_in = island_out[1];
    wire rx_ack = island_out[0];

    tl_tx tx (
        .vdd, .vss, .iref, .range_fast, .range_slow, .req_in, .data_in({4{data_in}}),
        .ack, .w, .wbias, .wack
    );

    // every bit on 5 mm, so that done follows bit 2 as the transistor bench's tree does
    tl_rx #(.LONG_ROUTE(4'b1111)) rx (
        .vrx, .vss, .w, .wbias, .req_out, .data_out, .done, .rx_ack, .wack
    );

    bit_islands islands (.in({ack, done, data_out[2]}), .out(island_out));

    initial begin
        int fast;

        if (!$value$plusargs("fast=%d", fast) || (fast != 0 && fast != 1))
            $fatal(1, "model_bit: give +fast=1 or +fast=0");
        {range_fast, range_slow} = fast != 0 ? 2'b10 : 2'b01;
    end

    // edges as bench/bitmeas.py finds them, between known levels only
    realtime req_rises [0:EDGES - 1];
    realtime req_falls [0:EDGES - 1];
    realtime data_in_edges [0:EDGES - 1];
    realtime output_rises [0:1][0:EDGES - 1];
    int received [0:EDGES - 1];
    int req_rise_count = 0;
    int req_fall_count = 0;
    int data_in_count = 0;
    int output_rise_count [0:1] = '{0, 0};
    int received_count = 0;

    function automatic logic rose(input logic earlier, input logic later);
        return earlier === 1'b0 && later === 1'b1;
    endfunction

    function automatic logic fell(input logic earlier, input logic later);
        return earlier === 1'b1 && later === 1'b0;
    endfunction

    logic req_in_before;
    logic data_in_before;
    logic req_out_before;
    logic data_out_before;
    logic done_before;

    always @(req_in) begin
        if (rose(req_in_before, req_in) && req_rise_count < EDGES) begin
            req_rises[req_rise_count] = $realtime;
            req_rise_count++;
        end
        if (fell(req_in_before, req_in) && req_fall_count < EDGES) begin
            req_falls[req_fall_count] = $realtime;
            req_fall_count++;
        end
        req_in_before = req_in;
    end

    always @(data_in) begin
        if ((rose(data_in_before, data_in) || fell(data_in_before, data_in)) && data_in_count < EDGES) begin
            data_in_edges[data_in_count] = $realtime;
            data_in_count++;
        end
        data_in_before = data_in;
    end

    always @(req_out[2]) begin
        if (rose(req_out_before, req_out[2]) && output_rise_count[REQ_OUT] < EDGES) begin
            output_rises[REQ_OUT][output_rise_count[REQ_OUT]] = $realtime;
            output_rise_count[REQ_OUT]++;
        end
        req_out_before = req_out[2];
    end

    always @(data_out[2]) begin
        if (rose(data_out_before, data_out[2]) && output_rise_count[DATA_OUT] < EDGES) begin
            output_rises[DATA_OUT][output_rise_count[DATA_OUT]] = $realtime;
            output_rise_count[DATA_OUT]++;
        end
        data_out_before = data_out[2];
    end

    // captures, an unknown data_out counting as wrong
    always @(done) begin
        if (rose(done_before, done) && received_count < EDGES) begin
            received[received_count] = data_out[2] === 1'b1 ? 1 : data_out[2] === 1'b0 ? 0 : -1;
            received_count++;
        end
        done_before = done;
    end

    function automatic int symbol(input int index);
        return int'(islands.SEQUENCE[islands.SYMBOLS - 1 - index]);
    endfunction

    function automatic realtime first_after(input int signal, input realtime start, input realtime stop);
        for (int index = 0; index < output_rise_count[signal]; index++)
            if (output_rises[signal][index] > start && output_rises[signal][index] <= stop)
                return output_rises[signal][index];
        return -1.0;
    endfunction

    // worst latency per pair, from presentation to the later of req_out and, for a one, data_out
    task automatic report;
        int errors;
        logic complete;
        realtime window_start;
        realtime window_end;
        realtime present;
        realtime arrival;
        realtime data_arrival;
        real first;
        real latency;
        real worst [0:3];
        logic seen [0:3];
        int pair;

        errors = received_count > islands.SYMBOLS ? received_count - islands.SYMBOLS : 0;
        for (int index = 0; index < islands.SYMBOLS; index++)
            if (index >= received_count || received[index] != symbol(index))
                errors++;

        for (pair = 0; pair < 4; pair++) begin
            worst[pair] = 0.0;
            seen[pair] = 1'b0;
        end
        first = 0.0;
        complete = req_rise_count >= islands.SYMBOLS;
        window_start = 0.0;
        for (int index = 0; index < islands.SYMBOLS && index < req_rise_count; index++) begin
            present = req_rises[index] - T_SETUP;
            for (int change = data_in_count - 1; change >= 0; change--)
                if (data_in_edges[change] >= window_start && data_in_edges[change] <= req_rises[index])
                    present = data_in_edges[change];
            window_end = index < req_fall_count ? req_falls[index] : $realtime;
            window_start = window_end;

            arrival = first_after(REQ_OUT, req_rises[index], window_end);
            if (symbol(index) == 1) begin
                data_arrival = first_after(DATA_OUT, present, window_end);
                if (data_arrival < 0.0)
                    arrival = -1.0;
                else if (data_arrival > arrival && arrival >= 0.0)
                    arrival = data_arrival;
            end
            if (arrival < 0.0) begin
                complete = 1'b0;
            end else if (index == 0) begin
                first = arrival - present;
            end else begin
                pair = 2 * symbol(index - 1) + symbol(index);
                if (!seen[pair] || arrival - present > worst[pair])
                    worst[pair] = arrival - present;
                seen[pair] = 1'b1;
            end
        end

        if (complete && errors == 0) begin
            $display("lat_first_ns = %0.6g", first);
            latency = 0.0;
            for (pair = 0; pair < 4; pair++)
                if (seen[pair]) begin
                    $display("lat_%0d%0d_ns = %0.6g", pair / 2, pair % 2, worst[pair]);
                    if (worst[pair] > latency)
                        latency = worst[pair];
                end
            if (seen[0] && seen[1] && seen[2] && seen[3])
                $display("latency_ns = %0.6g", latency);
        end
        $display("errors = %0d", errors);
    endtask

    // the islands flag the end after their tail, a hung link stops at the limit
    initial begin
        fork
            wait (finished === 1'b1);
            #(T_LIMIT);
        join_any
        report();
        $finish;
    end
endmodule
