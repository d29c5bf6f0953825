# Lanes on the codes of the trained logic

The read and write lanes no longer take codes by hand. Each lane point
characterises its corner and wire load on schematic transistors (shared with
the other benches of the run), trains dq_top on the real-number model, and
sets the codes that the logic found: the leg codes, det_code, vref_edge,
vref and the signed h1. The read lane then runs the model's matched pass at
its own arrival, k and codes and prints the model's margin beside its own.
The figures below come from `signoff sim` runs of the read and write benches
on this host, each at one corner, with the lane on schematic transistors and
the codes from the model.

| corner, wire scale | codes (pd, pu, det, vref_edge, vref, h1) | k | bit errors | pick offset (UI) | margin (mV) | model margin (mV) | agreement (%) |
|---|---|---|---|---|---|---|---|
| tt, 1 | 24, 23, 6, 32, 33, 5 | 1 | 0 | 0.045 | 59.0 | 57.0 | 3.4 |
| ss, 1 | 47, 50, 6, 31, 31, 3 | 0 | 1 | -0.025 | 39.9 | not run | |
| ff, 1 | 8, 6, 9, 34, 31, 4 | 3 | 0 | 0.318 | 11.5 | 5.8 | 49.7 |
| tt, 2 | 24, 23, 5, 32, 34, 2 | no pick | | | | | |

The ss row was read back from the run's waveforms after the bench stopped on
an energy window that ended on the run's last point (mended since). The write
lane on the trained leg codes carried every bit at tt (24, 23) and ff (8, 6),
with eye heights of 84.6 and 93.6 mV.

## Failures met

- **No pick at tt with doubled wire loads.** The logic calibrates the detector
  to code 5 on the model, where every capture snapshot on transistors reads
  all ones, so the detector's pulse is too short to be caught. The detector
  testbench gives code 9 there. The calibration edge comes from clk_even
  through a copy of the amplifier's output stage only, and at tt it lands on a
  capture sample instead of half a phase before one, so the count of a run
  is one or two at random and the calibration stops early (model note,
  Results). The fix is the calibration path (pending row ph_cal_source).
- **One bit lost at ss.** With the trained codes (vref 31, h1 3) the read at ss
  lost data bit 7, a lone zero after three ones, with a margin of 39.9 mV at
  the pick. With the codes by hand (vref 32, h1 5) it carried every bit. The
  handover window of the receive path at ss is 1.8 ps with the present rt_sel
  map, so a late decision on a small overdrive misses it (pending row
  rt_sel_handover).
- **Late pick at ff.** The pick lands 0.318 UI after the eye centre and the
  margin at the pick is 11.5 mV, where the model gives 5.8 mV. The capture
  delay chain loses 6 ps against the paths it copies from tt to ff (model
  note), which moves the pick late on both. The agreement of 49.7% is a
  difference of 5.7 mV on a small margin.
- **Characterisation at ss with doubled wire loads.** Capture clock 1 stops
  toggling after 0.45 ns in the clock run, so the characterisation stops and
  neither lane gets codes there. The earlier sign-off run's snapshots at that
  point (11111010) show capture flop 1 high between two lows, which fits a
  stopped capture clock, but that was not checked further. The cell is the
  first lane's resistor and capacitor chain (pending row cap_delay_replica).
