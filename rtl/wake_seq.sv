// Duty-cycle sequencer of the wake-up receiver. The chain sleeps for
// sleep_len clock cycles with its signal branches off and its outputs
// discharged, then wakes for window_len cycles. The StrongARM is strobed on
// the falling edge in the last cycle of the window, and its latched decision
// is captured on the rising edge that ends the window, where EN also falls.

`timescale 1ns / 1ps
`default_nettype none

module wake_seq (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       rearm,
    input  wire       dout,
    input  wire [3:0] window_len,
    input  wire [9:0] sleep_len,
    output logic      en,
    output logic      dis,
    output logic      smp,
    output logic      bit_out,
    output logic      bit_valid,
    output logic      wake
);

    // Clamped lengths
    logic [9:0] window_cycles;
    logic [9:0] sleep_cycles;

    assign window_cycles = (window_len < 4'd2) ? 10'd2 : {6'd0, window_len};
    assign sleep_cycles  = (sleep_len == 10'd0) ? 10'd1 : sleep_len;

    // Phase counter
    logic [9:0] elapsed;
    logic       last_cycle;
    logic       window_end;

    // A compare rather than an equality, so a length lowered mid-phase ends
    // the phase at once instead of wrapping the counter.
    assign last_cycle = elapsed >= (en ? window_cycles : sleep_cycles) - 10'd1;
    assign window_end = en && last_cycle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed <= '0;
            en      <= 1'b0;
            dis     <= 1'b1;
        end else if (last_cycle) begin
            elapsed <= '0;
            en      <= !en;
            dis     <= en;
        end else begin
            elapsed <= elapsed + 10'd1;
        end
    end

    // Sample strobe
    logic smp_armed;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            smp_armed <= 1'b0;
        else
            smp_armed <= window_end;
    end

    // Gating with EN ends the strobe on the rising edge that closes the
    // window. smp_armed stays high for another half cycle but EN is low by then.
    assign smp = smp_armed && en;

    // Decision capture
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bit_out   <= 1'b0;
            bit_valid <= 1'b0;
        end else begin
            bit_valid <= window_end;
            if (window_end)
                bit_out <= dout;
        end
    end

    assign wake = 1'b0;

endmodule

`default_nettype wire
