`timescale 1ns / 1ps

module model_bus32;
    localparam int WORDS = 16;
    localparam real T_SETTLE = 500.0;
    localparam real T_SETUP = 0.3;
    localparam real T_REACT = 0.05;
    localparam real T_TIMEOUT = 1000.0;
    localparam real T_TICK = 10.0;
    localparam real T_TAIL = 100.0;

    real iref = 10.0e-6;
    real vdd = 1.2;
    real vrx = 1.2;
    real vss = 0.0;
    logic range_fast = 1'b0;
    logic range_slow = 1'b1;
    logic assist = 1'b1;
    logic req_in = 1'b0;
    logic [31:0] data_in = 32'b0;
    logic rx_ack = 1'b0;
    logic ack;
    logic done;
    logic wack;
    logic valid;
    logic [31:0] req_out;
    logic [31:0] data_out;
    real w [31:0];
    real wbias;

    int failures = 0;
    int captures = 0;
    logic [31:0] captured;
    logic timed_out = 1'b0;
    logic tick;

    tl_tx32 tx (
        .vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in, .data_in, .ack, .w, .wbias, .wack
    );

    tl_rx32 rx (
        .vrx, .vss, .vack(vrx), .vsack(vss), .w, .wbias, .req_out, .data_out, .done, .rx_ack, .wack, .valid
    );

    // words that give every bit both symbols and both changes
    function automatic logic [31:0] pattern(input int index);
        logic [31:0] value;

        value = 32'h9e37_79b9 * (index + 1);
        return value ^ {value[15:0], value[31:16]};
    endfunction

    initial begin
        tick = 1'b0;
        forever #(T_TICK) tick = !tick;
    end

    task automatic wait_for_ack(input logic wanted);
        realtime deadline;

        deadline = $realtime + T_TIMEOUT;
        while (ack !== wanted && !timed_out) begin
            @(ack or tick);
            timed_out = ack !== wanted && $realtime >= deadline;
        end
    endtask

    // island b: capture on done, then rx_ack, released after done falls
    initial begin
        forever begin
            wait (done === 1'b1);
            #(T_REACT);
            captured = data_out;
            if (req_out !== 32'hffff_ffff || valid !== 1'b1) begin
                failures++;
                $display("model_bus32: done with a bit not at a symbol, or not valid, at %0.3f ns", $realtime);
            end
            captures++;
            #(T_REACT) rx_ack = 1'b1;
            wait (done === 1'b0);
            #(T_REACT) rx_ack = 1'b0;
        end
    end

    // island a: every word at the shortest turnaround, slow range then fast
    initial begin
        int previous_captures;

        #(T_SETTLE);
        for (int phase = 0; phase < 2 && !timed_out; phase++) begin
            if (phase == 1) begin
                {range_fast, range_slow} = 2'b10;
                #(T_SETTLE);
            end
            for (int index = 0; index < WORDS && !timed_out; index++) begin
                previous_captures = captures;
                data_in = pattern(index);
                #(T_SETUP) req_in = 1'b1;
                wait_for_ack(1'b1);
                #(T_REACT) req_in = 1'b0;
                wait_for_ack(1'b0);
                if (!timed_out && (captures != previous_captures + 1 || captured !== pattern(index))) begin
                    failures++;
                    $display("model_bus32: word %h captured as %h", pattern(index), captured);
                end
                #(T_REACT);
            end
        end
        if (timed_out) begin
            failures++;
            $display("model_bus32: ack never came");
        end
        #(T_TAIL);
        if (captures != 2 * WORDS) begin
            failures++;
            $display("model_bus32: %0d captures of %0d words", captures, 2 * WORDS);
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
