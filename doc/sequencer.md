# Sequencer

`wake_seq` duty-cycles the receiver chain from the 1 MHz clock and looks for the start frame in its decisions. It keeps the chain asleep for `sleep_len` cycles (EN low, DIS high), then wakes it for `window_len` cycles (EN high, DIS low). Near the end of each window it strobes the StrongARM with SMP, captures the latched decision as `bit_out`, and shifts it into an eight-bit correlator. With the nominal 6 and 994 cycles a bit takes exactly 1 ms.

When the last eight decisions equal the start frame, WAKE rises and the chain is held on until REARM. The logic is synthesisable SystemVerilog for sg13g2_stdcell in `rtl/wake_seq.sv`.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `clk` | in | 1 MHz clock |
| `rst_n` | in | asynchronous reset, active low |
| `rearm` | in | release of the hold after a match, sampled on rising edges |
| `dout` | in | decision from the StrongARM's SR latch |
| `window_len[3:0]` | in | window length in clock cycles |
| `sleep_len[9:0]` | in | sleep length in clock cycles |
| `en` | out | gate of the series switches, high in the window and in the hold |
| `dis` | out | gate of the discharge switches, the complement of `en` |
| `smp` | out | StrongARM clock |
| `bit_out` | out | last captured decision |
| `bit_valid` | out | one-cycle pulse when `bit_out` takes a new decision |
| `wake` | out | start frame matched; the chain is held on while it is high |

| Parameter | Default | Meaning |
|---|---|---|
| `START_FRAME` | 8'b1011_0010 | start frame, first received bit in the MSB |

## Window timing

A single 10-bit counter counts the cycles of the current phase, and a phase flip-flop says whether it is a window. EN and DIS come from their own flip-flops, which take the OR of the window and the hold, and switch on the same rising edge. The table follows one window with `window_len` = 6, taking the rising edge that raises EN as time zero.

| Time | Clock edge | Event |
|---|---|---|
| 0 us | rising | EN rises, DIS falls |
| 5.5 us | falling | SMP rises, the StrongARM starts to resolve |
| 6.0 us | rising | `dout` is captured into `bit_out` and `bit_valid` rises. EN and SMP fall and DIS rises |
| 7.0 us | rising | `bit_valid` falls |

In general SMP rises `window_len` − 0.5 cycles after EN, so the StrongARM has half a cycle to resolve before the capture. SMP is a falling-edge flip-flop gated with the phase flip-flop, so it falls on the rising edge that ends the window, one AND gate after EN. Its flip-flop stays set for another half cycle, but the window is already over by then, in the hold too. The capture flip-flop samples `dout` on the same edge that drops SMP. This is not a hold race, because the SR latch behind the StrongARM keeps `dout` after the StrongARM resets.

EN then stays low for `sleep_len` cycles, so the next window starts `window_len` + `sleep_len` cycles after the last one.

## Start frame and hold

On the edge that ends a window, the decision being captured and the seven before it, oldest in the MSB, are compared with `START_FRAME`, and the decision is then shifted into a seven-bit register. A match needs eight decisions taken since the reset or the last rearm. The register's reset contents therefore never count, and a frame that started before a rearm cannot complete after it.

On a match WAKE rises on the same rising edge as `bit_valid`, and EN stays high on that edge instead of falling. From then on EN stays high and DIS low, so the gated stages, the detector and the preamp stay on and their outputs are no longer discharged. The phase counter keeps running, so SMP still strobes the StrongARM once per bit period at the usual point, and `bit_out` and `bit_valid` go on reporting decisions. This lets a host read the bits that follow the frame, and the strobes cost only the latch's small charge. Note that these decisions come from a chain that has been on for a while, not from a fresh window, so they see no turn-on kick.

The hold ends on the first rising edge where REARM is high while WAKE is high. On that edge WAKE and EN fall, DIS rises, the phase counter restarts a full sleep, and the correlator needs eight new decisions. REARM has no effect while WAKE is low. If REARM is held high, a match gives a WAKE pulse of one clock cycle.

The default frame 1011 0010 was chosen so that no rotation of it equals the frame, and it is neither the all-zero stream of an idle channel nor the all-one stream of a steady carrier. For example, after a reset the decisions 0, 0, 1, 0, 1, 1, 0, 0, 1, 0 give WAKE on the tenth, and 0, 1, 1, 0, 0, 1, 0, 1 (the frame shifted by one bit) give none.

## Reset and start-up

While `rst_n` is low the outputs are as follows.

| Output | Reset value |
|---|---|
| `en` | 0 |
| `dis` | 1 |
| `smp` | 0 |
| `bit_out` | 0 |
| `bit_valid` | 0 |
| `wake` | 0 |

After the release the sequencer begins with a sleep. The cycle in which `rst_n` rises counts as the first sleep cycle, so EN first rises on the `sleep_len`-th rising edge after the release. A testbench should drive `rst_n` low from time zero and release it away from a rising clock edge.

## Lengths

The lengths are read from the pins on every cycle. Illegal values are clamped rather than passed through.

| Setting | Length used |
|---|---|
| `window_len` = 0 or 1 | 2 cycles |
| `sleep_len` = 0 | 1 cycle |
| any other value | the value itself |

A phase ends when its cycle count reaches the length. The count is compared with "greater or equal", so a length lowered during a phase ends that phase on the next rising edge rather than wrapping the counter.

## d_cosim wrapper

`rtl/wake_seq_cosim.sv` wraps `wake_seq` for ngspice's d_cosim model running Icarus. It has one input vector and one output vector, and it carries a 1 ns / 1 ps timescale. `make rtl` compiles it into `build/wake_seq_cosim.vvp`. The Icarus shim hands each vector over MSB first, so the wrapper declares ascending ranges and connection *n* of the d_cosim instance is bit *n* of the vector. Multi-bit fields are listed MSB first.

| Input position | Signal |
|---|---|
| 0 | `clk` |
| 1 | `rst_n` |
| 2 | `rearm` |
| 3 | `dout` |
| 4 to 7 | `window_len[3]` to `window_len[0]` |
| 8 to 17 | `sleep_len[9]` to `sleep_len[0]` |

| Output position | Signal |
|---|---|
| 0 | `en` |
| 1 | `dis` |
| 2 | `smp` |
| 3 | `bit_out` |
| 4 | `bit_valid` |
| 5 | `wake` |

In a deck run by `signoff` the vvp file is named through `$ROOT`. The lengths are digital constants from a pull-up and a pull-down. The lines below set 6 and 994 cycles (994 is 1111100010 in binary).

```spice
.model wake_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq_cosim.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model logic_high d_pullup
.model logic_low d_pulldown

Ahigh high logic_high
Alow low logic_low
Ain_bridge [clk_analog rst_n_analog rearm_analog dout_analog] [clk rst_n rearm dout] logic_in
Asequencer [clk rst_n rearm dout low high high low high high high high high low low low high low]
+ [en dis smp bit_out bit_valid wake] wake_seq_model
Aout_bridge [en dis smp] [en_logic dis_logic smp_logic] logic_out
```

The clock and DOUT reach `logic_in` through kit buffers (sg13g2_buf_1), and `en_logic`, `dis_logic` and `smp_logic` drive the switches and the latch clock through kit buffers (sg13g2_buf_4 for EN and DIS, sg13g2_buf_2 for SMP). The bridges' 1 ns edges are sharpened by the buffers.

## Tests

`make test-seq` runs three checks in a few seconds and fails on any error.

| Check | What it shows |
|---|---|
| Yosys | `read_slang` and `synth` accept the RTL and infer no latch |
| `tests/seq/tb_wake_seq.sv` (Icarus) | exact timing of EN, SMP, DIS and the sleep at 6/994, 6/1, 2/1, 15/3 and 3/1023 cycles, clamping of `window_len` 0 and 1 and `sleep_len` 0, capture of `dout` only while SMP is high, the `bit_valid` pulse, and the reset state with no X or Z on any output, including an asynchronous reset inside a window |
| `tests/seq/cosim.sp` (ngspice) | the wrapper in d_cosim at tt with kit buffers on the clock, DOUT, EN, DIS and SMP, at 6 and 1 cycles |

The ngspice deck loads the kit's models and its own OSDI modules, and it must be run from the project root, where the relative path to the vvp file holds. It prints one `PASS` or `FAIL` line per check. SMP must rise 5.5 us after EN within 20 ns, EN must last 6 us and repeat every 7 us within 20 ns, SMP must fall within 20 ns of EN, DIS must be the complement of EN in level and within 20 ns at each edge, and `bit_out` must follow DOUT. At tt the deck measures 5.49987 us, 5.99994 us and 7.0000 us, and the EN and DIS edges stay within 0.1 ns of each other.

### Logic bench

The bench `seqbench` of `signoff/wake.toml` runs `tests/seq/seqbench.py`. It prints `failures = N` from the cocotb tests in `tests/seq/wake_bench.py` and `reset_unknown = N` from `tests/seq/tb_reset.sv`, both on Icarus, and the specification's logic rows require 0 for both. It takes under 10 s of CPU. A missing simulator or model, a build error, a crash or a missing or unreadable cocotb results file stops the script with a non-zero exit and no figure, and a test that timed out, was skipped or did not run counts as failed (25 tests are expected).

The cocotb tests feed decisions from the link model (the model's `received_bits` with its recorded tt parameters) into `dout`. Each bit is driven from the rising edge of SMP until the capture and its complement at every other time, so a capture off the strobe shows up as a wrong `bit_out`. Every test restarts from a reset, uses a fixed seed, and checks at every falling clock edge that DIS is the complement of EN, that SMP is high only in a window, and that EN is high whenever WAKE is.

| Test | Level | What it shows |
|---|---|---|
| `full_frame_wakes` | −60 dBm | at 6/994 cycles, eight zeros, the frame and two more bits: WAKE rises on the frame's last bit and stays |
| `one_wrong_bit` (8 cases) | −60 dBm | the frame with each bit inverted in turn gives no WAKE |
| `shifted_frame` (7 cases) | −60 dBm | each rotation of the frame gives no WAKE |
| `hold_until_rearm` | −60 dBm | WAKE, EN high and DIS low through five more bits with `bit_out` still following `dout`; REARM drops WAKE and EN on its edge and a full sleep follows; seven frame bits after it give no WAKE, because the fill restarts, and the whole frame gives WAKE again |
| `noisy_frames` | about −81 dBm | 40 frames behind four idle bits each, REARM after every WAKE: WAKE follows a reference correlator run on the model's decisions bit by bit, and some but not all frames are lost |
| `window_clamp` (4 cases) | −60 dBm | `window_len` 0, 1, 2 and 3 give windows of 2, 2, 2 and 3 cycles with SMP half a cycle before the end |
| `sleep_clamp` (3 cases) | −60 dBm | `sleep_len` 0, 1 and 2 give sleeps of 1, 1 and 2 cycles |

At −60 dBm, the specification's level, the model's error probabilities with the recorded parameters are below 1e-40, and the tests first check that both are under 1e-6 and that the decisions equal the bits sent. The noisy test searches the level at which the model's mean bit error is 0.15 (−81.4 dBm with the recorded parameters), because the error falls by orders of magnitude within a few dB. There 8 of the 40 frames wake the sequencer with the fixed seed (`signoff sim signoff/wake.toml seqbench --corner tt`). The test still requires the mean error to be above 0.02 at the searched level and some, but not all, frames to be lost.

The reset test holds `rst_n` low from time zero with REARM, DOUT and the lengths unknown, then releases it and runs three windows, resets inside a window, and resets again in the hold after a match, with DOUT and REARM unknown again. It looks at the six outputs 1 ns after every clock edge and after each reset, and counts the outputs that were ever x or z. Note that `rst_n` must fall from x at time zero, because that edge is what the flip-flops' asynchronous reset sees in simulation.

The planted fault `tests/faults/correlator_seven.patch` makes the correlator compare only the last seven frame bits. `one_wrong_bit` with the first bit inverted then raises WAKE, and the `logic_bench` row fails.
