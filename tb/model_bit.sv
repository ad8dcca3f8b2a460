`timescale 1ns / 1ps

// one-bit bench of bench/bit.spice with the model in place of the transistors
module model_bit #(
    parameter real ROUTE_MM = 5.0
);
    localparam real T_LIMIT = 10000.0;

    real iref = 10.0e-6;
    real vdd = 1.2;
    real vrx = 1.2;
    real vss = 0.0;
    logic range_fast;
    logic range_slow;
    logic assist;
    logic ack;
    logic done;
    logic wack;
    logic valid;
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
        .vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in, .data_in({4{data_in}}),
        .ack, .w, .wbias, .wack
    );

    // every bit on the bench's route, so that done follows bit 2 as the transistor bench's tree does
    tl_rx #(.ROUTE0_MM(ROUTE_MM), .ROUTE1_MM(ROUTE_MM), .ROUTE2_MM(ROUTE_MM), .ROUTE3_MM(ROUTE_MM)) rx (
        .vrx, .vss, .vack(vrx), .vsack(vss), .w, .wbias, .req_out, .data_out, .done, .rx_ack, .wack, .valid
    );

    bit_islands islands (.in({ack, done, data_out[2]}), .out(island_out));

    initial begin
        int fast;
        int assisted;

        if (!$value$plusargs("fast=%d", fast) || (fast != 0 && fast != 1))
            $fatal(1, "model_bit: give +fast=1 or +fast=0");
        if (!$value$plusargs("assist=%d", assisted) || (assisted != 0 && assisted != 1))
            $fatal(1, "model_bit: give +assist=1 or +assist=0");
        {range_fast, range_slow} = fast != 0 ? 2'b10 : 2'b01;
        assist = assisted != 0;
    end

    // wave file in the wrdata form of bench/bit.spice, so bench/bitmeas.py measures both
    // Each change is written twice at its own time, before and after, which makes a step; an
    // unknown level is written at mid-rail.
    function automatic real level(input logic value, input real supply);
        return value === 1'b1 ? supply : value === 1'b0 ? 0.0 : supply / 2;
    endfunction

    int wave;
    string levels_before;

    function automatic string levels;
        return $sformatf("%e %e %e %e %e %e %e", vdd, vrx, level(req_in, vdd), level(data_in, vdd),
            level(req_out[2], vrx), level(data_out[2], vrx), level(done, vrx));
    endfunction

    task automatic write_row(input string values);
        $fdisplay(wave, "%e %s", $realtime * 1e-9, values);
    endtask

    initial begin
        string path;

        if (!$value$plusargs("wave=%s", path))
            $fatal(1, "model_bit: give +wave=FILE");
        wave = $fopen(path, "w");
        if (wave == 0)
            $fatal(1, "model_bit: cannot write %s", path);
        $fdisplay(wave, "time vdd vrx reqin din rq dq done");
        levels_before = levels();
        write_row(levels_before);
    end

    always @(req_in or data_in or req_out[2] or data_out[2] or done) begin
        write_row(levels_before);
        levels_before = levels();
        write_row(levels_before);
    end

    // the islands flag the end after their tail, a hung link stops at the limit
    initial begin
        fork
            wait (finished === 1'b1);
            #(T_LIMIT);
        join_any
        write_row(levels());
        $fclose(wave);
        $finish;
    end
endmodule
