# Write lane at the slow corner

The write lane carries PRBS7 without error at tt and ff, but at ss it loses
58 of 127 bits in the sign-off run. The DRAM pad still swings from 0.41 to
0.67 V, so the driver and the channel are not the cause: the bit pattern
itself is wrong, with zeros turned into ones and runs shifted, which points at
a serialiser stage capturing on the wrong side of its data.

- The serialiser was designed and checked with clk4g and clk2g 5 to 40 ps
  after ph0 (its block testbench used 15 ps). In the clock path at ss, clk4g
  rises 42 ps and clk2g 67 ps after ph0, outside that range.
- The bench launches the logic's word 40 ps after the clk2g edge that the
  clock run measured at the same corner, so the 8:4 stage has about 200 ps
  to its falling-edge capture. The later stages are the likely cause.

Fix to make: rerun the transmit path testbench with the measured divider
delays of each corner, find the stage that misses, and retime it (for example
capture the 4:2 stage on the clock edge that leaves the larger window at
the actual clk4g delay). The row stays in signoff/pending until the lane
passes at ss.
