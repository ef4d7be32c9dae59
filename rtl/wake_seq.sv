// Duty-cycle sequencer and start-frame correlator of the wake-up receiver.
// The chain sleeps for sleep_len clock cycles with its signal branches off and
// its outputs discharged, then wakes for window_len cycles, and the StrongARM's
// decision at the end of each window is shifted into an eight-bit correlator.
// When the last eight decisions equal START_FRAME, WAKE rises and the chain is
// held on, still strobed once a bit period, until REARM.

`timescale 1ns / 1ps
`default_nettype none

module wake_seq #(
    // First received bit in the MSB
    parameter logic [7:0] START_FRAME = 8'b1011_0010
) (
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
    logic       window;
    logic       last_cycle;
    logic       window_end;
    logic       release_hold;

    // A compare rather than an equality, so a length lowered mid-phase ends
    // the phase at once instead of wrapping the counter.
    assign last_cycle = elapsed >= (window ? window_cycles : sleep_cycles) - 10'd1;
    assign window_end = window && last_cycle;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed <= '0;
            window  <= 1'b0;
        end else if (release_hold || last_cycle) begin
            elapsed <= '0;
            window  <= !window && !release_hold;
        end else begin
            elapsed <= elapsed + 10'd1;
        end
    end

    // Correlator
    logic [6:0] received;
    logic [7:0] shifted;
    logic [2:0] bits_seen;
    logic       match;

    assign shifted = {received, dout};
    assign match   = window_end && bits_seen == 3'd7 && shifted == START_FRAME;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            received  <= '0;
            bits_seen <= '0;
        end else if (release_hold) begin
            bits_seen <= '0;
        end else if (window_end) begin
            received <= shifted[6:0];
            if (bits_seen != 3'd7)
                bits_seen <= bits_seen + 3'd1;
        end
    end

    // Hold after a match
    assign release_hold = wake && rearm;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            wake <= 1'b0;
        else if (release_hold)
            wake <= 1'b0;
        else if (match)
            wake <= 1'b1;
    end

    // Switch drives
    // EN and DIS come straight from flip-flops, so the OR of the window and the
    // hold cannot glitch the switches on the edge where one ends and the other begins.
    logic chain_on_next;

    assign chain_on_next = !release_hold && (wake || match || (window != last_cycle));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en  <= 1'b0;
            dis <= 1'b1;
        end else begin
            en  <= chain_on_next;
            dis <= !chain_on_next;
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

    // Gating with the window ends the strobe on the rising edge that closes it.
    // smp_armed stays high for another half cycle, but the window is over by then.
    assign smp = smp_armed && window;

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

endmodule

`default_nettype wire
