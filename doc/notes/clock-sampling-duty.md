# Sampling clock duty

The StrongARM slicers evaluate while clk_even or clk_odd is high and precharge while it is low, so each needs about half of the 125 ps period for each. A clk_duty cell behind the two phase_mux8 outputs rebuilds the sampling clocks from rising edges. It is wired into the clock path level, with two matching stages in every capture delay and the receive handover table moved to follow it (see the last section).

## Failure

clk_even and clk_odd were the phase_mux8 outputs themselves. They were high for 75 ps of each period at tt and 91 ps at ss, which left the slicers 34 ps to precharge at ss. The blended phases are high for 56 percent at tt and 64 to 67 percent at ss, because the blenders' slow nodes rise more slowly than they fall. The mux adds 4 to 9 percent more, because its shared node is pulled up through a 16-fin PMOS stack against the drains of all eight branches.

## Cause

Only the rising edges of the phases are placed by the blenders. Their falling edges, and with them the duty of every muxed phase, move with the ratio of PMOS to NMOS strength, so no sizing of the blenders or of the mux holds the duty at every corner.

## Fix

clk_duty (ports a b out vdd vss) sets its output on the rising edge of a and clears it on the rising edge of b. Two instances sit behind the muxes, one with a = ph k and b = ph k+4 for clk_even, one the other way round for clk_odd, so each sampling clock has its own identical path.

- The set edge passes an always-on pass gate and a 14-fin NMOS stack, and the clear edge an inverter and a 20-fin PMOS stack, into one node (xn) that drives the 20/22-fin output inverter. The pass gate matches the inverter's delay, so both edges of the output see one gate and one stack.
- Each stack has a window device at the rail. It closes a few inverter delays after its own edge, so set and clear never overlap while both muxed phases are high, and it opens again a few inverter delays after its phase falls. The window inverters are skewed (3 fins for the edge that opens, 1 for the edge that closes) so that the window opens again within the 30 ps that a muxed phase stays low at ss.
- A pair of 1-fin inverters holds xn between the windows.

phase_mux8 is unchanged, so each phase keeps its load and the blenders, clk_pair and cap_delay see the same phases as before.

## Attempts that were not kept

- Two 8-fin select trees in each mux (ph k and ph k+4) behind a latch. The shared node rose through the 8-fin stack in about 30 ps at ss with doubled wire loads, so the windows did not open again between edges and clk_even stayed high. The plan also asks for mux devices of 16 fins.
- clk_in_buf on each mux output for a matched true and complement, a second clk_in_buf as the window, clk_pair as the latch and clk_drv as the drivers. The mux delay grew to 79 ps at ss with doubled wire loads and the duty was still 55 to 64 percent, because the windows closed before clk_pair had switched.
- clk_duty with 3-stage windows of 1 and 2-fin inverters. The clear window took about 30 ps to open again after a muxed phase fell, longer than that phase stayed low at ss, and clk_even came out at 57 percent.
- clk_duty with a 16/16 output inverter and a 12-fin PMOS stack. The falling edge into the slicers' 101 NMOS fins was 8 to 10 ps slower than the rising one at every corner (duty 53 to 57 percent). The clearing stack went to 20 fins and the output NMOS to 22.

## Cost

The delay from ph k to clk_even grows by two gate delays, 15.5 ps at tt, 21.0 ps at ss and 12.2 ps at ff against the first sampling clocks with the same loads. The clock path gains 52 transistors and 0.006 pJ/bit at tt (0.111 to 0.117, clkpath_tb at tt). The clock path note gives the figures at every corner and wire load.

## Not adopted in the slice

clk_duty adds two gate stages between ph k and the slicers' clock pins: the delay from ph k to clk_even grows by 15.5, 21.0 and 12.2 ps at tt, ss and ff (clock testbench, wire_scale 1). The capture delay copies that path, and it was retargeted in parallel against the mux outputs alone. The read at ss with clk_duty and the old capture delay picked -0.419 UI off the eye centre with -0.13 mV of margin (`signoff sim signoff/wakeful_dq.toml read --corner ss`, 2513 CPU s). The clock path level therefore still takes clk_even and clk_odd straight from phase_mux8, and the cell stays in cells/ with its testbench figures above. Wiring it in needs the capture delay retargeted by the same 12 to 21 ps and the reads run again at every corner. The ten-point duty table in the clock path note was measured with clk_duty wired in.

## Second attempt: wired, with a matched capture delay

We wired both clk_duty cells behind the muxes and gave every cap_delay two 1-fin slvt inverters with gate loads of 2 and 3 fins ahead of its output inverter, so that the capture clocks gain the delay that the sampling clocks gain. rvt stages of the same delay scaled too steeply at ss and ssc (3.2 and 3.7 ps over the tt tracking). Figures are from schematic transistors on that change, wire scale 1 unless stated.

| figure | tt | ss | ff |
|---|---|---|---|
| ph k to clk_even (ps, clock testbench) | 39.1 | 50.7 | 30.6 |
| capture delay tracking (ps, capture delay testbench) | +2.41 | +3.68 | +2.48 |

clk_even and clk_odd were high for 48.0 to 50.1 percent of the period at all ten points of the clock testbench.

- The read at tt (`signoff sim signoff/wakeful_dq.toml read --corner tt -j 1`, 2008 CPU s) carried every bit, picked k = 0 instead of 1, and gave +0.229 UI, a margin of 61.0 mV against 64.2 mV, agreement 0.3 percent and 0.095 pJ/bit.
- clk_even now lands about 15 ps later against ph0o, and the handover table no longer fits it. rxclk at tt (739 CPU s) carried 256 of 256 bits, but its window fell from 32.2 to 17.7 ps at k = 1 and 5, where the other rt_sel gives 34.9 ps (rt_sel_rule_mismatches = 2). rxclk at ss (931 CPU s) lost one bit at k = 1 (retime margin 10.9 ps against 39.2 ps for the other rt_sel, and 10.7 against 39.3 ps at k = 5).
- The read at ss stopped with no pick within the preamble, for the calibration fault of the calibration edge note.

The change is therefore not in the level. Taking it needs the handover table to follow: by the measured windows at tt and ss, k = 1 to 4 on rt_sel = 1 and the others on rt_sel = 0 (RT_SEL_MAP 0001_1110), with the stream latency of k = 1 moved to match, then rxclk at every corner, the logic and model benches and the reads again.

## In the level

We wired both clk_duty cells behind the muxes again (clk_even from a = ph k and b = ph k+4, clk_odd the other way round) and moved the handover table to follow them. Every cap_delay has two 1-fin slvt inverters ahead of its output inverter. Each drives a gate load of 3 PMOS and 3 NMOS fins tied to their rails, plus the next stage and the local wire. Figures are from schematic transistors on commit 4672fa8, wire scale 1 unless stated.

The capture delay testbench now carries clk_duty on its sampling clock path (both muxes, with phase k+4 from its own blender on the odd mux, and the slicers' clock fins on clk_odd as well), so its mux delay column is the delay from phase k to clk_even through clk_duty. Runs: `tools/blocksim benches/blocks/capdelay_tb.sp CORNER`, about 81 s of one core at tt.

| figure | tt | ss | ff |
|---|---|---|---|
| ph k to clk_even (ps, capture delay testbench) | 39.1 | 50.5 | 30.6 |
| T_EDGE (ps) | 55.2 | 75.4 | 44.3 |
| capture delay after phase k (ps) | 104.5 | 137.8 | 84.8 |
| tracking (ps) | +2.39 | +4.10 | +2.10 |
| tracking without the matching stages (ps) | -12.70 | -16.27 | -9.99 |
| one cap_delay (uW) | 37.4 | 32.2 | 45.8 |

The two stages add 15.1, 20.4 and 12.1 ps at tt, ss and ff, against the 15.5, 21.0 and 12.2 ps that clk_duty adds to the sampling clocks. Gate loads of 2 and 3 fins on each side gave 13.9, 18.9 and 11.1 ps (+1.23, +2.62 and +1.08 ps of tracking), and a 2-fin and a 3-fin NMOS alone gave +11.3 ps at tt, so both loads went to 3 fins. The tracking stays within 1.7 ps of its tt figure over the three corners, against 1.9 ps for the chain before clk_duty (capture delay retarget note). ssc, ffh, crossed passives and doubled wire loads were not run on this testbench.

The clock testbench (`WIRE_SCALE=1 tools/blocksim benches/blocks/clkpath_tb.sp CORNER`, 166 to 191 s each) gives clk_even and clk_odd 48.7 to 49.5 percent duty at k = 2 and 5 at tt, ss and ff, and a delay from ph k to clk_even of 39.1, 50.7 and 30.6 ps (clock path note, third table). The other seven points (ssc and ffh, and all five corners with `WIRE_SCALE=2`, 98 to 113 s each) were run on the same cells. Over the ten points clk_even and clk_odd are high for 48.0 to 50.1 percent of the period at k = 2 and 5, the worst being ssc with doubled wire loads (48.0 and 50.1 percent, error 1.98), and ph k to clk_even is 53.5 ps at ss with doubled wire loads. Every run still exits with errors at the stale delay7 measure after printing these figures.

clk_even now lands about 15.5 ps later against ph0o, very nearly one phase step, so every θ of the rt_sel rule moves up by one k. The handover table moved with it: k = 1 to 4 take rt_sel = 1 (RT_SEL_MAP 0001_1110), and k = 1 hands over on ph4o like k = 2 to 4, so its stream latency went from 17 to 25 quarter UI and the latency step now sits between k = 0 and k = 1 (receive path note). Runs: `signoff sim signoff/wakeful_dq.toml rxclk --corner C -j 1`.

| figure | tt | ss | ff | ss, doubled wire loads | ff, doubled wire loads |
|---|---|---|---|---|---|
| bit errors at the table's latency, all k | 0 of 256 | 0 of 256 | 0 of 256 | stopped | 0 of 256 |
| rt_sel_rule_mismatches | 0 | 0 | 0 | stopped | 0 |
| handover margin, worst k (ps) | 33.6 (k = 0) | 25.7 (k = 0) | 31.1 (k = 1) | stopped | 32.5 (k = 1) |
| table's setting against the other at k = 1 (ps) | 34.9, 17.7 | 39.1, 10.9 | 31.1, 23.4 | stopped | 32.5, 20.5 |
| table's setting against the other at k = 5 (ps) | 35.1, 17.6 | 39.3, 10.7 | 31.3, 23.3 | stopped | 32.7, 20.4 |
| θ at k = 0 to 7 (ps) | 4, 20, 35, 51, 67, 83, 98, 113 | 1, 16, 32, 47, 63, 78, 95, 110 | 4, 20, 35, 52, 67, 83, 98, 114 | stopped | 3, 19, 34, 51, 66, 82, 97, 113 |
| phase spacing error (ps) | 0.49 | 0.53 | 1.34 | stopped | 1.03 |
| CPU (s) | 1074 | 956 | 1971 | 659 | 1121 |

rxclk at ss with doubled wire loads stopped with 'no clock edge lies between two data crossings' ("stopped" above). clk_duty holds its duty there: clk_even was high for 62.1 ps and clk_odd for 61.6 ps in the clock run, and clk_even for 58.3 to 63.1 ps in the receive run. But the caught streams even_2ui and odd_2ui crossed mid-supply only 37 and 25 times in 23 ns, against 67 and 67 at ss with the slice's own wire loads, so for at least one k a stream holds still through a whole segment. Which stage drops the data (slicer, DFE loop or catch flop) was not traced, because the run saves no node inside the receive path before the caught streams. The DFE loop took 44.5 ps at ss against its 45 ps budget with the slice's wire loads (receive path note), which makes it the first suspect.

rxclk at ss with doubled wire loads was also run once on the levels and benches of commit 2a17049, the level before this change, where clk_even and clk_odd are the mux outputs. Its clock run had clk_even high for 94.9 ps and clk_odd for 95.8 ps of the 125 ps period, in the receive run clk_even was high for 96.5 to 124.9 ps, the caught streams even_2ui and odd_2ui crossed mid-supply only 6 and 10 times in 23 ns, and the bench stopped with 'no clock edge lies between two data crossings' (718 CPU s). So without clk_duty the receive path carries no data at that point, where the slicers' clock is low for only 0 to 28 ps of each period. The slicer nodes were not saved in that run.

At ss, k = 0 and k = 4 sit near a boundary of the rule (25.7 against 23.9 ps and 25.8 against 24.0 ps), so either setting carries them there. At ff the run stalled at the 2 ps step cap (timestep too small at ck0, 7.1 ns) and finished at 1.5 ps, which is most of its CPU.

The logic and the model were run on the new table (`signoff sim signoff/wakeful_dq.toml logic`, 115 CPU s, and `model --corner tt`), and the module testbenches with `make rtl-test` (frame_tb 341 cases, phase_pick_tb 22, no failures).

| figure | tt |
|---|---|
| logic bench failures, of 536 cases | 0 |
| bursts whose pick passes, of 1000 | 1000 |
| misframed and lost lane bursts, of 8000 | 0 and 0 |
| margin_mv, matched pass (mV) | 46.9 |
| margin_jitter_mv, with jitter and noise (mV) | -9.0 |
| estimated error rate, log10 | -4.59 |
| picked k, trained vref offset (mV) | 3, -4.9 |
| CPU (s) | 301 |

The read lanes (`signoff sim signoff/wakeful_dq.toml read --corner C --at wire_scale=1 -j 1`) gave:

| figure | tt | ff |
|---|---|---|
| bit errors, of 127 | 0 | 0 |
| picked k | 0 | 1 |
| pick offset, worst over five arrivals (UI) | +0.255 | +0.183 |
| offsets at the five arrivals (UI) | +0.113, +0.055, +0.255, +0.205, +0.155 | +0.049, -0.004, +0.183, +0.133, +0.083 |
| vertical margin (mV) | 54.5 | 66.3 |
| model margin, agreement | 52.0 mV, 4.6 percent | 70.3 mV, 6.0 percent |
| read energy (pJ/bit) | 0.095 | 0.120 |
| CPU (s) | 1824 | 1964 |

The model at ff (`model --corner ff`, 233 CPU s) picked 1000 of 1000 bursts with 2 of 8000 lane bursts misframed and none lost, margin_mv 66.8, margin_jitter_mv -4.5, an estimated error rate of 10^-6.16, k = 2 and a trained vref 1.5 mV off.

The read at ss and the reads with doubled wire loads were not run on this commit. The model's margin_mv at tt is 46.9 mV against 60.5 mV in the sign-off run of commit d359b39, and the read margin at tt 54.5 mV against 59.7 mV there. The two were not compared on one commit, so how much of the move belongs to clk_duty is not known.

## Slow-cold read after clk_duty

In the CI run of commit e1b5869 (`bash .ci/run` on a clean clone, the slow-cold configuration) the read at ssc made no pick within the preamble. The logic trained on the model at ssc failed the detector calibration on seven of eight lanes (det_fail_lanes = 7, det_code 0 on those lanes and 10 on lane 2), so the lane ran with det_code 0 and saw snapshots of 11111111. The read at ssc had carried every bit on the edge line fix alone (commit d3503fd, edge line at ss note), and clk_duty came into the level after it, so clk_duty is the likely cause, but no run has shown which part of the calibration it moves.

From that run's characterised parameters (schematic transistors at ssc), the calibration pulses run from 10.7 ps at det_code 3 to 38.1 ps at det_code 14, as at the other corners, and cal_delay is 46.5 ps. clk_even of k = 3 sits 3.8 ps after the period's start and capture clock 5 3.3 ps after it, which puts both on the wrap of the period, as the clk_even position wrap row describes for k = 3 at tt before clk_duty. That is the first suspect.

The trace in the capture pulse window note found how the calibration failed, and it did not need the wrap. The calibration edge at ssc lands 1.5 to 3.7 ps after a capture sample on every k, and the model's step window caught that sample in some snapshots only, so the counts fell from two to one as the code rose. With the pulse window the model's calibration passes on every lane at ssc, but the read still makes no pick, now because the code kept is long enough to merge the line's close pulses.
