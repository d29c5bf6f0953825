# Transmit path

The transmit path takes one 8-bit word per clk2g cycle from the logic and sends it to the pad, d0 first. A tree of 2:1 cells serialises the word (8:4 on clk2g, 4:2 on clk4g, 2:1 on ph0 and ph4). The final bit stream drives a predriver with two tapered chains, one for the six pull-up legs and one for the six pull-down legs. Each leg is a 240 ohm segment under its own 6-bit code, so six legs in parallel give the 40 ohm driver. The pull-up legs are also the 40 ohm termination during reads.

| cell | ports | content |
|---|---|---|
| ser2 | d0 d1 clk out vdd vss | three C2MOS latches, 2:1 mux, local clock inverter |
| ser_final | d0 d1 clk clkb out vdd vss | the same on true and complement clocks, capture on clk rising |
| predriver | in pu_n pd vdd vss | two chains of three inverters (1, 4, 14 fins) |
| pd_leg | pad gate code0..code5 vdd vss | binary NMOS groups, each with its own resistor |
| pu_leg | pad gate_n code0..code5 vddq vdd vss | the same with PMOS to vddq |
| dq_pad | pad vss | 200 fF capacitor and a grounded-gate NMOS clamp (16 fins) |

The level is `txpath` in spice/txpath.sp.

## Serialiser

A plain latch and mux cell samples one input at the clock edge and lets the other pass straight to the mux. That input must then settle within the half period before it is selected. With clk2g and clk4g anywhere from 5 to 40 ps after ph0, and clock-to-output times that change by about 2:1 over the corners, the window was too small at every stage. We therefore sample both inputs of a cell on the same edge:

- d0 and d1 each go through a latch that is transparent while clk is high, so both are captured on the falling edge.
- d1 then passes a second latch, transparent while clk is low, so it is stable for the whole high phase.
- The mux sends d0 while clk is low and d1 while clk is high.

In the 8:4 stage this gives the capture on the falling edge of clk2g, 220 ps after the logic changes its data at tt. In the 4:2 stage the inputs change one ser2 clock-to-output delay after a clk4g edge when both clocks have the same delay. With clk2g and clk4g at opposite ends of the 5 to 40 ps range and clock-to-output times of 15 to 45 ps, they change between -20 and 80 ps after clk4g rising. The capture on the falling edge of clk4g (125 ps) clears both cases.

ser_final uses the opposite phases (capture on ph0 rising, d0 sent while ph0 is high). Its inputs change 31 to 43 ps after the ph0 crossing at tt with 15 ps clock delay. At 40 ps delay this leaves about 55 ps of setup to the next ph0 edge. Its mux is driven directly by ph0 and ph4 with no local inverter, so its duty cycle follows the complement skew of the clocks.

## Bit order and latency

The stage inputs are paired so that every cell sends its d0 input first.

| cell | d0 input | d1 input | output carries |
|---|---|---|---|
| xq04, xq26, xq15, xq37 | d0, d2, d1, d3 | d4, d6, d5, d7 | q04, q26, q15, q37 |
| xeven | q04 | q26 | d0 d2 d4 d6 |
| xodd | q15 | q37 | d1 d3 d5 d7 |
| xfinal | even | odd | d0 d1 ... d7 |

The pad sends d0, d1, ..., d7. Bit d(i) of the word launched on a clk2g rising edge starts at the pad 565.6 ps + i x 62.5 ps after that edge (tt, clocks 15 ps after ph0, reference crossing at 0.525 V). Of this, 500 ps are four ph0 cycles, about 15 ps is ser_final and about 50 ps is the predriver, the legs and the pad.

## Legs and code

Each leg is built of identical units of one fin in series with a resistor (11 kohm for the pull-down, 7.8 kohm for the pull-up, times res_scale). A group of k units is one device of k fins and a resistor of R/k from the pad. The leg has a base group of 50 units that is always on and six groups of 1, 2, 4, ..., 32 units under code0 to code5. Every unit sees the same voltage, so the leg resistance is exactly

R(n) = R_unit / (50 + n)

at every corner and pad voltage. The span is 113/50 = 2.26 and the largest step is 1/51 = 1.96% (from code 0 to 1).

Each group has its own gating stage and driver (NAND and inverter for the pull-down, NOR and inverter for the pull-up, sized at a fanout of about 4). The base group uses the same stack with its enable tied on, so all groups switch together. The codes are static, so only enabled groups switch.

The leg testbench measures one leg with the pad held at VDDQ/2 and six legs against 40 ohm (to VDDQ for the pull-down, to ground for the pull-up), for all 64 codes.

| corner | pd code | pd leg (ohm) | six pd legs (ohm) | pu code | pu leg (ohm) | six pu legs (ohm) |
|---|---|---|---|---|---|---|
| tt | 25 | 239.0 | 39.8 | 27 | 239.5 | 39.9 |
| ss | 48 | 239.5 | 39.9 | 61 | 239.1 | 39.8 |
| ff | not run | | | | | |

| corner | pd code 0 (ohm) | pd code 63 (ohm) | pu code 0 (ohm) | pu code 63 (ohm) | largest step |
|---|---|---|---|---|---|
| tt | 358.5 | 158.6 | 368.8 | 163.2 | 1.96% |
| ss | 469.4 | 207.7 | 530.8 | 234.9 | 1.96% |

At ss the pull-up reaches 240 ohm only two codes from the top, because the hot PMOS is weaker than the NMOS and the pull-up unit has the smaller resistor share. The ZQ searches need more room than that. A pull-up unit of two fins with a larger resistor would narrow its spread over the corners, and the vdd energy leaves room for the extra gate load. At ff the leg bench fails its first operating point (see the simulation notes), so no ff code is known yet.

## Results

Figures from the txpath testbench on schematic transistors: 64 bits of PRBS7 into 40 ohm to VDDQ and 250 fF with no channel, clocks 15 ps after ph0, codes from the leg bench at the same corner. Energy covers the vdd and vddq supplies over the 64 bits, including the far-end termination. The bench clocks and data sources are not counted.

| corner | bit errors | eye height (mV) | eye width (UI) | energy (pJ/bit) | vdd part (pJ/bit) | latency (ps) | DCD at ser_final (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0 of 64 | 331 | 0.83 | 0.234 | 0.012 | 565.6 | 1.30 |
| ss | 0 of 64 | 296 | 0.68 | 0.204 | 0.013 | 594.6 | 2.52 |
| ff | not run | | | | | | |

Eye height is taken at the eye centre and eye width from the spread of the reference crossings. Duty-cycle distortion is half the difference between the high and low times of a 1010 pattern at the ser_final output.

## Open items

- The falling pad edge crosses the reference later than the rising edge (DCD at the pad on the 1010 pattern 7.8 ps at tt, 13.6 ps at ss). Most of the lost eye width comes from this. The pull-down path has to turn on faster, or the pull-up path slower, in the predriver.
- The DCD at ser_final meets the 1.5 ps budget at tt (1.30 ps) but not at ss (2.52 ps), with no complement skew on the bench clocks. The PMOS of the mux legs and the output inverter should be upsized to balance rise and fall at the hot corner.
- The pull-up code margin at ss is two codes (see above).
- The ff corner was not run for either bench.
- Only 15 ps of clock delay was simulated. The 5 and 40 ps ends and unequal clk2g and clk4g delays rest on the timing windows above.
- No mismatch was simulated.
