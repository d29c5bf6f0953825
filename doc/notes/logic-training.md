# Logic of the slice

The logic is synthesisable SystemVerilog, one module a file. dq_top holds eight copies of dq_lane and the shared blocks: zq_cal, the sequencer dq_train and the register block dq_regs (see the register map). Everything runs on clk1g except the pick, the edge trim and the byte side of the gearboxes, which run on clk2g. The two clocks come from the same divider chain, so a clk1g edge always coincides with a clk2g edge and the crossings between them are synchronous.

| module | clock | function |
|---|---|---|
| dq_top | both | eight lanes, ZQ, sequencer, registers |
| dq_lane | both | one lane: gearboxes, pick, framing, PRBS, detector calibration, edge trim, vref and h1 search |
| dq_train | clk1g | training sequence, read scheduling, detector calibration timer, time-outs |
| dq_regs | clk1g | register bus |
| zq_cal | clk1g | ZQ search in both swap positions, pull-down then pull-up |
| det_cal | clk1g | det_code sweep against the calibration clock |
| edge_trim | clk2g | edge_code trim on preambles |
| h1_search | clk1g | vref and then h1 by PRBS errors |
| frame_align | clk1g | arrival of each burst, bit slip, data word strobes |
| prbs7 | clk1g | generator, checker and bit offset search |
| phase_pick | clk2g | snapshots to k |
| tx_gear, rx_gear | both | 16:8 and 8:16 with a bit slip |

## Read bursts

read_due is taken on a clk1g edge. When no detector calibration runs, burst_start goes to every lane on the next edge. The pick starts on the first clk2g edge of that cycle with edge_en, odt_en rises, and frame_align starts looking for the preamble. A READ_LATENCY above 4 delays read_due inside dq_top, so the pick always starts three cycles ahead of the earliest arrival.

odt_en stays high for 11 + BURST_WORDS cycles from burst_start: four to the end of the latest arrival, six for the preamble, the burst's data words on the line and one for the channel's delay. If burst_end comes later, it stays high until then. burst_end follows the checked words on rx_data and says nothing about how long the burst runs on the line.

When a calibration is running, the sequencer pauses it, and burst_start follows when det_cal has fallen, three cycles after read_due. The pick drops the snapshots of the two clk2g cycles after det_cal falls, so nothing taken in calibration reaches it. The paused calibration resumes after the burst at the code it had reached, because the gaps between bursts in training are often shorter than a whole sweep.

## Sequence

dq_train runs ZQ, the detector calibration, the vref_edge trim, a first bit offset, the vref and h1 search and the final bit offset, then sets ready. Each offset step reads bursts until every lane has kept an offset. A lane's bursts count from the one after it learned its stop boundary (see Framing), and a lane without an offset after OFFSET_BURSTS (48) of them fails. A lane that has not learned its boundary counts every burst of the step, so it cannot hold training up. Every state has a time-out: 1024 cycles for ZQ, 8192 for the detector calibration and 2^20 for the states that wait for read bursts. A time-out sets train_fail on the lanes still working, records the state in STATUS, and training goes on with the next state.

## Detector calibration

det_cal raises det_cal and steps det_code up from 0. After each step it waits two cycles and judges the code on three snapshots. A code counts two when every snapshot has exactly two runs of zeros, each two or three phases long, and the sweep stops at the first such code below 15. A run of three is taken because a capture sample at the pulse's start within the jitter is caught in some snapshots only (capture pulse window note). det_fail is set at code 15, which is never kept, or when every snapshot of a code has a longer run shorter than every snapshot of the code before, and such a code is not kept either. We judge several snapshots because a capture flop whose instant sits on an edge of the pulse resolves either way, and on one snapshot that showed up as a false fall (three lanes failed in the first closed-loop run).

Once trained, the calibration runs again every RECAL_PERIOD cycles (2048 by default) between bursts, with read_due handled as above. A sweep takes five cycles a code.

## ZQ

zq_cal runs a 6-bit binary search of zq_pd_code with zq_swap at 0 and then at 1, each step followed by SETTLE_CYCLES (8) and a two-flop synchroniser on zq_comp. The pull-down code is the rounded mean of the two results. It then searches zq_pu_code with zq_select = 1 in both swap positions and averages again. zq_comp reads 1 when the node is above the reference in both swap positions, because swap2 also exchanges the comparator's outputs, so only the sign of the offset follows zq_swap.

zq_fail is set when an averaged code is 0 or 63, when both searches of a step end at an end of the range, or on the time-out (512 cycles). We also fail two searches that end at opposite ends, since a comparator stuck at either level would otherwise average to mid-range.

## vref_edge trim

While the trim runs, phase_pick keeps edge_en high after the pick for HOLD_SNAPSHOTS (8) snapshots, which ends inside the preamble, and edge_trim classifies every snapshot with two runs taken after the pick. The trailing edge within two phases of k is the transition from the bit sampled on k to the one on k+4, so it is rising when the preamble's lows sit on even bits (lows_even from framing, inverted by EDGE_ORDER if the deserialiser puts the clk_even sample on odd bits). A rising edge closer than four phases to the falling one that follows it is late, which means vref_edge sits high.

Framing learns a burst's polarity about 13 ns after its start, after the trim's snapshots, so lows_even still holds the previous burst's polarity while they are taken. The trim therefore counts the snapshots whose edge after the one at k lies three or five phases on, and turns these counts into late and early rising edges with lows_even at the end of the burst.

At the end of each burst the code moves one step down when late edges outnumber early ones and one step up in the opposite case. The trim ends when the counts are equal, including a burst with only edges four apart, or when the direction reverses. It fails at either end of the code or after 96 bursts.

## vref and h1

h1_search first sweeps vref_code from 0 to 63 with h1 held at H1_START (5 taps), then h1_code from -32 to +31. Each code takes the first burst that starts after the settling wait (16 cycles). A burst is error-free when it was picked, framed and its 128 checked bits have no PRBS error. A preamble that fails to frame counts as errors. A burst without a pick is retried up to three times and counted in the lane's pick misses instead. A code with errors that follows an error-free one gets a second burst, and it ends the run only when that burst fails too. The result is the middle of the longest run of error-free codes, rounded down. An empty run or a run that touches either end of the code is flagged and fails the lane.

We started with h1 at 0 during the vref sweep, and two lanes of the model found no error-free vref at all. With H1_START every lane finds a range.

## Framing

Each lane counts the preamble's line edges from before the burst arrives up to a known clk2g edge, and frame_align places the first falling edge in whole UI from that count. The counters sit on the edge amplifier's output, so the count does not depend on where the previous burst's k sampled the first bits.

The counters are part of the edge path level netlist. count_gate (a leaf cell of 14 devices) gives low_clk, which rises at every falling line edge, and high_clk, which rises at every rising one, while count_en is high. low_clk drives a ripple counter of three clk_div2 stages and high_clk a single stage, all cleared by count_rst_n. Opening the gate on the idle line gives high_clk one extra edge. The block testbench (benches/blocks/edgecount_tb.sp, `tools/blocksim DECK CORNER RUNDIR`) runs the edge path with its counters on a toggling line from a 40 ohm source. It checks that thirteen lows and highs read back as count_low = 5 and count_high = 0 after the gate shuts, that the counts hold and that count_rst_n clears them. The figures below come from schematic transistors. The supply current is the difference from a second edge path on the same line with its counters held in reset, while the counters run at 16 Gb/s, which they do for the first 40 to 50 UI of each burst's preamble.

| corner | counts | line fall to low_clk (ps) | line rise to high_clk (ps) | count_en to gate, open / shut (ps) | counter current (uA) |
|---|---|---|---|---|---|
| tt | pass | 56.9 | 46.5 | 23.9 / 27.4 | 55.5 |
| ss | pass | 80.4 | 66.0 | 31.9 / 33.2 | 52.2 |
| ff | pass | 44.5 | 35.9 | 18.9 / 21.7 | 60.5 |

The gate's inverter adds about 0.5 ps to the edge path's delay at tt (edge_delay_fall 58.5 ps against 58.0 ps before, characterisation of the model bench).

| signal | direction | function |
|---|---|---|
| count_en | logic to slice | gate open, from phase_pick |
| count_rst_n | logic to slice | counters cleared while low, from frame_align |
| count_low[2:0] | slice to logic | falling line edges while count_en was high, modulo 8 |
| count_high | slice to logic | rising line edges, modulo 2, plus one for the gate's opening |

phase_pick raises count_en two clk2g cycles after start, when the amplifier has settled on the idle line, and drops it one cycle after the first snapshot with two runs. The pick needs at least two more usable snapshots, so edge_en is still high when the counters stop. phase_pick also reports count_cycles, the clk2g edges from start to that stop, and the trailing edges of the snapshot it picked on. count_rst_n is released when the burst is armed and falls at the end of the burst. frame_align reads both counts through two flops.

frame_align still takes the first zero after idle in the unslipped 16-bit word to find the arrival word, and it still corrects that first low with the polarity and the move of k, as below. The counted arrival replaces this estimate once the lane has learned its stop boundary. It is computed on the word where the polarity is read:

- The falling edge is the one of the two picked trailing edges that lies one to four phases ahead of the samples holding the lows (phase k when lows sit on even bits, k + 4 otherwise).
- The last counted edge was a falling one when the parities of the two counts differ after the extra high is taken off.
- Its capture phase is placed in the eight phases that end one phase after the boundary, and the first falling edge lies eight phases per further low ahead of it, less the spacing of the two edges when the last one was rising.
- The sample of the first bit follows that edge by the phase difference to the lows' samples, and STREAM_LATENCY takes it to its slot. Eight slots per clk2g cycle from start to stop, less sixteen per word waited for the first low, plus SLOT_BASE (9), give the arrival in the same frame as the first-low estimate.
- The counter wraps every eight lows, so of the three counts eight apart the one nearest the first-low estimate is taken. That estimate may be 8 UI off before this fails.

Capture phases match sampling phases through the capture clock's delay, so the count, the picked edges and the sample of the first bit share one frame. Only the stop, a clk2g edge, moves against that frame with the clock tree and the corner (capture clock 0 comes 27 ps after clk2g at tt and 73 ps after it at ff). The boundary is therefore learned. After each burst with a pick, the boundaries that the burst allows (from the last counted edge to one phase past the next edge of the other type) are intersected with those of the bursts before. After 16 bursts the boundary is the middle of the longest run left and stays fixed. Until then every burst is framed on the first low. An edge that may or may not have been counted sits at the stop, and the rule above never uses its position, only the type of the edge counted last.

The data start 96 UI after the first preamble bit, plus the trained offset less 8. dq_lane keeps one offset once two measurements in a row agree, and it takes them only from bursts that frame_align framed on the counted arrival (framed_by_count). Before the boundary is learned every burst is framed on the first low, which can sit two slots off the counted arrival, and an offset measured there would misframe every later burst. Until an offset is kept, the register's offset frames every burst. The register still holds the last offset measured. The offset is found by prbs7, which searches the first two words of a burst framed with offset 0 for the first 16 bits of PRBS7 from 7'h7f. rx_gear then slips by the start bit modulo 16, and the checker compares every data word with the sequence restarted at the burst's first word, so a misframed burst shows as errors instead of being realigned.

frame_align then waits for the word that holds the first data bit. A counted arrival a word ahead of a late first low can place that word before the one already reached, and the burst then fails at once (frame_fail and burst_end). It used to wait for its 5-bit count to come round, which held the lane about 30 cycles, and dq_train waits for every lane before the next burst.

### First-low estimate

The pick changes k while the preamble is still coming in, and every later bit lands in another slot of the deserialised stream. The move has two parts. The first is the difference in latency from a sample on phase k to its slot, which STREAM_LATENCY gives per k in quarter UI. It moves whole pairs of bits, which the toggling preamble cannot show. The second is the move of the sampling instant itself, which is the phase difference modulo one UI, or that less one UI, depending on where the old instant sat in the bit. The polarity read after the pick chooses between those two. It is read as late as the preamble allows, on the low 14 bits of word 5 after the arrival word, or from an arrival at bit 10 on the bits of word 6 below the arrival less two, because the move can reach two slots.

STREAM_LATENCY defaults to 18 - k quarter UI, which is what the receive path's nominal phases, mux delay and retime timing give with RT_SEL_MAP = 8'b0000_1111 (even samples enter the deserialiser on the same ph4 edge for k = 0 to 3, and k = 7 one 8 GHz period earlier).

## Parameters of dq_top

| parameter | default | function |
|---|---|---|
| READ_LATENCY | 4 | clk1g cycles from read_due to the arrival window |
| RT_SEL_MAP | 8'b0000_1111 | rt_sel for each k, from the receive path's handover rule |
| EDGE_ORDER | 0 | 1 when the clk_even sample lands on odd bits of the deserialiser word |
| STREAM_LATENCY | 18 - k for each k | quarter UI from a sample on phase k to its deserialiser slot, six bits a k |
| DATA_WORDS | 8 | PRBS words checked in a training burst |
| BURST_WORDS | 16 | data words of a read burst on the line, for how long ODT stays on |
| RECAL_PERIOD | 2048 | clk1g cycles between detector calibrations after training |
| ZQ_SETTLE_CYCLES | 8 | wait after each ZQ code step |
| DET_SETTLE_CYCLES | 2 | wait after each det_code step |
| TAP_SETTLE_CYCLES | 16 | wait after each vref or h1 step |
| H1_START | 5 | h1 during the vref sweep |

## Verification

benches/logic_bench.py builds and runs every bench below and prints the sums. The module benches run in Icarus. The closed loop runs dq_top around the real-number model (model/dq_model.sv) in Verilator with the parameter set tests/cases/model_smoke.params, with reads at random spacing of 40 to 70 cycles and random arrival.

| bench | what it checks | cases |
|---|---|---|
| phase_pick_tb | picks, rounding, bubbles, retakes, time-outs, snapshots under cal dropped | 22 |
| prbs7_tb | generator against the reference, error count, saturation, offset at all 16 positions | 22 |
| gear_tb | write order, read slip 0 to 15 | 17 |
| frame_tb | every UI of arrival with ten moves of k, both positions of the old instant, stray lows, offset search, no preamble; the counted arrival (k = 0, lows on even bits) learned with first lows two slots late, then first lows up to 6 UI late, and a first low a word late | 333 |
| det_cal_tb | count sequence 2, 3, 4, 3, 3, 2, 1, 0 returns code 0, fall, no code, unequal runs, abort and resume | 9 |
| zq_cal_tb | offsets of +15, -15 and +45 mV averaged out, open reference both ways, comparator stuck, time-out | 10 |
| h1_search_tb | inner ranges, h1 range at either end, empty ranges, one, two and three failing bursts inside a range, pick misses, settling | 11 |
| edge_trim_tb | balance at three codes, balance out of range | 4 |
| dq_train_tb | read_due during calibration in training and on the timer, state time-out, a boundary learned 47 bursts into the offset step and one never learned | 7 |
| dq_regs_tb | reset values, pulses, overrides, offsets, error counters | 14 |
| dq_top_reset_tb | X or Z on any output at 400 clk1g edges after reset | 1 |
| logic_model_tb, train | training, 128 reads over all 16 UI of arrival, picks, reads during calibration, ODT over bursts of 254 data bits (two PRBS periods), boundaries learned inside the offset step | 16 |
| logic_model_tb, train, matched | the same with no jitter, noise or offset, and no PRBS error | 17 |
| logic_model_tb, train, 1024 reads | the first case with 1024 reads | 16 |
| logic_model_tb, train, late_lows | the first case with the first low of every burst taken off lanes 1 and 3 | 16 |
| logic_model_tb, zq_open | zq_fail against the open reference | 2 |
| logic_model_tb, det_counts | forced count sequence 2, 3, 4, 3, 3, 2, 1, 0 keeps code 0 | 2 |
| logic_model_tb, h1_window | h1 centred on a forced error-free window of 2 to 9 | 10 |

The logic bench at tt (`signoff sim signoff/wakeful_dq.toml logic --corner tt`, run folder build/signoff/wakeful_dq.sim.logic) gives failures = 0, cases = 528, zq_open_flagged = 1, unknown_outputs = 0 and 213 CPU seconds. The figures come from the real-number model with tests/cases/model_smoke.params, not from transistors.

| closed loop, after training | lane bursts | misframed | bit errors |
|---|---|---|---|
| noise and jitter, 128 reads | 1024 | 0 | 12 |
| matched, 128 reads | 1024 | 0 | 0 |
| noise and jitter, 1024 reads | 8192 | 0 | 174 |

Before the counters, the first-low framing misframed 5 of the 8192 lane bursts of the 1024-read case with the smoke set, and 1332 of 8000 at tt, 1416 at ss and 1008 at ff with the parameters measured at each corner (bench model).

With the parameters characterised at each corner on schematic transistors, the model bench (`signoff sim signoff/wakeful_dq.toml model --corner C`, run folder build/signoff/wakeful_dq.sim.model) gives the figures below. They come from the model. The tt and ff runs used the characterisation script before the counter measurement looked two UI ahead, which measures the same delays wherever they are below one UI, as they are at tt and ff.

| figure | tt | ss | ff |
|---|---|---|---|
| misframed_lane_bursts (of 8000) | 40 | 143 | 11 |
| misframed with the first-low framing, earlier runs | 1332 | 1416 | 1008 |
| pick_ok_bursts (of 1000) | 990 | 987 | 846 |
| bit_errors | 30 | 52 | 4377 |
| lost_lane_bursts | 0 | 0 | 0 |
| count_delay_fall_s, count_delay_rise_s, count_gate_delay_s (ps) | 58.9, 48.0, 25.3 | 85.1, 67.1, 34.6 | 45.2, 37.1, 20.3 |
| cpu_seconds | 244 | 141 | 249 |

Most of the lane bursts still misframed had their first low found 3.4 to 5.6 UI late under the old k (the median of first_low_ui over the 143 at ss is 4.4 UI). See Problems met for what we found in them at tt. The pick figures and the bit errors at ff follow from the late picks described in the model's note, not from framing.

Yosys (read_slang, synth) reads dq_top with no latch and gives 33,289 generic cells, 4,395 of them flip-flops (33,354 and 4,441 with an offset for each move of k, 26,344 and 4,097 before the counted framing).

## Problems met

- The detector calibration failed on three lanes because one snapshot a code let a capture flop on the pulse edge fake a fall of the count. Each code is now judged on three snapshots.
- The calibration never finished in training, because reads every 40 to 55 cycles aborted it and it restarted from code 0. It now pauses and resumes.
- Half of the bursts were misframed by one or two bits whenever the pick moved the sampling slot. The arrival was then corrected with the polarity after the pick and the slot order of the old and new k.
- When the model's deserialiser was made structural (even samples on even bits, pairs entering on ph4), 97 of 512 lane bursts were misframed again, because the pick now moves the burst by whole pairs, which the preamble cannot show. The move is now taken from STREAM_LATENCY, and the polarity after the pick is read clear of a two-slot move.
- We tried holding the new k off sel until framing had read the first low and the word after it. It misframed 21 of 8192 lane bursts against 17 without it, so we left it out.
- h1 trained to 11 taps at tt on the model, where 5 taps give 58.9 mV in the matched pass, and the lanes scattered from -4 to 11. A trace of the search showed bursts with 64 errors (misframed, not slicer errors) in the middle of the error-free range, which split it, and the middle of the longest piece was far from the range's. A failing code inside a run now gets up to two more bursts before it ends the run. At tt h1 trains to 3 to 7 taps and the matched margin is 60.0 mV. The same split had left one lane of the closed loop at h1 = 2, where the DFE no longer pulls the first low after idle below its threshold, and that lane caused most of the 17 misframed bursts.
- Where the previous burst's k put the sampling instants near the bit edges, the first low after idle comes 1.5 to 2.5 UI late with the measured pulse at tt, while it came 0.5 UI early or late with the smoke parameter set. The polarity corrects only an odd error. The bit offset is now trained for each move of k (modulo four phases), which cut the misframed lane bursts at tt from 3445 to 1332 of 8000. Within one move the first low still lands either near the first bit or two UI later, depending on where inside the phase step the old instants sat and on noise, so no offset can frame both. Splitting each move further by whether the pick's two edges were an odd number of phases apart (eight offsets) gave 1411 misframed lane bursts of 8000 at tt against 1332, and one lane had not confirmed all eight after 120 bursts, so we kept four. With the counted arrival in force before any offset is kept, one offset frames every move (logic-framing-repair.md).
- Framing over the whole arrival, fourth attempt, after the three offset schemes above (one offset, an offset per move of k, eight offsets split by edge spacing) and holding the new k off sel. We added the arrival counters described under Framing. Counting from a logic edge needs the stop's phase against the capture clocks, which moves by about 46 ps from tt to ff in the measured clock tree, so the lane learns it from its first 16 bursts.
- The first counters stopped when framing found the first low. When the old k found it late, the pick had already dropped edge_en, the amplifier stopped and the counts fell short (225 lane bursts of one closed loop). The counters now stop one cycle after the first snapshot with two runs, and phase_pick reports how many clk2g cycles after start that was.
- The model scanned each clk2g period for line crossings on a grid of its own, so a crossing at the boundary of two periods came out a fraction of a picosecond apart in the two scans and was counted in neither. Three of 8192 lane bursts misframed. The scan now runs on a fixed time grid.
- The first ss characterisation stopped with 'a counter clock does not follow the line', because the falling count delay is 87 ps there and the measurement looked for the counter clock within one UI of the crossing. Each counter clock rises once every two UI, so it is now looked for within two UI.
- An arrival counted ahead of the arrival word is negative, and a 6-bit arrival wrapped it to 63 (three lane bursts of 8192, all on one lane whose old k had found the first low 3 to 4 UI late). The counted arrival is now 8-bit two's complement.
- With the counters the model bench at tt still misframed 40 of 8000 lane bursts. In 38 of them the edge counted last was a falling one whose picked trailing edge lay one to three phases past the learned boundary, which cannot be, and every one had its first low found 3.4 to 5.6 UI late under the old k. The polarity had come out the wrong way round, so the falling edge was taken for the rising one. Swapping the two edges whenever the polarity puts the falling edge counted last one to three phases past the boundary framed all but 2 of the 8000 at tt (a debug run of the same testbench and parameters), but with the smoke set, where legitimate last falls reach three phases past the boundary, it misframed dozens of lane bursts of the 1024-read case. We left it out, since where the last counted edge may lie depends on the corner's delays.
- We looked for an arrival reference that does not depend on the previous burst's k. The stream sampled on the old k holds no more than its first low. The capture snapshots see 2 UI of every 8, so the first snapshot with activity places the arrival only within 8 UI. Parking the sampling phase before a read cannot help, because the arrival is random over a whole clk1g period. None of these gives the whole-UI arrival when the old instants sit on the edges.
- A preamble broken by a far vref or h1 code made the search count a failed pick on every such code. It now counts as errors, and only bursts without a pick are pick misses.
- The edge trim waited forever at balance, because a burst with only edges four apart counted as nothing to judge.
- The edge trim judged each burst with the previous burst's polarity, since lows_even changes after the trim's snapshots. Whenever the polarity differed from the last burst's the judgement came out the wrong way round, and the trim stopped at its first reversal one or two codes from the reset code (edge line at ss note).
- Verilator stopped on a reference to an enum item through the hierarchy in the closed-loop bench. The bench compares the state as an integer.
- `before` is a keyword in SystemVerilog and cannot name a signal.

## Open

- With the measured parameters the counters frame all but 40 (tt), 143 (ss) and 11 (ff) of 8000 lane bursts, against 1008 to 1416 with the first low, and the smoke set frames every lane burst of the logic bench. At tt, 38 of the 40 misframed bursts took the falling edge for the rising one, because the polarity read after the pick came out the wrong way round, and most misframed bursts at every corner had the old k find the first low several UI late. We did not trace the ss and ff bursts one by one. After the framing repair (logic-framing-repair.md) the model bench misframes 20 (tt) and 87 (ff) of 8000, and 17 and 86 of them had the first low found 3.4 to 10.4 UI late, which can carry the polarity word past the preamble. That word is placed by the first low, and it holds only preamble while the first low is at most two UI late, or found at bit q below 10 at most q + 2 UI late (frame_tb). A polarity read from bits placed by the counted arrival, and not by the first low, should remove them, but it needs the stream words past the polarity word kept until the decision, which we did not build.
- The stop boundary is learned once, from the first 16 bursts after reset. A drift of clk2g against the capture clocks after that, with temperature for example, is not followed. The boundary tolerates about one capture phase of error.
- SLOT_BASE (9) was set from the closed loop on the smoke parameter set. An error of two slots is absorbed by the trained offset, one of one slot is not, and it depends on the deserialiser's latency as STREAM_LATENCY does.
- frame_tb drives the counts for one setting only (k = 0, lows on even bits, edges four phases apart). The counted path over every k and polarity is checked in the closed loop.
- The transistor lane holds the counters in reset and runs no framing, so the counters are checked on transistors only in their block testbench (benches/blocks/edgecount_tb.sp) and in the characterisation deck, not in a closed loop.
- STREAM_LATENCY, EDGE_ORDER and RT_SEL_MAP describe the receive path's timing. The defaults match its nominal phases and the model, and they must be checked against the transistor lane at each corner.
- The closed loop cannot reach the ends of the h1 code, because the model forces error-free decisions only on data bits, and the preamble stops framing first. The flags at either end are checked in h1_search_tb only.
- The edge trim needs a pick, so it cannot start from a skew of more than about 1.5 phases.
- A full detector sweep takes up to 80 cycles, longer than the 50 ns that the plan gives. It is paused by every read and resumes after it, so no read is lost, but a sweep can take several gaps between bursts.
- The OpenROAD flow of the logic is not built.
