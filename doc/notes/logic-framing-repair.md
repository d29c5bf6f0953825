# Framing and ODT repair

The counted framing (logic-training.md, Framing) needs 16 picked bursts to learn its stop boundary, and until then every burst is framed on the first low. Three parts of the logic did not allow for that, and one more let ODT fall while a burst was still on the line. They are repaired as below (Design review, findings T5, T6 and U3).

- dq_lane keeps a bit offset only from bursts that frame_align framed on the counted arrival. frame_align reports this per burst as framed_by_count. One offset is kept once two such bursts in a row measure the same one, and it frames every move of k. The four offsets, one for each move of k, are gone, because with the counted arrival they came out equal.
- dq_train counts each lane's bursts of an offset step from the one after the lane learned its boundary (boundary_learned from each lane). A lane still without an offset after OFFSET_BURSTS (48) of them fails. A lane that has not learned its boundary counts every burst of the step, so a lane that never learns fails after 48 bursts and cannot hold training for the 2^20-cycle time-out.
- frame_align fails a burst at once when the word that holds the first data bit is already past. It used to wait for its 5-bit count to come round to that word, which held the lane about 30 cycles. dq_train waits for every lane before the next burst, so the next pick started late on all eight lanes.
- odt_en stays high for 11 + BURST_WORDS cycles after burst_start, or until burst_end if that is later. BURST_WORDS (16) is a new parameter of dq_top and dq_lane, the data words of a read burst on the line. burst_end follows the eight checked words on rx_data, and in bursts of two PRBS periods ODT used to fall at data bits 198 to 210.

No register changed. LANE_FRAME now frames bursts until the lane has kept its one offset, and the register map says so.

## Failing cases in the logic bench

Each case below fails on the logic before the repair and passes after it. The closed loop runs around the model with tests/cases/model_smoke.params.

| case | bench | before | after |
|---|---|---|---|
| first low two slots late (its first low taken off the stream of every burst) on lanes 1 and 3 | logic_model_tb, +late_lows=1 +late_lanes=0a | lanes 1 and 3 flag an empty h1 range (vref 9 and 10), no offset found, 249 of 1024 lane bursts misframed, 122 pick misses | no flag, 0 misframed |
| boundary learned 47 bursts into the offset step, another never learned | dq_train_tb | the late lane fails with the one that never learns | only the lane that never learns fails, after 49 bursts |
| learning that ends inside the offset step | logic_model_tb, every train case | the first offset step ends after 8 bursts on offsets from first-low framing, and the boundaries are learned in the h1 search | all eight boundaries are learned inside the first offset step |
| first low found at bit 10 of the next word, with the counted arrival six slots ahead and an offset of 2 | frame_tb | burst_end 53 cycles after arm | frame_fail, burst_end 14 cycles after arm |
| bursts of 254 data bits (two PRBS periods) | logic_model_tb, every train case | ODT off in 1432 clk1g cycles while a burst was on the line | never |
| first low two UI late and a pick from k = 2 to k = 0, which moves the burst two slots earlier, at every even arrival | frame_tb | 4 of 8 arrivals frame_fail with 65 errors | all 8 framed on the counted arrival |

frame_tb now drives the arrival counts for one setting (k = 0, lows on even bits, trailing edges four phases apart, a fall counted last). It learns the boundary on 16 bursts, half of them with the first low two slots late, which misframe and are not marked framed_by_count. Then it frames every even arrival over a word with the first low up to 6 UI late. The polarity word is still placed by the first low, so it holds only preamble while the first low is at most four UI late, or, when it is found at bit q below 10, at most q + 4 UI late, less the slots by which the pick moves the burst earlier. Later first lows set frame_fail on the polarity.

The logic bench (`signoff sim signoff/wakeful_dq.toml logic --corner tt`) gives failures = 0, cases = 528, zq_open_flagged = 1, unknown_outputs = 0 and 213 CPU seconds (462 cases before). Its closed loop runs the model on the smoke parameter set, not on transistors.

## Polarity word across the latency step

With the receive handover table of rx-path.md (RT_SEL_MAP 0011_1100), the logic bench failed one case, `+late_lows=1 +late_lanes=0a`, with 3 of 1024 lane bursts misframed. Each was a pick from k = 2 to k = 1 on lane 1 or 3, whose first low the bench takes off the stream.

We traced it in a Verilator build of logic_model_tb that printed the framing arithmetic of frame_align for lanes 0, 1 and 3 at the polarity read. On the burst that ends at 9974.25 ns, lanes 1 and 3 showed the following.

- The first low was found at bit 14, two slots late, so the polarity was read on word 6 under the mask of the bits below the arrival less two (bits 0 to 11).
- phase_move was 3 and the latency difference -7 quarter UI. The move of the instant was one quarter UI earlier, so the burst moved two slots earlier across the table's 2 UI step.
- The preamble under the new k therefore ended at bit 9 of word 6. Word 6 read 0000001010101010, with even lows in bits 0 to 9 and data in bits 10 and 11, so the preamble was not settled and the burst took frame_fail.
- The counted arrival was not at fault. The boundary was learned (2) and the counters agreed with the model's count (25 lows, last edge a rise). Worked by hand, the counted slot is 13 under the odd polarity that the unsettled word left and 14 under the even polarity of bits 0 to 9.

The polarity mask allowed for a move of two slots or for a first low two slots late, never both. The table now puts the 2 UI step between k = 1 and k = 2, where the picks of this case often fall.

frame_align now reads the polarity four slots clear of the data. From an arrival at bit 10 or later it uses the bits of word 6 below the arrival less four, which leaves at least six bits, and otherwise the low 12 bits of word 5. No check changed, and the first low's frame and the counted arrival are computed as before.

- frame_tb has a new case of eight bursts, one at every even arrival, with the first low two UI late and a pick from k = 2 to k = 0 (two slots earlier). Before the change 4 of 8 took frame_fail with 65 errors, after it all 8 are framed on the counted arrival.
- The logic bench gives failures = 0 and cases = 536 with 190 CPU seconds. The case `+late_lows=1 +late_lanes=0a` has 0 of 1024 lane bursts misframed.
- `make rtl-test` and `python -m pytest -q tests` pass (368 tests).
- The model bench at tt (`signoff sim signoff/wakeful_dq.toml model --corner tt`, 396 CPU seconds) gives pick_ok_bursts = 983 of 1000, misframed_lane_bursts = 6 of 8000, lost_lane_bursts = 0 and train_fail_lanes = 0, against 982, 74, 0 and 1 for the table alone (rx-path.md). Its bit_errors are 188 and ber_log10_estimate is -3.83, so the pick_yield and model_ber rows are still missed.

## Model bench

We ran the model bench at tt and ff with wire scale 1 (`signoff sim signoff/wakeful_dq.toml model --corner C`), before and after the repair, on the same characterisation. The runs before reproduce the sign-off run. Every figure comes from the model with parameters measured on schematic transistors.

| figure | tt before | tt after | ff before | ff after |
|---|---|---|---|---|
| pick_ok_bursts, of 1000 | 947 | 977 | 867 | 876 |
| lane pick misses within 0.3 UI (picked after the preamble), beyond 0.3 UI | 255, 65 | 0, 43 | 0, 521 | 0, 451 |
| misframed_lane_bursts, of 8000 | 430 | 20 | 55 | 87 |
| lost_lane_bursts | 15 | 0 | 0 | 0 |
| train_fail_lanes | 0 | 0 | 7 | 0 |
| h1_code over the lanes | -4 to 6 | 4 to 7 | -1 to 5 | 2 to 5 |
| bit_errors | 1391 | 208 | 3519 | 1544 |
| margin_jitter_mv | -32.0 | -27.0 | -28.8 | -18.9 |
| margin_mv (matched pass, last burst) | 60.8 | 33.9 | 42.2 | 10.9 |
| pick offset of that burst (UI) | -0.081 | 0.184 | 0.126 | 0.344 |

- At tt the pick yield and the misframes are what the trial in the Design review predicted (finding T5, about 980 and 19). The 23 bursts still missed are picks 0.30 to 0.35 UI late, which is the capture delay's fault (finding T4), and none comes after its preamble.
- At ff no lane fails training. The misses are late picks, as before.
- Of the misframed lane bursts, 17 at tt and 86 at ff had their first low found 3.4 to 10.4 UI late under the old k, which can carry the polarity word past the preamble (logic-training.md, Open). At ff the misframes rose from 55 to 87 while seven lanes stopped failing training. We did not trace that difference.
- margin_mv is taken on the last burst alone, and it moves with that burst's pick. The mean pick offset did not move (0.077 and 0.080 UI at tt, 0.151 and 0.148 UI at ff).

The run folders are build/signoff/base_model_tt, base_model_ff, final_model_tt and final_model_ff, with every miss in misses.txt.
