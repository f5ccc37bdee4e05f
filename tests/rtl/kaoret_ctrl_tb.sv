// Controller bench

`timescale 1ns / 1ps

module kaoret_ctrl_tb;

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

    // Reference model
    logic        model_ready, model_access, model_we, model_footer, model_kick, model_load;
    logic [3:0]  model_addr;
    logic [15:0] model_din;
    int          wake_left;

    int failures = 0;
    int checks = 0;
    int seed = 20240611;

    // Coverage counters
    int reads = 0, writes = 0, sleep_entries = 0, wakes = 0;
    int ignored_asleep = 0, ignored_waking = 0, write_with_sleep = 0, sleep_in_wake = 0, idle_holds = 0;
    int data_holds = 0;

    // Count the data registers' clock edges
    int data_edges = 0;
    always @(posedge dut.data_clk) data_edges++;

    task automatic model_reset();
        model_ready = 1'b1;
        model_access = 1'b0;
        model_we = 1'b0;
        model_addr = 4'd0;
        model_din = 16'd0;
        model_load = 1'b0;
        model_footer = 1'b1;
        model_kick = 1'b0;
        wake_left = 0;
    endtask

    task automatic model_edge();
        logic taken;
        taken = model_ready && cs;
        model_access = taken;
        model_load = taken && we;
        if (!model_load && din !== model_din) data_holds++;
        if (taken) begin
            model_we = we;
            model_addr = addr;
            if (we) model_din = din;
            if (we) writes++; else reads++;
            if (we && sleep) write_with_sleep++;
        end else if (!cs) begin
            idle_holds++;
        end

        if (!model_ready && cs) begin
            if (wake_left > 0) ignored_waking++; else ignored_asleep++;
        end

        if (model_ready) begin
            if (sleep && !cs) begin
                model_ready = 1'b0;
                model_footer = 1'b0;
                model_kick = 1'b1;
                sleep_entries++;
            end
        end else if (wake_left > 0) begin
            if (sleep) sleep_in_wake++;
            wake_left--;
            if (wake_left == 0) model_ready = 1'b1;
        end else if (!sleep) begin
            model_footer = 1'b1;
            model_kick = 1'b0;
            wake_left = 2;
            wakes++;
        end
    endtask

    // Count a failure and show the first few
    task automatic fail(input string what);
        failures++;
        if (failures <= 20) $display("FAIL at %0t ns: %s", $time, what);
        if (failures == 20) $display("controller bench: further failures are counted but not shown");
    endtask

    // Compare every output with the model
    task automatic compare(input string where);
        checks++;
        if ({ready, access, we_q, addr_q, din_q, footer_en, kick} !==
            {model_ready, model_access, model_we, model_addr, model_din, model_footer, model_kick})
            fail($sformatf("%s: got ready=%b access=%b we_q=%b addr_q=%h din_q=%h footer_en=%b kick=%b, expected %b %b %b %h %h %b %b",
                           where, ready, access, we_q, addr_q, din_q, footer_en, kick,
                           model_ready, model_access, model_we, model_addr, model_din, model_footer, model_kick));
    endtask

    // Check an explicit expectation, independent of the model
    task automatic expect_state(input string what, input logic exp_ready, input logic exp_access,
                                input logic exp_footer, input logic exp_kick);
        checks++;
        if ({ready, access, footer_en, kick} !== {exp_ready, exp_access, exp_footer, exp_kick})
            fail($sformatf("%s: ready/access/footer_en/kick = %b%b%b%b, expected %b%b%b%b", what,
                           ready, access, footer_en, kick, exp_ready, exp_access, exp_footer, exp_kick));
    endtask

    task automatic expect_data(input string what, input logic exp_we, input logic [3:0] exp_addr,
                               input logic [15:0] exp_din);
        checks++;
        if ({we_q, addr_q, din_q} !== {exp_we, exp_addr, exp_din})
            fail($sformatf("%s: we_q=%b addr_q=%h din_q=%h, expected %b %h %h", what,
                           we_q, addr_q, din_q, exp_we, exp_addr, exp_din));
    endtask

    // Require one data clock edge on a write and none otherwise
    task automatic check_data_clock(input int seen);
        checks++;
        if (seen != (model_load ? 1 : 0))
            fail($sformatf("data registers saw %0d clock edges, expected %0d", seen, model_load ? 1 : 0));
    endtask

    // Apply inputs in the low phase, then take one rising edge
    task automatic cycle(input logic c, input logic w, input logic s, input logic [3:0] a, input logic [15:0] d);
        int edges_before;
        @(negedge clk);
        compare("before input change");
        cs = c;
        we = w;
        sleep = s;
        addr = a;
        din = d;
        edges_before = data_edges;
        @(posedge clk);
        model_edge();
        #2;
        compare("after rising edge");
        check_data_clock(data_edges - edges_before);
    endtask

    task automatic idle(input logic s);
        cycle(1'b0, 1'b0, s, 4'hf, 16'hffff);
    endtask

    int edges;

    initial begin
        $display("controller bench: reset values");
        model_reset();
        #1 rst_n = 1'b0;
        #2;
        expect_state("in reset", 1'b1, 1'b0, 1'b1, 1'b0);
        expect_data("in reset", 1'b0, 4'd0, 16'd0);
        @(negedge clk);
        rst_n = 1'b1;
        compare("reset released");

        $display("controller bench: write then read");
        cycle(1'b1, 1'b1, 1'b0, 4'h5, 16'ha5c3);
        expect_state("write accepted", 1'b1, 1'b1, 1'b1, 1'b0);
        expect_data("write registered", 1'b1, 4'h5, 16'ha5c3);
        cycle(1'b1, 1'b0, 1'b0, 4'h9, 16'h1234);
        expect_state("read accepted", 1'b1, 1'b1, 1'b1, 1'b0);
        expect_data("read holds the write data", 1'b0, 4'h9, 16'ha5c3);

        $display("controller bench: registers hold while idle");
        cycle(1'b0, 1'b1, 1'b0, 4'h2, 16'h0f0f);
        expect_state("idle edge", 1'b1, 1'b0, 1'b1, 1'b0);
        expect_data("idle edge holds", 1'b0, 4'h9, 16'ha5c3);
        idle(1'b0);
        expect_data("second idle edge holds", 1'b0, 4'h9, 16'ha5c3);

        $display("controller bench: sleep entry");
        idle(1'b1);
        expect_state("sleep entered", 1'b0, 1'b0, 1'b0, 1'b1);
        expect_data("sleep entry holds", 1'b0, 4'h9, 16'ha5c3);

        $display("controller bench: cs ignored while asleep");
        cycle(1'b1, 1'b1, 1'b1, 4'h3, 16'hbeef);
        expect_state("cs while asleep", 1'b0, 1'b0, 1'b0, 1'b1);
        expect_data("cs while asleep holds", 1'b0, 4'h9, 16'ha5c3);
        idle(1'b1);

        $display("controller bench: wake takes exactly two edges");
        cycle(1'b1, 1'b1, 1'b0, 4'h6, 16'h7777);
        expect_state("wake edge", 1'b0, 1'b0, 1'b1, 1'b0);
        expect_data("wake edge ignores cs", 1'b0, 4'h9, 16'ha5c3);
        cycle(1'b1, 1'b0, 1'b0, 4'h7, 16'h8888);
        expect_state("first edge after wake", 1'b0, 1'b0, 1'b1, 1'b0);
        expect_data("cs in wake count ignored", 1'b0, 4'h9, 16'ha5c3);
        cycle(1'b1, 1'b1, 1'b0, 4'h8, 16'h9999);
        expect_state("second edge after wake", 1'b1, 1'b0, 1'b1, 1'b0);
        expect_data("cs at ready edge ignored", 1'b0, 4'h9, 16'ha5c3);
        cycle(1'b1, 1'b1, 1'b0, 4'ha, 16'haaaa);
        expect_state("first access after wake", 1'b1, 1'b1, 1'b1, 1'b0);
        expect_data("first access after wake", 1'b1, 4'ha, 16'haaaa);

        $display("controller bench: write and sleep at the same edge");
        cycle(1'b1, 1'b1, 1'b1, 4'hc, 16'h5a5a);
        expect_state("write with sleep", 1'b1, 1'b1, 1'b1, 1'b0);
        expect_data("write with sleep registered", 1'b1, 4'hc, 16'h5a5a);
        idle(1'b1);
        expect_state("sleep after the write", 1'b0, 1'b0, 1'b0, 1'b1);
        expect_data("sleep after the write holds", 1'b1, 4'hc, 16'h5a5a);

        $display("controller bench: sleep held high through the wake count");
        idle(1'b0);
        expect_state("wake edge", 1'b0, 1'b0, 1'b1, 1'b0);
        idle(1'b1);
        expect_state("sleep in wake count, first edge", 1'b0, 1'b0, 1'b1, 1'b0);
        idle(1'b1);
        expect_state("sleep in wake count, second edge", 1'b1, 1'b0, 1'b1, 1'b0);
        idle(1'b1);
        expect_state("sleep again once ready", 1'b0, 1'b0, 1'b0, 1'b1);
        idle(1'b0);
        idle(1'b0);
        idle(1'b0);
        expect_state("awake again", 1'b1, 1'b0, 1'b1, 1'b0);

        $display("controller bench: back-to-back writes with sleep held");
        cycle(1'b1, 1'b1, 1'b1, 4'h1, 16'h0001);
        cycle(1'b1, 1'b1, 1'b1, 4'h2, 16'h0002);
        expect_state("second write with sleep", 1'b1, 1'b1, 1'b1, 1'b0);
        expect_data("second write with sleep", 1'b1, 4'h2, 16'h0002);
        idle(1'b1);
        expect_state("sleep after the writes", 1'b0, 1'b0, 1'b0, 1'b1);
        idle(1'b0);
        idle(1'b0);
        idle(1'b0);

        $display("controller bench: random traffic against the model");
        for (edges = 0; edges < 2000; edges++) begin
            logic c, w, s;
            c = ($random(seed) & 3) != 0;
            w = $random(seed) & 1;
            s = (edges / 40) % 3 == 1 ? ($random(seed) & 7) != 0 : ($random(seed) & 15) == 0;
            cycle(c, w, s, $random(seed), $random(seed));
        end

        // Require every case to have been seen
        if (reads == 0) fail("no read was covered");
        if (writes == 0) fail("no write was covered");
        if (sleep_entries == 0) fail("no sleep entry was covered");
        if (wakes == 0) fail("no wake was covered");
        if (ignored_asleep == 0) fail("no cs while asleep was covered");
        if (ignored_waking == 0) fail("no cs in the wake count was covered");
        if (write_with_sleep == 0) fail("no write with sleep at the same edge was covered");
        if (sleep_in_wake == 0) fail("no sleep in the wake count was covered");
        if (idle_holds == 0) fail("no idle edge was covered");
        if (data_holds == 0) fail("no read or idle edge with new data on din was covered");

        $display("controller bench: %0d checks, %0d reads, %0d writes, %0d sleep entries, %0d wakes",
                 checks, reads, writes, sleep_entries, wakes);
        $display("controller bench: %0d data clock edges, din_q held against new din %0d times", data_edges, data_holds);
        $display("controller bench: cs ignored %0d times asleep and %0d times in the wake count, %0d writes with sleep, %0d sleep requests in the wake count",
                 ignored_asleep, ignored_waking, write_with_sleep, sleep_in_wake);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #1ms;
        $display("controller bench: timed out");
        $fatal(1, "time-out");
    end

endmodule
