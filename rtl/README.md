# Weylock logic

The logic runs on the 50 MHz reference clock and holds the start-up sequencer, the band
search, the lock detector, the jitter monitor's sweep and a small register block. The top is
`weylock_logic`, one module a file, in a plain subset of SystemVerilog that Verilator 5,
Icarus 13 (`-g2012`) and Yosys `read_slang` all accept.

## Clocks and counting

fdiv and mon_clk each drive a free-running 8-bit Gray counter with an asynchronous reset.
The reference domain samples each counter through two flip-flops and takes the difference of
every cycle itself, so a stopped clock reads zero counts. The fdiv counter is captured on the
falling edge of ref_clk, because the fdiv edge sits within tens of picoseconds of the rising
edge in lock. The latch output mon_q is taken on the rising ref edge after its decision.

rst_n clears every flip-flop at once and is released through two flip-flops on ref_clk.
Register writes on the first two rising edges after rst_n rises are therefore ignored.

## Start-up and lock

| Step | Duration | Outputs |
|---|---|---|
| Bias wait | 2 us (100 cycles) | vco_en low, hold low, pfd_en low |
| Hold | 2 us (100 cycles) | vco_en high, hold high at the middle preset (sel 1) |
| Band search | about 9.7 us | hold high, sel and band stepped by the search |
| Acquisition | until lock, at most 10 us (500 cycles) | hold low, pfd_en high |
| Locked | until loss of lock | locked high |

The band search first runs a binary search over the three band bits at the middle preset,
counting fdiv over 32 cycles. A count above 32 means that the band is too fast, so the next
step tries a higher code. The two bands on either side of the boundary are then counted over
64 cycles with hold at the low and at the high preset, and the band whose two counts straddle
64 with the larger margin is kept. Out of range is flagged only when band 0 reads under 64 at
its fast end or band 7 reads over 64 at its slow end. Each band change is followed by 6 cycles
and each preset change by 50 cycles before the count starts.

The lock detector counts fdiv over back-to-back windows of 32 cycles and adds up each
window's count minus 32. Lock is declared after four windows with no slip, which also clears
the slip total. Once locked, a total of three slips either way drops lock and restarts the
search. The search also restarts on every valid write of N and when no lock is declared within
10 us of releasing hold. Before lock, slips never restart it.

## Jitter monitor

A write of 1 to MONITOR starts the sweep, which holds mon_en high until it is done. Every
code is counted over 128 cycles, after 8 cycles for the DAC to settle.

1. A binary search over the seven code bits finds the highest code whose count of ones is
   above 64.
2. From there the sweep steps down with a stride of 1, 2, 4 and so on until a code reads 128
   ones, and then bisects back to the first such code. It does the same upward for 0 ones.
3. The 16 points are spread evenly from the all-ones code to the all-zeros code. The end
   points keep the counts that found the plateaus, and the 14 inner points are counted again.
4. Each point is calibrated with mon_cal high, counting mon_clk over 1024 cycles.

If either plateau lies past code 0 or code 127, the sweep stops with range_flag set and
reports no points. A calibration that sees no mon_clk edge for 64 cycles, or that counts
fewer than 64 edges in 1024 cycles, stops the sweep with cal_error set. Points that were
calibrated before the failure keep their counts.

## Registers

Addresses are 4 bits and data is 8 bits. Writes are taken on the rising edge of ref_clk while
reg_we is high, and reg_rdata follows reg_addr without a clock.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | N | R/W | [4:0] N, even from 10 to 20. Other values are ignored. A valid write restarts the search. | 0x10 |
| 0x1 | MONITOR | W | [0] 1 starts the monitor sweep. Reads 0. | 0x00 |
| 0x2 | STATUS | R | [0] locked, [1] searching, [2] out_of_range, [3] cal_error, [4] range_flag, [5] monitor busy, [6] monitor done | 0x00 |
| 0x3 | BAND | R | [2:0] band code | 0x03 |
| 0x4 | SLIPS | R | [7:0] slip total in two's complement, cleared when lock is declared or the search restarts | 0x00 |
| 0x5 | RESTARTS | R | [7:0] restarts of the search, held at 255 | 0x00 |
| 0x6 | POINT | R/W | [3:0] index of the monitor point read at 0x7 to 0xA | 0x00 |
| 0x7 | CODE | R | [6:0] mon_code of the point | 0x00 |
| 0x8 | ONES | R | [7:0] ones of the point in 128 cycles | 0x00 |
| 0x9 | CAL_LOW | R | [7:0] calibration count of the point, low byte | 0x00 |
| 0xA | CAL_HIGH | R | [7:0] calibration count of the point, high byte | 0x00 |
| 0xB to 0xF | | R | Read 0 | 0x00 |

STATUS bit 1 reads 1 from the start of hold to the end of the band search. The calibration
count is the number of mon_clk periods (16 ring periods each) in 1024 reference cycles.

## Checks

| Command | What it runs |
|---|---|
| `make lint` | Verilator `--lint-only -Wall` on rtl/. The CMake build runs the same lint, and a warning fails the build. |
| `make reset` | `tests/reset/run`, the Icarus reset test, which prints unknown_bits and checked_bits |
| `make logic` | `build/bin/weylock-logic-bench`, the self-checking bench around the loop model, which prints PASS or FAIL for each case and then failures and cases |

The bench reads the model's typical parameters from `tests/cases/model_tt.txt`. Another set
can be given with `--parameters FILE`.
