# Clock path

## Design

Two clk_in_buf cells turn the bench clocks ck0 and ck90 into the quadrature set p0, p4 and p2, p6. The true output goes through two inverters and the complement through an always-on pass gate and one inverter, and a pair of minimum keepers pulls the two internal nodes into line. The input inverter is 5/4 fins (PMOS/NMOS), because at 2/2 the stronger NMOS stretched the high time of p0 to 63.5 ps and p4 landed 1.6 ps late.

Eight phase_blend cells make ph0 to ph7. Every blender has the same path: a 2-fin slew shaper on each input, two shorted blend inverters, and two sharpening inverters. The slow nodes are loaded by 40-fin NMOS and PMOS gate loads instead of a capacitor, so that their edge tracks the devices and does not also move with cap_scale. The blend inverters are 3/2 fins. With equal fins the contention level on the shorted node sat below mid-supply and every blended phase landed 0.7 ps late.

Two phase_mux8 cells give clk_even and clk_odd. Each branch is a clocked inverter of 16-fin devices, with the clock devices at the rails and the select devices next to the shared node, so that idle branches toggle only their own stack nodes. The odd mux takes the phases rotated by four, so one one-hot select gives ph k and ph k+4.

Every phase carries the same load: two mux inputs, one cap_delay, and one clk_in_buf. The buffers on ph0 and ph4 drive ph0o and ph4o, and the other six are load-matching dummies. The dividers run from ph0o.

## Capture delay

cap_delay is a mux branch with seven off dummies on its shared node, the mux output inverter, three stacked 16-fin inverters and a 4/4 output inverter. Its delay must equal the mux delay plus the edge path (T_EDGE, 25 ps for now) plus half a phase (7.8 ps). Two parameters set it:

| parameter | where | step at tt |
|---|---|---|
| trim load | `m` of the 16-fin NMOS on chain1, now 2 | 1.27 ps per unit |
| stacked stages | chain1 to chain3 | 8.8 ps per stage, added in pairs to keep the polarity |

The chain count must stay odd. With an even count the output is inverted and lands half a period off.

## Dividers

clk_div2 is a TSPC toggle stage with its D input taken from its own output node. While rst_n is low the first node is forced high, the input and output pull-downs are cut, and the output node is held high, so out sits low and outb high. After release the output node can only fall on a clock rising edge, so the first rising edge of out always follows a rising edge of its clock.

In the testbench rst_n crossed mid-supply 34 ps before a ph0 rising edge, and clk4g, clk2g and clk1g all rose on that same edge. After that, every clk1g rising edge coincides with every eighth ph0 rising edge, counted from the first one after rst_n rises. The delays below are from that ph0 edge.

## Results

Testbench benches/blocks/clkpath_tb.sp with real loads (two 12-fin slicer tails and four flop clocks on each sampling clock, six flop clocks on ph0o and ph4o, a 4/4 flop clock on each capclk). sel holds k = 2 and then k = 5. Positions and spacing use rising crossings at mid-supply after 1 ns. Every figure is from schematic transistors in ngspice.

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| phase spacing error, ps | 0.39 | 0.52 | 1.02 | 1.5 |
| capclk spacing error, ps | 0.85 | 0.79 | 0.88 | |
| complement skew, ps | 0.87 | 0.97 | 0.70 | 1.0 |
| mux delay ph k to clk_even, ps | 17.1 | 20.7 to 21.1 | 13.0 | |
| mux skew over both muxes and k = 2, 5, ps | 0.06 | 0.40 | 0.07 | 1.0 |
| cap_delay, ps | 49.3 | 63.5 | 39.2 | |
| cap_delay minus (mux + 25 + 7.8), ps | -0.57 | 9.85 | -6.62 | |
| slow node edge 20 to 80 percent, ps | 27.5 | 37.7 | 23.3 | |
| slow node swing, percent of supply | 91 | 76 | 97 | |
| ck0 to ph0, ps | 55.5 | 65.6 | 46.4 | |
| ph0 to clk4g rising, ps | 28.9 | 41.7 | 21.7 | |
| ph0 to clk2g rising, ps | 47.2 | 66.8 | 35.9 | |
| ph0 to clk1g rising, ps | 63.0 | 88.3 | 48.1 | |
| supply power, mW | 1.37 | 1.07 | 1.77 | |
| energy at 16 Gb/s, pJ/bit | 0.086 | 0.067 | 0.11 | 0.18 |

Phase positions at tt are 0, 15.6, 31.3, 47.2, 63.0, 78.6, 94.3 and 109.6 ps. On the 10 to 90 percent measure the slow node edge is 41.6 ps at tt and 35.3 ps at ff.

## Failures met during design

- Blended phases snapped to one input. With 1 fF on the slow nodes their edges were 10 ps and the spacing error was 8.8 ps. The slow nodes were loaded until their edges reached about 40 ps (10 to 90 percent).
- The ph0o and ph4o buffers alone delayed ph0 and ph4 by 1.3 ps. Leaving the odd phases unloaded cancelled the blend error at the blender outputs, but their faster edges shortened the mux and cap_delay paths and the capclk spacing error grew to 3.5 ps. Every phase now carries the same buffer.
- A 3.5 fF capacitor on the slow nodes worked at tt, but at ss (cap_scale 1.2, slow devices) the slow nodes hardly swung and the four blended phases stopped toggling. The capacitor was replaced by gate loads.
- The first cap_delay had an even number of chain stages, so capclk was inverted and 62.5 ps late.
- The ff operating point failed under gear integration. The testbench now starts from `uic`.

## Open points

- The cap_delay error at ss and ff is against a fixed T_EDGE of 25 ps. The real edge path will scale with the corner as cap_delay does, so the trim should be set once the edge path's delay is measured at each corner.
- At ss the slow nodes swing only 76 percent of the supply. The phases are correct, but the blender's delay then depends on the clock's duty cycle, which is exact only in the testbench.
- No mismatch run has been made. The slew shapers and blend inverters are 2 and 3 fins.
- The ff operating point fails, so the testbench starts with `uic` and holds the dividers in reset.
- The power includes the six load-matching buffers (about 0.1 mW).
