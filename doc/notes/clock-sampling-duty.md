# Sampling clock duty

The StrongARM slicers evaluate while clk_even or clk_odd is high and precharge while it is low, so each needs about half of the 125 ps period for each. A clk_duty cell behind the two phase_mux8 outputs rebuilds the sampling clocks from rising edges. It is built and measured, but not yet wired into the clock path level (see the last section).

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
