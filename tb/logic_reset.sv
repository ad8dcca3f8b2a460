`timescale 1ns / 1ps

module logic_reset;
    localparam int SETTLE_CYCLES = 250;
    localparam real T_ASSERT = 5.0;
    localparam real T_IDLE = 205.0;
    localparam real T_RELEASE = 210.3;
    localparam real T_END = T_RELEASE + 2.0 * (SETTLE_CYCLES + 50);
    localparam real T_SAMPLE = 0.05;
    localparam int OUTPUTS = 14;

    // clocks, unrelated phases
    logic clk_a = 1'b0;
    logic clk_b = 1'b0;
    always #1.0 clk_a = !clk_a;
    initial #0.37 forever #2.0 clk_b = !clk_b;

    logic rst_n = 1'bx;
    logic [3:0] tx_word = 4'bx;
    logic tx_valid = 1'bx;
    logic fast = 1'bx;
    logic ack = 1'bx;
    logic done = 1'bx;
    logic [3:0] data_out = 4'bx;
    logic rx_ready = 1'bx;

    wire tx_ready, req_in, range_fast, range_slow, rx_ack, rx_valid;
    wire [3:0] data_in, rx_word;

    tl_tx_ctrl #(.SETTLE_CYCLES(SETTLE_CYCLES)) tx (
        .clk(clk_a), .rst_n(rst_n),
        .word_data(tx_word), .word_valid(tx_valid), .word_ready(tx_ready),
        .fast(fast), .ack(ack),
        .req_in(req_in), .data_in(data_in),
        .range_fast(range_fast), .range_slow(range_slow)
    );

    tl_rx_ctrl rx (
        .clk(clk_b), .rst_n(rst_n),
        .done(done), .data_out(data_out), .rx_ack(rx_ack),
        .word_data(rx_word), .word_valid(rx_valid), .word_ready(rx_ready)
    );

    wire [OUTPUTS-1:0] outputs = {tx_ready, req_in, data_in, range_fast, range_slow,
                                  rx_ack, rx_word, rx_valid};

    // input noise while reset is held
    integer seed = 7;

    function automatic logic level();
        case ($unsigned($random(seed)) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    initial begin
        #(T_ASSERT) rst_n = 1'b0;
        while ($realtime < T_IDLE) begin
            #(0.05 + 0.01 * ($unsigned($random(seed)) % 40));
            tx_word = {level(), level(), level(), level()};
            tx_valid = level();
            fast = level();
            ack = level();
            done = level();
            data_out = {level(), level(), level(), level()};
            rx_ready = level();
        end

        // idle inputs, with the sender's data left unknown
        tx_word = 4'bx;
        tx_valid = 1'b0;
        fast = 1'b0;
        ack = 1'b0;
        done = 1'b0;
        data_out = 4'd0;
        rx_ready = 1'b1;
        #(T_RELEASE - $realtime) rst_n = 1'b1;
    end

    // sampling, one flag per output bit and phase
    logic [OUTPUTS-1:0] unknown_in_reset = '0;
    logic [OUTPUTS-1:0] unknown_after = '0;
    integer bit_index;
    integer count;

    initial begin
        #(T_ASSERT + 0.001);
        while ($realtime < T_END) begin
            for (bit_index = 0; bit_index < OUTPUTS; bit_index = bit_index + 1)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                    if (rst_n === 1'b1)
                        unknown_after[bit_index] = 1'b1;
                    else
                        unknown_in_reset[bit_index] = 1'b1;
                end
            #(T_SAMPLE);
        end

        count = 0;
        for (bit_index = 0; bit_index < OUTPUTS; bit_index = bit_index + 1)
            count = count + unknown_in_reset[bit_index] + unknown_after[bit_index];
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end
endmodule
