module tl_sync (
    input  logic clk,
    input  logic clear_n,
    input  logic d,
    output logic q
);
    logic [1:0] stage;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            stage <= 2'b00;
        else
            stage <= {stage[0], d};

    assign q = stage[1];
endmodule
