`timescale 1ns / 1ps

module logic_lane #(
    parameter bit LATE_READY = 1'b0,
    parameter real B_PHASE = 0.0
) (
    output integer failures,
    output logic finished
);
    localparam int SETTLE_CYCLES = 250;
    localparam int WORDS = 16;
    localparam int SENT = 2 * WORDS;
    localparam int LATE_CLOCKS = 40;
    localparam real T_A = 2.0;
    localparam real T_B = 4.0;
    localparam real T_A_RELEASE = 20.5;
    // island b leaves reset once the bias has settled, and four of its clocks before island
    // a's first word, because it takes no word before it has seen done low
    localparam real T_B_RELEASE = T_A_RELEASE + SETTLE_CYCLES * T_A - 4 * T_B - 0.7;
    localparam real T_TAIL = 500.0;
    localparam real T_LIMIT = 40000.0;

    // supplies and clocks
    real vdd = 1.2;
    real vrx = 1.2;
    real vss = 0.0;
    real iref = 10e-6;

    logic clk_a = 1'b0;
    logic clk_b = 1'b0;
    always #(T_A / 2) clk_a = !clk_a;
    initial #(B_PHASE) forever #(T_B / 2) clk_b = !clk_b;

    // resets, island b released t_settle after island a
    logic rst_a_n;
    logic rst_b_n;

    initial begin
        #0.1 rst_a_n = 1'b0;
        rst_b_n = 1'b0;
        #(T_A_RELEASE - $realtime) rst_a_n = 1'b1;
        #(T_B_RELEASE - $realtime) rst_b_n = 1'b1;
    end

    // island a, the link, island b
    logic [3:0] tx_word = 4'd0;
    logic tx_valid = 1'b0;
    logic fast = 1'b0;
    logic rx_ready = 1'b0;
    wire tx_ready, ack, req_in, range_fast, range_slow;
    wire [3:0] data_in;
    wire [3:0] req_out, data_out, rx_word;
    wire done, rx_ack, rx_valid, wack;
    real w [3:0];
    real wbias;

    tl_tx_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) tx_ctrl (
        .clk(clk_a), .rst_n(rst_a_n),
        .word_data(tx_word), .word_valid(tx_valid), .word_ready(tx_ready),
        .fast(fast), .ack(ack),
        .req_in(req_in), .data_in(data_in),
        .range_fast(range_fast), .range_slow(range_slow)
    );

    tl_tx tx (
        .vdd(vdd), .vss(vss), .iref(iref),
        .range_fast(range_fast), .range_slow(range_slow), .assist(1'b1),
        .req_in(req_in), .data_in(data_in), .ack(ack),
        .w(w), .wbias(wbias), .wack(wack)
    );

    tl_rx rx (
        .vrx(vrx), .vss(vss), .vack(vrx), .vsack(vss), .w(w), .wbias(wbias),
        .req_out(req_out), .data_out(data_out), .done(done),
        .rx_ack(rx_ack), .wack(wack)
    );

    tl_rx_ctrl rx_ctrl (
        .clk(clk_b), .rst_n(rst_b_n),
        .done(done), .data_out(data_out), .rx_ack(rx_ack),
        .word_data(rx_word), .word_valid(rx_valid), .word_ready(rx_ready)
    );

    integer protocol_failures;

    protocol_check sender_pins (
        .rst_n(rst_a_n), .req_in(req_in), .data_in(data_in), .ack(ack),
        .failures(protocol_failures)
    );

    // word sequence
    logic [3:0] words [0:WORDS-1];
    integer file_failures = 0;

    initial begin
        string path;
        string line;
        integer file;
        integer count;
        integer value;

        if (!$value$plusargs("words=%s", path))
            path = "bench/words.txt";
        file = $fopen(path, "r");
        count = 0;
        if (file == 0) begin
            file_failures = 1;
        end else begin
            while (!$feof(file) && count < WORDS) begin
                line = "";
                void'($fgets(line, file));
                if ($sscanf(line, "0x%h", value) == 1) begin
                    words[count] = value[3:0];
                    count = count + 1;
                end
            end
            $fclose(file);
            if (count != WORDS)
                file_failures = 1;
        end
    end

    // sender, slow range then fast
    logic [3:0] sent [0:SENT-1];
    integer sent_count = 0;

    initial begin
        wait (rst_a_n === 1'b1);
        @(posedge clk_a);
        tx_word <= words[0];
        tx_valid <= 1'b1;
        while (sent_count < SENT) begin
            @(posedge clk_a);
            if (tx_valid && tx_ready) begin
                sent[sent_count] = tx_word;
                sent_count = sent_count + 1;
                if (sent_count == WORDS)
                    fast <= 1'b1;
                tx_word <= words[sent_count % WORDS];
                tx_valid <= sent_count < SENT;
            end
        end
    end

    // consumer
    integer late_count = 0;

    always @(posedge clk_b or negedge rst_b_n)
        if (!rst_b_n) begin
            rx_ready <= !LATE_READY;
            late_count <= 0;
        end else if (LATE_READY) begin
            if (rx_valid && rx_ready) begin
                rx_ready <= 1'b0;
                late_count <= 0;
            end else if (rx_valid) begin
                if (late_count == LATE_CLOCKS)
                    rx_ready <= 1'b1;
                else
                    late_count <= late_count + 1;
            end
        end

    // received words against sent ones
    integer received = 0;
    integer word_failures = 0;

    always @(posedge clk_b)
        if (rst_b_n === 1'b1 && rx_valid && rx_ready) begin
            if (received >= sent_count || rx_word !== sent[received])
                word_failures = word_failures + 1;
            received = received + 1;
        end

    // range pins, seen half a clock after each edge
    integer range_failures = 0;
    integer since_change = 0;
    logic [1:0] range_before = 2'b01;
    logic req_before = 1'b0;
    integer requests = 0;

    always @(negedge clk_a)
        if (rst_a_n === 1'b1) begin
            if (range_fast === range_slow && range_before[1] !== range_before[0])
                range_failures = range_failures + 1;
            if ({range_fast, range_slow} !== range_before) begin
                if (req_in !== 1'b0 || ack !== 1'b0)
                    range_failures = range_failures + 1;
                since_change = 0;
            end else begin
                since_change = since_change + 1;
            end
            if (req_in === 1'b1 && !req_before) begin
                if (since_change < SETTLE_CYCLES)
                    range_failures = range_failures + 1;
                if (range_fast !== (requests >= WORDS))
                    range_failures = range_failures + 1;
                requests = requests + 1;
            end
            range_before = {range_fast, range_slow};
            req_before = req_in;
        end

    // rx_ack against capture and the synchronised done
    // A capture is seen half a clock after its edge, as a new word in the output
    // register, so an rx_ack raised on the capture edge itself counts as early.
    integer ack_failures = 0;
    integer stalls = 0;
    logic [1:0] done_sync = 2'b00;
    logic valid_before = 1'b0;
    logic ready_before = 1'b0;
    logic captured = 1'b0;

    always @(posedge clk_b or negedge rst_b_n)
        if (!rst_b_n)
            done_sync <= 2'b00;
        else
            done_sync <= {done_sync[0], done};

    always @(negedge clk_b)
        if (rst_b_n === 1'b1) begin
            if (rx_valid && (!valid_before || ready_before))
                captured = 1'b1;
            if (done_sync[1] && rx_valid && !rx_ready)
                stalls = stalls + 1;
            valid_before = rx_valid;
            ready_before = rx_ready;
        end

    always @(posedge rx_ack)
        if (rst_b_n === 1'b1 && !captured)
            ack_failures = ack_failures + 1;

    always @(negedge rx_ack)
        if (rst_b_n === 1'b1) begin
            if (done_sync[1] !== 1'b0)
                ack_failures = ack_failures + 1;
            captured = 1'b0;
        end

    // end of run
    initial begin
        finished = 1'b0;
        failures = 0;
        fork
            begin
                wait (received >= SENT);
                #(T_TAIL);
            end
            #(T_LIMIT);
        join_any
        disable fork;

        failures = file_failures + word_failures + range_failures + ack_failures + protocol_failures;
        if (received < SENT)
            failures = failures + SENT - received;
        if ($realtime >= T_LIMIT)
            failures = failures + 1;
        // a late consumer that never made the link wait has not tested the stall
        if (LATE_READY && stalls == 0)
            failures = failures + 1;
        finished = 1'b1;
    end
endmodule

module logic_bench;
    integer early_failures, late_failures;
    logic early_finished, late_finished;
    integer midword_failures [0:4];
    integer midword_lost [0:4];
    logic [4:0] midword_finished;

    logic_lane #(.LATE_READY(1'b0), .B_PHASE(0.9)) early (
        .failures(early_failures), .finished(early_finished)
    );

    logic_lane #(.LATE_READY(1'b1), .B_PHASE(2.3)) late (
        .failures(late_failures), .finished(late_finished)
    );

    // each island reset alone in mid-word (tb/logic_midword.sv)
    for (genvar moment = 0; moment < 5; moment++) begin : midword
        midword_lane #(.MOMENT(moment), .B_PHASE(0.9 + 0.7 * moment)) lane (
            .failures(midword_failures[moment]), .lost(midword_lost[moment]),
            .finished(midword_finished[moment])
        );
    end

    integer total;

    initial begin
        wait (early_finished === 1'b1 && late_finished === 1'b1 && midword_finished === 5'h1f);
        total = early_failures + late_failures;
        for (int moment = 0; moment < 5; moment++) begin
            $display("# midword moment %0d: %0d failures, %0d words lost", moment,
                     midword_failures[moment], midword_lost[moment]);
            total = total + midword_failures[moment];
        end
        $display("failures = %0d", total);
        $finish(0);
    end
endmodule
