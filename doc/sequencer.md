# Sequencer

`wake_seq` duty-cycles the receiver chain from the 1 MHz clock. It keeps the chain asleep for `sleep_len` cycles (EN low, DIS high), then wakes it for `window_len` cycles (EN high, DIS low). Near the end of each window it strobes the StrongARM with SMP and captures the latched decision as `bit_out`. With the nominal 6 and 994 cycles a bit takes exactly 1 ms.

The logic is synthesisable SystemVerilog for sg13g2_stdcell in `rtl/wake_seq.sv`. The start-frame correlator, WAKE and the hold after a match are not built yet, so WAKE is held low and REARM is not used.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| `clk` | in | 1 MHz clock |
| `rst_n` | in | asynchronous reset, active low |
| `rearm` | in | release of the hold after a match (not used yet) |
| `dout` | in | decision from the StrongARM's SR latch |
| `window_len[3:0]` | in | window length in clock cycles |
| `sleep_len[9:0]` | in | sleep length in clock cycles |
| `en` | out | gate of the series switches, high in the window |
| `dis` | out | gate of the discharge switches, the complement of `en` |
| `smp` | out | StrongARM clock |
| `bit_out` | out | last captured decision |
| `bit_valid` | out | one-cycle pulse when `bit_out` takes a new decision |
| `wake` | out | start frame matched (held low for now) |

## Window timing

A single 10-bit counter counts the cycles of the current phase. EN and DIS come from their own flip-flops and switch on the same rising edge. The table follows one window with `window_len` = 6, taking the rising edge that raises EN as time zero.

| Time | Clock edge | Event |
|---|---|---|
| 0 us | rising | EN rises, DIS falls |
| 5.5 us | falling | SMP rises, the StrongARM starts to resolve |
| 6.0 us | rising | `dout` is captured into `bit_out` and `bit_valid` rises. EN and SMP fall and DIS rises |
| 7.0 us | rising | `bit_valid` falls |

In general SMP rises `window_len` − 0.5 cycles after EN, so the StrongARM has half a cycle to resolve before the capture. SMP is a falling-edge flip-flop gated with EN, so it falls on the rising edge that ends the window, one AND gate after EN. Its flip-flop stays set for another half cycle, but EN is already low by then. The capture flip-flop samples `dout` on the same edge that drops SMP. This is not a hold race, because the SR latch behind the StrongARM keeps `dout` after the StrongARM resets.

EN then stays low for `sleep_len` cycles, so the next window starts `window_len` + `sleep_len` cycles after the last one.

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
