`timescale 1ns / 1ps

module model_words;
    // same order as bench/words.txt
    localparam logic [63:0] WORDS = 64'h0364_fd9a_17e8_2bc5;
    localparam int WORDS_PER_PHASE = 16;
    localparam int SENT = 4 * WORDS_PER_PHASE;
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

    logic [3:0] sent [0:SENT - 1];
    logic [3:0] received [0:SENT - 1];
    int received_count = 0;
    int invalid = 0;
    logic timed_out = 1'b0;
    logic tick;

    tl_tx tx (
        .vdd, .vss, .iref, .range_fast, .range_slow, .assist, .req_in, .data_in,
        .ack, .w, .wbias, .wack
    );

    tl_rx rx (
        .vrx, .vss, .vack(vrx), .vsack(vss), .w, .wbias, .req_out, .data_out, .done, .rx_ack, .wack, .valid
    );

    // bounded wait for ack, counted in simulated time
    // A free-running tick wakes the wait, because in Verilator 5.046 a disable fork
    // after join_any stops the run with a null pointer.
    initial begin
        tick = 1'b0;
        forever #(T_TICK) tick = !tick;
    end

    task automatic wait_for_ack(input logic level);
        realtime deadline;

        deadline = $realtime + T_TIMEOUT;
        while (ack !== level && !timed_out) begin
            @(ack or tick);
            timed_out = ack !== level && $realtime >= deadline;
        end
    endtask

    // island a: four-phase sender, next word as soon as ack falls
    task automatic send(input logic [3:0] word);
        data_in = word;
        #(T_SETUP) req_in = 1'b1;
        wait_for_ack(1'b1);
        if (timed_out)
            return;
        #(T_REACT) req_in = 1'b0;
        wait_for_ack(1'b0);
        if (timed_out)
            return;
        #(T_REACT);
    endtask

    // island b: capture on done, then rx_ack, released after done falls
    initial begin
        forever begin
            wait (done === 1'b1);
            #(T_REACT);
            if (received_count < SENT)
                received[received_count] = data_out;
            if (req_out !== 4'b1111 || valid !== 1'b1)
                invalid++;
            received_count++;
            #(T_REACT) rx_ack = 1'b1;
            wait (done === 1'b0);
            #(T_REACT) rx_ack = 1'b0;
        end
    end

    initial begin
        int failures;
        int count;

        for (int index = 0; index < SENT; index++)
            sent[index] = WORDS[63 - 4 * (index % WORDS_PER_PHASE) -: 4];

        // assisted in the slow range, then fast, then plain in the fast range, then slow
        count = 0;
        #(T_SETTLE);
        for (int phase = 0; phase < 4 && !timed_out; phase++) begin
            if (phase == 1 || phase == 3) begin
                {range_fast, range_slow} = ~{range_fast, range_slow};
                #(T_SETTLE);
            end
            assist = phase < 2;
            while (count < (phase + 1) * WORDS_PER_PHASE && !timed_out) begin
                send(sent[count]);
                count++;
            end
        end

        // a stray word after the last one must show by now
        #(T_TAIL);
        failures = int'(timed_out) + invalid + (received_count > SENT ? received_count - SENT : 0);
        for (int index = 0; index < SENT; index++)
            if (index >= received_count || received[index] !== sent[index])
                failures++;
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
