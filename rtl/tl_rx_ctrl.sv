module tl_rx_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,
    input  logic [3:0] data_out,
    output logic       rx_ack,
    output logic [3:0] word_data,
    output logic       word_valid,
    input  logic       word_ready
);
    // reset release
    // rst_n clears every flop at once, but the controller leaves reset only on
    // the second clock edge after rst_n rises, so no flop sees a late release.
    logic reset_n;
    logic done_seen;

    tl_sync reset_sync (.clk(clk), .clear_n(rst_n), .d(1'b1), .q(reset_n));

    // done synchroniser
    tl_sync done_sync (.clk(clk), .clear_n(reset_n), .d(done), .q(done_seen));

    // first done low
    // A receiver whose transmitter is not yet up can show done from reset, so no
    // word is taken before done has been seen low once. primed marks the first
    // clock on which the synchroniser holds a sample taken after reset.
    logic primed, armed;

    tl_sync done_primer (.clk(clk), .clear_n(reset_n), .d(1'b1), .q(primed));

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            armed <= 1'b0;
        else if (primed && !done_seen)
            armed <= 1'b1;

    // capture and acknowledge
    // data_out takes no synchroniser. It settles before done rises and holds
    // until rx_ack rises, so it has been stable for the two synchroniser clocks
    // by the capture edge.
    // A done that is high before the first done low is acknowledged but never
    // captured. A reset of this island alone can leave island A's word on the
    // link, and island A would wait for its acknowledge for ever.
    logic captured, capture, flush;

    assign flush = primed && !armed;

    assign capture = armed && done_seen && !captured && (!word_valid || word_ready);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            captured <= 1'b0;
            rx_ack <= 1'b0;
            word_valid <= 1'b0;
            word_data <= 4'd0;
        end else begin
            if (capture) begin
                word_data <= data_out;
                word_valid <= 1'b1;
            end else if (word_ready) begin
                word_valid <= 1'b0;
            end

            if (capture)
                captured <= 1'b1;
            else if (!done_seen)
                captured <= 1'b0;

            rx_ack <= (captured || flush) && done_seen;
        end
endmodule
