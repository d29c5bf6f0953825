# Divided clocks at the slow corner with doubled wire loads

Every divided clock (clk4g, clk2g, clk1g) leaves a retime flop on ph0o and then its clk_drv. The dividers themselves run ahead of those flops, and each divider output must settle within one ph0o period less the retime flop's setup time.

## Failure

With the slice's fin loads written out (see the note on clock loads written as m), clkpath_tb at ss with wire_scale 2 gave:

| figure | value |
|---|---|
| divider settling after ph0o | 119.8 ps of 125 |
| clk2g duty | 26.3 percent |
| first clk2g rise after reset | fifth ph0 edge (index 4), one period late |
| clk4g, clk2g, clk1g rise after ph0 | 108.9, 110.3, 103.4 ps |

Run: `WIRE_SCALE=2 tools/blocksim benches/blocks/clkpath_tb.sp ss`, schematic transistors, on the clock path before this fix.

## Cause

The clk2g divider was clocked by the driven clk4g. Its settling path was therefore the retime flop, clk_drv with the 108 fins and wire of clk4g, and the divider, and only then the setup of the next retime flop. At ss with doubled wire loads the driver alone took about 25 ps of it. The clk2g retime flop sampled the divider mid-edge, so clk2g lost a period on some edges and came out at 26 percent duty. The testbench measured only the divider's rising edge and the first rising edge of each divided clock, so the failing edge could not show.

## Fix

- The clk2g divider is clocked by the clk4g retime flop's own output, ahead of its driver. No path from one ph0o edge to the next now holds more than a retime flop and a divider.
- That flop drives the divider's clock pin as well as its clk_drv, so the clk2g and clk1g retime flops each carry a held clk_div2 (reset low) as a matching load. Without it clk4g would leave about 4 ps after the other two.
- clkpath_tb now times both edges of every divided clock from the ph0o rising edge before them, gives the duty over a whole period, and takes the settling over both edges of all three dividers.

With the fix the same run gives a settling time of 97.3 ps, edge indices 1, 3 and 3, and divided clocks at 50.5 to 52.4 percent duty. The clock path note gives all ten points.
