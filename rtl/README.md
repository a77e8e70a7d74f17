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
the slip total. Eight windows (5.12 us) after lock is declared, the detector marks lock as
settled for the monitor. Once locked, a total of three slips either way drops lock and restarts
the search. The search also restarts on every valid write of N and when no lock is declared within
10 us of releasing hold. Before lock, slips never restart it.

A write of N during the bias wait is taken without a restart, because the search has not begun.
A write at any later time restarts the search, in acquisition as well as in lock.

The timeout restarts the search at most three times in a row. When the fourth attempt also
times out, the sequencer stops restarting and leaves the loop in acquisition on the last band,
with the PFD enabled and lock detection armed. A target out of range is therefore searched four
times in all and keeps out_of_range set. A declared lock, a valid write of N or reset clears
the count of attempts.

## Jitter monitor

A write of 1 to MONITOR bit 0 starts the sweep. The start is taken only in lock, and the sweep
begins no sooner than 5 us after lock is declared, because the loop's slow pole still carries
part of the last slip's error when lock is declared.

| Start written | What the monitor does |
|---|---|
| Before lock, or while the search runs | Refuses it and sets MONITOR bit 2. Nothing runs. |
| In lock, within 256 cycles (5.12 us) of lock being declared | Holds it with MONITOR bit 1 set and mon_en low, and begins the sweep when the wait ends |
| In lock, later | Begins the sweep on the next cycle |
| While a sweep runs or is held | Refuses it and sets MONITOR bit 3. The running sweep carries on. |

A sweep holds mon_en high until it ends. Every code is counted over 128 cycles, after 8
cycles for the DAC to settle. Each code bit adds delay to the reference's path into the latch
clock, and mon_q is 1 when the feedback edge arrives ahead of that clock, so the count of ones
rises with the code.

1. A binary search over the seven code bits finds the highest code whose count of ones is
   below 64.
2. From there the sweep steps down with a stride of 1, 2, 4 and so on until a code reads 0
   ones, and then bisects back to the first such code. It does the same upward for 128 ones.
3. The 16 points are spread evenly from the all-zeros code to the all-ones code. The end
   points take the plateau counts that found them (0 and 128 ones), and the 14 inner points
   are counted again. When the plateaus lie fewer than 15 codes apart, neighbouring points
   share a code.
4. Each point is calibrated with mon_cal high, counting mon_clk over 1024 cycles.

Each point is presented on the registers as soon as it is calibrated, and the sweep waits
until it is released. You poll MONITOR until bit 0 (point ready) is set, read POINT, CODE,
ONES, CAL_LOW and CAL_HIGH, and write 1 to MONITOR bit 1 to release it. Bit 0 falls on the
rising edge after the one that takes the write. After point 15 is released, STATUS reads done and busy
falls. Note that a reader that never releases a point keeps the monitor busy until lock is
lost or reset is applied.

A sweep ends early in three ways, and none of them sets done.

| Cause | STATUS | Points |
|---|---|---|
| A plateau lies past code 0 or code 127 | range_flag | None presented |
| A calibration sees no mon_clk edge for 64 cycles, or counts fewer than 64 edges in 1024 cycles | cal_error | Points presented before the failure stay valid |
| Lock falls while the sweep runs or is held (loss of lock, a write of N) | aborted | Discard every point of the sweep |

mon_en and mon_cal fall on the edge that ends the sweep. The error bits, done and the refusal
bits are sticky and are cleared by the next accepted start. Reset also clears them. STATUS
therefore never reads done for a sweep that lost lock, and a new start after relock clears
aborted.

## Clock gating

The monitor, the band search and the sequencer each run on a gated copy of ref_clk from
`clock_gate`, whose ports are clk, enable and gated_clk. The module is a latch that is
transparent while clk is low, followed by an AND, and the flow maps it onto the library's
gating cell.

| Gated clock | Runs |
|---|---|
| monitor_clk (monitor_fsm, the mon_q flip-flop, the ref side of the mon_clk counter) | On the cycle after a start is written, and while the monitor is busy |
| search_clk (band_search) | While the sequencer enables the search, and one cycle more to return to idle |
| sequencer_clk (startup_seq) | Always, except in lock, where only a write of N or a loss of lock lets one edge through |

In lock with the monitor idle, only the reset synchronizer, the lock detector, the fdiv
counter with its sampling flip-flops, and the registers are clocked. The ring runs only while
the monitor is busy, and each calibration clears its count in the settling cycles, so an
edge that arrives while the sampling is stopped is never counted.

Note that Verilator applies an asynchronous reset only on an edge of the reset, and a gated
block sees no clock edge during reset. The loop model therefore clocks the logic out of reset
once when it is built, so that its first reset is an edge.

## Registers

Addresses are 4 bits and data is 8 bits. Writes are taken on the rising edge of ref_clk while
reg_we is high, and reg_rdata follows reg_addr without a clock.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x0 | N | R/W | [4:0] N, even from 10 to 20. Other values are ignored. A valid write restarts the search. | 0x10 |
| 0x1 | MONITOR | R/W | Write: [0] 1 starts the sweep, [1] 1 releases the presented point. Read: [0] point ready, [1] start held for the lock wait, [2] start refused before lock, [3] start refused while busy. | 0x00 |
| 0x2 | STATUS | R | [0] locked, [1] searching, [2] out_of_range, [3] cal_error, [4] range_flag, [5] monitor busy, [6] monitor done, [7] monitor aborted by a loss of lock | 0x00 |
| 0x3 | BAND | R | [2:0] band code | 0x03 |
| 0x4 | SLIPS | R | [7:0] slip total in two's complement, cleared when lock is declared or the search restarts | 0x00 |
| 0x5 | RESTARTS | R | [7:0] restarts of the search, held at 255 | 0x00 |
| 0x6 | POINT | R | [3:0] index of the point presented or under way | 0x00 |
| 0x7 | CODE | R | [6:0] mon_code of the presented point, 0 when none is ready | 0x00 |
| 0x8 | ONES | R | [7:0] ones of the presented point in 128 cycles, rising with CODE across a sweep, 0 when none is ready | 0x00 |
| 0x9 | CAL_LOW | R | [7:0] calibration count of the presented point, low byte, 0 when none is ready | 0x00 |
| 0xA | CAL_HIGH | R | [7:0] calibration count of the presented point, high byte, 0 when none is ready | 0x00 |
| 0xB to 0xF | | R | Read 0 | 0x00 |

STATUS bit 1 reads 1 from the start of hold to the end of the band search. STATUS bits 3, 4,
6 and 7 and MONITOR bits 2 and 3 are cleared by the next accepted start. The calibration count
is the number of mon_clk periods (16 ring periods each) in 1024 reference cycles.

## Checks

| Command | What it runs |
|---|---|
| `make lint` | Verilator `--lint-only -Wall` on rtl/. The CMake build runs the same lint, and a warning fails the build. |
| `make reset` | `tests/reset/run`, the Icarus reset test, which prints unknown_bits and checked_bits |
| `make logic` | `build/bin/weylock-logic-bench`, the self-checking bench around the loop model, which prints PASS or FAIL for each case and then failures and cases |

The reset test reads every output and every register address in reset and five cycles after
it. unknown_bits counts each bit that is unknown or differs from its reset value, and the test
prints the name of each such bit.

The bench reads the model's typical parameters from `tests/cases/model_tt.txt`. Another set
can be given with `--parameters FILE`. For the flow's power, `--vcd FILE` writes a VCD of the
logic in case lock_n16 from reset to 20 us after lock is declared, and `--vcd-sweep FILE` one
of case monitor_sweep from reset to the end of the sweep (about 460 us, 7 MB). Both start at
reset because the flow replays their ports on the routed netlist, which has no other way into
the RTL's state. Times are in ps, and the design sits in scope `TOP.weylock_logic`.
