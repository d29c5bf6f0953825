# Clock path

## Design

Two clk_in_buf cells turn the bench clocks ck0 and ck90 into the quadrature set p0, p4 and p2, p6. The true output goes through two inverters and the complement through an always-on pass gate and one inverter, and a pair of minimum keepers pulls the two internal nodes into line. The input inverter is 5/4 fins (PMOS/NMOS), because at 2/2 the stronger NMOS stretched the high time of p0 to 63.5 ps and p4 landed 1.6 ps late.

Eight phase_blend cells make ph0 to ph7. Every blender has the same path: a 2-fin slew shaper on each input, two shorted blend inverters, and two sharpening inverters. The slow nodes are loaded by 40-fin NMOS and PMOS gate loads instead of a capacitor, so that their edge tracks the devices and does not also move with cap_scale. The blend inverters are 3/2 fins. With equal fins the contention level on the shorted node sat below mid-supply and every blended phase landed 0.7 ps late.

Two phase_mux8 cells give clk_even and clk_odd. Each branch is a clocked inverter of 16-fin devices, with the clock devices at the rails and the select devices next to the shared node, so that idle branches toggle only their own stack nodes. The odd mux takes the phases rotated by four, so one one-hot select gives ph k and ph k+4.

Every phase carries the same load: two mux inputs, one cap_delay, and one clk_in_buf. The buffers on ph0 and ph4 drive ph0o and ph4o, and the other six are load-matching dummies. The dividers run from ph0o.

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

clk_div2 is a TSPC toggle stage with its D input taken from its own output node. While rst_n is low the first node is forced high, the input and output pull-downs are cut, and the output node is held high, so out sits low and outb high. After release the output node can only fall on a clock rising edge, so the first rising edge of out always follows a rising edge of its clock.

In the testbench rst_n crossed mid-supply 34 ps before a ph0 rising edge, and clk4g, clk2g and clk1g all rose on that same edge. After that, every clk1g rising edge coincides with every eighth ph0 rising edge, counted from the first one after rst_n rises. The delays below are from that ph0 edge.

## Results

Testbench benches/blocks/clkpath_tb.sp with real loads (two 12-fin slicer tails and four flop clocks on each sampling clock, six flop clocks on ph0o and ph4o, a 4/4 flop clock on each capclk). sel holds k = 2 and then k = 5. Positions and spacing use rising crossings at mid-supply after 1 ns. Every figure is from schematic transistors in ngspice.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| phase spacing error, ps | 0.38 | 0.53 | 1.02 | 1.5 |
| capclk spacing error, ps | 0.62 | 1.46 | 0.84 | |
| complement skew, ps | 0.87 | 0.97 | 0.70 | 1.0 |
| mux delay ph k to clk_even, ps | 17.5 to 17.6 | 21.3 to 21.7 | 13.4 | |
| mux skew over both muxes and k = 2, 5, ps | 0.06 | 0.40 | 0.04 | 1.0 |
| cap_delay, ps | 84.4 | 105.6 | 62.9 | |
| cap_delay minus target, ps | 1.64 | -1.98 | -1.57 | 2.0 |
| cap_delay spread over the eight phases, ps | 0.24 | 1.62 | 0.21 | |
| cap_delay last node edge 20 to 80 percent, ps | 16.4 | 21.8 | 12.7 | |
| cap_delay last node swing, percent of supply | 100 | 91 | 100 | |
| capclk rise 20 to 80 percent, ps | 3.5 | 4.6 | 2.7 | 15 |
| blender slow node edge 20 to 80 percent, ps | 27.5 | 37.7 | 23.3 | |
| blender slow node swing, percent of supply | 91 | 76 | 97 | |
| ck0 to ph0, ps | 55.6 | 65.9 | 46.5 | |
| ph0 to clk4g rising, ps | 29.4 | 42.4 | 22.1 | |
| ph0 to clk2g rising, ps | 47.8 | 67.5 | 36.3 | |
| ph0 to clk1g rising, ps | 63.5 | 88.9 | 48.5 | |
| supply power, mW | 1.60 | 1.34 | 1.91 | |
| energy at 16 Gb/s, pJ/bit | 0.100 | 0.084 | 0.12 | 0.18 |

Phase positions at tt are 0, 15.6, 31.3, 47.2, 63.0, 78.6, 94.3 and 109.5 ps. On the 10 to 90 percent measure the blender slow node edge is 41.6 ps at tt and 35.3 ps at ff.

Compared with the mux-replica cap_delay, the phases now see a full-swing inverter drain behind the cap_delay input, so their edges are slightly slower. The mux delay and the divider delays grew by about 0.5 ps at tt for that reason. The eight resistor chains cost about 0.23 mW at tt.

## Failures met during design

- Blended phases snapped to one input. With 1 fF on the slow nodes their edges were 10 ps and the spacing error was 8.8 ps. The slow nodes were loaded until their edges reached about 40 ps (10 to 90 percent).
- The ph0o and ph4o buffers alone delayed ph0 and ph4 by 1.3 ps. Leaving the odd phases unloaded cancelled the blend error at the blender outputs, but their faster edges shortened the mux and cap_delay paths and the capclk spacing error grew to 3.5 ps. Every phase now carries the same buffer.
- A 3.5 fF capacitor on the slow nodes worked at tt, but at ss (cap_scale 1.2, slow devices) the slow nodes hardly swung and the four blended phases stopped toggling. The capacitor was replaced by gate loads.
- The first cap_delay had an even number of chain stages, so capclk was inverted and 62.5 ps late.
- The ff operating point failed under gear integration. The testbench now starts from `uic`.
- A cap_delay of ideal capacitors on inverter outputs tracked the corners far too strongly (about 1.5 at ss and 0.7 at ff). With resistors into gate loads alone it tracked too weakly (1.14 and 0.87). Mixing a series resistor with a node capacitor gave about 1.25 and 0.78.
- A six-inverter chain (12 devices, 3.5 kohm and 2 fF) hit its tt target, but at ss its slow nodes swung less each stage and capclk stopped toggling. We went to eight inverters with less delay on each node, so every node swings fully at tt and ff and 91 percent at ss.

## Open points

- cap_delay tracks the mean of the rising and falling edge paths. At ss these differ by 10 ps, which the pick cancels by averaging both trailing edges.
- The ss capclk spacing error (1.46 ps) comes from the partial swing of the cap_delay nodes. Fewer stages would make it worse.
- At ss the slow nodes swing only 76 percent of the supply. The phases are correct, but the blender's delay then depends on the clock's duty cycle, which is exact only in the testbench.
- No mismatch run has been made. The slew shapers and blend inverters are 2 and 3 fins, and the cap_delay resistors carry no mismatch model.
- The ff operating point fails, so the testbench starts with `uic` and holds the dividers in reset.
- The power includes the six load-matching buffers (about 0.1 mW).
