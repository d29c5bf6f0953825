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
