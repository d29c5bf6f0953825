# Calibration edge

The detector's pulse is trimmed against a calibration clock. In the level ph_cal is clk_even, which passes edge_det's select gate and a copy of the amplifier's output stage. det_cal steps det_code up from 0 and keeps the first code whose two low runs both count two capture phases, which sets the pulse to about 1.5 phase spacings only while the calibration edge lands half a phase (7.8 ps) before a capture sample. Since commit e3b7760 ph_cal passes one inverter instead of the copy of the output stage, det_cal takes runs of two or three, and the model judges the capture flops by a sweep of low pulses (capture pulse window note).

## Failure

In the sign-off run of commit dda7242 the read at ss stopped with "no pick within the preamble". det_code 5, trained on the model, gave snapshots of 10111111, and with doubled wire loads det_code 3 gave 11111111. The read at ss carried every bit before the capture flops were clocked from the next phase.

## Cause

We reran the pick deck of that run (`read/ss/pick.sp`, schematic transistors, ss, wire scale 1) to 3.2 ns with det_out and the capture clocks saved. At det_code 5 the line pulses were 19.6 to 20.6 ps long, with two capture samples near their ends, 0.1 to 0.3 ps after the fall and 3.1 to 5.5 ps before the rise, and one of the four samples in a period resolved low. The flop needs the pulse to stay low for about 4 ps past the centre of its window (the capture clock's crossing plus 13.5 ps at ss), so a pulse must be about 24 ps long to be caught at every alignment.

The code was short because of where the model puts the calibration edge. From the sign-off run's parameters the model's calibration edge led the next capture sample by 5.6 ps at tt, 4.4 ps at ss and 0.5 ps at ff (9.7, 3.1 and 1.4 ps with doubled wire loads), not 7.8 ps, so at ss a 20.1 ps pulse already counted two. The capture sample sits after its clock by the flop's own sampling delay (9.0 ps at tt, 13.5 ps at ss), which the calibration path does not carry.

A bench of the calibration edges against the real clock path (clk_even as ph_cal, the capture flops on the eight capture clocks, the receive and transmit paths at rest as loads, cal high and det_code stepping) showed two more faults of the transistors:

- clk_even was high for 75 ps of its 125 ps period at tt and 91 ps at ss, and both its edges make a calibration pulse, so the two pulses of a period sat at different leads (4.4 and 8.5 ps at tt). At ss they came 34 ps apart and merged into one low run of 48 to 51 ps from det_code 6 up, so no code counted two. clk_duty, which sets clk_even to 48 to 50 percent, would put the two edges half a period apart, but it is not in the level (sampling clock duty note), and the bench has not been run with it.
- edge_det's XNOR footer (MX5) and the PMOS that holds xn high when off (MX10) take en alone, while the logic calibrates with edge_en low (phase_pick raises edge_en only at a burst's start), so on the chip the detector gives no pulse during a calibration. A copy of edgedet_tb with its Ven source at 0 V (`tools/blocksim` at tt on commit c8ebdf8, 86 CPU s) left all sixteen outputs between 0.6998 and 0.7001 V at every code. edgedet_tb itself, with en high, gives pulses from code 3 up, none at codes 0 to 2, and first counts two at code 10. det_cal on snapshots of 11111111 ends in det_fail and keeps its last good code (`det_cal_tb`, case "no code counts two"), which after reset is RESET_CODE, 0. After the chip's own calibration the read's detector would therefore give the capture flops no pulse at tt. The read at det_code 0 was not run. The lane does not show it because det_code is trained on the model, whose edge_cal run holds en high (cal_footer).

The line itself is uneven at ss. In the rerun pick deck vref_edge (edge_code 31) sat at 0.492 V while the preamble swung from 0.434 to 0.588 V, which spaced the pad crossings 69.7 and 55.3 ps, and the amplifier took 36.3 ps on one edge and 44.8 ps on the other, so the detector's falls came 45 and 79 ps apart. A pulse long enough to be caught at every alignment leaves less than 21 ps of the 45 ps gap, and the flops' window bridges it, so no det_code gives two runs at every alignment there. The edge reference and the amplifier's two delays must be evened at ss before any calibration can hold the read.

## Attempt

We halved ph_cal with a clk_div2 held in reset while cal is low, so that every calibration edge follows a rising edge of clk_even, let det_cal keep the first code with one low run of two, added a 6-fin footer on cal to edge_det, and made the model and the edge_cal run follow. It was not taken into the level:

- The divider's rising and falling outputs reach det_out 10.5, 16.6 and 6.7 ps apart at tt, ss and ff, so the lead takes one of two values (0.9 or 11.2 ps at tt, 13.4 or 13.1 ps at ss, 6.4 or 13.2 ps at ff), and which one a calibration sees depends on when cal rose. The kept pulse was 18.7 or 22.8 ps at tt and 20.2 or 25.7 ps at ff, against 23.4 ps to one step more.
- The read at ss still made no pick (`signoff sim signoff/wakeful_dq.toml read --corner ss`, wire scale 1 and 2, 582 and 603 CPU s). det_code 7 gave 00111100, the close pair of line pulses merged into one run. With doubled wire loads the model's calibration failed on four lanes.
- The model's pick_yield at ss fell from 925 to 891 of 1000 bursts (346 CPU s).
- The read at tt carried every bit with det_code 10 (pick offset +0.235 UI, margin 61.0 mV, 1676 CPU s).

## Launch divider and amplifier copy (an attempt not in the level)

This attempt was built and run on a branch and not taken into the level, because it lost the read at tt with doubled wire loads, which the level carries. In it cal_launch divides ph_cal on its rising edges, the divided edge passes a copy of edge_amp into edge_det's select gate, edge_det gains a footer on cal and loses its two ph_cal inverters, and det_cal keeps the first code whose snapshot shows exactly one low run of two. The cell cal_launch and its generator tools/draw_cal_launch.py are kept in cells/ and tools/, outside the level. The commits named below are on that branch.

The calibration edge now passes what a line edge passes. ph_cal (clk_even) clocks cal_launch, a divider of two slvt CML latches (3-fin track and hold pairs, 4-fin clock pairs, 8-fin tails on cal, 5 kohm loads) behind two 2-fin inverters. Its differential output turns once a clock period, on each rising edge of ph_cal, so the duty of clk_even never reaches the detector, and both output polarities cross at the same delay. The output passes 3 kohm resistors into a copy of edge_amp, enabled by cal, whose output drives edge_det's ph_cal input. edge_det loses its two ph_cal inverters, because the copy has the amplifier's own output stage, and gains a 6-fin footer on cal beside the one on en, with the PMOS that holds xn high now in series with a second one on cal. det_cal keeps the first code whose snapshot shows exactly one low run of two phases. The master latch has one 5.1 kohm load, because a divider of two even latches sits balanced from its operating point in the simulator and never starts.

The lead is the time from the detector's fall to the next capture sample, with every fall taken after a rising edge of ph_cal. It comes from the capture instants (the capture flop's sampling point included) and clk_even positions of the characterisation's clock and flop runs, and the delay of its calibration run (en low, cal high, det_code stepping), as `python3 benches/characterise.py lead model.params` computes it. The rows before the kept one are scratch runs of those three decks on edge paths written as SPICE text and not kept. The table gives the mean lead over k and its range over the eight k, in ps. Every figure is from schematic transistors.

| calibration path | tt | ss | ff | tt, 2x wire | ss, 2x wire |
|---|---|---|---|---|---|
| sign-off path, both clock edges, mod one UI | 5.1 (4.7 to 5.6) | 4.5 (4.1 to 4.8) | not run | not run | not run |
| capture_ff-style toggle, CMOS outputs into the amplifier copy | 9.7 (8.7 to 10.5) | 8.1 (7.2 to 9.1) | not run | not run | not run |
| CML divider straight into the amplifier copy | 10.1 (9.5 to 10.7) | 13.1 (12.2 to 13.9) | 9.6 (8.3 to 10.8) | 9.9 (9.0 to 10.6) | 13.5 (7.8 to 17.9) |
| CML divider, 6 kohm, no wire load on the copy's inputs | 7.7 (7.1 to 8.2) | 9.6 (8.7 to 10.4) | 7.2 (5.9 to 8.4) | not run | not run |
| CML divider, 7 kohm, wire loads | 5.1 (4.4 to 5.6) | 4.8 (3.8 to 5.6) | not run | not run | not run |
| CML divider, 4 kohm, wire loads | 6.6 (5.9 to 7.1) | 7.4 (6.4 to 8.2) | not run | not run | not run |
| CML divider, 1.5 kohm, wire loads | not run | 9.4 (8.4 to 10.2) | not run | 6.1 (5.2 to 6.8) | not run |
| kept: CML divider, 3 kohm, wire loads | 7.1 (6.4 to 7.6) | 8.2 (7.2 to 9.0) | 7.2 (6.0 to 8.5) | 5.1 (4.2 to 5.8) | not run |

The kept path lands within 0.7 ps of half a phase on average at tt and ff and 0.4 ps above it at ss, and within 1.8 ps at every k of those corners. With doubled wire loads at tt it lands 2.7 ps early (Doubled wire loads at tt, traced). At ss with doubled wire loads the capture samples come in pairs 5 to 9 ps apart (capclk_spacing_ss_wire2x), so the lead there depends on k and was measured only for the divider without resistors. The two polarities of the divided edge reach the detector's fall within 0.9 ps of each other at every corner that the table shows for them.

The attempts that were not kept:

- A capture_ff-style StrongARM toggle (its latch outputs fed back to its input pair, CMOS output inverters into the copy) took 57.6 ps at tt from ph_cal to the copy's input, of which 11.1 ps were the clock buffers and 13.8 ps the StrongARM's own fall. Its lead was right at tt and ss only because the path then ran three and four phase spacings longer than the line's, and a delay that long cannot track over the corners.
- clk_div2 with its out and outb into the copy reached the copy's input 35.0 and 23.7 ps after ph_cal on its two polarities at tt, so the leads alternate by 11 ps.
- The CML divider straight into the copy tracks the doubled wire loads (9.9 against 10.1 ps at tt) but runs 2.3, 5.3 and 1.8 ps late at tt, ss and ff. The copy driven from CML levels is about 4 ps faster than the amplifier on the line at every corner, and the divider's delay grows by 1.23 from tt to ss where the line's sampling point and the capture delay's own offset grow by 1.5.
- rvt clock buffers made the divider 3.9 ps slower at tt but left it without gain at ss, where it sat balanced. Two rvt inverters ahead of the slvt buffers added 9.6 ps at tt and 12.5 ps at ss, and two slvt ones 6.2 ps at tt, too much at tt for the little that they add at ss. A larger load resistor (6 kohm) moved the lead by 0.2 ps only.
- The resistors are the one element that scales more steeply than the devices (1.44 at ss and 0.64 at ff with the passives), which is why they balance the corners. With doubled wire loads at tt the lead falls by 2.0 ps where the divider without resistors moved by 0.2 ps. The trace below puts only 0.4 ps of cal_launch's 2.8 ps on the resistors and the rest on its clock buffers and latch loads. Halving them to 1.5 kohm, after the reads below, raised the lead at tt with doubled loads to 6.1 ps and at ss to 9.4 ps, so it trades one corner for the other and was not taken.

The residual at ss is the capture delay's own tracking error, about 2 ps over its tt figure on the capture delay testbench, which the capture clocks carry and no calibration path from clk_even can copy. The ph_cal input keeps the 2 + 2 slvt fins that clk_even saw before. The divider draws about 0.14 mW while cal is high and nothing but its clock buffers' switching while cal is low, and the amplifier copy is off with cal low.

### Detector testbench

benches/blocks/edgedet_tb.sp now holds en low and cal high, as the logic calibrates, and loads each output with one copy of capture_ff carrying m = 8 on every element instead of m on the instance, which ngspice had dropped for the transistors. ph_cal enters the select gate straight from the bench's 125 ps clock (12 ps edges behind 100 ohm), so the two runs of a period come from its two edges. Runs with `tools/blocksim benches/blocks/edgedet_tb.sp C` on commit 8f7aa0f, schematic transistors, wire scale 1:

| figure | tt | ss |
|---|---|---|
| codes that pulse | 3 to 15 | 3 to 15 |
| pulse at code 6, first and second run of a period (ps) | 17.6 / 16.2 | 24.2 / 22.1 |
| pulse at code 10 (ps) | 25.8 / 24.4 | 34.5 / 32.6 |
| first code whose shorter run passes 23.4 ps | 10 | 7 |
| its shorter run (ps) | 24.4 | 25.6 |
| largest step past 15.6 ps (ps) | 2.6 | 5.1 (code 14 to 15) |
| longest run (ps) | 33.9 | 52.2 |

Every code from 3 up pulses with en low, so the footer on cal works. The two runs of a period now differ by 1.4 ps at tt and 2 ps at ss, against 0.3 and 0.6 ps with the two inverters that fed the select gate before, because the bench's source drives the select gate itself. In the slice the amplifier copy's output stage drives it, as the amplifier drives the line's gate. At ss no run merges up to code 15, and the step from code 14 to code 15 (5.1 ps) now shows where code 15 merged before. Near the kept codes the steps are 3.7 ps or less.

### Reads and model with the divided calibration edge

The reads ran as `signoff sim signoff/wakeful_dq.toml read --corner C -j 1` on schematic transistors, each training its codes on the model at its own corner and wire load. At ss the calibration kept det_code 6 (5 before), and the characterisation's edge run gave line pulses of 25.5 ps after rising and 24.4 ps after falling pad edges at that code. The read picked k 0 within the preamble, where it made no pick before. Its snapshots were 10111101 for the lane's own arrival and 00111101 and 01111001 for the others, so every line edge was caught by one or two flops, and all five arrivals picked k 0. We reran that read's pick deck to 3.3 ns with det_out and the capture clocks saved (ss, schematic transistors, 2.5 ps step cap). Past the first edges after idle the line pulses at det_out were 22.8 to 24.2 ps long, and the detector's falls still came alternately 44 to 49 ps and 77 to 81 ps apart, because the line itself is uneven at ss (edge_line_skew_ss). With the flop's switching points of the characterisation (a low pulse caught from 1.5 ps before its fall to 3 ps after its rise, the sample 13.5 ps after its capture clock), every pulse spans two capture samples, while the snapshots show one for some edges, so the flops at ss catch a little less than those points give. After its data stage the bench stopped in the pick over arrival's slicer decision delay measure, whose decisions at ss did not go once from caught to missed as the step came later, so it printed no figures. Its saved waves, run through the read's own figure code, give 0 of 127 bit errors, 51.3 mV of margin, an eye of 0.76 UI and +0.005 UI from the eye centre for the lane's own arrival.

| figure | tt | ss | ss, 2x wire | source |
|---|---|---|---|---|
| commit | b4a573b | f48c514 | b4a573b | |
| det_code trained on the model | 10 | 6 | 3 | model |
| lead of the calibration edge, mean over k (ps) | 7.1 | 8.2 | 6.1 (0.5 to 10.6) | transistors |
| picked k | 1 | 0 | no pick | transistors |
| snapshots | 00110011 | 10111101 | 11111111 | transistors |
| bit errors of 127 | 0 | 0 (from the saved waves) | | transistors |
| margin (mV) | 54.3 | 51.3 (from the saved waves) | | transistors |
| pick offset, worst over five arrivals (UI) | +0.259 | not printed | | transistors |
| margin agreement (%) | 4.8 | not printed | | model and transistors |
| CPU seconds | 1921 | 1900 | 573 | |

At ss with doubled wire loads the capture samples come in pairs 5 to 9 ps apart, so the lead depends on k, and at the k of the calibration an 18 ps pulse counted two. The read at tt with doubled wire loads (`signoff sim signoff/wakeful_dq.toml read --corner tt --at wire_scale=2 -j 1`, commit 8cf9e40, 493 CPU s) made no pick within the preamble, where the sign-off run of commit d359b39 read every bit with the old path. The lead there is 5.1 ps, so the model's calibration kept det_code 6, a 20.5 ps calibration pulse, and the line pulses at that code were 20.5 and 21.2 ps on the characterisation's edge run. The snapshots were 01111101 and then 01111111, so one of the two line edges of a period was caught by no flop. The divided calibration edge therefore loses the read at tt with doubled wire loads, and holding the lead there (Next steps) is needed before the path can replace the old one.

The model bench ran as `signoff sim signoff/wakeful_dq.toml model --corner C -j 1` on commit f48c514, characterising the corner afresh. The before column is the sign-off run of commit d359b39.

| figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| lead of the calibration edge, mean over k (ps) | 5.6 | 7.1 | 4.4 | 8.2 | 0.5 | 7.3 |
| det_code, lane 0 | | 10 | 5 | 5 | | 10 |
| pick_ok_bursts of 1000 | 1000 | 999 | 920 | 920 | 1000 | 1000 |
| misframed lane bursts of 8000 | 6 | 2 | 3 | 11 | 26 | 10 |
| margin_mv, matched pass | 60.5 | 55.1 | 47.9 | 45.4 | 56.8 | 62.3 |
| ber_log10_estimate | -4.9 | -4.9 | -5.8 | -5.9 | -5.9 | -5.6 |
| CPU seconds | | 250 | | 294 | | 262 |

The one miss at tt is a lane picked 0.321 UI early. The misses at ss are still the early picks of the capture delay's sampling point (next section), which the calibration does not move: at ss the model keeps det_code 5, because its capture flops catch a low pulse from 1.5 ps before its fall to 3 ps after its rise, so a 20.6 ps pulse already counts two against a lead of 8.2 ps.

#### Logic bench

With one calibration pulse a period, det_cal judges three pulses at each code where it judged six, so a marginal code fails on jitter less often. On the bench's fixed parameters (lead 7.8 ps, pulses of 23 and 26 ps at codes 5 and 6) the one-run calibration keeps det_code 6 on every lane, where the two-run calibration kept 6 on five lanes and 7 on three. The logic bench (`signoff sim signoff/wakeful_dq.toml logic -j 1` on commit 005e5ae, 109 CPU s) then failed 1 of 537 cases: in the late-lows framing case one of 1024 lane bursts was misframed (lane 3, picked k 1 after k 2, first low 2.42 UI), the framing weakness of the framing repair note. The same case on the commit before this work framed all 1024.

We tried judging six snapshots a code (READS 6), as many pulses as before. The late-lows case then framed all 1024 lane bursts and kept det_code 6 on seven lanes and 7 on one, but in the training bench the detector calibration timed out (time-out state 2) in the case with a read every 30 cycles. By the logic, every read restarts the judging of a code from its settling wait, so six snapshots need 8 quiet cycles where three need 5; the run itself was not traced further. That was not kept, and det_cal judges three snapshots a code, the setting of every run in this note.

### Doubled wire loads at tt, traced

The read at tt with doubled wire loads keeps det_code 6 where the read at wire scale 1 keeps 10. We traced the four codes on the decks of those two reads (read at tt of commit b4a573b, read at tt with doubled wire loads of commit 8cf9e40), rerun by hand with more nodes saved. Every figure is from schematic transistors unless it says model.

The edge_cal deck, cut to 1.3 ns, gives the delay from a rising ph_cal to each node of the calibration path (ps):

| node | wire scale 1 | wire scale 2 | change |
|---|---|---|---|
| ck, cal_launch's clock buffer | 9.7 | 11.2 | +1.5 |
| slave latch output crossing | 14.1 | 16.5 | +2.4 |
| launch_p against launch_n, past the 3 kohm resistors | 16.2 | 19.0 | +2.8 |
| cal_out, the amplifier copy | 37.6 | 46.5 | +9.0 |
| det_out fall | 67.9 | 83.7 | +15.8 |

On the line the pad to det_out delay grows by 12.3 ps (edge run), and the copy and detector grow by 13.0 ps, so they track the line within 0.7 ps. cal_launch adds 2.8 ps that the capture side does not carry: the capture sample after clk_even grows by 13.7 ps, so the lead falls by 2.0 ps. The resistors are 0.4 ps of that. The rest is the 0.15 fF wire load that every net of the cell carries, driven by the 2-fin clock inverters (1.5 ps) and the 5 kohm latch loads (0.9 ps).

The flop run accounts for another 1.5 ps. Its data edges sit on a 3 ps grid, and with doubled loads a rising edge is caught up to 9 ps after the clock instead of 6 ps, a falling one up to 12 ps instead of 9 ps (the next point is 18 ps). The model's calibration counts its second sample while the pulse outlasts the rising switching point, which moves 3 ps later while the window's centre moves 4.5 ps. The lead on that point falls from 5.6 to 2.1 ps. The delay line itself gives calibration pulses 1.3 to 4.7 ps longer at every code with doubled loads (code 6: 17.6 and 20.6 ps), so the first code that counts two falls from 9 or 10 to 6.

On the model we shortened cal_delay in that read's model.params and trained with `build/model/model_tb +bursts=16`. Lane 0's code is the one that the read takes. The model of commit 90fbaa0 gave the same codes on the parameters of that commit's read.

| cal_delay shortened by (ps) | det_code, lanes 0 to 7 (model) |
|---|---|
| 0 | 6 6 6 6 6 6 6 6 |
| 2 | 6 7 7 6 6 8 7 6 |
| 3 | 7 7 7 6 7 7 7 7 |
| 4 | 7 7 7 7 7 7 7 7 |

The read's pick deck, rerun to 3.6 ns in batch with det_out, amp_out and the capture clocks saved (112 CPU s), shows the line at det_code 6. The line pulses were 20.4 ps after the amplifier's falls and 18.2 ps after its rises, against 21.2 and 20.5 ps on the characterisation's edge run. det_out fell alternately 47 and 78 ps apart, because vref_edge at edge_code 30 (0.517 V) sits 18 mV under the middle of the pad's 0.450 to 0.619 V swing. The capture clocks rose 2.3 to 6.2 ps after the falls of the longer pulses and 3.2 to 5.8 ps after those of the shorter ones, and the snapshots show one flop low for the longer pulses and none for the shorter. Every one of those pulses covers both switching points of the flop run (the rising data edge caught up to 9 ps after the clock, the falling one up to 12 ps), so the model counts each of them where the transistors miss the shorter ones.

With the edge line at ss merged, the model trains edge_code 34 at tt with doubled wire loads instead of 30, which centres vref_edge on the pad's swing, but det_code stays 6 and the lead 5.1 ps. The read (`signoff sim signoff/wakeful_dq.toml read --corner tt --at wire_scale=2 -j 1` on commit 90fbaa0, 381 CPU s) still made no pick. Its snapshots were 01111111 four times and then 11111111. Its pick deck, rerun the same way, gave line pulses of 20.3 and 19.0 ps with falls 60 to 66 ps apart, and capture clocks 1.3 to 4.0 ps before the falls and 12.1 to 15.4 ps after them. A pulse that starts 1.3 to 4.0 ps after a capture clock and lasts 19 ps also covers both switching points of the flop run, yet the flops caught almost none. The capture flop's step sweep therefore does not predict how it catches a pulse of about 20 ps at tt with doubled wire loads, in the calibration as on the line.

A scratch deck of 126 capture flops, each given one low pulse (10 ps data edges behind 100 ohm, the flop run's clock, the output read 112 ps after the clock), shows why. The table gives the pulse starts, from 20 ps before the clock's 300 ps step to 14 ps after it in 2 ps steps, at which the flop resolved low. Every figure is from schematic transistors.

| pulse width (ps) | tt | tt, 2x wire | ss | ff |
|---|---|---|---|---|
| 14 | 0 to +10 | none | none | -4 to +10 |
| 18 | -4 to +12 | none | none | -8 to +10 |
| 20 | -6 to +12 | none | none | -10 to +10 |
| 22 | -8 to +12 | -2 to +14 | 0 to +12 | -12 to +10 |
| 24 | -10 to +12 | -4 to +14 | -4 to +14 | -14 to +10 |
| 26 | -12 to +12 | -8 to +14 | -6 to +14 | -16 to +10 |

At tt with doubled wire loads and at ss the capture flop swallows every low pulse of 20 ps or less, whatever its alignment, while at tt and ff it catches pulses of 14 ps. The flop run sweeps steps only, so the model has no shortest pulse, and its calibration counts a 20.6 ps pulse at tt with doubled loads that the flop cannot see. At ss the kept code 6 gives 23.5 ps, above the shortest pulse, and the read there picks. At ss with doubled wire loads the deck caught no pulse up to 26 ps within those starts, which was not looked into further.

We tried the shortest pulse on the model by hand, with a plusarg that makes the capture miss any pulse not longer than a given width (scratch build, not kept). At 21 ps the model kept det_code 7 on every lane with the parameters of the read at tt with doubled wire loads (6 before), and det_code 6 on every lane at ss with those of the model at ss (6 on seven lanes and 5 on one before). The shortest pulse is below 14 ps at tt and ff, under every kept code there.

The read at tt with doubled wire loads on that scratch build (`signoff sim signoff/wakeful_dq.toml read --corner tt --at wire_scale=2 -j 1` on commit 74b4789 with the plusarg's default set to 21 ps in an uncommitted model, 425 CPU s) trained det_code 7 and edge_code 33, with line pulses of 25.1 and 23.5 ps on the characterisation's edge run, and still made no pick. Its snapshots were 01111100 and then 01111111, so one line edge of a period was still caught by no flop. The shortest pulse alone therefore does not hold the read there, and the lane's pulses at det_code 7 were not looked at.

The four codes come from three causes: the lead that cal_launch loses to the wire loads (2.0 ps), the flop's rising switching point on the 3 ps grid (1.5 ps), and a model whose flop catches pulses shorter than the transistors can, so that it keeps a code too short for the lane. The last keeps det_code 6 at tt with doubled loads, but det_code 7 did not hold the read either. On the model, fixing the lead alone gives code 7 on lane 0 only with 3 ps or more, and the read above made no pick at code 7.

Beside the shortest pulse, two attempts were not kept:

- cal_launch's second clock inverter at 4 fins moved the detector's fall by 15.3 ps with doubled loads instead of 15.8 ps, which is 0.5 ps of the 2.8 ps.
- A model calibration that counts a sample only when the pulse covers both switching points kept det_code 7 to 9 with doubled loads (8 on lane 0), but also moved the other reads' codes: 10 or 11 at tt, 7 at ss (6 before) and 13 or 14 at ff (10 in the model run of commit f48c514). Those reads were not rerun, and at ss the close pair of line pulses merged at det_code 7 in the earlier attempt, so the model was left as it was.

#### Logic bench misframe

The late-lows case misframes a lane burst now and then with either calibration (3 of 12288 and 1 of 6144 below), so the one miss at the bench's seed is the framing weakness of the framing repair note and not the calibration. We ran the case (`build/model/logic_model_tb +params=tests/cases/model_smoke.params +case=train +late_lows=1 +late_lanes=0a +model_seed=N`, 1024 lane bursts each) on the logic of commit 90fbaa0 and on the tree of the commit before the divided calibration edge, built in a scratch folder, with its own edge_trim and with that of commit 90fbaa0. The logic bench itself (`signoff sim signoff/wakeful_dq.toml logic -j 1` on commit 90fbaa0, 90 CPU s) still fails the one case at its default seed.

| logic | seeds | runs with a misframe | signature |
|---|---|---|---|
| one-run calibration, commit 90fbaa0 | 1 to 12 | 1, 10, 12 (one each) | lane 3, k 1 after k 2, first low 2.42 UI at seed 1 |
| two-run calibration, its own edge_trim | 1 to 6 | 6 | lane 1, k 1 after k 3, first low 2.36 UI |
| two-run calibration, edge_trim of commit 90fbaa0 | 1 to 6 | 6 | the same |

The one-run calibration with the edge_trim from before the merge misframed at the same three seeds. The fix belongs in frame_align's polarity, which is outside the calibration path, and the logic bench still fails its one case.

## Pick yield at ss

The model's pick lands early at ss only. Over the sign-off run's model benches the mean pick offset was +0.010 UI at tt, -0.132 UI at ss and -0.020 UI at ff. From the same parameters capture sample j sits after clk_even of phase j by T_EDGE plus 17.4 ps at tt, 23.5 ps at ss and 15.8 ps at ff. Of the 6.1 ps more at ss, 4.5 ps is the capture flop's sampling point and 1.9 ps the capture delay's tracking. A later sample finds the detector's fall one capture phase earlier for part of the arrivals, and the pick follows it. The capture delay's target leaves the flop's sampling point out, so the fix belongs in cap_delay, which would move the picks at every corner.

## Next steps

The line pulses at ss are even since the edge trim and the edge deck were mended (edge line at ss note), and the pick over arrival's decision sweep now stands a slicer that decides out of order at ss (pick over arrival note).

- Hold the lead at tt with doubled wire loads by at least 3 ps (Doubled wire loads at tt, traced): cal_launch's clock buffers and latch loads against the wire loads, and a flop run on a finer grid than 3 ps.
- Characterise the capture flop's shortest pulse in the flop run, let the model's capture miss shorter pulses in the calibration and on the line, and rerun every read and model bench with the codes it gives.
- Even the capture samples at ss with doubled wire loads, without which no calibration can hold there.
- A capture delay target that carries the capture flop's sampling point.
