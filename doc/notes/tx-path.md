# Transmit path

The transmit path takes one 8-bit word per clk2g cycle from the logic and sends it to the pad, d0 first. A tree of 2:1 cells serialises the word (8:4 on clk2g, 4:2 on clk4g, 2:1 on ph0 and ph4). The final bit stream drives a predriver with two tapered chains, one for the six pull-up legs and one for the six pull-down legs. Each chain drives the data gates of its six legs directly. Each leg is a 240 ohm segment under its own 6-bit code, so six legs in parallel give the 40 ohm driver. The pull-up legs are also the 40 ohm termination during reads.

| cell | ports | content |
|---|---|---|
| ser2 | d0 d1 clk out vdd vss | three C2MOS latches, 2:1 mux, local clock inverter |
| ser_final | d0 d1 clk clkb out vdd vss | the same on true and complement clocks, capture on clk rising |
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

ser_final uses the opposite phases (capture on ph0o rising, d0 sent while ph0o is high). Its inputs change one clk4g delay plus one ser2 clock-to-output delay after ph0o, about 45 ps at tt, which leaves about 80 ps of setup to the next ph0o edge. Its mux is driven directly by ph0o and ph4o with no local inverter, so its duty cycle follows that pair. clk_pair in the clock path builds the pair from the rising edges of ph0 and ph4, because the blended phases themselves are high for about 56 percent of a period. The PMOS of the mux legs and of the output inverter have 3 fins against 2 for the NMOS, to even out rise and fall at the hot corner and to drive the larger first stages of the predriver.

## Predriver

Each chain has three inverters, so pd and pu_n are both the complement of the serial stream. The chains drive the leg data gates directly, 1356 NMOS gate fins on pd and 2034 PMOS gate fins on pu_n.

| chain | stage 1 (P/N fins) | stage 2 (P/N fins) | stage 3 (P/N fins) |
|---|---|---|---|
| pd | 2/2 | 13/14 | 100/95 |
| pu_n | 2/2 | 15/16 | 125/115 |

The pad fall needs pd and pu_n to rise, so the PMOS of the last stage and the NMOS of the middle stage are slightly larger than their partners. A first cut with 2/1, 9/14 and 100/77 fins (and the same ratios on pu_n) skewed the other way, with the pad rise 44 ps late on the 1010 pattern at tt, so we kept the skew mild.

## Bit order and latency

The stage inputs are paired so that every cell sends its d0 input first.

| cell | d0 input | d1 input | output carries |
|---|---|---|---|
| xq04, xq26, xq15, xq37 | d0, d2, d1, d3 | d4, d6, d5, d7 | q04, q26, q15, q37 |
| xeven | q04 | q26 | d0 d2 d4 d6 |
| xodd | q15 | q37 | d1 d3 d5 d7 |
| xfinal | even | odd | d0 d1 ... d7 |

The pad sends d0, d1, ..., d7. Bit d(i) of the word launched on a clk2g rising edge starts at the pad 541 ps + i x 62.5 ps after that edge (tt, clocks from the clock path, reference crossing at 0.525 V). Of this, 500 ps are four ph0 cycles and the rest is ser_final, the predriver, the legs and the pad, less the delay from ph0o to clk2g.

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

Figures from benches/blocks/txpath_tb.sp on schematic transistors: 64 bits of PRBS7 into 40 ohm to VDDQ and 250 fF with no channel, clocked by the clock path itself with the slice's clock loads (see the clock path note), codes pd 24 and pu 24 at every corner. Energy covers the vdd and vddq supplies of the transmit path over the 64 bits, including the far-end termination. The clock path runs from its own supply and is not counted.

| corner | bits at the pad | bits at ser_final | eye height (mV) | eye width (UI) | energy (pJ/bit) | vdd part (pJ/bit) | latency (ps) | DCD at ser_final (ps) | DCD at the pad (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 64 of 64 right | not checked | 316 | 0.90 | 0.259 | 0.022 | 541.4 | 0.67 | 3.2 |
| ss | 61 of 64 right | 64 of 64 right | 20 | 0.05 | 0.193 | 0.018 | 567.5 | 0.81 | 13.9 |
| ff | 64 of 64 right | 64 of 64 right | 391 | 0.94 | 0.330 | 0.029 | 531.0 | 0.43 | 1.5 |
| ssc | 64 of 64 right | not checked | 256 | 0.75 | 0.203 | 0.017 | 552.9 | 0.81 | 10.0 |
| ffh | 64 of 64 right | 64 of 64 right | 299 | 0.91 | 0.241 | 0.024 | 541.4 | 0.84 | 2.6 |

Eye height is taken at the eye centre and eye width from the spread of the reference crossings. Bits are checked twice, at the pad against 0.75 VDDQ and at the ser_final output against mid-supply, so that a driver problem does not hide a serialiser error or pass for one. The tt and ssc runs were made before the second check was added, and every pad bit was right there. Duty-cycle distortion is half the difference between the high and low times of a 1010 pattern, at the ser_final output and at the pad. The bit order at the pad is d0 first, as in the table above.

At ss the pad eye nearly closes on the tt codes, and the three errors are zeros after runs of ones that stay just above the reference. The ser_final output carries all 64 bits right in the same run, so the pad DCD (falling edge late) and the weaker legs at code 24 cause them, not the serialiser.

## Open items

- At ss the falling pad edge still crosses the reference late (high time 73 ps against 52 ps low on the 1010 pattern, DCD 10.7 ps), and the eye width at ss is no better than the first cut. The tt point is nearly balanced, so the remaining skew comes from the hot PMOS. A stronger stage 3 PMOS in both chains would help, at the cost of the tt balance.
- ser2 still has 42 devices. Its three latches cannot go dynamic. A 1-fin rvt device leaks 0.84 nA (NMOS) and 0.64 nA (PMOS) at ss and 110 C, which would move a storage node of about 0.35 fF by roughly 0.5 V within the 250 ps half period of clk2g. A 24-device cell with C2MOS input stages and a tristate mux onto the output meets the logic but has no keepers. Sharing the clocked devices of a feedback stage with the mux leg of the same phase (the feedback data device gated by a0, the mux data device gated by x0) adds no sneak path, because the two data devices are never on together, but it still leaves the cell at about 34 devices.
- The testbench uses the tt codes at every corner. The pad figures away from tt therefore describe an uncalibrated driver, and the ss pad errors must be checked again with the codes that the leg bench finds at each corner.
- No mismatch was simulated.
