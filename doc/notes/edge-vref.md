# Reference generator

The references come from one resistor ladder and four 64:1 tap muxes, wired in spice/vrefgen.sp. vref takes code rc, vref_hi code hc and vref_lo code lc for the slicers, vref_edge takes code ec for the edge amplifier, and mid gives VDDQ/2 to the ZQ comparator. vref_edge has its own mux so that training it on preambles cancels the edge amplifier's offset and skew without moving the slicers' reference.

## Design

vref_ladder is a string of ideal resistors scaled by res_scale. The lower half is one 12.8 kohm resistor from vss to mid. The upper half holds 64 units of 200 ohm, with half units between mid and tap0 and between tap63 and VDDQ, so every tap sits at the centre of its step:

tap k = VDDQ/2 + (k + 0.5) * VDDQ/128

The string is 25.6 kohm, which keeps the current below 40 uA at ff (0.735 V over 20.5 kohm gives 36 uA). The worst Thevenin resistance at a tap is 6.4 kohm.

tap_mux is a binary tree of PMOS pass devices, one level per code bit with code0 at the taps, and six small inverters inside the cell make the complement of each code bit. Every tap lies in the upper half of VDDQ, so a PMOS whose gate is at vss still has at least 0.33 V of gate drive at tap0 at ss, and the tree needs no NMOS. This halves the device count to 138 (126 pass devices and 12 in the inverters), against 264 for the earlier transmission-gate tree. The muxes are static during a lane run, where their devices cost simulation time at every step and do nothing.

The pass devices are lvt. The first level holds 64 of the 126 and stays at 2 fins, and the width grows toward out (2, 4, 4, 8, 8 and 16 fins from the taps to out). At ss an lvt fin has about 29 kohm at tap0, which puts the series path from tap0 to out near 38 kohm. The output carries 0.5 pF to vss against slicer kickback.

A PMOS branch that is off has its gate at vdd, but next to the top taps its source is within a few mV of vdd, so it is barely off. Its leakage flows down the selected path and leaves the output slightly above its tap. With lvt devices this error is below 1 mV at ss, and it is the reason the tree does not use slvt (see Failures met).

| cell | ports |
|---|---|
| vref_ladder | vddq vss mid tap0..tap63 |
| tap_mux | tap0..tap63 code0..code5 out vdd vss |
| vrefgen | vddq rc0..rc5 hc0..hc5 lc0..lc5 ec0..ec5 vref vref_hi vref_lo vref_edge mid vdd vss |

## Results

Figures come from benches/blocks/vref_tb.sp on schematic netlists. Codes are driven behind 100 ohm with 20 ps edges and each output carries 2 fF of slicer input. At 2 ns all three codes step together: rc from 31 to 32 (every bit toggles), hc from 35 to 45 and lc from 27 to 0. Settling is the last time an output is more than 1 mV from its final value. The offset of vref is its value at 1.9 ns less tap31 at 1 ns (`vref_offset_mv`).

| figure | tt | ss | ff |
|---|---|---|---|
| ladder current (uA) | 27.3 | 21.7 | 35.9 |
| step (mV per tap) | 5.47 | 5.19 | 5.74 |
| mid (V) | 0.3500 | 0.3328 | 0.3675 |
| tap0 / tap63 (V) | 0.3527 / 0.6973 | 0.3354 / 0.6624 | 0.3704 / 0.7321 |
| tap for 0.525 V | 31.5 | 36.5 | 26.9 |
| vref above tap31 before the step (mV) | 0.02 | 0.71 | 0.00 |
| settling, rc 1 tap (ns) | 50.0 | 75.5 | 30.6 |
| settling, hc 10 taps (ns) | 36.7 | 33.1 | 24.0 |
| settling, lc 27 taps (ns) | 77.3 | 116.7 | 44.9 |
| peak vref error after its own step (mV) | 3.7 | 2.9 | 4.5 |

The ladder costs 19 uW at tt, about 0.0012 pJ/bit at 16 Gb/s, well inside its 0.01 pJ/bit budget. At tt 0.525 V falls midway between tap31 (0.5223 V) and tap32 (0.5277 V), so a nominal reference lands half a step (2.7 mV) off unless the training moves it. The taps are fractions of VDDQ, so the tap for 0.75 VDDQ stays at 31.5 at every corner, and the fixed 0.525 V moves to tap 36.5 at ss and 26.9 at ff only because VDDQ moves.

The three muxes share the ladder, so a large step on one output pulls the taps through their Thevenin resistance while its 0.5 pF charges. In the bench at tt vref has settled to its own one-tap step within 5 ns, and then moves by the figure in the last row while vref_hi and vref_lo draw their steps, so its settling time is set by the other two muxes. During the h1 search hc and lc move in opposite directions and their pulls partly cancel, but the logic's wait after a code change should cover the settling of all three outputs, about 120 ns at ss for a 27-tap step.

The bench sets `rshunt=1e12` because the ff operating point does not converge without it. The shunt draws under 1 pA a node.

## Failures met

- The first tap_mux, a transmission-gate tree, used 1-fin rvt gates at every level (2 fins of PMOS on the last level). A 27-tap step had not settled within 150 ns at tt and a 10-tap step took 79 ns. We moved to lvt and widened the last three levels, which cut the 10-tap settling to 29 ns and the 27-tap one to 73 ns at tt.
- A settling measure that only looked for the last crossing below the final value missed an overshoot of about 3 mV on vref. The overshoot came from the other two muxes loading the shared ladder, so the bench now measures the absolute error.
- The first PMOS-only tree used slvt pass devices for more drive at tap0. At ss the outputs sat up to 3.5 mV above their taps at the operating point and mid was 1.7 mV high. An off branch next to the top taps has almost no gate-source voltage, and at 110 C the slvt branches leaked about 0.1 uA into the selected paths and the ladder. lvt devices bring the error below 1 mV, close to the 0.6 mV of the earlier transmission-gate tree, and the wider upper levels recover the drive.
- At ff the operating point failed under gmin stepping (timestep too small at a code input). A shunt of 1e12 ohm on every node (`rshunt`) lets it converge.
