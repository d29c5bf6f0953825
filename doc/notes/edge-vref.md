# Reference generator

The slicer references come from one resistor ladder and three 64:1 tap muxes, wired in spice/vrefgen.sp. vref takes code rc, vref_hi code hc and vref_lo code lc, and mid gives VDDQ/2 to the ZQ comparator.

## Design

vref_ladder is a string of ideal resistors scaled by res_scale. The lower half is one 12.8 kohm resistor from vss to mid. The upper half holds 64 units of 200 ohm, with half units between mid and tap0 and between tap63 and VDDQ, so every tap sits at the centre of its step:

tap k = VDDQ/2 + (k + 0.5) * VDDQ/128

The string is 25.6 kohm, which keeps the current below 40 uA at ff (0.735 V over 20.5 kohm gives 36 uA). The worst Thevenin resistance at a tap is 6.4 kohm.

tap_mux is a binary tree of transmission gates, one level per code bit with code0 at the taps. The gates are lvt, because in the 0.35 to 0.70 V range the NMOS has little overdrive and the PMOS carries most of the current. The first three levels hold 56 of the 63 gate pairs and stay small (NMOS 1 to 2 fins, PMOS 2 fins), while the last three are wider (PMOS 4 and 8 fins). The output carries 0.5 pF to vss against slicer kickback.

| cell | ports |
|---|---|
| vref_ladder | vddq vss mid tap0..tap63 |
| tap_mux | tap0..tap63 code0..code5 out vdd vss |
| vrefgen | vddq rc0..rc5 hc0..hc5 lc0..lc5 vref vref_hi vref_lo mid vdd vss |

## Results

Figures come from benches/blocks/vref_tb.sp on schematic netlists. Codes are driven behind 100 ohm with 20 ps edges and each output carries 2 fF of slicer input. At 2 ns all three codes step together: rc from 31 to 32 (every bit toggles), hc from 35 to 45 and lc from 27 to 0. Settling is the last time an output is more than 1 mV from its final value.

| figure | tt | ss | ff |
|---|---|---|---|
| ladder current (uA) | 27.3 | 21.7 | 35.9 |
| step (mV per tap) | 5.47 | 5.19 | 5.74 |
| mid (V) | 0.3500 | 0.3327 | 0.3675 |
| tap0 / tap63 (V) | 0.3527 / 0.6973 | 0.3353 / 0.6624 | 0.3704 / 0.7321 |
| tap for 0.525 V | 31.5 | 36.5 | 26.9 |
| settling, rc 1 tap (ns) | 53.7 | 78.0 | 32.8 |
| settling, hc 10 taps (ns) | 29.5 | 56.4 | 16.7 |
| settling, lc 27 taps (ns) | 73.1 | 113.6 | 42.2 |
| peak vref error after its own step (mV) | 2.8 | 2.1 | 3.5 |

The ladder costs 19 uW at tt, about 0.0012 pJ/bit at 16 Gb/s, well inside its 0.01 pJ/bit budget. At tt 0.525 V falls midway between tap31 (0.5223 V) and tap32 (0.5277 V), so a nominal reference lands half a step (2.7 mV) off unless the training moves it. The taps are fractions of VDDQ, so the tap for 0.75 VDDQ stays at 31.5 at every corner, and the fixed 0.525 V moves to tap 36.5 at ss and 26.9 at ff only because VDDQ moves.

The three muxes share the ladder, so a large step on one output pulls the taps through their Thevenin resistance while its 0.5 pF charges. In the bench at tt vref has settled to its own one-tap step within 5 ns, and then moves by the figure in the last row while vref_hi and vref_lo draw their steps, so its settling time is set by the other two muxes. During the h1 search hc and lc move in opposite directions and their pulls partly cancel, but the logic's wait after a code change should cover the settling of all three outputs, about 115 ns at ss for a 27-tap step.

The bench sets `rshunt=1e12` because the ff operating point does not converge without it. The shunt draws under 1 pA a node. The tt and ss figures come from runs made before it was added.

## Failures met

- The first tap_mux used 1-fin rvt gates at every level (2 fins of PMOS on the last level). A 27-tap step had not settled within 150 ns at tt and a 10-tap step took 79 ns. We moved to lvt and widened the last three levels, which cut the 10-tap settling to 29 ns and the 27-tap one to 73 ns at tt.
- A settling measure that only looked for the last crossing below the final value missed an overshoot of about 3 mV on vref. The overshoot came from the other two muxes loading the shared ladder, so the bench now measures the absolute error.
- At ff the operating point failed under gmin stepping (timestep too small at a code input). A shunt of 1e12 ohm on every node (`rshunt`) lets it converge.
