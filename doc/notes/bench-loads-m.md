# Clock loads written as m in the block testbenches

The clock path and transmit path testbenches stand in for the slice's clock pins with an inverter per pin group (clock_sink), sized by parameters for the PMOS and NMOS fins. Several groups were written as one such instance with m, for example eight receive flops on clk2g as `clock_sink pfin=5 nfin=5 m=8`.

## Failure

ngspice does not pass m on a subcircuit instance down to the OSDI transistors inside it. The capacitor in the sink was multiplied and the two transistors were not, so every such group loaded its net with the fins of one pin. The lane benches merge m into each element and were not affected.

| net | fins in the slice | fins the testbenches gave it |
|---|---|---|
| clk_even, clk_odd | 146 each (two slicers and the catch flop), plus 4 of the edge path's calibration input on clk_even | 78 |
| clk4g | 108 (two ser2, eight receive flops) | 32 |
| clk2g | 142 (four ser2, eight receive flops, logic) | 30 |

Every clock figure that the clock path note gave with the slice's loads (mux delay, divider settling, the capture delay target, ser_final duty-cycle distortion) was therefore taken on loads 2 to 4.5 times lighter than the slice's. The divider failure at ss with doubled wire loads (see the note on the divided clocks) only showed once the loads were right.

## Fix

- Each sink now carries the summed fins of its pin group, written out (`clock_sink pfin=40 nfin=40` for the eight receive flops on clk2g). The fin counts are those of the netlists: ser2 7/7, ser_final 8/5 on clk and 6/7 on clkb, retime_ff 5/5, a slicer 20/48, the logic's x1 flop 3/3, the edge path's calibration input 2/2 slvt.
- clk2g and clk1g carry the slice's wire load in both testbenches, which the transmit testbench had left out.
- tests/test_instance_m.py rejects an X line that puts m other than 1 on a subcircuit holding transistors, in every level of spice/ and every deck of benches/blocks/. It follows the hierarchy and treats every schematic in cells/ that places a transistor as such a subcircuit. tests/cases/instance_m_bad.sp (m on a sink, on a wrapper around one, spaced `M = 4` on a continuation line, and on a retime_ff) must be caught, and tests/cases/instance_m_good.sp (fins as parameters, m=1, m on a resistor-only subcircuit, m on a device inside) must pass.

The edge detector and capture delay testbenches (edgedet_tb.sp, capdelay_tb.sp) still load their nets through capture_ff and clock_sink instances with m. They are listed as known misses in the test and are left to their owners.
