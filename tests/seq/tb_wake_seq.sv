// Timing, clamping and reset testbench of wake_seq

`timescale 1ns / 1ps
`default_nettype none

module tb_wake_seq;

    localparam real PERIOD = 1000.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rearm = 1'b0;
    logic       dout = 1'b0;
    logic [3:0] window_len = 4'd6;
    logic [9:0] sleep_len = 10'd994;

    wire en, dis, smp, bit_out, bit_valid, wake;

    wake_seq dut (
        .clk, .rst_n, .rearm, .dout, .window_len, .sleep_len,
        .en, .dis, .smp, .bit_out, .bit_valid, .wake
    );

    always #(PERIOD / 2) clk = !clk;

    integer failures = 0;
    integer captures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ns: %s", $time, message);
    endtask

    // Output invariants after every clock edge
    logic checking = 1'b0;
    logic en_before_edge = 1'b0;

    always @(negedge clk or negedge rst_n)
        en_before_edge <= rst_n && en;

    always @(clk) begin
        #1;
        if (^{en, dis, smp, bit_out, bit_valid, wake} === 1'bx)
            fail($sformatf("unknown output en=%b dis=%b smp=%b bit_out=%b bit_valid=%b wake=%b",
                           en, dis, smp, bit_out, bit_valid, wake));
        if (checking && rst_n) begin
            if (dis !== !en)
                fail("dis is not the complement of en");
            if (smp && !en)
                fail("smp high outside the window");
            if (wake !== 1'b0)
                fail("wake not low");
            if (clk && bit_valid !== (en_before_edge && !en))
                fail("bit_valid is not a pulse at the window end");
        end
    end

    // Comparator stand-in: the wrong decision until the strobe, the right one
    // while the strobe is high, the wrong one again after the window.
    logic expected_bit = 1'b0;

    always @(posedge en) begin
        expected_bit = $urandom % 2;
        dout = !expected_bit;
    end

    always @(posedge smp)
        dout = expected_bit;

    always @(negedge en) begin
        #1;
        if (rst_n) begin
            captures++;
            if (bit_out !== expected_bit)
                fail($sformatf("bit_out %b, expected %b", bit_out, expected_bit));
            if (bit_valid !== 1'b1)
                fail("bit_valid not high after the window");
        end
        dout = !expected_bit;
    end

    task automatic check_reset_state(input string when);
        if ({en, dis, smp, bit_out, bit_valid, wake} !== 6'b010000)
            fail($sformatf("%s: en=%b dis=%b smp=%b bit_out=%b bit_valid=%b wake=%b", when,
                           en, dis, smp, bit_out, bit_valid, wake));
    endtask

    // Reset, then release between clock edges
    task automatic restart;
        rst_n = 1'b0;
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
    endtask

    task automatic run_case(input integer window_setting, input integer sleep_setting,
                            input integer window_cycles, input integer sleep_cycles,
                            input integer windows);
        realtime released, en_rise, smp_rise, en_fall, previous_fall;
        integer  first_captures;
        string   label;

        label = $sformatf("window_len %0d sleep_len %0d", window_setting, sleep_setting);
        window_len = window_setting[3:0];
        sleep_len = sleep_setting[9:0];
        first_captures = captures;
        restart();
        released = $realtime;

        // First window after the reset
        @(posedge en);
        en_rise = $realtime;
        if (en_rise - released != (sleep_cycles - 0.75) * PERIOD)
            fail($sformatf("%s: first en %0.1f ns after reset release", label, en_rise - released));

        for (integer i = 0; i < windows; i++) begin
            if (i > 0) begin
                @(posedge en);
                en_rise = $realtime;
                if (en_rise - previous_fall != sleep_cycles * PERIOD)
                    fail($sformatf("%s: sleep lasted %0.1f ns", label, en_rise - previous_fall));
            end

            @(posedge smp);
            smp_rise = $realtime;
            if (smp_rise - en_rise != (window_cycles - 0.5) * PERIOD)
                fail($sformatf("%s: smp rose %0.1f ns after en", label, smp_rise - en_rise));

            @(negedge en);
            en_fall = $realtime;
            if (en_fall - en_rise != window_cycles * PERIOD)
                fail($sformatf("%s: en lasted %0.1f ns", label, en_fall - en_rise));
            #1;
            if (smp !== 1'b0)
                fail($sformatf("%s: smp still high after the window", label));
            previous_fall = en_fall;
        end

        @(posedge clk);
        #2;
        if (captures - first_captures != windows)
            fail($sformatf("%s: %0d captures for %0d windows", label,
                           captures - first_captures, windows));
    endtask

    initial begin
        // Reset state, before and after clock edges
        rst_n = 1'b0;
        #1;
        check_reset_state("at time zero");
        repeat (3) @(posedge clk);
        #1;
        check_reset_state("in reset");
        checking = 1'b1;

        // Nominal and short lengths
        run_case(6, 994, 6, 994, 3);
        run_case(6, 1, 6, 1, 4);
        run_case(2, 1, 2, 1, 4);
        run_case(15, 3, 15, 3, 3);
        run_case(3, 1023, 3, 1023, 2);

        // Clamped lengths
        run_case(0, 0, 2, 1, 4);
        run_case(1, 0, 2, 1, 4);
        run_case(1, 5, 2, 5, 3);

        // Reset inside a window, away from clock edges
        window_len = 4'd6;
        sleep_len = 10'd2;
        restart();
        @(posedge smp);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        check_reset_state("after reset inside a window");
        repeat (2) @(posedge clk);
        #1;
        check_reset_state("held in reset");

        if (failures == 0)
            $display("PASS tb_wake_seq (%0d windows)", captures);
        else
            $fatal(1, "tb_wake_seq: %0d failures", failures);
        $finish;
    end

    initial begin
        #20ms;
        $fatal(1, "tb_wake_seq: timeout");
    end

endmodule

`default_nettype wire
