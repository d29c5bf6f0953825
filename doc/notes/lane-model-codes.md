# Lanes on the codes of the trained logic

The read and write lanes no longer take codes by hand. Each lane point
characterises its corner and wire load on schematic transistors (shared with
the other benches of the run), trains dq_top on the real-number model, and
sets the codes that the logic found: the leg codes, det_code, vref_edge,
vref and the signed h1. The read lane then runs the model's matched pass at
its own arrival, k and codes and prints the model's margin beside its own.
The figures below come from the sign-off run (`bash .ci/run` on a clean clone,
SIGNOFF OPEN), with the lanes on schematic transistors and the codes from the
model. The serialiser had been mended for the write at ss in that run (write
lane at the slow corner note).

| corner, wire scale | codes (pd, pu, det, vref_edge, vref, h1) | k | bit errors | pick offset (UI) | margin (mV) | model margin (mV) | agreement (%) |
|---|---|---|---|---|---|---|---|
| tt, 1 | 24, 23, 6, 32, 32, 3 | 1 | 0 | 0.014 | 55.3 | 42.3 | 23.4 |
| ss, 1 | 47, 50, 6, 31, 34, 3 | 0 | 0 | -0.020 | 55.4 | 39.7 | 28.4 |
| ff, 1 | 8, 6, 9, 34, 31, 4 | 3 | 0 | 0.318 | 11.5 | 5.4 | 52.6 |
| tt, 2 | det 5 | no pick | | | | | |
| ss, 2 | none, the characterisation stopped | | | | | | |
| ff, 2 | 8, 6, 9, 31, 33, 0 | 3 | 4 | 0.346 | -4.8 | | |

The ff row with doubled wire loads was read back from that run's waveforms
after the bench stopped on the agreement, which it cannot take against a
closed eye (mended since). The write lanes on the trained leg codes carried
every bit at tt, ss and ff, and with doubled wire loads at tt and ff.

Before the serialiser was mended the same lanes trained to other codes at tt
and ss (vref 33 and h1 5 at tt, vref 31 and h1 3 at ss), because the
serialiser's clock inputs load the clocks that the characterisation measures.
The read at tt then gave a margin of 59.0 mV against 57.0 mV from the model
(3.4%), and the read at ss lost one bit, data bit 7, a lone zero after three
ones, with 39.9 mV at the pick, where the handover window is 1.8 ps.

## Failures met

- **No pick at tt with doubled wire loads.** The logic calibrates the detector
  to code 5 on the model, where every capture snapshot on transistors reads
  all ones, so the detector's pulse is too short to be caught. The detector
  testbench gives code 9 there. The calibration edge comes from clk_even
  through a copy of the amplifier's output stage only, and at tt it lands on a
  capture sample instead of half a phase before one, so the count of a run
  is one or two at random and the calibration stops early (model note,
  Results). The fix is the calibration path (pending row ph_cal_source).
- **One bit lost at ss, before the serialiser fix.** With the codes trained
  then (vref 31, h1 3) the read at ss lost data bit 7 with 39.9 mV at the
  pick, and with the codes by hand (vref 32, h1 5) it had carried every bit.
  The handover window of the receive path at ss is 1.7 ps with the present
  rt_sel map, so a late decision on a small overdrive can miss it (pending
  row rt_sel_handover). With the codes trained after the fix (vref 34) the
  read carries every bit.
- **The model reads low.** The model's matched margin is 13 to 16 mV below the
  lane's at tt and ss, so the agreement misses its 20% at every corner.
- **Late pick at ff.** The pick lands 0.318 UI after the eye centre and the
  margin at the pick is 11.5 mV, where the model gives 5.4 mV. The capture
  delay chain loses 6 ps against the paths it copies from tt to ff (model
  note), which moves the pick late on both. The agreement of 49.7% is a
  difference of 6.1 mV on a small margin.
- **Characterisation at ss with doubled wire loads.** Capture clock 1 stops
  toggling after 0.45 ns in the clock run, so the characterisation stops and
  neither lane gets codes there. The earlier sign-off run's snapshots at that
  point (11111010) show capture flop 1 high between two lows, which fits a
  stopped capture clock, but that was not checked further. The cell is the
  first lane's resistor and capacitor chain (pending row cap_delay_replica).
