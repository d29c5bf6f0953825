# Clock path

## Design

Two clk_in_buf cells turn the bench clocks ck0 and ck90 into the quadrature set p0, p4 and p2, p6. The true output goes through two inverters and the complement through an always-on pass gate and one inverter, and a pair of minimum keepers pulls the two internal nodes into line. The input inverter is 5/4 fins (PMOS/NMOS), because at 2/2 the stronger NMOS stretched the high time of p0 to 63.5 ps and p4 landed 1.6 ps late.

Eight phase_blend cells make ph0 to ph7. Every blender has the same path: a 2-fin slew shaper on each input, two shorted blend inverters, and two sharpening inverters. The slow nodes are loaded by 40-fin NMOS and PMOS gate loads instead of a capacitor, so that their edge tracks the devices and does not also move with cap_scale. The blend inverters are 3/2 fins. With equal fins the contention level on the shorted node sat below mid-supply and every blended phase landed 0.7 ps late.

Two phase_mux8 cells give clk_even and clk_odd. Each branch is a clocked inverter of 16-fin devices, with the clock devices at the rails and the select devices next to the shared node, so that idle branches toggle only their own stack nodes. The odd mux takes the phases rotated by four, so one one-hot select gives ph k and ph k+4.

Every phase carries the same load: two mux inputs, one cap_delay, and one clk_in_buf. The buffers on ph0, ph2, ph4 and ph6 feed clk_pair, and the other four are load-matching dummies.

## Serialiser and retime clocks

The blended phases are high for about 56 percent of a period at tt, because the slow nodes of the blenders rise more slowly than they fall. Only rising edges of the sampling and capture clocks are used, so this does no harm there. ser_final switches on both edges of ph0o and ph4o, however, so a true and complement pair taken from ph0 would pass the distortion on to the transmitted bits (about 6 ps).

clk_pair therefore builds ph0o and ph4o from rising edges only. Its output out is pulled up through two PMOS in series while ph0 is high and ph2 is still low, and pulled down through two NMOS while ph4 is high and ph6 is still low. outb is the mirror image, and a pair of 1-fin cross-coupled inverters holds both between the two 31 ps windows. The start devices sit next to the output and the stop devices at the rail. The gates are driven by the true and complement outputs of the clk_in_buf on each of the four phases, so out and outb switch together within the buffers' complement skew. The PMOS have 5 fins against 4 for the NMOS, so that both edges of the pair take the same time.

Each of pair and pair_b drives a clk_drv (4/4 then 16/16 fins) that gives ph0o and ph4o. The two nets must carry the same load, so ph4o holds a divider with its reset held low as a dummy for the divider on ph0o.

| net | loads in the slice | clock pin fins | driver |
|---|---|---|---|
| ph0o | ser_final clk, 2 receive flops, clk4g divider, 4 retime flops | 81 | clk_drv |
| ph4o | ser_final clkb, 6 receive flops, dummy divider | 81 | clk_drv |
| clk4g | 2 ser2, 8 receive flops, clk2g divider | 114 | clk_drv |
| clk2g | 4 ser2, 8 receive flops, logic | 136 | clk_drv |
| clk1g | logic | 8 | clk_drv |
| clk_even, clk_odd | 2 slicers, 1 catch flop | 146 | phase_mux8 output (16/16) |
| capclk0 to capclk7 | capture_ff | 6 | cap_delay |

The loads in the clock path testbench are these clock pins, each modelled as an inverter with the pin's PMOS and NMOS fins, plus the slice's wire load on every clock net. The receive flops on ph0o and ph4o are real retime_ff cells, because the balance of the ser_final pair depends on their exact load.

## Capture delay

cap_delay is a chain of eight inverters of 16-fin devices, 16 transistors in all. Between each pair of inverters an ideal resistor of 2.4 kohm feeds a node that carries an ideal 1.4 fF capacitor and the next gate. Both scale with the passives. The first inverter presents the same 16/16 gate load to its phase as a mux branch did. The last node drives the output inverter alone, so capclk rises in 3.5 ps at tt.

The delay from ph k to capclk k must equal the mux delay plus the edge path (T_EDGE) plus half a phase (7.8 ps). T_EDGE is the mean over rising and falling inputs of edge_amp and edge_det:

| corner | mux delay, ps | T_EDGE, ps | target, ps |
|---|---|---|---|
| tt | 17.6 | 57.4 | 82.7 |
| ss | 21.5 | 78.3 | 107.6 |
| ff | 13.4 | 43.3 | 64.5 |

A delay set by device current alone grows by 1.32 at ss and shrinks to 0.81 at ff, a resistor into gate loads gives about 1.15 and 0.87, and a device into an ideal capacitor about 1.5 and 0.7. The targets need 1.30 and 0.78, so we use a resistor into an ideal capacitor in every stage and set the ratio of C to R for tracking. More capacitance per resistance raises the ss delay and lowers the ff delay.

| trim | step at tt |
|---|---|
| capacitor value on all seven nodes | 2.0 ps per 0.1 fF |

We left tt 1.6 ps above its target because both ss and ff sit below theirs, which balances the error over the corners. The chain count must stay even, so that capclk keeps the polarity of the phase.

Note that every chain node must settle within a half period. At ss the last node swings 91 percent of the supply, so the capture delay there depends slightly on the phase duty cycle. The eight capture delays then spread by 1.6 ps, against 0.2 ps at tt and ff.

## Dividers

clk_div2 is a static master-slave toggle flop with C2MOS stages. Each latch has a clocked keeper, so no node floats while the divided clocks hold for up to 500 ps. The forward gate of each latch is a NAND with rst_n. While rst_n is low both NANDs force their outputs high, so out is held low and outb high whether the clock runs or not, and the reset devices sit at the rail of static gates, outside the clocked stacks.

A chain of three dividers ripples, and the first cut on ph0 gave clk4g, clk2g and clk1g 29, 48 and 64 ps after ph0 at tt. Every divided clock is now taken from a retime_ff on ph0o and driven by a clk_drv, so all three leave the same kind of flop on the same ph0o edge.

- The clk4g divider runs on ph0o, and its output is retimed on the next ph0o edge.
- The clk2g divider runs on the driven clk4g. Its output passes two retime flops on ph0o, because it changes one ph0 period after clk4g rises and the second flop puts its edges back on clk4g rising edges.
- The clk1g divider runs on the output of the first of those two flops, and one retime flop puts its edges on clk2g rising edges.

No path from a ph0o edge to the next one then holds more than one flop, at most one driver and one divider. The settling time from the ph0o edge to a divider output is given below as divider settling, and it must stay below one ph0 period less the retime flop's setup time.

After rst_n rises, clk4g first rises on the second ph0 edge and clk2g and clk1g on the fourth. In the testbench rst_n crosses mid-supply 35 ps before a ph0 rising edge. The edge index in the table counts ph0 periods from the first ph0 edge after the release, so clk4g must read 1 and the others 3.

## Results

The clock path figures come from benches/blocks/clkpath_tb.sp with the slice's clock loads described above. sel holds k = 2 and then k = 5. Positions and spacing use rising crossings at mid-supply after 1 ns. The serialiser figures come from benches/blocks/txpath_tb.sp, which runs the transmit path on the clock path's own ph0o, ph4o, clk4g and clk2g with the same loads: 64 bits of PRBS7 into 40 ohm to VDDQ and 250 fF, codes pd 24 and pu 24 at every corner. The corners are those of tools/blocksim, with ssc at ss devices, 0.665 V and -10 C, and ffh at ff devices, 0.665 V, 110 C and nominal passives. Every figure is from schematic transistors in ngspice.

| figure | tt | ss | ff | ssc | ffh | testbench |
|---|---|---|---|---|---|---|
| ph0 to clk4g rising, ps | 62.0 | 87.0 | 47.2 | 79.3 | 61.4 | clkpath_tb |
| ph0 to clk2g rising, ps | 62.0 | 86.9 | 47.3 | 79.2 | 61.4 | clkpath_tb |
| ph0 to clk1g rising, ps | 60.7 | 85.1 | 46.2 | 77.7 | 60.0 | clkpath_tb |
| spread of the three, ps | 1.34 | 1.92 | 1.09 | 1.63 | 1.38 | clkpath_tb |
| first rising edge after reset, ph0 periods (clk4g, clk2g, clk1g) | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 | 1, 3, 3 | clkpath_tb |
| divider settling after ph0o, ps | 57.1 | 83.8 | 42.4 | 76.4 | 56.0 | clkpath_tb |
| clk4g duty cycle, percent | 51.5 | 52.4 | 51.0 | 52.1 | 51.4 | clkpath_tb |
| clk2g duty cycle, percent | 50.7 | 51.2 | 50.5 | 51.0 | 50.7 | clkpath_tb |
| clk1g duty cycle, percent | 50.4 | 50.6 | 50.3 | 50.5 | 50.4 | clkpath_tb |
| clk2g rise 20 to 80 percent, ps | 3.7 | 5.2 | 3.1 | 4.1 | 4.1 | clkpath_tb |
| phase spacing error, ps | 0.38 | 0.51 | 1.02 | 2.39 | 1.02 | clkpath_tb |
| complement skew p0 to p4 and p2 to p6, ps | 0.87 | 0.97 | 0.70 | 1.25 | 0.74 | clkpath_tb |
| ph0o to ph4o pair skew, ps | 0.34 | 0.25 | 0.19 | 0.34 | 0.50 | clkpath_tb |
| ph0 duty cycle, percent | 55.8 | 64.4 | 52.9 | 58.6 | 56.6 | clkpath_tb |
| ph0o duty-cycle distortion, ps | 0.65 | 0.34 | 0.46 | 0.88 | 0.65 | clkpath_tb |
| mux skew over both muxes and k = 2, 5, ps | 0.05 | 0.39 | 0.09 | 0.06 | 0.02 | clkpath_tb |
| mux delay ph k to clk_even, ps | 20.6 | 25.6 | 15.9 | 25.5 | 20.2 | clkpath_tb |
| ck0 to ph0, ps | 55.6 | 65.8 | 46.5 | 65.4 | 54.4 | clkpath_tb |
| ph0 to ph0o, ps | 34.8 | 49.1 | 26.5 | 44.3 | 34.5 | clkpath_tb |
| cap_delay, ps | 84.6 | 106.1 | 63.0 | 112.3 | 84.2 | clkpath_tb |
| clock path supply power, mW | 1.73 | 1.46 | 2.08 | 1.43 | 1.78 | clkpath_tb |
| clock path energy at 16 Gb/s, pJ/bit | 0.108 | 0.091 | 0.130 | 0.089 | 0.111 | clkpath_tb |
| PRBS7 bit errors at the pad | 0 of 64 | 3 of 64 | 0 of 64 | 0 of 64 | 0 of 64 | txpath_tb |
| PRBS7 bit errors at the ser_final output | not checked | 0 of 64 | 0 of 64 | not checked | 0 of 64 | txpath_tb |
| ser_final duty-cycle distortion, ps | 0.67 | 0.81 | 0.43 | 0.81 | 0.84 | txpath_tb |
| pad duty-cycle distortion, ps | 3.21 | 13.88 | 1.51 | 9.97 | 2.64 | txpath_tb |
| eye height at the far end, mV | 316 | 20 | 391 | 256 | 299 | txpath_tb |
| eye width, UI | 0.90 | 0.05 | 0.94 | 0.75 | 0.91 | txpath_tb |
| latency from clk2g to the pad, ps | 541.4 | 567.5 | 531.0 | 552.9 | 541.4 | txpath_tb |

ser_final duty-cycle distortion is half the difference between the high and low times of a 1010 pattern at its output. Pair skew is the larger of the two offsets between a ph0o edge and the opposite ph4o edge. The cap_delay target depends on the edge path, which has only been measured at tt, ss and ff. The energy counts the whole clock path, including the four load-matching buffers, clk_pair, the dummy divider and the five clk_drv cells.

The three divided clocks now land within 2 ps of each other at every corner. Their delay from the blended ph0 is the ph0o delay (clk_in_buf, clk_pair and clk_drv) plus one retime flop and one clk_drv, 47 to 87 ps over the corners. The serialiser and the deserialiser only need them to land together and at a known place in the ph0 period, which the table shows.

With the slice's 146 fins on clk_even and clk_odd instead of the 40 of the first testbench, the mux delay grew from 17.6 to 20.6 ps at tt, from 21.5 to 25.6 ps at ss and from 13.4 to 15.9 ps at ff. The cap_delay target (mux delay plus edge path plus half a phase) moves by the same amounts.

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
- With the clk2g divider on the retime flop's own output, clk4g landed 4 ps after clk2g and clk1g, because that flop drove a divider clock pin as well as its clk_drv. The divider moved to the driven clk4g, and the three flops now carry equal loads.
- A true and complement pair from the ph0 buffer gave ph0o a 54.9 percent duty cycle at tt, which is about 6 ps of distortion at ser_final. Resizing the blenders' slew shapers to 5/4 fins with 80-fin loads and a 2-fin sharpening PMOS brought tt to 50.4 percent, but ss stayed at 52.4 percent, and the heavier blender inputs raised the clk_in_buf complement skew to 1.7 ps at tt and 2.2 ps at ss. The blenders were left as they were and clk_pair now builds the pair from rising edges.
- The first clk_pair (4-fin PMOS and NMOS) put ph4o 2.5 ps ahead of ph0o at their common edge, partly because the stand-in loads for the receive flops were lighter than the divider and retime flops on ph0o. The testbenches now use real retime_ff cells on both nets, a held divider on ph4o matches the one on ph0o, and the PMOS went to 5 fins.

## Open points

- cap_delay tracks the mean of the rising and falling edge paths. At ss these differ by 10 ps, which the pick cancels by averaging both trailing edges.
- The ss capclk spacing error (1.46 ps) comes from the partial swing of the cap_delay nodes. Fewer stages would make it worse.
- At ss the slow nodes swing only 76 percent of the supply. The phases are correct, but the blender's delay then depends on the clock's duty cycle, which is exact only in the testbench.
- The blended phases and clk_even carry a duty cycle of about 56 and 60 percent. The slicers, capture flops and retime flops use rising edges only, and ser_final is now fed from rising edges, so nothing depends on it, but a later block that uses both edges of a phase must not assume 50 percent.
- The ph0o and ph4o balance relies on the receive path keeping two flops on ph0 and six on ph4. A change there must move the dummy load.
- At ssc the phase spacing error (2.39 ps) and the clk_in_buf complement skew (1.25 ps) miss their budgets. The note on the slow-cold corner gives the cause and the fix to make.
- ph0o lands 35 ps after ph0 at tt, about 22 ps later than in the first cut, which moves the receive handover windows against k (see the receive path note).
- No mismatch run has been made. The slew shapers and blend inverters are 2 and 3 fins, and the cap_delay resistors carry no mismatch model.
- The ff operating point fails, so the testbench starts with `uic` and holds the dividers in reset.
- The power includes the four load-matching buffers (about 0.07 mW) and the dummy divider on ph4o.
