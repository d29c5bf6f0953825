# Model plots

The datasheet plots `doc/plots/training_trace.png` and `doc/plots/margin_scan.png` come from the real-number model at tt, with parameters that `benches/characterise.py` measured on schematic transistors, and were made by `make model-plots` (run folder build/model-plots). The target characterises tt, then runs `benches/plot_model.py` under `tools/blocksim`, which trains dq_top on the model over 16 bursts with the search trace of lane 0 and scans the sampling phase at the trained codes with matched_tb. Jitter and noise are assumed as in the model's note (1.5 ps rms random, 5 ps peak sinusoidal at 37 MHz, 1 mV rms slicer noise). Lane 0 trained to det_code 6, vref_code 32, h1_code 3 and k 3. The search bursts with about 64 errors are misframed ones, which the search takes again. Each scan point is one matched pass and four jittered bursts, each started a quarter of the jitter period after the one before, because nearby model seeds draw nearly the same jitter phase. Within the 0.3 UI pick limit the matched margin is at least 36.3 mV (62.9 mV at the eye centre) and the worst jittered margin is 3.9 mV, at 0.27 UI early. The last training burst was picked 0.22 UI late.
