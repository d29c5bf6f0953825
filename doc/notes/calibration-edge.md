# Calibration edge

The detector's pulse is trimmed against a calibration clock. In the level ph_cal is clk_even, which passes edge_det's select gate and a copy of the amplifier's output stage. det_cal steps det_code up from 0 and keeps the first code whose two low runs both count two capture phases, which sets the pulse to about 1.5 phase spacings only while the calibration edge lands half a phase (7.8 ps) before a capture sample.

## Failure

In the sign-off run of commit dda7242 the read at ss stopped with "no pick within the preamble". det_code 5, trained on the model, gave snapshots of 10111111, and with doubled wire loads det_code 3 gave 11111111. The read at ss carried every bit before the capture flops were clocked from the next phase.

## Cause

We reran the pick deck of that run (`read/ss/pick.sp`, schematic transistors, ss, wire scale 1) to 3.2 ns with det_out and the capture clocks saved. At det_code 5 the line pulses were 19.6 to 20.6 ps long, with two capture samples near their ends, 0.1 to 0.3 ps after the fall and 3.1 to 5.5 ps before the rise, and one of the four samples in a period resolved low. The flop needs the pulse to stay low for about 4 ps past the centre of its window (the capture clock's crossing plus 13.5 ps at ss), so a pulse must be about 24 ps long to be caught at every alignment.

The code was short because of where the model puts the calibration edge. From the sign-off run's parameters the model's calibration edge led the next capture sample by 5.6 ps at tt, 4.4 ps at ss and 0.5 ps at ff (9.7, 3.1 and 1.4 ps with doubled wire loads), not 7.8 ps, so at ss a 20.1 ps pulse already counted two. The capture sample sits after its clock by the flop's own sampling delay (9.0 ps at tt, 13.5 ps at ss), which the calibration path does not carry.

A bench of the calibration edges against the real clock path (clk_even as ph_cal, the capture flops on the eight capture clocks, the receive and transmit paths at rest as loads, cal high and det_code stepping) showed two more faults of the transistors:

- clk_even was high for 75 ps of its 125 ps period at tt and 91 ps at ss, and both its edges make a calibration pulse, so the two pulses of a period sat at different leads (4.4 and 8.5 ps at tt). At ss they came 34 ps apart and merged into one low run of 48 to 51 ps from det_code 6 up, so no code counted two. clk_duty, which sets clk_even to 48 to 50 percent, would put the two edges half a period apart, but it is not in the level (sampling clock duty note), and the bench has not been run with it.
- edge_det's XNOR footer is enabled by en alone, while the logic calibrates with edge_en low, so on the chip the detector would give no pulse during a calibration. The lane does not show it because det_code is trained on the model, whose edge_cal run holds en high.

The line itself is uneven at ss. In the rerun pick deck vref_edge (edge_code 31) sat at 0.492 V while the preamble swung from 0.434 to 0.588 V, which spaced the pad crossings 69.7 and 55.3 ps, and the amplifier took 36.3 ps on one edge and 44.8 ps on the other, so the detector's falls came 45 and 79 ps apart. A pulse long enough to be caught at every alignment leaves less than 21 ps of the 45 ps gap, and the flops' window bridges it, so no det_code gives two runs at every alignment there. The edge reference and the amplifier's two delays must be evened at ss before any calibration can hold the read.

## Attempt

We halved ph_cal with a clk_div2 held in reset while cal is low, so that every calibration edge follows a rising edge of clk_even, let det_cal keep the first code with one low run of two, added a 6-fin footer on cal to edge_det, and made the model and the edge_cal run follow. It was not taken into the level:

- The divider's rising and falling outputs reach det_out 10.5, 16.6 and 6.7 ps apart at tt, ss and ff, so the lead takes one of two values (0.9 or 11.2 ps at tt, 13.4 or 13.1 ps at ss, 6.4 or 13.2 ps at ff), and which one a calibration sees depends on when cal rose. The kept pulse was 18.7 or 22.8 ps at tt and 20.2 or 25.7 ps at ff, against 23.4 ps to one step more.
- The read at ss still made no pick (`signoff sim signoff/wakeful_dq.toml read --corner ss`, wire scale 1 and 2, 582 and 603 CPU s). det_code 7 gave 00111100, the close pair of line pulses merged into one run. With doubled wire loads the model's calibration failed on four lanes.
- The model's pick_yield at ss fell from 925 to 891 of 1000 bursts (346 CPU s).
- The read at tt carried every bit with det_code 10 (pick offset +0.235 UI, margin 61.0 mV, 1676 CPU s).

## Pick yield at ss

The model's pick lands early at ss only. Over the sign-off run's model benches the mean pick offset was +0.010 UI at tt, -0.132 UI at ss and -0.020 UI at ff. From the same parameters capture sample j sits after clk_even of phase j by T_EDGE plus 17.4 ps at tt, 23.5 ps at ss and 15.8 ps at ff. Of the 6.1 ps more at ss, 4.5 ps is the capture flop's sampling point and 1.9 ps the capture delay's tracking. A later sample finds the detector's fall one capture phase earlier for part of the arrivals, and the pick follows it. The capture delay's target leaves the flop's sampling point out, so the fix belongs in cap_delay, which would move the picks at every corner.

## Next steps

- Even the line pulses at ss: the edge reference trained to the preamble's middle as the transistors see it, and the amplifier's rise and fall delays matched.
- Time the calibration edge from a copy of the whole amplifier and a capture flop's sampling delay, so that its lead is half a phase at every corner, and give edge_det a footer on cal.
- A capture delay target that carries the capture flop's sampling point.
