# Transmit path

The transmit path takes one 8-bit word per clk2g cycle from the logic and sends it to the pad, d0 first. A tree of 2:1 cells serialises the word (8:4 on clk2g, 4:2 on clk4g, 2:1 on ph0 and ph4). The final bit stream drives a predriver with two tapered chains, one for the six pull-up legs and one for the six pull-down legs. Each chain drives the data gates of its six legs directly. Each leg is a 240 ohm segment under its own 6-bit code, so six legs in parallel give the 40 ohm driver. The pull-up legs are also the 40 ohm termination during reads.

| cell | ports | content |
|---|---|---|
| ser2 | d0 d1 clk out vdd vss | three C2MOS latches, 2:1 mux, local clock inverter |
| ser_final | d0 d1 clk clkb out vdd vss | the same on a delayed copy of the true and complement clocks, capture on clk rising |
| predriver | in pu_n pd vdd vss | two chains of three inverters that drive the leg gates directly |
| pd_leg | pad gate code0..code5 vdd vss | binary groups of a data and a code NMOS in series, each with its own resistor (14 devices) |
| pu_leg | pad gate_n code0..code5 vddq vdd vss | the same with PMOS to vddq and six code inverters (26 devices) |
| dq_pad | pad vss | 200 fF capacitor and a grounded-gate NMOS clamp (16 fins) |

The level is `txpath` in spice/txpath.sp.

## Serialiser

A plain latch and mux cell samples one input at the clock edge and lets the other pass straight to the mux. That input must then settle within the half period before it is selected. With the first cut's rippling dividers, clk4g and clk2g landed 29 and 48 ps after ph0 at tt and 42 and 68 ps at ss, and clock-to-output times change by about 2:1 over the corners, so the window was too small at every stage. We therefore sample both inputs of a cell on the same edge:

- d0 and d1 each go through a latch that is transparent while clk is high, so both are captured on the falling edge.
- d1 then passes a second latch, transparent while clk is low, so it is stable for the whole high phase.
- The mux sends d0 while clk is low and d1 while clk is high.

The clock path now retimes clk4g, clk2g and clk1g on ph0o, so all three land together, one retime flop and one clk_drv after ph0o (27 ps at tt, see the clock path note for every corner). In the 8:4 stage the capture falls on the falling edge of clk2g, about 200 ps after the logic changes its data. In the 4:2 stage the inputs change one ser2 clock-to-output delay after a clk4g edge, and the capture on the falling edge of clk4g leaves about 100 ps on either side.

ser_final uses the opposite phases (capture on clk rising, d0 sent while clk is high) and runs on a delayed copy of ph0o and ph4o. Its inputs change one clk4g delay plus one ser2 clock-to-output delay after a ph0o edge. That sum grows with the corner and the wire load, from about 37 ps at ff to 107 ps at ss with doubled wire loads, while the period stays at 125 ps, so a capture on ph0o itself left no setup at the slow end (write lane at the slow corner note, Doubled wire loads). Each of clk and clkb therefore passes four inverters inside the cell, and every clocked stack runs on the chain outputs clk_late and clkb_late. The chain is built of the same kind of gates as the launch path, so its delay follows the corner and the load in the same way.

| chain stage | clk chain (P/N fins) | clkb chain (P/N fins) |
|---|---|---|
| 1 | 8/5 | 6/7 |
| 2 | 1/1 | 1/1 |
| 3 | 1/1 | 1/1 |
| 4 | 3/3 | 3/3 |

The first stage of each chain has the fins that the clocked stacks used to present at the pin, so ph0o and ph4o keep the loads that clk_pair was balanced on. The mux of ser_final selects a0 and a1 on the edges that close their latches, so both must settle before those edges and not just be captured. The even latch's output inverter and the whole holding latch (b1 to a1) therefore have 2 fins. The odd latch's output inverter keeps 1 fin, because b1 has half a period and a faster b1 would shorten the hold of the holding latch.

The mux is driven by the two chain outputs with no local inverter, so its duty cycle follows the pair and the two chains. clk_pair in the clock path builds the pair from the rising edges of ph0 and ph4, because the blended phases themselves are high for about 56 percent of a period. The PMOS of the mux legs have 3 fins against 2 for the NMOS, to even out rise and fall at the hot corner. The output inverter is 4/3 fins and drives the 20 input fins of the predriver.

## Predriver

Each chain has three inverters, so pd and pu_n are both the complement of the serial stream. The chains drive the leg data gates directly, 1356 NMOS gate fins on pd and 2034 PMOS gate fins on pu_n.

| chain | stage 1 (P/N fins) | stage 2 (P/N fins) | stage 3 (P/N fins) |
|---|---|---|---|
| pd | 5/5 | 26/28 | 130/124 |
| pu_n | 5/5 | 30/32 | 160/150 |

The taper is about 5 per stage from the ser_final output to the leg gates. The pad fall needs pd and pu_n to rise, so the PMOS of the last stage and the NMOS of the middle stage are slightly larger than their partners. A first cut with 2/1, 9/14 and 100/77 fins (and the same ratios on pu_n) skewed the other way, with the pad rise 44 ps late on the 1010 pattern at tt, so we kept the skew mild. The chains were 2/2, 15/16 and 125/115 (13/14 and 100/95 on pd) until the write lane at ss with doubled wire loads showed pattern-dependent edges at pd and pu_n (write lane at the slow corner note).

## Bit order and latency

The stage inputs are paired so that every cell sends its d0 input first.

| cell | d0 input | d1 input | output carries |
|---|---|---|---|
| xq04, xq26, xq15, xq37 | d0, d2, d1, d3 | d4, d6, d5, d7 | q04, q26, q15, q37 |
| xeven | q04 | q26 | d0 d2 d4 d6 |
| xodd | q15 | q37 | d1 d3 d5 d7 |
| xfinal | even | odd | d0 d1 ... d7 |

The pad sends d0, d1, ..., d7. Bit d(i) of the word launched on a clk2g rising edge starts at the pad 549 ps + i x 62.5 ps after that edge (tt, clocks from the clock path, reference crossing at 0.525 V). Of this, 500 ps are four ph0 cycles and the rest is the clock chain and mux of ser_final, the predriver, the legs and the pad, less the delay from ph0o to clk2g.

## Legs and code

Each leg is built of identical units, each a data device and a code device in series with a resistor. The data device sits at the rail with its gate on the leg's gate (gate_n for the pull-up), and the code device sits between it and the resistor with its gate on a code bit. A group of k units is one pair of devices of k units each and a resistor of R/k from the pad. The leg has a base group of 50 units, whose code device is tied on, and six groups of 1, 2, 4, ..., 32 units under code0 to code5. Every unit sees the same voltage, so the leg resistance is exactly

R(n) = R_unit / (50 + n)

at every corner and pad voltage. The span is 113/50 = 2.26 and the largest step is 1/51 = 1.96% (from code 0 to 1).

| leg | fins per unit (each device) | resistor per unit | devices |
|---|---|---|---|
| pd_leg | 2 | 11.35 kohm x res_scale | 14 |
| pu_leg | 3 | 11.8 kohm x res_scale | 26 |

The code needs no gating logic, because a disabled group simply has its code device off. In the pull-up the code bits are inverted inside the leg by six 1-fin inverters on vdd. The price is gate load. Every data device switches with the data whether its group is enabled or not, so the predriver sees 226 gate fins per pull-down leg and 339 per pull-up leg.

The pull-up unit has 3 fins per device and the larger resistor share. This narrows its spread over the corners, which was the reason the gated pull-up reached 240 ohm only two codes from the top at ss. The resistors were then set so that 240 ohm sits near the geometric middle of the ss and ff ranges.

The leg testbench measures one leg with the pad held at VDDQ/2 and six legs against 40 ohm (to VDDQ for the pull-down, to ground for the pull-up), for all 64 codes.

| corner | pd code | pd leg (ohm) | six pd legs (ohm) | pu code | pu leg (ohm) | six pu legs (ohm) |
|---|---|---|---|---|---|---|
| tt | 24 | 240.8 | 40.1 | 24 | 240.2 | 40.0 |
| ss | 47 | 239.0 | 39.8 | 49 | 240.9 | 40.2 |
| ff | 8 | 240.0 | 40.0 | 7 | 238.5 | 39.7 |

| corner | pd code 0 (ohm) | pd code 63 (ohm) | pu code 0 (ohm) | pu code 63 (ohm) | largest step |
|---|---|---|---|---|---|
| tt | 356.3 | 157.7 | 355.5 | 157.3 | 1.96% |
| ss | 463.7 | 205.2 | 476.9 | 211.1 | 1.96% |
| ff | 278.3 | 123.2 | 271.9 | 120.3 | 1.96% |

The room left for the ZQ searches is about 16% at both ends for the pull-down (code 0 at ff is 16% above 240 ohm, code 63 at ss 17% below). For the pull-up it is 13% at the ff end and 14% at the ss end, or seven codes and more.

## Results

Figures from benches/blocks/txpath_tb.sp on schematic transistors: 64 bits of PRBS7 into 40 ohm to VDDQ and 250 fF with no channel, clocked by the clock path itself with the slice's clock loads (see the clock path note), codes pd 24 and pu 24 at every corner. The runs are `WIRE_SCALE=W tools/blocksim benches/blocks/txpath_tb.sp CORNER` on the cells of this note, and the last column gives the CPU of the testbench process. Energy covers the vdd and vddq supplies of the transmit path over the 64 bits, including the far-end termination. The clock path runs from its own supply and is not counted.

| corner | wire_scale | bits at the pad | bits at ser_final | eye height (mV) | eye width (UI) | energy (pJ/bit) | vdd part (pJ/bit) | latency (ps) | DCD at ser_final (ps) | DCD at the pad (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 64 of 64 | 64 of 64 | 317 | 0.92 | 0.263 | 0.025 | 548.9 | 1.12 | 1.2 | 567 |
| ss | 1 | 64 of 64 | 64 of 64 | 240 | 0.73 | 0.202 | 0.021 | 571.2 | 1.96 | 8.3 | 724 |
| ff | 1 | 64 of 64 | 64 of 64 | 391 | 0.93 | 0.333 | 0.033 | 535.7 | 0.90 | 2.4 | 659 |
| ssc | 1 | not run | | | | | | | | | |
| ffh | 1 | 64 of 64 | 64 of 64 | 301 | 0.92 | 0.245 | 0.026 | 547.9 | 1.04 | 0.6 | 662 |
| tt | 2 | not run | | | | | | | | | |
| ss | 2 | 64 of 64 | 64 of 64 | 229 | 0.66 | 0.205 | 0.022 | 584.9 | 2.63 | 7.7 | 544 |
| ff | 2 | not run | | | | | | | | | |
| ssc | 2 | 64 of 64 | 64 of 64 | 252 | 0.77 | 0.211 | 0.021 | 576.9 | 2.34 | 6.0 | 539 |
| ffh | 2 | not run | | | | | | | | | |

Eye height is taken at the eye centre and eye width from the spread of the reference crossings. Bits are checked twice, at the pad against 0.75 VDDQ and at the ser_final output against mid-supply, so that a driver problem does not hide a serialiser error or pass for one. Duty-cycle distortion is half the difference between the high and low times of a 1010 pattern, at the ser_final output and at the pad. The bit order at the pad is d0 first, as in the table above.

The testbench also times every latch of the serialiser against the clock edge that closes it, over the PRBS and the clock pattern after it. Setup runs from the last mid-supply crossing of the latch output to that edge, because each mux selects a0 and a1 on the edges that close their latches, and it is negative when the output still moves after the edge. Hold runs from the closing edge to the next change at the latch input. The input of a holding latch is the output of the latch ahead of it, which opens on the same edge, so its hold is that latch's clock-to-output delay. ser_final is timed on clk_late. Every setup and hold figure must be positive.

| figure (ps) | tt 1 | ss 1 | ff 1 | ffh 1 | ss 2 | ssc 2 |
|---|---|---|---|---|---|---|
| capture edge after ph0o | 23.6 | 34.4 | 17.1 | 22.8 | 46.3 | 43.5 |
| 4:2 data after ph0o, earliest | 49.0 | 68.5 | 37.3 | 48.4 | 82.6 | 76.3 |
| 4:2 data after ph0o, latest | 61.2 | 86.5 | 46.2 | 60.4 | 107.5 | 98.7 |
| 8:4 input latches, setup / hold | 169.4 / 299.6 | 193.1 / 259.1 | 151.6 / 326.2 | 168.7 / 301.2 | 182.1 / 235.0 | 187.2 / 246.2 |
| 8:4 holding latch, setup / hold | 215.8 / 77.7 | 199.9 / 48.9 | 225.3 / 96.7 | 216.9 / 78.4 | 180.3 / 50.8 | 185.5 / 52.1 |
| 4:2 input latches, setup / hold | 74.2 / 137.8 | 47.2 / 142.9 | 89.5 / 134.6 | 75.5 / 137.4 | 11.1 / 147.7 | 23.8 / 146.1 |
| 4:2 holding latch, setup / hold | 91.1 / 37.9 | 75.0 / 56.4 | 100.6 / 27.0 | 92.2 / 36.8 | 54.8 / 81.9 | 60.7 / 75.1 |
| ser_final input latches, setup / hold | 45.4 / 25.4 | 37.4 / 34.2 | 50.2 / 20.2 | 45.8 / 25.7 | 23.4 / 35.5 | 28.4 / 32.8 |
| ser_final holding latch, setup / hold | 45.7 / 15.3 | 37.1 / 23.4 | 50.5 / 11.0 | 46.1 / 14.7 | 26.1 / 36.9 | 30.1 / 31.8 |

Every setup and hold figure is positive at the points that were run. The tightest setup is that of the 4:2 input latches at ss with doubled wire loads (11.1 ps), where a0 of each ser2 must settle before clk4g falls. The tightest hold is that of the ser_final holding latch at ff (11.0 ps), the clock-to-output delay of the odd latch on the same clk_late edge. The ser_final input latches keep 23.4 ps of setup at ss with doubled wire loads and 20.2 ps of hold at ff, because the capture edge moves from 17.1 to 46.3 ps after ph0o while the 4:2 data move from 37.3 to 107.5 ps.

With the tt codes the pad at ss now carries every bit, and its eye opened from 20 mV and 0.05 UI before the first serialiser fix to 240 mV and 0.73 UI. The pad's duty-cycle distortion at ss fell from 13.9 to 8.3 ps (7.7 ps with doubled wire loads), mostly from the predriver taper. The falling pad edge is still the late one there.

The runs of the failure and of the first fix are in the write lane at the slow corner note.

## Open items

- ser_final's own duty-cycle distortion is 0.90 to 2.63 ps over the runs above, against 0.43 to 0.84 ps before the clock chains. Each chain delays its rising and falling edges differently, and the two chains start from different first stages (8/5 and 6/7 fins). Chains balanced stage by stage, with the pin fins kept, could bring it back, and were not tried. The pad distortion still fell at tt, ss and ffh with the predriver taper, and rose from 1.5 to 2.4 ps at ff.
- ser2 still has 42 devices. Its three latches cannot go dynamic. A 1-fin rvt device leaks 0.84 nA (NMOS) and 0.64 nA (PMOS) at ss and 110 C, which would move a storage node of about 0.35 fF by roughly 0.5 V within the 250 ps half period of clk2g. A 24-device cell with C2MOS input stages and a tristate mux onto the output meets the logic but has no keepers. Sharing the clocked devices of a feedback stage with the mux leg of the same phase (the feedback data device gated by a0, the mux data device gated by x0) adds no sneak path, because the two data devices are never on together, but it still leaves the cell at about 34 devices.
- The testbench uses the tt codes at every corner. The pad figures away from tt therefore describe an uncalibrated driver. The lanes use the codes that the leg bench finds at each corner.
- ser_final and predriver are drawn with wires, predriver by tools/draw_predriver.py, whose netlist holds the same devices on the same nets as the labelled drawing it replaced. ser2 is still placed as symbols with net labels.
- txpath_tb was not run with these cells at ssc with wire_scale 1, nor at tt, ff and ffh with wire_scale 2 ("not run" above), and the write lane was not run again at ff.
- No mismatch was simulated.
