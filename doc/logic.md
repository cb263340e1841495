# Histogram logic

`rtl/tdc_histogram.sv` turns the channel's thermometer code into a histogram. It samples q0 to q16, valid and ready on the falling edge of the 100 MHz reference, half a period after the stop, counts the ones in the code and adds one to the counter of that bin. There are sixteen 11-bit counters, one a bin, which stop at 2047. A synchronous clear empties them, and a 4-bit read address puts one counter on `count`. The logic has one clock, the reference, and an asynchronous active-low reset.

Counting ones, rather than looking for the transition, means that a single bubble moves a code by at most one bin. With n latches high:

| n | Result |
|---|---|
| 0 | no hit, nothing counts |
| 1 to 16 | bin n-1 counts |
| 17 | overflow, sets the `overflow` flag |

A code counts only while both `valid` and `ready` were high in its period. `valid` is q0, so a stray latch in an empty line is not taken for a hit.
The model's `decode` counts ones without looking at q0, so a period with q0 low and another latch high would be a bin there and no hit here. The model produces no such period, and the bench's vectors hold none.

We give overflow a sticky flag, not a counter of its own. An overflow hit carries no range, and the read address reaches exactly the sixteen bins.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | reference, 100 MHz |
| reset_n | input | 1 | asynchronous reset, active low; every register and output goes to 0 |
| q | input | 17 | latch k holds tap k from shortly after the stop to the next stop |
| valid | input | 1 | q0, buffered |
| ready | input | 1 | high while the loop is locked; codes count only while it is high |
| clear | input | 1 | synchronous; empties every counter and the flag, and drops the codes still in the pipeline, its own period's included |
| address | input | 4 | counter to read |
| count | output | 11 | counter at `address`, one period after the address is applied |
| overflow | output | 1 | an overflow hit has counted since the last clear |

## Registers

| Register | Bits | Edge | Contents |
|---|---|---|---|
| code, code_valid, code_ready | 17 + 2 | falling | q, valid and ready |
| held, held_counts | 17 + 1 | rising | the code again; whether it counts (valid and ready, no clear) |
| group_ones, group_counts | 3 x 3 + 1 | rising | ones in q0 to q5, q6 to q11 and q12 to q16 |
| hit, beyond, bin | 1 + 1 + 4 | rising | an in-range hit and its bin, or an overflow hit |
| counter | 16 x 11 | rising | the histogram, saturating at 2047 |
| overflow | 1 | rising | the flag |
| count | 11 | rising | the read port |

That is 241 flip-flops. A code's count (or flag) is updated on the fourth rising edge after its stop. `clear` acts on the first rising edge after it is applied, and from then on the counters hold exactly the codes of the periods that follow the clear's own period.

## Timing

The channel's latches decide within a few ns of the stop and hold their value until the next one, so the code is taken on the falling edge. The path from the falling-edge registers into the rising-edge ones is a half-cycle path. We first put the whole 17-input ones count on it, and it missed setup by 5.7 ns at the slow corner, so that path now carries no logic and the count takes two full-period stages.

`flow/constraint.sdc` holds the constraints, with no timing exception:

| Constraint | Value |
|---|---|
| Clock `ref` on clk | 10 ns, 0.15 ns transition |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| q, valid, ready | settle 3.0 ns after the rising edge at the latest, change 0.2 ns after it at the earliest |
| clear, address, reset_n | 2.0 ns and 0.2 ns after the rising edge |
| count, overflow | 2.0 ns before the next rising edge, 0 ns hold |
| Inputs driven by | sky130_fd_sc_hd__buf_2 |
| Output load | 10 fF |
| Derate | 5 % on cells and nets, early (0.95) and late (1.05) |

The q inputs thus have 2 ns to the falling edge, less the register's setup time, and the transfer into the rising-edge registers has half a period.

## Flow

`flow/run.sh` takes the RTL through the stock OpenROAD-flow-scripts flow on sky130hd (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`) with two threads, then times the routed design once more at each corner with `flow/corners.tcl`. Synthesis reads the SystemVerilog with read_slang. The flow repairs and times both Liberty corners in one run:

- slow: `sky130_fd_sc_hd__ss_n40C_1v60.lib`
- fast: `sky130_fd_sc_hd__ff_n40C_1v95.lib`

These are the kit's sky130_fd_sc_hd views at the slow and fast ends of the channel's range. The kit has no 1.62 V or 1.98 V view, so the slow one sits at 1.60 V, just below the range, and the fast one at 1.95 V. At 1.60 V the -40 C view is slower than the 100 C one. Hold is repaired to a margin of 0.1 ns. The floorplan is set by a core utilization of 40 % and a placement density of 0.6. Work and results go to `$SIGNOFF_DIR` when signoff runs the flow, and to `build/flow` otherwise.

`benches/flow.py` runs the script and reads its figures back from the flow's own files:

| Figure | Read from |
|---|---|
| setup_slack_ns, hold_slack_ns | worst of the two corners in `6_corners.rpt` (routed design, the flow's extracted SPEF and its final SDC), which must agree with the flow's own final metrics within 5 ps |
| violations | the last detailed-routing violation count in `5_2_route.log`, plus the nets that `check_antennas` finds in the final database |
| derate_pct | the smaller of the early and late derates in the SDC that the flow wrote at the end (`6_final.sdc`) |

### Results

From `signoff sim signoff/dll_tdc.toml flow` on commit b87a8bf, on this machine:

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 1.962 ns | 1.944 ns |
| Worst hold slack | 0.265 ns | 0.195 ns |

| Figure | Value |
|---|---|
| setup_slack_ns, hold_slack_ns (worst of both corners) | 1.944 ns, 0.195 ns |
| Routing violations after detailed routing | 0 |
| Antenna violations in the final design | 0 |
| derate_pct | 5 % |
| Die | 178.1 um x 178.1 um |
| Cells, without taps and fill | 1278 (241 flip-flops, 99 repair buffers, 52 clock buffers and inverters) |
| Cell area | 14,565 um2, 48 % of the core |
| Run time | 9.2 min of wall time on two threads, 14.4 min of CPU |

Setup at both corners is set by q and valid into the falling-edge registers, whose budget is fixed by the 3 ns input delay. The register-to-register paths keep 3.3 ns at the slow corner. Hold is closest on the read port (address into count) and on the reset's removal at the counters. Detailed routing and the two pin-access passes take about 7 of the 9 minutes. Three other runs of the same design took 7.2, 9.4 and 9.5 minutes as the load on the machine varied, so the flow stays close to its 10 minute budget.

## Verification

The logic bench, `benches/logic.py`, builds its test vectors from the channel model (`model/channel.py`). A line of 16 units of 312.5 ps with 3 % mismatch and latch sampling points spread by 25 ps (6 ps later for a held one) is drawn with a fixed seed, and the model's `periods` gives 12,000 periods of codes at 100 Mhit/s, which include empty periods and overflow hits. A single bubble beside the transition is then added to 10 % of the in-range hits (one latch above it reads high, or one below it reads low). The vectors follow this schedule:

| Periods | ready | What it checks |
|---|---|---|
| 50 | low | codes before lock do not count |
| 1500 | high | counts that the clear must remove |
| 1 | high | clear, with a code in the same period |
| 2000 | high | counting from zero |
| 200 | low | codes while ready is low do not count |
| 2000 | toggling every 7 periods | ready is sampled with its own code |
| 2100 | high | codes of bin 9 only, to drive that counter to 2047 |
| 1000 | high | counting goes on in the other bins, and bin 9 stays at 2047 |

The expected counts come from the model's `decode` in Python, counting a period only when ready and valid are high and honouring the clear and the saturation. The testbench (`benches/logic_tb.sv`, Icarus with `-g2012`) reads the vectors with `$readmemh`. In each period it drives q and valid to unknown 0.3 ns after the rising edge, as the latches are still deciding, and to their values 2 ns after it, 3 ns before the falling edge. It checks the overflow flag in every period against the expected flag, and at the end reads all sixteen counters through the address and prints each mismatch with its address.

The reset test runs first in the same simulation. After reset, with every input held at a known value, the address steps through all sixteen counters for 40 periods and every output bit is checked at each falling edge. Each bit that is x or z counts as one unknown output.

| Figure | Result |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |

The planted fault `tests/faults/decoder_slip.patch` maps n ones to bin n, and with it the bench reports 16 failures, one for each address. We also ran the bench on scratch copies of the RTL with other slips, none of which is kept in the project:

| Slip | failures | unknown_outputs |
|---|---|---|
| counter 5 without its reset | 0 | 33 |
| code taken on the rising edge | 1 | 0 |
| q16 left out of the count | 8792 | 0 |
| no saturation | 1 | 0 |
| ready ignored | 72 | 0 |
| clear misses the group stage | 1 | 0 |
| flag not cleared | 4 | 0 |
| read address reversed | 16 | 0 |
