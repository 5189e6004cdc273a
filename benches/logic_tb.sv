`timescale 1ns / 1ps

// reference sequence, counted in rising edges after the release of pd
module logic_model #(
    parameter int RST_EDGE = 10,
    parameter int READY_EDGE = 14
) (
    input  logic clk,
    input  logic pd,
    output logic rst,
    output logic clk_en,
    output logic ready
);

    int edges = 0;
    bit enabled = 1'b0;

    always @(posedge pd) begin
        edges = 0;
        enabled = 1'b0;
    end

    always @(posedge clk)
        if (!pd && edges < READY_EDGE)
            edges = edges + 1;

    // the enable rises on the falling edge before the edge that releases rst
    always @(negedge clk)
        if (!pd && edges >= RST_EDGE - 1)
            enabled = 1'b1;

    assign rst = pd || edges < RST_EDGE;
    assign clk_en = !pd && enabled;
    assign ready = !pd && edges >= READY_EDGE;

endmodule


module logic_tb;

    localparam longint PERIOD_PS = 1_000_000;
    localparam longint QUARTER_PS = PERIOD_PS / 4;
    localparam longint GUARD_PS = 1_000;

    logic clk = 1'b0;
    logic pd = 1'b0;
    wire rst, clk_en, ready;
    wire model_rst, model_clk_en, model_ready;

    vibsig_ctrl dut (.clk(clk), .reset_n(!pd), .rst(rst), .clk_en(clk_en), .ready(ready));
    logic_model model (.clk(clk), .pd(pd), .rst(model_rst), .clk_en(model_clk_en), .ready(model_ready));

    integer seed = 1;
    int cycles = 4000;
    bit armed = 1'b0;
    int checks = 0;
    int failures = 0;
    int unknown_outputs = 0;
    int pulses = 0;
    int short_pulses = 0;
    int before_rst = 0;
    int before_ready = 0;
    int after_ready = 0;

    // rises at 0.5 us and every microsecond after
    always #500 clk = !clk;

    function automatic longint uniform(longint low, longint high);
        return low + longint'($unsigned($random(seed))) % (high - low + 1);
    endfunction

    // no pd edge within 1 ns of a clock edge or a check, where the order of events would decide
    function automatic longint clear_of_edges(longint at);
        longint phase = at % QUARTER_PS;
        if (phase < GUARD_PS)
            return at + GUARD_PS - phase;
        if (phase > QUARTER_PS - GUARD_PS)
            return at + QUARTER_PS - phase + GUARD_PS;
        return at;
    endfunction

    task automatic wait_until(longint at);
        longint now = longint'($realtime * 1000.0);
        #((at - now) / 1000.0);
    endtask

    task automatic compare(input logic got, input logic want, input string name);
        if (got !== 1'b0 && got !== 1'b1) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown at %0.3f ns: %s = %b", $realtime, name, got);
        end
        if (got !== want) begin
            failures++;
            if (failures <= 20)
                $display("mismatch at %0.3f ns: %s = %b, expected %b", $realtime, name, got, want);
        end
    endtask

    task automatic check;
        if (armed) begin
            checks++;
            compare(rst, model_rst, "rst");
            compare(clk_en, model_clk_en, "clk_en");
            compare(ready, model_ready, "ready");
        end
    endtask

    // a quarter period after every clock edge
    initial forever begin
        @(clk);
        #250 check;
    end

    // pd pulses
    initial begin
        longint at, high, low, stop;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        stop = cycles * PERIOD_PS - 40 * PERIOD_PS;

        // the outputs are unknown until the first pulse
        at = 300_000;
        while (at < stop) begin
            if (uniform(0, 1))
                high = uniform(10_000, PERIOD_PS - 10_000);
            else
                high = uniform(PERIOD_PS, 5 * PERIOD_PS);
            case (uniform(0, 2))
                0: low = uniform(200_000, 9_500_000);
                1: low = uniform(9_500_000, 14_500_000);
                default: low = uniform(14_500_000, 30_000_000);
            endcase

            wait_until(clear_of_edges(at));
            if (armed) begin
                if (model_rst)
                    before_rst++;
                else if (!model_ready)
                    before_ready++;
                else
                    after_ready++;
            end
            pd = 1'b1;
            armed = 1'b1;
            pulses++;
            if (high < PERIOD_PS)
                short_pulses++;

            // assertion must not wait for the clock
            #0.5 check;

            at = clear_of_edges(longint'($realtime * 1000.0) + high);
            wait_until(at);
            pd = 1'b0;
            at = at + low;
        end

        wait_until(cycles * PERIOD_PS + 400_000);
        $display("checks = %0d", checks);
        $display("pulses = %0d", pulses);
        $display("short_pulses = %0d", short_pulses);
        $display("restarts_before_rst = %0d", before_rst);
        $display("restarts_before_ready = %0d", before_ready);
        $display("restarts_after_ready = %0d", after_ready);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("end of test");
        $finish(0);
    end

endmodule
