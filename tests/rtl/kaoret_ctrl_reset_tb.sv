// Controller reset test

`timescale 1ns / 1ps

module kaoret_ctrl_reset_tb;

    localparam real PERIOD = 20.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        cs = 1'b0;
    logic        we = 1'b0;
    logic        sleep = 1'b0;
    logic [3:0]  addr = 4'd0;
    logic [15:0] din = 16'd0;
    logic        ready, access, we_q, footer_en, kick;
    logic [3:0]  addr_q;
    logic [15:0] din_q;

    kaoret_ctrl dut (
        .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .sleep(sleep), .addr(addr), .din(din),
        .ready(ready), .access(access), .we_q(we_q), .addr_q(addr_q), .din_q(din_q),
        .footer_en(footer_en), .kick(kick)
    );

    always #(PERIOD / 2) clk = ~clk;

    int unknown_outputs = 0;
    int failures = 0;

    // Count unknown output bits, one by one
    task automatic count_unknown(input string where);
        logic [24:0] outputs;
        int found;
        outputs = {ready, access, we_q, addr_q, din_q, footer_en, kick};
        found = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) found++;
        if (found != 0) $display("UNKNOWN at %0t ns: %s: %0d output bits are X or Z", $time, where, found);
        unknown_outputs += found;
    endtask

    // Compare with the reset values
    task automatic expect_reset(input string where);
        count_unknown(where);
        if ({ready, access, we_q, addr_q, din_q, footer_en, kick} !== {1'b1, 1'b0, 1'b0, 4'd0, 16'd0, 1'b1, 1'b0}) begin
            failures++;
            $display("FAIL at %0t ns: %s: ready=%b access=%b we_q=%b addr_q=%h din_q=%h footer_en=%b kick=%b",
                     $time, where, ready, access, we_q, addr_q, din_q, footer_en, kick);
        end
    endtask

    task automatic drive(input logic c, input logic w, input logic s, input logic [3:0] a, input logic [15:0] d);
        @(negedge clk);
        cs = c;
        we = w;
        sleep = s;
        addr = a;
        din = d;
    endtask

    initial begin
        $display("reset test: power-up reset with inputs busy");
        drive(1'b1, 1'b1, 1'b1, 4'hb, 16'hc3c3);
        #3 rst_n = 1'b0;
        #4 expect_reset("reset asserted between edges");
        repeat (2) @(posedge clk);
        #4 expect_reset("reset held over clock edges");
        @(negedge clk);
        rst_n = 1'b1;
        #4 expect_reset("reset released");
        drive(1'b0, 1'b0, 1'b0, 4'h0, 16'h0000);
        @(posedge clk);
        #4 count_unknown("first idle edge after reset");

        $display("reset test: reset while busy");
        drive(1'b1, 1'b1, 1'b0, 4'h7, 16'h1e1e);
        @(posedge clk);
        #5 rst_n = 1'b0;
        #4 expect_reset("reset after a write");
        @(negedge clk);
        rst_n = 1'b1;

        $display("reset test: reset while asleep");
        drive(1'b0, 1'b0, 1'b1, 4'h0, 16'h0000);
        @(posedge clk);
        #4 count_unknown("asleep");
        if (ready !== 1'b0 || kick !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: sleep was not entered before the reset", $time);
        end
        #1 rst_n = 1'b0;
        #4 expect_reset("reset while asleep");
        @(negedge clk);
        rst_n = 1'b1;

        $display("reset test: reset in the wake count");
        drive(1'b0, 1'b0, 1'b1, 4'h0, 16'h0000);
        drive(1'b0, 1'b0, 1'b0, 4'h0, 16'h0000);
        @(posedge clk);
        #4 count_unknown("wake edge");
        #1 rst_n = 1'b0;
        #4 expect_reset("reset in the wake count");
        @(negedge clk);
        rst_n = 1'b1;
        drive(1'b1, 1'b0, 1'b0, 4'h4, 16'h4444);
        @(posedge clk);
        #4 count_unknown("read after the last reset");
        if (access !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: the first access after reset was not accepted", $time);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "reset test: time-out");
    end

endmodule
