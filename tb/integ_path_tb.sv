// Self-checking bench for integ_path against a cycle model

`timescale 1ns / 1ps

module integ_path_tb;

    localparam real PERIOD = 20.0;

    logic        clk;
    logic        rst_n;
    logic        enable;
    logic        load;
    logic [11:0] load_code;
    logic [3:0]  load_step;
    logic        early;
    logic [11:0] code;
    logic        saturated;

    integer passed = 0;
    integer failed = 0;

    // Reference model state
    integer model_acc;
    integer model_step;
    integer model_run;
    integer model_last;
    integer model_early;

    integ_path dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .load(load),
        .load_code(load_code),
        .load_step(load_step),
        .early(early),
        .code(code),
        .saturated(saturated)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed = passed + 1;
        end else begin
            failed = failed + 1;
            $display("FAIL at %0t: %s (code %h, acc %h, saturated %b)",
                     $time, what, code, dut.acc, saturated);
        end
    endtask

    // Icarus returns 1 from $isunknown on a concatenation even when every bit is
    // known, so reduce the bits by XOR, which gives x for any x or z.
    function automatic bit outputs_known();
        return (^{code, saturated}) !== 1'bx;
    endfunction

    // Model
    task automatic model_reset();
        model_acc = 16'h8000;
        model_step = 8;
        model_run = 0;
        model_last = -1;
        model_early = 0;
    endtask

    task automatic model_clock();
        integer delta;
        if (load) begin
            model_acc = load_code * 16;
            model_step = (load_step > 11) ? 11 : load_step;
            model_run = 0;
            model_last = -1;
        end else if (enable) begin
            if (model_last < 0) begin
                model_run = 1;
            end else if (model_early != model_last) begin
                model_step = (model_step > 0) ? model_step - 1 : 0;
                model_run = 1;
            end else if (model_run == 24) begin
                model_step = (model_step < 11) ? model_step + 1 : 11;
                model_run = 1;
            end else begin
                model_run = model_run + 1;
            end
            delta = 1 << model_step;
            if (model_early == 1)
                model_acc = (model_acc - delta < 0) ? 0 : model_acc - delta;
            else
                model_acc = (model_acc + delta > 65535) ? 65535 : model_acc + delta;
            model_last = model_early;
        end
        model_early = early;
    endtask

    task automatic compare(input string where);
        check(outputs_known(), {where, ": outputs known"});
        check(dut.acc === model_acc[15:0], {where, ": accumulator matches model"});
        check(code === model_acc[15:4], {where, ": code matches model"});
        check(saturated === (model_acc == 0 || model_acc == 65535),
              {where, ": saturated matches model"});
    endtask

    // One reference edge. Callers drive inputs after a falling edge, so the model
    // reads exactly what the flops will sample.
    task automatic tick(input string where);
        model_clock();
        @(posedge clk);
        #1;
        compare(where);
    endtask

    task automatic drive(input bit early_value, input bit enable_value);
        @(negedge clk);
        early = early_value;
        enable = enable_value;
        load = 1'b0;
    endtask

    // Load on the next edge with a given early in the capture flop's input
    task automatic load_state(input logic [11:0] value, input logic [3:0] step_log,
                              input bit early_value, input string where);
        @(negedge clk);
        load = 1'b1;
        load_code = value;
        load_step = step_log;
        early = early_value;
        tick(where);
        load = 1'b0;
    endtask

    task automatic run(input integer cycles, input bit early_value, input string where);
        repeat (cycles) begin
            drive(early_value, 1'b1);
            tick(where);
        end
    endtask

    integer index;
    integer expected;
    logic [11:0] held_code;
    logic [15:0] held_acc;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Reset with every other input unknown
        rst_n = 1'b0;
        enable = 1'bx;
        load = 1'bx;
        load_code = 12'hxxx;
        load_step = 4'hx;
        early = 1'bx;
        model_reset();
        #1;
        check(outputs_known(), "reset: outputs known with inputs unknown");
        repeat (3) @(posedge clk);
        #1;
        check(outputs_known(), "reset: outputs known after clock edges");
        check(code === 12'h800, "reset: mid code");
        check(saturated === 1'b0, "reset: not saturated");

        @(negedge clk);
        enable = 1'b0;
        load = 1'b0;
        load_code = 12'h000;
        load_step = 4'd0;
        early = 1'b0;
        rst_n = 1'b1;
        tick("release");

        // Latency and both signs at one fine code per step
        load_state(12'h800, 4'd4, 1'b0, "latency load");
        check(code === 12'h800 && dut.acc === 16'h8000, "load: code and fraction");
        run(3, 1'b0, "latency up");
        check(code === 12'h803, "up: three fine codes after three decisions");
        drive(1'b1, 1'b1);
        tick("latency first early");
        check(code === 12'h804, "decision reaches the code one cycle late");
        drive(1'b1, 1'b1);
        tick("latency applied");
        check(dut.acc === 16'h8038, "sign change: halved step applied downwards");
        run(2, 1'b1, "down");
        check(dut.acc === 16'h8028, "down: two half steps");

        // Halving to the lower bound
        load_state(12'h400, 4'd11, 1'b0, "halving load");
        for (index = 0; index < 16; index = index + 1) begin
            drive(index[0], 1'b1);
            tick("alternating");
        end
        check(dut.step_log === 4'd0, "halving stops at one accumulator LSB");
        held_acc = dut.acc;
        drive(index[0], 1'b1);
        tick("alternating at bound");
        check(dut.acc === held_acc + 16'd1 || dut.acc === held_acc - 16'd1,
              "lower bound: one LSB per decision");

        // Doubling to the upper bound
        load_state(12'h000, 4'd4, 1'b0, "doubling load");
        expected = 0;
        for (index = 0; index < 6; index = index + 1) begin
            run(24, 1'b0, "doubling");
            expected = expected + 24 * (1 << index);
            check(code === expected[11:0], "doubling: code after each run of 24");
        end
        check(dut.step_log === 4'd9, "doubling: step is 32 codes after six runs");
        run(1, 1'b0, "doubling again");
        check(code === 12'd1576, "doubling: step reaches 64 codes");
        load_state(12'h000, 4'd11, 1'b0, "bound load");
        run(24, 1'b0, "doubling at bound");
        run(1, 1'b0, "doubling past bound");
        check(code === 12'd25 * 12'd128, "upper bound: step stays 128 codes");
        check(dut.step_log === 4'd11, "upper bound: step held at 8 main codes");

        // Saturation at the top
        load_state(12'hFF0, 4'd11, 1'b0, "top load");
        run(3, 1'b0, "top");
        check(code === 12'hFFF && dut.acc === 16'hFFFF, "top: saturates at all ones");
        check(saturated === 1'b1, "top: saturated flag");
        run(13, 1'b0, "top held");
        check(dut.acc === 16'hFFFF && saturated === 1'b1, "top: no wrap");
        run(2, 1'b1, "leave top");
        check(saturated === 1'b0, "top: flag drops when leaving");

        // Saturation at the bottom
        load_state(12'h005, 4'd8, 1'b1, "bottom load");
        run(2, 1'b1, "bottom");
        check(code === 12'h000 && dut.acc === 16'h0000, "bottom: saturates at zero");
        check(saturated === 1'b1, "bottom: saturated flag");
        run(30, 1'b1, "bottom held");
        check(dut.acc === 16'h0000 && saturated === 1'b1, "bottom: no wrap");

        // Step code above the bound on load
        load_state(12'h800, 4'd15, 1'b0, "clamped load");
        check(dut.step_log === 4'd11, "load: step code clamped to 8 main codes");

        // Enable low holds state and ignores decisions
        load_state(12'h900, 4'd6, 1'b0, "enable load");
        run(5, 1'b0, "before hold");
        held_code = code;
        held_acc = dut.acc;
        for (index = 0; index < 20; index = index + 1) begin
            drive(index[1], 1'b0);
            tick("hold");
        end
        check(code === held_code && dut.acc === held_acc, "enable low: code held");
        check(dut.step_log === 4'd6, "enable low: step held");
        run(8, 1'b0, "after hold");

        // Load wins over enable low
        @(negedge clk);
        enable = 1'b0;
        load = 1'b1;
        load_code = 12'h123;
        load_step = 4'd2;
        tick("load while disabled");
        check(code === 12'h123, "load: taken with enable low");
        load = 1'b0;

        // Asynchronous reset in the middle of a cycle
        run(4, 1'b0, "before reset");
        #3;
        rst_n = 1'b0;
        #1;
        check(code === 12'h800 && saturated === 1'b0 && outputs_known(),
              "reset: asynchronous return to mid code");
        model_reset();
        @(negedge clk);
        rst_n = 1'b1;
        tick("after reset");

        // Random decisions, enables and loads against the model
        for (index = 0; index < 20000; index = index + 1) begin
            @(negedge clk);
            early = ($urandom % 100) < ((index / 500) % 2 ? 70 : 40);
            enable = ($urandom % 16) != 0;
            load = ($urandom % 400) == 0;
            load_code = $urandom;
            load_step = $urandom;
            tick("random");
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish;
    end

endmodule
