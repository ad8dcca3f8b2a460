`timescale 1ns / 1ps

// C-element whose output follows the input that completes it after a rise or fall delay
module tl_rx_c_element #(
    parameter int WIDTH = 2
) (
    input  logic [WIDTH - 1:0] inputs,
    input  logic ready,
    input  real rise_ns,
    input  real fall_ns,
    output logic out
);
    function automatic logic c_element(input logic all_high, input logic all_low, input logic previous);
        if (all_high === 1'b1)
            return 1'b1;
        if (all_low === 1'b1)
            return 1'b0;

        // with an unknown input, keep the output only if both resolutions keep it
        if (all_high !== 1'b0 && previous !== 1'b1)
            return 1'bx;
        if (all_low !== 1'b0 && previous !== 1'b0)
            return 1'bx;
        return previous;
    endfunction

    // A delay of 0 ns in the file is legal, so Verilator must allow for a #0.
    // verilator lint_off ZERODLY

    logic shown;
    logic decided = 1'bx;
    int unsigned issued = 0;
    logic [32:0] due;

    assign out = shown;

    // Under Verilator 5.046 each delayed nonblocking assignment keeps one pending update, so a second
    // one before the first is due replaces it. There every update gets its own process.
    task automatic show_after(input real delay, input logic [32:0] value);
`ifdef VERILATOR
        fork
            #(delay) due = value;
        join_none
`else
        due <= #(delay) value;
`endif
    endtask

    // a newer decision cancels a pending one
    task automatic decide;
        logic value;
        real delay;

        value = c_element(&inputs, ~|inputs, decided);
        if (value === decided)
            return;
        if ($isunknown(value) || $isunknown(decided))
            delay = 0.0;
        else
            delay = value ? rise_ns : fall_ns;
        decided = value;
        issued++;
        if (delay == 0.0)
            shown = value;
        else
            show_after(delay, {issued, value});
    endtask

    always @(due)
        if (due[32:1] == issued)
            shown = due[0];

    always begin
        wait (ready);
        decide();
        @(inputs);
    end

    // verilator lint_on ZERODLY
endmodule
