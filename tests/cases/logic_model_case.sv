`timescale 1ns / 1ps

module logic_model_case;

    logic clk = 1'b0;
    logic pd = 1'b1;
    wire rst, clk_en, ready;

    logic_model model (.clk(clk), .pd(pd), .rst(rst), .clk_en(clk_en), .ready(ready));

    // rises at k + 0.5 us
    initial #500 forever begin
        clk = 1'b1;
        #500 clk = 1'b0;
        #500;
    end

    // release between edges, a short pulse after ready, another before rst falls
    initial begin
        #2300 pd = 1'b0;
        #17800 pd = 1'b1;
        #300 pd = 1'b0;
        #5800 pd = 1'b1;
        #250 pd = 1'b0;
        #18550 $finish(0);
    end

    initial begin
        $timeformat(-9, 3, "", 0);
        $monitor("%t %b %b %b", $realtime, rst, clk_en, ready);
    end

endmodule
