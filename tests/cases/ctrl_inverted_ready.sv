`timescale 1ns / 1ps

// stands in for the control logic with the reference sequence and ready inverted
module vibsig_ctrl (
    input  logic clk,
    input  logic reset_n,
    output logic rst,
    output logic clk_en,
    output logic ready
);

    logic model_ready;

    logic_model model (.clk(clk), .pd(!reset_n), .rst(rst), .clk_en(clk_en), .ready(model_ready));

    assign ready = !model_ready;

endmodule
