module tl_tx_ctrl #(
    parameter int SETTLE_CYCLES = 250
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] word_data,
    input  logic       word_valid,
    output logic       word_ready,
    input  logic       fast,
    input  logic       ack,
    output logic       req_in,
    output logic [3:0] data_in,
    output logic       range_fast,
    output logic       range_slow
);
    localparam int COUNT_BITS = SETTLE_CYCLES > 0 ? $clog2(SETTLE_CYCLES + 1) : 1;

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] PRESENT = 2'd1;
    localparam logic [1:0] WAIT_HIGH = 2'd2;
    localparam logic [1:0] WAIT_LOW = 2'd3;

    // reset release
    // rst_n clears every flop at once, but the controller leaves reset only on
    // the second clock edge after rst_n rises, so no flop sees a late release.
    logic reset_n;
    logic ack_seen;

    tl_sync reset_sync (.clk(clk), .clear_n(rst_n), .d(1'b1), .q(reset_n));

    // ack synchroniser
    tl_sync ack_sync (.clk(clk), .clear_n(reset_n), .d(ack), .q(ack_seen));

    // handshake and range
    logic [1:0] phase;
    logic [COUNT_BITS-1:0] settle_count;
    logic settled, idle, take_word, take_range, may_offer;

    assign settled = settle_count == COUNT_BITS'(SETTLE_CYCLES);
    assign idle = phase == IDLE && !ack_seen;
    assign take_word = idle && word_valid && word_ready;
    assign take_range = idle && !take_word && fast != range_fast;
    assign may_offer = settled && fast == range_fast;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            req_in <= 1'b0;
            data_in <= 4'd0;
            word_ready <= 1'b0;
            range_fast <= 1'b0;
            range_slow <= 1'b1;
            settle_count <= '0;
        end else begin
            if (take_range) begin
                range_fast <= fast;
                range_slow <= !fast;
                settle_count <= '0;
            end else if (!settled) begin
                settle_count <= settle_count + 1'b1;
            end

            case (phase)
                IDLE:
                    if (take_word) begin
                        data_in <= word_data;
                        word_ready <= 1'b0;
                        phase <= PRESENT;
                    end else begin
                        word_ready <= idle && !take_range && may_offer;
                    end
                PRESENT: begin
                    req_in <= 1'b1;
                    phase <= WAIT_HIGH;
                end
                WAIT_HIGH:
                    if (ack_seen) begin
                        req_in <= 1'b0;
                        phase <= WAIT_LOW;
                    end
                WAIT_LOW:
                    if (!ack_seen) begin
                        word_ready <= may_offer;
                        phase <= IDLE;
                    end
            endcase
        end
endmodule
