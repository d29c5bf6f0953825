# Like-for-like capture delay

cap_delay must delay each phase by the mux delay, the edge path's delay (T_EDGE) and half a phase, and keep doing so when passives and transistors move apart. The cell in the clock path is still the resistor and capacitor chain of the first lane. We drew a like-for-like replica and did not adopt it, for the reasons below.

## Replica as drawn

The phase is a CMOS clock, while the amplifier sees a 150 mV preamble around vref_edge. The replica therefore takes the phase through a copy of one phase_mux8 branch (16 fins, select held on), and uses the mux output and the mux's internal inverted node as a complementary pair into a copy of the amplifier's CML stage. That stage turns the full-swing phase into a CML swing, which is the kind of signal the amplifier's converter sees. After it come the converter, the output stage and the detector's select gate, splitter, XNOR pull-down and output inverters.

Every device must have 16 fins or more. The amplifier's smallest devices are 2-fin stacks, so the copy is scaled by eight: a 64-fin pair, 1 kohm loads and a tail of two stacked 16-fin devices. The 1-fin cross-coupled loads and en pull-ups cannot be scaled to 16 fins without scaling the whole copy by 16, so they were left out. The wire loads were scaled by eight along with the devices, so that the copy keeps the real path's ratio of wire to device capacitance and follows doubled wire loads in the same way.

## Why it was not adopted

A probe deck of the replica alone at tt, loaded by 1 fF, gave these delays and currents. They come from schematic transistors.

| version | mux copy (ps) | amplifier copy (ps) | detector copy (ps) | total (ps) | supply current (mA) |
|---|---|---|---|---|---|
| wire loads as drawn, short detector copy | 15.2 | 12.6 | 10.8 | 38.6 | 0.97 |
| wire loads scaled by eight, full detector copy | 15.2 | 17.6 | 26.3 | 59.0 | 1.30 |

The target at tt is 75.1 ps (capdelay_tb at tt: mux 13.8 ps, T_EDGE 53.5 ps, plus 7.8 ps).

- The copy is about 16 ps short. Most of it is the amplifier: driven full swing, its CML stage switches in a few picoseconds, while the real pair follows a 75 mV input and takes about 27 ps. A second CML stage that first reduces the phase to a preamble-like swing would close most of the gap, at another 0.2 mA.
- Eight replicas draw 8 to 10 mA, that is 6 to 7 mW, against 1.6 mW for the whole clock path. At 16 Gb/s this adds about 0.4 pJ/bit to the read energy. The read path would then sit near 0.52 pJ/bit at tt, over the stretch row and within 15% of the specification's 0.6 pJ/bit limit.

A replica can only be afforded if it runs while the capture clocks are needed (preamble and calibration), which needs an enable on cap_delay, or if one replica serves all eight phases through a delay-locked loop. Both change the clock path's ports, so we left the choice open. Until then the crossed-corner error of the present chain (review finding L4) remains, and capdelay_tb measures it.

## Attempts on the pick yield

Two enabled replicas were drawn after this one and run through the capture
delay testbench and the model bench. Neither is in the clock path, which still
carries the resistor and capacitor chain. Pick yield is of 1000 bursts on the
model with parameters measured on schematic transistors at each corner.

| attempt | capture delay | tt | ss | ff |
|---|---|---|---|---|
| first | the first lane's RC chain | 978 (987 in the sign-off run) | 990 (980) | 863 (856) |
| second | enabled copy, ph_cal from clk_even | 1000 | 795 (one lane's calibration failed) | clock run stalled |
| third | enabled copy with a quarter aligning pair, ph_cal from the copies | 1000 | 967 | 942 (six lanes' calibration failed) |

The third attempt removed the ff stall (a load inverter with an open output in
the detector copy, now drawn as the flops' input stage) and brought the
calibration edge off the capture sample at tt (lead 9.5 to 10.5 ps). It did
not meet the row:

- At ss the copies run late against their target (+8.5 ps against +6.4 at tt
  and +2.3 at ff), so the picks land 0.085 UI early on average.
- At ff the calibration edge leads by 10.8 to 11.9 ps, so the pulse needs
  27.5 ps, while det_code 14 gives 27.2 ps and code 15 covers three samples.
  Six lanes fail their calibration, and the read lane at ff made no pick with
  det_code 0.
- The lead moves by about 5 ps from ss to ff, because the clk_pair (rvt) and
  edge_det's input inverters slow more at ss than the copy's slvt detector.
- Eight enabled copies draw 7.3 to 12 mW while cap_en is high.

The third attempt also moved edge_det's footer onto en or cal, so that a
calibration with edge_en low pulses on transistors as in the model. That change
went with the rest and is not in the cell either.

What is left to try is a calibration path in the detector's own device type,
a finer trim step near codes 14 and 15, and one copy setting eight plain delay
cells, which would also cut the enabled power by about eight.
