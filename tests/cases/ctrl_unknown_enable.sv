`timescale 1ns / 1ps

// stands in for the control logic with an enable that is never driven
module vibsig_ctrl (
    input  logic clk,
    input  logic reset_n,
    output logic rst,
    output logic clk_en,
    output logic ready
);

    assign rst = 1'b1;
    assign clk_en = 1'bx;
    assign ready = 1'b0;

endmodule
