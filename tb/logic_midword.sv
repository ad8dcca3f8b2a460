`timescale 1ns / 1ps

// One island is reset alone in the middle of word RESET_WORD. MOMENT picks when:
// 0 island A one clock after req_in rises, 1 island A as ack rises, 2 island B as
// done rises, 3 island B just after the capture edge, 4 island B as ack rises.
// Only the word in flight may be lost, and after a reset of island A it may
// instead arrive altered. The failures add into logic_bench's failures in
// tb/logic.sv.
module midword_lane #(
    parameter int MOMENT = 0,
    parameter real B_PHASE = 0.9
) (
    output integer failures,
    output integer lost,
    output logic finished
);
    localparam int SETTLE_CYCLES = 250;
    localparam int WORDS = 8;
    localparam int RESET_WORD = 3;
    localparam int RESET_CLOCKS = 5;
    localparam real T_A = 2.0;
    localparam real T_B = 4.0;
    localparam real T_A_RELEASE = 20.5;
    localparam real T_B_RELEASE = T_A_RELEASE + SETTLE_CYCLES * T_A - 4 * T_B - 0.7;
    localparam real T_TAIL = 500.0;
    localparam real T_LIMIT = 6000.0;
    localparam bit RESET_A = MOMENT < 2;

    // supplies and clocks
    real vdd = 1.2;
    real vrx = 1.2;
    real vss = 0.0;
    real iref = 10e-6;

    logic clk_a = 1'b0;
    logic clk_b = 1'b0;
    always #(T_A / 2) clk_a = !clk_a;
    initial #(B_PHASE) forever #(T_B / 2) clk_b = !clk_b;

    // island a, the link, island b
    logic rst_a_n;
    logic rst_b_n;
    logic [3:0] tx_word = 4'd0;
    logic tx_valid = 1'b0;
    wire tx_ready, ack, req_in, range_fast, range_slow;
    wire [3:0] data_in;
    wire [3:0] req_out, data_out, rx_word;
    wire done, rx_ack, rx_valid, wack;
    real w [3:0];
    real wbias;

    tl_tx_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) tx_ctrl (
        .clk(clk_a), .rst_n(rst_a_n),
        .word_data(tx_word), .word_valid(tx_valid), .word_ready(tx_ready),
        .fast(1'b0), .ack(ack),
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
        .word_data(rx_word), .word_valid(rx_valid), .word_ready(1'b1)
    );

    integer protocol_failures;

    protocol_check sender_pins (
        .rst_n(rst_a_n), .req_in(req_in), .data_in(data_in), .ack(ack),
        .failures(protocol_failures)
    );

    // power-on release, then the reset in mid-word
    integer requests = 0;
    logic [3:0] sent [0:WORDS-1];
    integer sent_count = 0;
    integer received = 0;
    integer in_flight = -1;
    logic in_flight_altered = 1'b0;
    logic reset_done = 1'b0;

    always @(posedge req_in)
        requests = requests + 1;

    initial begin
        #0.1 rst_a_n = 1'b0;
        rst_b_n = 1'b0;
        #(T_A_RELEASE - $realtime) rst_a_n = 1'b1;
        #(T_B_RELEASE - $realtime) rst_b_n = 1'b1;

        wait (requests == RESET_WORD + 1);
        case (MOMENT)
            0: #(T_A);
            2: @(posedge done);
            3: @(posedge rx_valid);
            default: @(posedge ack);
        endcase
        #0.1;
        if (received < sent_count)
            in_flight = sent_count - 1;
        if (RESET_A) begin
            rst_a_n = 1'b0;
            #(RESET_CLOCKS * T_A) rst_a_n = 1'b1;
        end else begin
            rst_b_n = 1'b0;
            #(RESET_CLOCKS * T_B) rst_b_n = 1'b1;
        end
        reset_done = 1'b1;
    end

    // sender, cleared with island a
    function automatic logic [3:0] word(input integer index);
        return 4'((5 * index + 3) % 16);
    endfunction

    always @(posedge clk_a or negedge rst_a_n)
        if (!rst_a_n) begin
            tx_valid <= 1'b0;
        end else if (tx_valid && tx_ready) begin
            sent[sent_count] = tx_word;
            sent_count = sent_count + 1;
            tx_valid <= 1'b0;
        end else if (sent_count < WORDS) begin
            tx_word <= word(sent_count);
            tx_valid <= 1'b1;
        end

    // received words in order, the word in flight may be skipped once
    integer word_failures = 0;

    initial lost = 0;

    always @(posedge clk_b)
        if (rst_b_n === 1'b1 && rx_valid) begin
            if (received < sent_count && rx_word === sent[received]) begin
                received = received + 1;
            end else if (received == in_flight && received + 1 < sent_count
                         && rx_word === sent[received + 1]) begin
                lost = lost + 1;
                received = received + 2;
            end else if (RESET_A && received == in_flight && !in_flight_altered) begin
                // island a's reset drops req_in before ack, so a one may already be
                // on its way back to idle, past the 1.5I trip, when island b captures
                in_flight_altered = 1'b1;
                lost = lost + 1;
                received = received + 1;
            end else begin
                word_failures = word_failures + 1;
            end
        end

    // end of run
    initial begin
        finished = 1'b0;
        failures = 0;
        fork
            begin
                wait (received >= WORDS);
                #(T_TAIL);
            end
            #(T_LIMIT);
        join_any
        disable fork;

        failures = word_failures + protocol_failures;
        if (received < WORDS)
            failures = failures + WORDS - received;
        if (!reset_done)
            failures = failures + 1;
        finished = 1'b1;
    end
endmodule
