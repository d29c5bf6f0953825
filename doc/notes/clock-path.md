# Clock path

## Design

Two clk_in_buf cells turn the bench clocks ck0 and ck90 into the quadrature set p0, p4 and p2, p6. The true output goes through two inverters and the complement through an always-on pass gate and one inverter, and a pair of minimum keepers pulls the two internal nodes into line. The input inverter is 5/4 fins (PMOS/NMOS), because at 2/2 the stronger NMOS stretched the high time of p0 to 63.5 ps and p4 landed 1.6 ps late.

Eight phase_blend cells make ph0 to ph7. Every blender has the same path: a 2-fin slew shaper on each input, two shorted blend inverters, and two sharpening inverters. The slow nodes are loaded by 40-fin NMOS and PMOS gate loads instead of a capacitor, so that their edge tracks the devices and does not also move with cap_scale. The blend inverters are 3/2 fins. With equal fins the contention level on the shorted node sat below mid-supply and every blended phase landed 0.7 ps late.

Two phase_mux8 cells select ph k and ph k+4. Each branch is a clocked inverter of 16-fin devices, with the clock devices at the rails and the select devices next to the shared node, so that idle branches toggle only their own stack nodes. The odd mux takes the phases rotated by four, so one one-hot select gives ph k and ph k+4.

The muxed phases are high for 56 to 75 percent of a period, which leaves the slicers too little time to precharge (see the note on sampling clock duty). A clk_duty cell behind each mux therefore rebuilds its sampling clock from rising edges. clk_even is set by ph k from the even mux and cleared by ph k+4 from the odd mux, and clk_odd the other way round, so both sampling clocks have the same path. clk_duty lengthens the path from ph k to the slicers by 12 to 21 ps, and every cap_delay carries two matching stages for it (see Capture delay).

Every phase carries the same load: two mux inputs, one cap_delay, and one clk_in_buf. The buffers on ph0, ph2, ph4 and ph6 feed clk_pair, and the other four are load-matching dummies.

## Serialiser and retime clocks

The blended phases are high for about 56 percent of a period at tt, because the slow nodes of the blenders rise more slowly than they fall. Only rising edges of the sampling and capture clocks are used, so this does no harm there. ser_final switches on both edges of ph0o and ph4o, however, so a true and complement pair taken from ph0 would pass the distortion on to the transmitted bits (about 6 ps).

clk_pair therefore builds ph0o and ph4o from rising edges only. Its output out is pulled up through two PMOS in series while ph0 is high and ph2 is still low, and pulled down through two NMOS while ph4 is high and ph6 is still low. outb is the mirror image, and a pair of 1-fin cross-coupled inverters holds both between the two 31 ps windows. The start devices sit next to the output and the stop devices at the rail. The gates are driven by the true and complement outputs of the clk_in_buf on each of the four phases, so out and outb switch together within the buffers' complement skew. The PMOS have 5 fins against 4 for the NMOS, so that both edges of the pair take the same time.

Each of pair and pair_b drives a clk_drv (4/4 then 16/16 fins) that gives ph0o and ph4o. The two nets must carry the same load, so ph4o holds a divider with its reset held low as a dummy for the divider on ph0o.

| net | loads in the slice | clock pin fins (P/N) | driver |
|---|---|---|---|
| ph0o | ser_final clk, 2 receive flops, clk4g divider, 4 retime flops | 8/5 + 10/10 + 25/25 | clk_drv |
| ph4o | ser_final clkb, 6 receive flops, dummy divider | 6/7 + 30/30 + 5/5 | clk_drv |
| clk4g | 2 ser2, 8 receive flops | 54/54 | clk_drv |
| clk2g | 4 ser2, 8 receive flops, logic | 71/71 | clk_drv |
| clk1g | logic | 3/3 | clk_drv |
| clk_even | 2 slicers, 1 catch flop, the edge path's calibration input | 45/101 + 2/2 slvt | clk_duty |
| clk_odd | 2 slicers, 1 catch flop | 45/101 | clk_duty |
| capclk0 to capclk7 | capture_ff | 4/2 | cap_delay |

The loads in the clock path testbench are these clock pins, each group modelled as one inverter with the group's PMOS and NMOS fins written out, plus the slice's wire load on every clock net. The fins are not given as m on the sink, because ngspice leaves OSDI transistors at one under m on a subcircuit instance (see the note on clock loads written as m). The receive flops on ph0o and ph4o are real retime_ff cells, because the balance of the ser_final pair depends on their exact load.

## Capture delay

cap_delay is now a chain of transistors clocked from the next phase, retargeted to the rebuilt edge path (capture delay retarget note). The first lane's resistor and capacitor chain, and the targets set for it, are described there. Ahead of its output inverter the chain has two 1-fin slvt inverters, each loaded by a 3-fin gate pair, which copy the two gate delays that clk_duty adds to the sampling clocks (sampling clock duty note, In the level).

## Dividers

clk_div2 is a static master-slave toggle flop with C2MOS stages. Each latch has a clocked keeper, so no node floats while the divided clocks hold for up to 500 ps. The forward gate of each latch is a NAND with rst_n. While rst_n is low both NANDs force their outputs high, so out is held low and outb high whether the clock runs or not, and the reset devices sit at the rail of static gates, outside the clocked stacks.

A chain of three dividers ripples, and the first cut on ph0 gave clk4g, clk2g and clk1g 29, 48 and 64 ps after ph0 at tt. Every divided clock is now taken from a retime_ff on ph0o and driven by a clk_drv, so all three leave the same kind of flop on the same ph0o edge.

- The clk4g divider runs on ph0o, and its output is retimed on the next ph0o edge.
- The clk2g divider runs on the clk4g retime flop's output, ahead of the clk4g driver. Its output passes two retime flops on ph0o, because it changes one ph0 period after clk4g rises and the second flop puts its edges back on clk4g rising edges.
- The clk1g divider runs on the output of the first of those two flops, and one retime flop puts its edges on clk2g rising edges.
- The clk2g and clk1g retime flops each carry a held clk_div2 as a dummy, so that all three driven flops see the clock pin that the clk4g flop drives.

No path from a ph0o edge to the next one then holds more than one flop and one divider. The settling time from the ph0o edge to a divider output is given below as divider settling, and it must stay below one ph0 period less the retime flop's setup time. An earlier version clocked the clk2g divider on the driven clk4g, which put the clk4g driver in that path and failed at ss with doubled wire loads (see the note on divided clocks at the slow corner with doubled wire loads).

After rst_n rises, clk4g first rises on the second ph0 edge and clk2g and clk1g on the fourth. In the testbench rst_n crosses mid-supply 35 ps before a ph0 rising edge. The edge index in the table counts ph0 periods from the first ph0 edge after the release, so clk4g must read 1 and the others 3.

## Results

The clock path figures come from benches/blocks/clkpath_tb.sp with the slice's clock loads described above, on schematic transistors in ngspice. sel holds k = 2 and then k = 5. Positions and spacing use rising crossings at mid-supply after 1 ns. The divided clocks are timed on both edges from the ph0o rising edge before each, and their duty is taken over one period from the first rise after the reset release. The sampling clock duty is taken over one period at each k at clk_even and clk_odd, which are the slicers' clock pins. The corners are those of tools/blocksim, with ssc at ss devices, 0.665 V and -10 C, and ffh at ff devices, 0.665 V, 110 C and nominal passives.

The two tables below were measured with clk_duty wired behind the muxes and with the first lane's resistor and capacitor cap_delay. At tt, ss and ff the other rows agree with the level as it stands to within a few tenths of a picosecond or percent (third table). cap_delay, capture clock spacing and energy do not, because they belong to the later chain. The third table was run at tt, ss and ff with wire_scale 1 only.

Runs: `WIRE_SCALE=1 tools/blocksim benches/blocks/clkpath_tb.sp CORNER build/clk/final_CORNER1` for the first table and `WIRE_SCALE=2 tools/blocksim benches/blocks/clkpath_tb.sp CORNER build/clk/final_CORNER2` for the second, CORNER being tt, ss, ff, ssc and ffh. Each took 81 to 130 s of one core.

With the slice's wire loads (wire_scale 1):

| figure | tt | ss | ff | ssc | ffh |
|---|---|---|---|---|---|
| ph0 to ph0o, ps | 35.0 | 49.3 | 26.6 | 44.4 | 34.7 |
| ph0o to clk4g rising / falling, ps | 34.8 / 37.7 | 48.3 / 52.8 | 26.8 / 28.8 | 43.8 / 47.9 | 34.8 / 37.5 |
| ph0o to clk2g rising / falling, ps | 36.7 / 39.6 | 50.9 / 55.2 | 28.5 / 30.6 | 45.8 / 50.0 | 36.9 / 39.6 |
| ph0o to clk1g rising / falling, ps | 30.8 / 34.0 | 42.8 / 47.8 | 23.5 / 25.8 | 39.4 / 43.9 | 30.5 / 33.7 |
| spread of the six divided edges, ps | 8.9 | 12.4 | 7.0 | 10.6 | 9.1 |
| clk4g, clk2g, clk1g duty, percent | 51.1, 50.6, 50.3 | 51.8, 50.9, 50.5 | 50.8, 50.4, 50.2 | 51.6, 50.9, 50.5 | 51.0, 50.6, 50.3 |
| first rise after reset, ph0 periods (clk4g, clk2g, clk1g) | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 |
| divider settling after ph0o, ps | 49.0 | 71.4 | 35.9 | 65.4 | 48.0 |
| clk_even duty k = 2 / k = 5, percent | 49.4 / 48.7 | 49.2 / 49.2 | 49.4 / 48.6 | 49.9 / 48.5 | 49.1 / 48.7 |
| clk_odd duty k = 2 / k = 5, percent | 48.6 / 49.5 | 49.1 / 49.2 | 48.7 / 49.5 | 48.5 / 50.0 | 48.6 / 49.2 |
| worst sampling duty error, percent | 1.4 | 0.9 | 1.4 | 1.5 | 1.4 |
| mux delay ph k to clk_even, k = 2, ps | 38.9 | 50.2 | 30.4 | 47.7 | 38.8 |
| mux skew over both outputs and k = 2, 5, ps | 0.26 | 0.40 | 0.21 | 0.36 | 0.19 |
| ck0 to ph0, ps | 55.6 | 65.8 | 46.5 | 65.4 | 54.4 |
| phase spacing error, ps | 0.38 | 0.52 | 1.02 | 2.39 | 1.01 |
| complement skew, ps | 0.87 | 0.97 | 0.70 | 1.25 | 0.74 |
| ph0o to ph4o pair skew, ps | 0.33 | 0.26 | 0.19 | 0.36 | 0.49 |
| ph0 duty, percent | 55.8 | 64.4 | 52.9 | 58.6 | 56.6 |
| ph0o duty-cycle distortion, ps | 0.57 | 0.28 | 0.40 | 0.84 | 0.58 |
| cap_delay, ps | 84.6 | 106.1 | 63.0 | 112.3 | 84.2 |
| capture clock spacing error, ps | 0.61 | 1.45 | 0.83 | 2.94 | 0.95 |
| clock path energy at 16 Gb/s, pJ/bit | 0.117 | 0.099 | 0.142 | 0.097 | 0.121 |

With doubled wire loads (wire_scale 2):

| figure | tt | ss | ff | ssc | ffh |
|---|---|---|---|---|---|
| ph0 to ph0o, ps | 39.3 | 57.5 | 28.9 | 51.6 | 38.7 |
| ph0o to clk4g rising / falling, ps | 40.0 / 43.5 | 57.2 / 62.7 | 29.7 / 32.1 | 52.4 / 57.6 | 39.3 / 42.7 |
| ph0o to clk2g rising / falling, ps | 41.8 / 45.3 | 59.6 / 65.0 | 31.2 / 33.7 | 54.3 / 59.6 | 41.3 / 44.6 |
| ph0o to clk1g rising / falling, ps | 35.8 / 39.7 | 53.1 / 57.6 | 26.3 / 28.9 | 47.9 / 53.4 | 34.9 / 38.6 |
| spread of the six divided edges, ps | 9.5 | 11.9 | 7.4 | 11.7 | 9.7 |
| clk4g, clk2g, clk1g duty, percent | 51.4, 50.7, 50.4 | 52.4, 51.1, 50.5 | 50.9, 50.5, 50.3 | 52.2, 51.1, 50.6 | 51.3, 50.7, 50.4 |
| first rise after reset, ph0 periods (clk4g, clk2g, clk1g) | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 |
| divider settling after ph0o, ps | 62.6 | 97.3 | 43.4 | 89.4 | 60.1 |
| clk_even duty k = 2 / k = 5, percent | 49.4 / 48.5 | 49.4 / 49.5 | 49.4 / 48.6 | 50.0 / 48.0 | 49.1 / 48.5 |
| clk_odd duty k = 2 / k = 5, percent | 48.4 / 49.6 | 49.0 / 49.0 | 48.5 / 49.5 | 48.1 / 50.1 | 48.6 / 49.2 |
| worst sampling duty error, percent | 1.6 | 1.0 | 1.5 | 2.0 | 1.5 |
| mux delay ph k to clk_even, k = 2, ps | 41.3 | 53.0 | 31.8 | 51.5 | 41.1 |
| mux skew over both outputs and k = 2, 5, ps | 0.23 | 2.34 | 0.22 | 0.40 | 0.20 |
| ck0 to ph0, ps | 60.0 | 71.8 | 49.2 | 72.1 | 58.3 |
| phase spacing error, ps | 0.78 | 2.24 | 0.87 | 2.96 | 0.78 |
| complement skew, ps | 1.08 | 1.36 | 0.82 | 1.68 | 0.91 |
| ph0o to ph4o pair skew, ps | 0.38 | 0.33 | 0.24 | 0.39 | 0.54 |
| ph0 duty, percent | 56.5 | 66.7 | 53.2 | 59.9 | 57.2 |
| ph0o duty-cycle distortion, ps | 0.65 | 0.47 | 0.46 | 1.01 | 0.64 |
| cap_delay, ps | 90.1 | failed | 66.4 | 119.3 | 89.2 |
| capture clock spacing error, ps | 0.91 | failed | 0.73 | 3.39 | 0.61 |
| clock path energy at 16 Gb/s, pJ/bit | 0.127 | 0.097 | 0.150 | 0.106 | 0.129 |

With the level as it stands (clk_duty behind the muxes, cap_delay with its two matching stages), wire_scale 1, commit 4672fa8. Runs: `WIRE_SCALE=1 tools/blocksim benches/blocks/clkpath_tb.sp CORNER /tmp/duty/clk-CORNER`, 183, 166 and 191 s of one core. The run still exits with errors at the stale measure of the earlier chain's node delay7, after it has printed these figures.

| figure | tt | ss | ff |
|---|---|---|---|
| clk_even duty k = 2 / k = 5, percent | 49.4 / 48.7 | 49.2 / 49.2 | 49.4 / 48.7 |
| clk_odd duty k = 2 / k = 5, percent | 48.7 / 49.5 | 49.2 / 49.2 | 48.7 / 49.5 |
| worst sampling duty error, percent | 1.35 | 0.84 | 1.35 |
| mux delay ph k to clk_even, k = 2, ps | 39.1 | 50.7 | 30.6 |
| mux skew over both outputs and k = 2, 5, ps | 0.28 | 0.42 | 0.18 |
| ph0 to ph0o, ps | 35.2 | 49.8 | 26.8 |
| phase spacing error, ps | 0.38 | 0.52 | 1.02 |
| cap_delay (ph k to capclk k), ps | 89.0 | 121.9 | 69.1 |
| capture clock spacing error, ps | 0.55 | 0.69 | 0.85 |
| divider settling after ph0o, ps | 49.0 | 71.4 | 35.9 |
| clock path energy at 16 Gb/s, pJ/bit | 0.079 | 0.064 | 0.101 |

The energy is lower than in the first two tables because the devices-only cap_delay draws about 37 uW a phase at tt against 114 uW for the resistor and capacitor chain.

"failed" marks a figure that the testbench could not measure. At ss with doubled wire loads the odd capture clocks (capclk1, 3, 5 and 7) never cross mid-supply, so cap_delay and the capture clock spacing are not given there. The blenders' slow nodes do not reach 80 percent of the supply there either, so the testbench prints no slew for them. Both belong to cap_delay and phase_blend and were as before this change.

The divided clocks land one retime flop and one clk_drv after ph0o at every point, and all three keep their duty within 2.4 percent of 50. Their six edges spread by 7 to 12 ps because clk1g carries 6 fins against 108 and 142 on clk4g and clk2g, all behind the same clk_drv. The widest settling is 97.3 ps at ss with doubled wire loads, which leaves 27.7 ps of the 125 ps period. clk_even and clk_odd are high for 48.0 to 50.1 percent of a period at all ten points.

The serialiser figures (rows below) come from benches/blocks/txpath_tb.sp, which runs the transmit path on the clock path's own ph0o, ph4o, clk4g and clk2g with the same loads: 64 bits of PRBS7 into 40 ohm to VDDQ and 250 fF, codes pd 24 and pu 24 at every corner. Runs: `tools/blocksim benches/blocks/txpath_tb.sp CORNER build/clk/tx_CORNER1`, wire_scale 1, about 600 s of one core each.

| figure | tt | ss | ff | ssc | ffh |
|---|---|---|---|---|---|
| PRBS7 bit errors at the pad, of 64 | 0 | 0 | 0 | not run | not run |
| PRBS7 bit errors at the ser_final output, of 64 | 0 | 0 | 0 | not run | not run |
| ser_final duty-cycle distortion, ps | 0.64 | 0.77 | 0.41 | not run | not run |
| pad duty-cycle distortion, ps | 3.19 | 13.83 | 1.53 | not run | not run |
| eye height at the far end, mV | 316 | 231 | 391 | not run | not run |
| eye width, UI | 0.90 | 0.62 | 0.93 | not run | not run |
| latency from clk2g to the pad, ps | 533.7 | 549.0 | 524.8 | not run | not run |
| transmit energy, pJ/bit | 0.259 | 0.196 | 0.330 | not run | not run |

The transmit testbench was not run again at ssc and ffh with this change ("not run").

ser_final duty-cycle distortion is half the difference between the high and low times of a 1010 pattern at its output. Pair skew is the larger of the two offsets between a ph0o edge and the opposite ph4o edge. The energy counts the whole clock path, including the four load-matching buffers, clk_pair, clk_duty, the dummy and matching dividers and the five clk_drv cells.

The clock path before this change was run again with the loads written out (`tools/blocksim benches/blocks/clkpath_tb.sp CORNER` on a copy of the previous clkpath level, wire_scale 1) to separate the two causes of the moves below.

| figure | corner | first sampling clocks, light loads | first sampling clocks, slice's loads | clk_duty, slice's loads |
|---|---|---|---|---|
| ph0 to ph0o, ps | tt | 34.8 | 35.0 | 35.0 |
| | ss | 49.1 | 49.3 | 49.3 |
| | ff | 26.5 | 26.6 | 26.6 |
| ph k to clk_even (k = 2), ps | tt | 20.6 | 23.4 | 38.9 |
| | ss | 25.6 | 29.2 | 50.2 |
| | ff | 15.9 | 18.2 | 30.4 |
| clk_even duty, percent | tt | 60 | 60.1 | 49.4 |
| | ss | 73 | 71.8 | 49.2 |
| | ff | not given | 56.5 | 49.4 |
| clock path energy, pJ/bit | tt | 0.108 | 0.111 | 0.117 |

ph0o does not move with clk_duty. The delay from ph k to the sampling clocks grows by 15.5 ps at tt, 21.0 ps at ss and 12.2 ps at ff with clk_duty, and by 2.3 to 3.6 ps more with the loads written out.

Phase positions at tt are 0, 15.6, 31.3, 47.2, 63.0, 78.6, 94.3 and 109.5 ps.

## Failures met during design

- Blended phases snapped to one input. With 1 fF on the slow nodes their edges were 10 ps and the spacing error was 8.8 ps. The slow nodes were loaded until their edges reached about 40 ps (10 to 90 percent).
- The ph0o and ph4o buffers alone delayed ph0 and ph4 by 1.3 ps. Leaving the odd phases unloaded cancelled the blend error at the blender outputs, but their faster edges shortened the mux and cap_delay paths and the capclk spacing error grew to 3.5 ps. Every phase now carries the same buffer.
- A 3.5 fF capacitor on the slow nodes worked at tt, but at ss (cap_scale 1.2, slow devices) the slow nodes hardly swung and the four blended phases stopped toggling. The capacitor was replaced by gate loads.
- The first cap_delay had an even number of chain stages, so capclk was inverted and 62.5 ps late.
- The ff operating point failed under gear integration. The testbench now starts from `uic`.
- A cap_delay of ideal capacitors on inverter outputs tracked the corners far too strongly (about 1.5 at ss and 0.7 at ff). With resistors into gate loads alone it tracked too weakly (1.14 and 0.87). Mixing a series resistor with a node capacitor gave about 1.25 and 0.78.
- A six-inverter chain (12 devices, 3.5 kohm and 2 fF) hit its tt target, but at ss its slow nodes swung less each stage and capclk stopped toggling. We went to eight inverters with less delay on each node, so every node swings fully at tt and ff and 91 percent at ss.
- Retiming the three ripple outputs of a plain divider chain on the next ph0o edge left too little time. ph0o to the last divider output took 99 ps at tt against a 125 ps period, and it grows by about 1.4 at ss. The later dividers now run from already retimed clocks (see Dividers), which brought the worst settling to 57 ps at tt.
- With the clk2g divider on the retime flop's own output, clk4g landed 4 ps after clk2g and clk1g, because that flop drove a divider clock pin as well as its clk_drv. The divider then moved to the driven clk4g, which put the driver in the settling path and failed at ss with doubled wire loads (see the note on divided clocks at the slow corner with doubled wire loads). It is back on the flop's output, and held dividers on the other two flops give them the same load.
- The testbench loaded its clock nets through sink instances with m, which ngspice does not apply to OSDI transistors, so clk2g carried 30 of its 142 fins (see the note on clock loads written as m).
- clk_even and clk_odd were high for 60 percent of a period at tt and 73 percent at ss, which starved the slicers' precharge. clk_duty rebuilds them from rising edges (see the note on sampling clock duty). It was first left out of the level because the capture delay and the receive handover table did not follow it, and went in once both did.
- A true and complement pair from the ph0 buffer gave ph0o a 54.9 percent duty cycle at tt, which is about 6 ps of distortion at ser_final. Resizing the blenders' slew shapers to 5/4 fins with 80-fin loads and a 2-fin sharpening PMOS brought tt to 50.4 percent, but ss stayed at 52.4 percent, and the heavier blender inputs raised the clk_in_buf complement skew to 1.7 ps at tt and 2.2 ps at ss. The blenders were left as they were and clk_pair now builds the pair from rising edges.
- The first clk_pair (4-fin PMOS and NMOS) put ph4o 2.5 ps ahead of ph0o at their common edge, partly because the stand-in loads for the receive flops were lighter than the divider and retime flops on ph0o. The testbenches now use real retime_ff cells on both nets, a held divider on ph4o matches the one on ph0o, and the PMOS went to 5 fins.

## Open points

- cap_delay tracks the mean of the rising and falling edge paths. At ss these differ by 10 ps, which the pick cancels by averaging both trailing edges.
- The ss capclk spacing error (1.46 ps) comes from the partial swing of the cap_delay nodes. Fewer stages would make it worse.
- At ss the slow nodes swing only 76 percent of the supply. The phases are correct, but the blender's delay then depends on the clock's duty cycle, which is exact only in the testbench.
- The blended phases carry a duty cycle of 53 to 67 percent. The capture flops and retime flops use rising edges only, ser_final is fed from rising edges through clk_pair, so only the slicers' precharge depends on it (see the note on sampling clock duty), but a later block that uses both edges of a phase must not assume 50 percent.
- clk_duty adds two gate delays between ph k and clk_even (15.5 ps at tt and 21.0 ps at ss over the mux output). The two slvt stages in cap_delay copy them to within 0.4 ps at tt and 1.7 ps at ss on the capture delay testbench, and the receive handover map moved with them (receive path note). The doubled wire loads and ssc were not run on the capture delay testbench with these stages.
- clk1g carries 6 fins behind the same 16/16 clk_drv as clk2g, so it leaves about 6 ps ahead of the other two. The logic takes clk1g and clk2g only, so this was left.
- clk_duty's windows open again a few inverter delays after a muxed phase falls. The muxed phases are high for up to 75 percent of a period in the testbench (ss with doubled wire loads), and a short run of clk_duty alone at ss with doubled wire loads held its duty at 80 percent. We have not looked for the limit.
- The write lane at ss with doubled wire loads (`signoff sim signoff/wakeful_dq.toml write --corner ss --at wire_scale=2`, 101 CPU s) still stops in the characterisation's clock run, now at capclk1, which never crosses mid-supply there (cap_delay). The sampling clocks pass its checks at every k. Before this change it stopped earlier, where clk_even did not follow ph k inside the run's sel steps.
- The read lane at ss (`signoff sim signoff/wakeful_dq.toml read --corner ss`, 2513 CPU s, schematic transistors) read 127 of 127 bits right at k = 1 with 0.113 pJ/bit. Its pick lands 0.419 UI early over the spread arrivals, against a limit of 0.3, and the margin it prints is -0.13 mV. cap_delay copied the first sampling clocks' mux delay, 21 ps (0.34 UI) shorter than with clk_duty at ss. clk_duty was therefore left out of the level at first. That run was made before cap_delay gained its matching stages. The same command at ss with doubled wire loads stops at capclk1 as the write lane does.
- The ph0o and ph4o balance relies on the receive path keeping two flops on ph0 and six on ph4. A change there must move the dummy load.
- At ssc the phase spacing error (2.39 ps) and the clk_in_buf complement skew (1.25 ps) miss their budgets. The note on the slow-cold corner gives the cause and the fix to make.
- ph0o lands 35 ps after ph0 at tt, about 22 ps later than in the first cut, which moves the receive handover windows against k (see the receive path note).
- No mismatch run has been made. The slew shapers and blend inverters are 2 and 3 fins, and the cap_delay resistors carry no mismatch model.
- The ff operating point fails, so the testbench starts with `uic` and holds the dividers in reset.
- The power includes the four load-matching buffers (about 0.07 mW) and the dummy divider on ph4o.
