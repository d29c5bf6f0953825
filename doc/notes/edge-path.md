# Edge path

The edge path finds the data transitions of the read preamble so that the logic can pick the sampling phase. edge_amp compares the pad with its own reference vref_edge, edge_det turns every transition into a low pulse of trimmed width, and eight capture_ff take one snapshot of the pulses on the capture clocks. The level spice/edgepath.sp wires them together. The path runs while edge_en is high, so its power is reported apart from the read energy.

## Amplifier

edge_amp is an NMOS pair (8 fins slvt each) against vref_edge with 8 kohm loads and a tail of two stacked 2-fin devices gated by en. The pair does not steer its whole tail on 75 mV of input, so the CML swing on the preamble stays short of the 0.3 V that a fully switched stage would give.

The CML outputs drive a second NMOS pair whose PMOS loads are diode-connected (2 fins) in parallel with a cross-coupled pair (1 fin). The cross-coupled pair raises the gain, and because it is weaker than the diodes the stage has no hysteresis. There is no current mirror, so neither output has a slow mirror pole. Both converter outputs are inverted (bufn and bufp), and a pair of 1-fin inverters joins bufn and bufp so that the two cross together. out is taken from bufn and a dummy inverter loads bufp the same way. The NMOS of the out inverter has 3 fins against 2 in the PMOS, which evens the rise and fall delays.

Every device is slvt. With en low both tails are off, two PMOS hold the converter outputs high, and the aligning pair is cut from its supplies by a head and a foot device, because otherwise it fights the two buffers, which both sit low. out then rests high.

## Detector

edge_det selects its input with two transmission gates: the amplifier output when cal is low, and the calibration clock ph_cal when cal is high. ph_cal first passes one 2-fin inverter, so that clk_even does not drive the select gate. It passed two, a copy of the amplifier's output stage, until the calibration edge was moved 1.6 to 3.3 ps earlier (capture pulse window note). A splitter makes early and early_b. The true side has two inverters and the complement side a pass gate (1 fin NMOS, 2 fins PMOS, held on) and one inverter. The pass gate's unequal sizes keep the two crossings close at every corner, where an aligning inverter pair could not be used (see Failures met).

Each side then passes one inverter whose output (mid, mid_b) carries the trim loads, and a second inverter (late, late_b). A trim unit is a transmission gate from mid to a load node that drives the gate of a dummy inverter. A pull-down holds the load node low while its bit is off, so no node floats. The four bits switch 2, 5, 10 and 20 fins of load on each side. The weights rise faster than binary because a wide switch passes less of its load within the edge.

The XNOR pulls xn low through early and late_b or through early_b and late (3 fins each, with a 6-fin en footer). Its pull-up is two separate PMOS stacks, early with late and early_b with late_b, with the late device next to xn. Both pulse ends then switch the lower device of a stack, so the pulses after rising and falling inputs have the same width. Two inverters (3 and 8 fins) drive det_out into the eight flops. With en low the footer is off and a PMOS holds xn high, so det_out rests high.

## Calibration

With cal high the detector sees a 125 ps clock, and every transition of it gives a low pulse. The logic steps det_code up from 0 and keeps the first code below 15 whose two low runs both count two or three capture phases. Were the calibration edge to land half a phase (7.8 ps) before a capture sample, a low run would count two once it is longer than 1.5 phase spacings (23.4 ps) plus the capture flop's end limit, so the kept pulse would lie within one step of that. The edge does not land there at every corner (next paragraph and ph_cal_source).

In the slice ph_cal is tied to clk_even. That edge is late on ph k by the mux delay, and the capture clock by the mux delay, T_EDGE and half a phase. The calibration edge, though, reaches the XNOR through the select gate and the copy of the amplifier's output stage only, so it misses the amplifier's CML stage and converter. Its offset to the next capture sample is then half a phase plus that missing delay, taken modulo one phase spacing, and the kept pulse moves with it. The missing delay grows at ss and shrinks at ff, so the kept pulse moves over the corners. edgedet_tb counts phases as if the offset were exactly half a phase. A better source would carry the calibration clock through a copy of the whole amplifier (for example a tap after the amplifier copy inside a like-for-like cap_delay), so that it lands exactly half a phase before the sample at every corner. We have not measured the error in a lane.

## Capture flops

capture_ff is unchanged: a StrongARM front end with a NAND SR latch. It has no enable, so its front end keeps clocking with edge_en low (about 24 uW, the first lane's figure) unless the capture clocks are stopped upstream.

## Ports

| cell | ports |
|---|---|
| edge_amp | in vref_edge en out vdd vss |
| edge_det | in cal ph_cal det_code0..det_code3 en out vdd vss |
| capture_ff | d clk q vdd vss |
| edgepath | in vref_edge en cal ph_cal det_code0..det_code3 capclk0..capclk7 cap0..cap7 vdd vss |

## Results

Every figure below comes from schematic transistors in ngspice, run with tools/blocksim on the bench named in each subsection. The crossed corners of capdelay_tb (ss transistors with passives at 0.8, ff transistors with passives at 1.2) come from a copy of blocksim with those two corners added.

### Detector trim

benches/blocks/edgedet_tb.sp holds sixteen detectors, one at each det_code, with cal high and a 125 ps clock with 12 ps edges behind 100 ohm on each ph_cal. Each output carries the inputs of eight capture_ff and 0.6 fF of wire. The table gives the two low runs of one period at mid-supply. "none" means the output never falls, "one run" that it falls once a period, "merged" that the two pulses have joined into one low run of about 110 ps, and "low throughout" that the output never rises.

| det_code | tt | ss | ff | ssc | tt, 2x wire | ss, 2x wire | ff, 2x wire |
|---|---|---|---|---|---|---|---|
| 0 | none | none | none | none | none | none | none |
| 1 | none | none | none | none | none | none | none |
| 2 | none | 3.0 (one run) | none | 3.0 / 4.0 | 2.0 (one run) | 8.5 (one run) | none |
| 3 | 8.7 / 8.4 | 12.3 / 13.1 | 5.6 / 5.5 | 11.5 / 11.7 | 10.6 / 11.8 | 16.2 / 18.9 | 7.5 / 6.8 |
| 4 | 11.6 / 11.4 | 15.6 / 16.3 | 8.7 / 8.7 | 14.1 / 14.4 | 12.7 / 13.8 | 18.2 / 20.7 | 9.9 / 9.4 |
| 5 | 14.9 / 14.7 | 20.1 / 20.7 | 11.4 / 11.4 | 17.9 / 18.0 | 17.0 / 17.8 | 24.4 / 26.5 | 13.1 / 12.7 |
| 6 | 17.5 / 17.3 | 23.4 / 24.0 | 13.7 / 13.7 | 20.6 / 20.8 | 19.6 / 20.4 | 28.1 / 30.1 | 15.4 / 15.0 |
| 7 | 20.0 / 19.7 | 26.7 / 27.3 | 15.8 / 15.7 | 23.4 / 23.7 | 22.5 / 23.3 | 32.8 / 35.1 | 17.8 / 17.4 |
| 8 | 21.3 / 21.0 | 27.9 / 28.5 | 17.1 / 17.1 | 24.4 / 24.6 | 22.7 / 23.5 | 32.4 / 34.7 | 18.5 / 18.1 |
| 9 | 23.5 / 23.2 | 30.9 / 31.5 | 19.0 / 18.9 | 27.1 / 27.3 | 25.5 / 26.3 | 37.4 / 40.6 | 20.6 / 20.2 |
| 10 | 25.5 / 25.2 | 33.7 / 34.2 | 20.8 / 20.7 | 29.2 / 29.5 | 27.4 / 28.3 | 42.7 / 48.3 | 22.4 / 21.9 |
| 11 | 27.4 / 27.1 | 36.6 / 37.2 | 22.4 / 22.3 | 31.4 / 31.7 | 29.6 / 30.6 | merged | 24.3 / 23.8 |
| 12 | 28.8 / 28.5 | 38.5 / 39.3 | 23.8 / 23.6 | 32.9 / 33.2 | 30.7 / 31.6 | merged | 25.3 / 24.8 |
| 13 | 30.5 / 30.1 | 41.6 / 42.7 | 25.2 / 24.9 | 35.0 / 35.3 | 32.7 / 33.7 | merged | 27.0 / 26.3 |
| 14 | 32.1 / 31.7 | 45.0 / 47.4 | 26.6 / 26.3 | 37.0 / 37.2 | 34.4 / 35.4 | low throughout | 28.3 / 27.6 |
| 15 | 33.6 / 33.1 | merged | 27.8 / 27.4 | 39.2 / 39.3 | 36.3 / 37.3 | low throughout | 29.7 / 28.9 |

| figure | tt | ss | ff | ssc | tt, 2x wire | ss, 2x wire | ff, 2x wire |
|---|---|---|---|---|---|---|---|
| first code counting two | 10 | 7 | 12 | 8 | 9 | 5 | 11 |
| its shorter pulse (ps) | 25.2 | 26.7 | 23.6 | 24.4 | 25.5 | 24.4 | 23.8 |
| excess over 23.4 ps (ps) | 1.8 | 3.3 | 0.1 | 1.0 | 2.0 | 1.0 | 0.3 |
| largest step past 15.6 ps (ps) | 2.5 | 3.4 | 1.8 | 2.8 | 2.9 | 6.2 | 2.1 |

At tt the pulse spans 8.4 to 33.6 ps over codes 3 to 15, a narrower range than the 12 to 50 ps of the plan, and codes 0 to 2 are too short to leave a pulse. The first code whose two runs both pass 23.4 ps is the code that the calibration keeps. At every corner and wire load it lands between 23.4 ps and 23.4 ps plus one step. Steps are 3.4 ps or less at every corner with nominal wire loads and at tt and ff with doubled loads. At ss with doubled loads the step from code 4 to code 5 is 6.2 ps, which fails the 4 ps limit. The kept pulse is still 24.4 ps there, but a step that size could leave it as long as 29.6 ps. The pulse there is also not strictly monotonic (code 8 is 0.4 ps shorter than code 7), which does not change the count.

No low run reaches 62.5 ps before the pulses merge (47.4 ps at ss, code 14, is the longest), so the calibration never sees the fold-back of a delay past half the calibration period. Past the merge the output is low for about 110 ps of every 125 ps, or throughout (ss with doubled loads, codes 14 and 15), which shows one run or none and cannot count two, so a code above the kept one can never be mistaken for it.

### Edge path

benches/blocks/edgepath_tb.sp drives the preamble (0.45 to 0.60 V, 20 ps edges, behind 40 ohm) against vref_edge at 0.525 V behind 1 kohm, with cal low and det_code set to the code that edgedet_tb keeps at the same corner. The capture clocks are bench sources 15.625 ps apart with 12 ps edges behind 100 ohm, so the snapshots show the detector without the clock path. T_EDGE runs from the pad crossing vref_edge to det_out falling through mid-supply.

| figure | tt | ss | ff | ssc |
|---|---|---|---|---|
| det_code (first code counting two in edgedet_tb) | 10 | 7 | 12 | 8 |
| T_EDGE after a rising input (ps) | 54.4 | 75.6 | 43.1 | 65.7 |
| T_EDGE after a falling input (ps) | 55.5 | 75.6 | 45.3 | 65.1 |
| rise minus fall (ps) | -1.1 | -0.1 | -2.2 | 0.6 |
| low pulse after a rising input (ps) | 24.7 | 26.3 | 23.1 | 24.2 |
| low pulse after a falling input (ps) | 25.4 | 27.2 | 23.6 | 24.5 |
| snapshots, cycles 20 to 25 | 00110011 | 11011001 | 01110110 | 10111011 |
| supply power, en high, clocks running (uW) | 325.2 | 244.8 | 464.9 | 214.5 |
| supply power, en low, clocks running (uW) | 27.2 | 27.3 | 29.1 | 25.0 |
| supply power, en low, clocks stopped (uW) | 0.5 | 15.4 | 0.1 | 6.3 |

Every snapshot shows two runs of ones, of two or three phases. The rise and fall delays differ by 1.1 ps at tt, 0.1 ps at ss, 2.2 ps at ff and 0.6 ps at ssc, so ff misses the 2 ps budget by 0.2 ps. In capdelay_tb, with the same loads, the difference is 1.2, 0.0 and 2.1 ps at tt, ss and ff, 0.8 ps at ff with passives at 1.2, and 4.0 ps at ss with passives at 0.8, where the smaller load resistors shrink the CML swing. The supply power with en high is about 2.4 times that of the first lane's path (133.6 uW at tt), mostly from the trim loads and the 8-fin output driver, and is drawn only during a preamble or a calibration.

### Capture delay

benches/blocks/capdelay_tb.sp measures the present cap_delay (the resistor and capacitor chain of the first lane) against the real paths: phase_mux8 with the sampling clock's loads, edge_amp and edge_det with the capture flops' inputs on det_out, and half a phase. The replica that would replace it is described in the note on the like-for-like capture delay.

| figure | tt | ss | ff | ss, passives 0.8 | ff, passives 1.2 |
|---|---|---|---|---|---|
| mux delay (ps) | 13.8 | 17.4 | 11.1 | 16.9 | 11.3 |
| T_EDGE, mean of both edges (ps) | 53.5 | 74.0 | 42.8 | 80.1 | 45.7 |
| target: mux + T_EDGE + 7.8 ps (ps) | 75.1 | 99.2 | 61.7 | 104.9 | 64.8 |
| cap_delay (ps) | 82.6 | 109.3 | 61.9 | 77.5 | 91.7 |
| cap_delay minus target (ps) | 7.5 | 10.1 | 0.2 | -27.3 | 26.9 |

The chain now sits 7.5 ps late at tt and 10.1 ps late at ss, because the new edge path is about 4 ps faster than the first lane's at tt and the chain was trimmed to the old target. At the crossed corners it misses by 27 ps either way, nearly two phase spacings, which is the failure that review finding L4 describes. Its tracking is therefore not within 2 ps at any corner but ff.

### Reference

benches/blocks/vref_tb.sp now drives ec at tap 31 and loads vref_edge like the other outputs. At tt vref_edge sits 0.02 mV above tap 31 before the other codes step, and moves by at most 4.1 mV while vref, vref_hi and vref_lo draw their steps through the shared ladder, against 3.5 mV for vref itself.

## Failures met

- The first converter had cross-coupled loads as strong as its diode loads. The operating point failed (the stage has infinite differential resistance at balance), so the diodes were made 2 fins against 1 fin of cross-coupled load.
- Trim loads built as MOS capacitors with drain, source and bulk on a rail, behind an NMOS switch, stalled the operating point (singular internal nodes of the load devices). The loads are now the gates of dummy inverters behind transmission gates, with the load node held low while its bit is off.
- An aligning inverter pair on the early outputs, and a second one on the late outputs, made the operating point of the whole edge path fail whenever en was low and the pad high. Gating the pair with en moved the failure to en high. The splitter now matches its two sides with a pass gate instead.
- The first XNOR pull-up was (early or early_b) in series with (late or late_b). One device of each pair is always on, so xn was pulled up at all times and the pulse came only from the ratio of the pull-down to the pull-up. Pulses shrank by about 10 ps, and with 4-fin pull-ups they vanished at every code. The pull-up is now the dual of the pull-down.
- With a shared node in the pull-up, the pulse after one input edge ended by switching the upper device and the other by switching the lower one. The two widths differed by 4.5 ps at tt and 6 ps at ss. Two separate stacks fixed it.
- The aligning pair in edge_amp still makes the operating point fail when en is high at time zero. The lane raises edge_en only before a read, and the benches raise en after the operating point, but a deck that holds en high from the start will not converge.
