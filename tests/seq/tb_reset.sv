// Reset test of wake_seq: outputs that are ever unknown once reset is asserted

`timescale 1ns / 1ps
`default_nettype none

module tb_reset;

    localparam real PERIOD = 1000.0;
    localparam integer OUTPUTS = 6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rearm = 1'bx;
    logic       dout = 1'bx;
    logic [3:0] window_len = 'x;
    logic [9:0] sleep_len = 'x;

    wire en, dis, smp, bit_out, bit_valid, wake;

    wake_seq dut (
        .clk, .rst_n, .rearm, .dout, .window_len, .sleep_len,
        .en, .dis, .smp, .bit_out, .bit_valid, .wake
    );

    always #(PERIOD / 2) clk = !clk;

    // Unknown outputs, one bit each
    logic [OUTPUTS-1:0] unknown = '0;
    integer             checks = 0;

    function automatic logic is_unknown(input logic value);
        return value === 1'bx || value === 1'bz;
    endfunction

    task automatic sample(input string when);
        logic [OUTPUTS-1:0] now;
        now = {is_unknown(en), is_unknown(dis), is_unknown(smp),
               is_unknown(bit_out), is_unknown(bit_valid), is_unknown(wake)};
        checks++;
        if (now != '0)
            $display("unknown %s: en=%b dis=%b smp=%b bit_out=%b bit_valid=%b wake=%b",
                     when, en, dis, smp, bit_out, bit_valid, wake);
        unknown |= now;
    endtask

    // Every clock edge from the first check on
    logic sampling = 1'b0;

    always @(clk) begin
        #1;
        if (sampling)
            sample($sformatf("at %0t ps", $time));
    end

    task automatic send_bit(input logic value);
        @(posedge smp);
        dout = value;
        @(posedge bit_valid);
        #(PERIOD / 2);
    endtask

    initial begin
        // Power-up with every other input unknown. The reset falls from x at
        // time zero, which is the edge that the flip-flops' asynchronous reset sees.
        rst_n = 1'b0;
        #1;
        sample("at time zero");
        sampling = 1'b1;
        repeat (3) @(posedge clk);

        // Release between edges and run three windows
        rearm = 1'b0;
        dout = 1'b0;
        window_len = 4'd6;
        sleep_len = 10'd2;
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        repeat (24) @(posedge clk);

        // Reset inside a window
        @(posedge smp);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #1;
        sample("after reset inside a window");
        repeat (2) @(posedge clk);
        @(negedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;

        // Reset in the hold after a match
        for (integer index = 7; index >= 0; index--)
            send_bit(dut.START_FRAME[index]);
        repeat (3) @(posedge clk);
        if (wake !== 1'b1)
            $fatal(1, "tb_reset: no match before the reset in the hold");
        #(PERIOD / 8);
        rst_n = 1'b0;
        dout = 1'bx;
        rearm = 1'bx;
        #1;
        sample("after reset in the hold");
        repeat (3) @(posedge clk);

        $display("%0d checks", checks);
        $display("reset_unknown = %0d", $countones(unknown));
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "tb_reset: timeout");
    end

endmodule

`default_nettype wire
