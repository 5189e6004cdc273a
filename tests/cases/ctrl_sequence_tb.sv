`timescale 1ns / 1ps

module ctrl_sequence_tb;

    logic clk = 1'b0;
    logic reset;
    wire rst, clk_en, ready;

    vibsig_ctrl dut (.clk(clk), .reset_n(!reset), .rst(rst), .clk_en(clk_en), .ready(ready));

    // rises at k + 0.5 us
    initial #500 forever begin
        clk = 1'b1;
        #500 clk = 1'b0;
        #500;
    end

    // release between edges, a short pulse after ready, another before rst falls
    initial begin
        reset = 1'b1;
        #2300 reset = 1'b0;
        #17800 reset = 1'b1;
        #300 reset = 1'b0;
        #5800 reset = 1'b1;
        #250 reset = 1'b0;
        #16000 $finish;
    end

    initial begin
        $timeformat(-9, 3, "", 0);
        $monitor("%t %b %b %b %b %b", $realtime, clk, reset, rst, clk_en, ready);
    end

endmodule
