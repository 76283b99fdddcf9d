`timescale 1ns / 1ps

module sequencer_reset;

    localparam real PERIOD = 20.0;
    localparam int CLOCKS = 30;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test;
    logic       freeze;
    logic [1:0] code;
    logic       strobe;

    sequencer dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .freeze(freeze),
        .code  (code),
        .strobe(strobe)
    );

    always #(PERIOD / 2) clk = ~clk;

    // one flag per output bit, set when that bit is ever unknown
    logic [3:0] unknown = 4'b0000;
    int         unknown_outputs = 0;

    task automatic flag(input int index, input string name, input logic value, input string moment);
        if ($isunknown(value)) begin
            unknown[index] = 1'b1;
            $display("%t: %s is %b %s", $realtime, name, value, moment);
        end
    endtask

    task automatic look(input string moment);
        flag(0, "freeze", freeze, moment);
        flag(1, "code[1]", code[1], moment);
        flag(2, "code[0]", code[0], moment);
        flag(3, "strobe", strobe, moment);
    endtask

    // rst_n falls from 1 inside this block so the asynchronous reset sees a negedge
    initial begin
        $timeformat(-9, 1, " ns", 10);
        rst_n = 1'b1;
        test = 1'b0;
        #1 rst_n = 1'b0;
        #1 look("in reset before any clock");

        repeat (2) @(negedge clk) look("in reset");

        #(PERIOD * 0.15);
        rst_n = 1'b1;
        #(PERIOD * 0.1);
        test = 1'b1;

        repeat (CLOCKS) @(negedge clk) look("after the first clocks");

        for (int index = 0; index < 4; index++)
            unknown_outputs += unknown[index];
        $display("unknown_outputs = %0d", unknown_outputs);
        if (unknown_outputs > 0) $fatal(1, "%0d sequencer outputs unknown after reset", unknown_outputs);
        $finish(0);
    end

endmodule
