`timescale 1ns / 1ps

module logic_start;
    localparam int HIGH_CYCLES = 40;

    logic clk = 1'b0;
    always #2.0 clk = !clk;

    logic rst_n = 1'b0;
    logic done = 1'b1;
    logic [3:0] data_out = 4'd9;
    wire rx_ack, word_valid;
    wire [3:0] word_data;

    tl_rx_ctrl rx (
        .clk(clk), .rst_n(rst_n),
        .done(done), .data_out(data_out), .rx_ack(rx_ack),
        .word_data(word_data), .word_valid(word_valid), .word_ready(1'b0)
    );

    // captures, counted on word_valid rising
    integer captures = 0;
    always @(posedge word_valid) captures = captures + 1;

    integer failures = 0;

    initial begin
        // done high across the reset release, as with no transmitter or a word
        // left by a reset of island B alone: acknowledged, never taken
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (HIGH_CYCLES) @(negedge clk);
        if (captures != 0 || rx_ack !== 1'b1)
            failures = failures + 1;

        // one real word: done low, then high
        done = 1'b0;
        repeat (6) @(negedge clk);
        if (captures != 0 || rx_ack !== 1'b0)
            failures = failures + 1;
        data_out = 4'd6;
        done = 1'b1;
        repeat (6) @(negedge clk);
        if (captures != 1 || word_data !== 4'd6 || rx_ack !== 1'b1)
            failures = failures + 1;

        $display("start_failures = %0d", failures);
        $finish(0);
    end
endmodule
