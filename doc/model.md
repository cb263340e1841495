# Behavioural model

The model turns figures that transistor runs measure at one corner and mismatch sample into the TDC's bins, a code-density test, DNL and INL. It is plain Python with NumPy in `model/` (`channel.py` for the line and the code, `density.py` for the histogram and the figures), and every run of it starts from the model bench, `benches/model_bench.py`, which simulates the blocks through signoff's header and netlist at that corner.

## Equations

The hit is measured by the first stop after it. With tau the time from hit to stop, latch k reads 1 when

    tau > Delta + T_k - p_k(h_k) - s_k + n_k

| Term | Meaning | Source |
|---|---|---|
| Delta | start offset | the core's part, from the line deck (`start_offset_ps`) |
| T_k | tap 0 to tap k, the sum of units 1..k, T_0 = 0 | unit delays of the core (line deck) |
| p_k(h) | sampling point of latch k after its clock, for a held 0 or 1 | latch row (latch deck) |
| s_k | stop arrival at latch k against the mean | the line deck's stop skew, 0 with the capacitance-only core |
| n_k | timing noise of tap k | Gaussian, 2(k+1) stages of `jitter_stage_ps` (noise deck), summed stage by stage so the taps of one hit share their earlier stages, less one common term for the stop's two stages |

Ones are counted, so a bubble moves the code by at most one: n = 0 is no hit, n = 1 to 16 is bin n-1 and n = 17 is overflow. A latch holds its value for a period, and h_k is its code of the period before. A period without a hit reads all zeros.

The units are placed at a control voltage through the delay table: each unit becomes `table(vcn) * unit_k / mean(unit)`, so the table sets the mean bin and the line keeps its own unit-to-unit mismatch. The table is the unit delay against vcn, with vcp following vcn through the channel's bias generator, interpolated in log(delay) between the measured points. The model's own lock point is the vcn where 32 drawn DLL units span 10 ns, each unit the table's times (1 + e_j), with e_j drawn from the line's own unit sigma by the run's seed. The 16 bins are drawn there.

## Code density

Hits arrive as a Poisson process at 10 Mhit/s over every period, and only the first hit after each stop is measured, as the channel does. 20 million periods give about 57,000 counts a bin (the sign-off run of bbb2cbc). The measured density falls across the 5 ns window by exp(-r * 5 ns), about 5 %, so counts rise by about 0.3 % a bin towards bin 15 and the INL sags by about 0.1 LSB in the middle (design review M5). This pile-up is part of the figures, which are taken before any correction.

The record holds 18 counts: hits that read no latch (below bin 0), the 16 bins, and overflow. DNL_k is count_k over the mean of the 16 counts, less one, and INL_k is the running sum of DNL up to and including k. A record is refused as truncated when it does not hold 18 counts, holds a negative or fractional count, or has no hit below bin 0 or none in overflow, because the hits then did not reach past both ends of the window and an end code may be cut short. A code that no hit reached is a missing code (DNL of -1), not a truncation. A start offset that puts latch 0's threshold before the stop cuts bin 0 short in the channel itself, because a hit after a stop belongs to the next period, and such a record is refused too. In the sign-off run of 63f900f the core's part of the start offset is 70 to 175 ps and the latches' mean sampling point at most 54 ps, and none of the 34 records was refused.

## Lines drawn with a sample's spreads

One mismatch sample is one line, and the pixel array holds many channels. Ten samples a corner seldom draw the line whose large unit meets an opposed pair of latches on one bin, so each sample also draws 1000 lines from its own spreads (`drawn_dnl` in `density.py`): every unit delay is normal about the sample's mean unit with the sample sigma (n-1) of its 16 units, and every sampling point normal with the sample sigma of its 17 latches, each latch taken at the mean of its two held values. Bin k of a drawn line runs from threshold k to threshold k+1, and its DNL is its width over the mean of the 16, less one, with no hits and no noise. `dnl_drawn_lsb` is the worst |DNL| over the 1000 lines and their 16 bins; the log gives the median and 99th percentile of each line's worst and the count of lines over 0.3 LSB. The draws take the unit and latch spreads as independent and normal, and leave out the stop skew and the jitter, which the code-density test holds.

## Agreement with the transistors

A plain run trims vcn on the transistor DLL chain (34 extracted slices with the channel's load on vcn and vcp, `benches/lock_point.inc`) until 32 units span 10 ns within 5 ps. The search's points, and one more 25 mV faster where the first point was already the lock point, are the model's delay table. The core is then run at that vcn, and `agreement_pct` compares the table's unit there with the core's mean unit (design review R3). The table and the line come from different transistor runs, so a table off by a factor of two, or a core unit drawn at the wrong size, fails the 2 % row.

A sampled run finds the core's own lock control instead (16 units spanning 5 ns, `benches/core_line.sp`), and its delay table is the core's 16-unit delay over 16 at the search's points. The trim of the DLL chain takes about a minute at each corner, which would leave a sample no room inside its 1.5 minutes, and it moves neither DNL nor INL, which are ratios of bins. A sampled run prints no agreement.

## Bench figures

| Figure | Meaning |
|---|---|
| `dnl_lsb`, `inl_lsb` | worst \|DNL\| and \|INL\| of the code-density test at the model's lock point |
| `dnl_drawn_lsb` | worst whole-bin \|DNL\| of 1000 lines drawn with the sample's unit and latch spreads (the row `dnl_drawn`) |
| `agreement_pct` | model's mean bin at the trimmed vcn against the core's mean bin there (plain runs) |
| `model_bin_ps` | the table's unit at the trimmed vcn (plain runs) |
| `model_lock_vcn_v`, `model_lock_bin_ps` | the model's own lock point and its mean bin |
| `vcn_lock_v`, `vcp_lock_v` | the DLL chain's trim (plain runs) |
| `jitter_stage_ps`, `jitter_ps` | .noise estimate of one unit stage at the line's control, and over the 34 stages to the end of the range |

The core's figures (units, latches, stop) are those of doc/mismatch.md. The log also lists the table, each unit, each latch's two sampling points and each bin's DNL, INL and count.

## What the model leaves out

- Supply and substrate noise, and the reference's own jitter.
- The stop skew with wire resistance (1.0 to 1.4 ps in the core's own configuration), because the channel's configuration extracts the core with capacitance only.
- hit_ctrl's matched start and stop paths: the start offset is the core's part only, which shifts every threshold alike and moves neither DNL nor INL.
- Flicker noise and the correlation of noise between neighbouring periods. The jitter term is an estimate from .noise at the unit's switching point, since ngspice's devices are silent in transient.
- The clear after a stop (hits just after a stop are measured in the next period, as overflow at 10 ns).
