# Phase pick

The phase pick turns the snapshots of the eight capture flops into the sampling phase k of a read burst. It runs on clk2g and takes one snapshot per cycle. Every capture bit goes through its own two-flop synchroniser, so a bit caught mid-transition can resolve either way. We rely on the decode to drop such snapshots as bubbles rather than on any relation between the bits.

## Ports

| port | dir | width | function |
|---|---|---|---|
| clk2g | in | 1 | 2 GHz logic clock |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | one-cycle pulse from the sequencer, a read is due |
| cal | in | 1 | detector calibration, default 0 |
| hold | in | 1 | keep edge_en after the pick for the edge trim, default 0 |
| capture | in | 8 | capture flop outputs, bit i on phase i, asynchronous |
| snapshot | out | 8 | synchronised capture, for the detector calibration and the edge trim |
| edge_en | out | 1 | detector enable, high from start until done or fail |
| sel | out | 8 | one-hot phase k for the first mux (the second mux takes k+4 by wiring) |
| k | out | 3 | picked phase |
| rt_sel | out | 1 | RT_SEL_MAP[k] |
| done | out | 1 | pick made, held until the next start |
| fail | out | 1 | no pick, held until the next start |

| parameter | default | function |
|---|---|---|
| RT_SEL_MAP | 8'b0000_0000 | retime select for each k, set from the receive path's timing |
| SETTLE_SNAPSHOTS | 2 | snapshots skipped after the first one with two runs (16 UI) |
| PREAMBLE_SNAPSHOTS | 12 | snapshots in the 96 UI preamble, counted from the first one with two runs |
| ARRIVAL_SNAPSHOTS | 16 | snapshots after start without two runs before fail |
| HOLD_SNAPSHOTS | 8 | with hold, edge_en falls once this many snapshots have followed the first one with two runs |

After reset sel is 8'b0000_0001 (k = 0). On fail, sel, k and rt_sel keep their last values.

## Decode

A trailing edge is a phase i with capture[i] = 1 and capture[i+1] = 0 (circularly). A snapshot with exactly two trailing edges has two runs of ones. Any other snapshot is a bubble and is dropped. Let e1 be the lower-numbered trailing edge, e2 the other and d = e2 - e1. The snapshot is good when d is 3, 4 or 5, and then

k = (e1 + floor(d / 2) - 2) mod 8.

The mean e1 + d/2 is therefore rounded to the earlier phase when d is odd (edges 2 and 5 give a mean of 3.5, rounded to 3, so k = 1). Because e1 is the lower index, k only takes the values 7, 0, 1, 2 and 3. The pair {k, k+4} covers every sampling position, and the framing logic unwraps k against the trained bit offset.

Phases k and k+4 select the same pair of sampling clocks, so two picks are compared modulo four phases. Picks two phases apart disagree and every other pair agrees (k = 3 against k = 0 is one phase apart).

## Sequence

The snapshot taken on the start edge is the first one considered. The first snapshot with two runs (good or not) marks the arrival of the preamble. That snapshot and the next one are skipped while the line settles from idle. Each good snapshot after that is compared with every earlier good snapshot of the burst, and the first one that agrees with any of them is the pick. Its own k is used. We keep the earlier picks as a 4-bit set of k mod 4, so there is no counter stepping through phases and no list of snapshots.

| pipeline stage | clk2g edge |
|---|---|
| snapshot caught by the first synchroniser flop | L |
| second synchroniser flop | L+1 |
| decode registered (two runs, good, k) | L+2 |
| compare, sel, k, rt_sel and done written, edge_en dropped | L+3 |

With the first good snapshot on edge L and an agreeing one on L+1, sel is written on edge L+4, which is 4 cycles (2 ns) after the first good snapshot is caught. Every retake adds one cycle. Counted from the first snapshot with two runs (edge F), the earliest pick is on edge F+6 (3 ns). The last snapshot of the preamble is the one caught on F+11, so the latest pick and the preamble time-out are both on edge F+14. Without any snapshot with two runs, fail rises on edge ARRIVAL_SNAPSHOTS + 2 (edge 18) after start.

Snapshots caught while cal is high, and on the two clk2g edges after it falls, never become live, so nothing taken in calibration reaches the pick. The new inputs have default values, so benches that leave them out keep working.

A start on the edge after done or fail is safe. The `live` flag beside the synchroniser and the candidate flag are both cleared by start, so snapshots of the previous burst still in the pipeline are never used.

## Verification

The bench runs each case as a burst of snapshot lines, line i presented before edge i with start on line 0, and the next case starts on the edge after done or fail. It checks k, sel, rt_sel (with RT_SEL_MAP = 8'b1000_1010), done, fail, edge_en and the edge on which done or fail rises, and it counts cycles with X or Z on any output after reset.

```
iverilog -g2012 -Wall -o build/rtl/phase_pick_tb rtl/phase_pick.sv tb/phase_pick_tb.sv
vvp -n build/rtl/phase_pick_tb
```

| group | cases |
|---|---|
| edges 4 apart at offsets 0 to 3 | 4 |
| edges 3 and 5 apart, rounding, k wrapping to 7 | 4 |
| bubbles with one run, three runs, edges 2 and 6 apart | 1 |
| disagreement and retake, agreement within one phase, agreement with an earlier snapshot only, k 3 against k 0 | 4 |
| settling snapshots ignored, idle before the preamble | 2 |
| pick on the last preamble snapshot, preamble time-out, no preamble, restart after a time-out | 4 |
| snapshots under cal and just after it dropped, pick from the later ones | 2 |
| no X or Z after reset | 1 |

The result is `failures = 0` and `cases = 22`. We also checked that the bench catches single edits of the RTL: rounding up, no settling, agreement only on equal k mod 4, spacing limits of 2 or 6, the preamble time-out one snapshot late, and either of the two start clears removed.

Yosys (read_slang, synth) reads the module with no warnings and finds no latches.

## Replay

tb/pick_replay.sv runs the module on a file of snapshots, one line per clk2g edge, 8 characters with capture[7] first. Lines starting with `#` and blank lines are skipped. After the last line the input rests at all ones, which can let a time-out run but never makes a pick. It prints `k`, `rt_sel`, `sel_cycle` (the edge, counted from the first line, on which sel is written, or -1) and `fail` (1 when no pick was made).

```
iverilog -g2012 -o pick_replay rtl/phase_pick.sv tb/pick_replay.sv
vvp -n pick_replay +snapshots=tests/cases/snapshots_edges_2_5.txt
```

A different map is set with `-P pick_replay.RT_SEL_MAP=8'b00000010`. The example file gives k = 1 and sel_cycle = 7.

## Problems met

- `if ($isunknown({...}))` in Icarus 13 took the branch for fully known values, so the bench counted every cycle as unknown. We compare the reduction XOR with `1'bx` instead.
- Icarus 13 has no `getc` string method. The replay indexes the string (`text[i]`).
- A `break` out of the character loop on `#` did not leave the loop in Icarus, and a byte compared with `"\t"` did not match a tab. The replay sets a comment flag and compares with character codes.
- The first bench had the timed-out and picked cases one line off the preamble limit, and the bubble case passed with a spacing limit of 6. We moved the lines and added a bubble with edges 6 apart.
