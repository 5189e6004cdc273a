`timescale 1ns / 1ps

module vibsig_ctrl #(
    parameter int RESET_CYCLES = 8,
    parameter int READY_CYCLES = 12
) (
    input  logic clk,
    input  logic reset_n,
    output logic rst,
    output logic clk_en,
    output logic ready
);

    localparam int WIDTH = $clog2(READY_CYCLES + 1);

    logic sync1, sync2;
    logic [WIDTH-1:0] count;

    // release synchroniser
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
        end
    end

    // edges after the synchroniser, held at READY_CYCLES
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count <= '0;
        else if (sync2 && count != WIDTH'(READY_CYCLES))
            count <= count + 1'b1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rst   <= 1'b1;
            ready <= 1'b0;
        end else begin
            rst   <= !(sync2 && count >= WIDTH'(RESET_CYCLES - 1));
            ready <= sync2 && count >= WIDTH'(READY_CYCLES - 1);
        end
    end

    // the comparator's first edge is the one that releases rst, so the first bit reaches the
    // dac half a period after the release. The enable changes on the falling edge, so the
    // gated clock never starts with a runt pulse
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            clk_en <= 1'b0;
        else
            clk_en <= sync2 && count >= WIDTH'(RESET_CYCLES - 1);
    end

endmodule
