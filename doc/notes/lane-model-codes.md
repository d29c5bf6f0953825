# Lanes on the codes of the trained logic

The read and write lanes no longer take codes by hand. Each read point
characterises its corner and wire load on schematic transistors in its own
folder, trains dq_top on the real-number model, and sets the codes that the
logic found: the leg codes, det_code, vref_edge, vref and the signed h1. A
write point characterises only the legs and the ladder and takes the leg
codes from zq_cal on the model's ZQ comparator (model note, Bench). The read lane then runs the model's matched pass at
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

## The model reads low

In the sign-off run the matched pass read 13 to 16 mV below the lane at tt
and ss. We set the two sides of one read at tt beside each other (read bench
at tt, run folder runs/agree/read-tt-base, the same codes and figures as the
sign-off run), from the lane's waveforms and the model's parameter file, in a
short script that is not kept in the project. At the lane's own instant the
model's line against the lane's thresholds gives 55.6 mV where the lane has
55.3 mV, and the ladder taps sit 3.9 and 3.3 mV above the lane's references.
The sampling instants are 12.9 ps apart.

| at tt, k 1 | model | lane, schematic transistors |
|---|---|---|
| noiseless DFE eye: centre after a bit's launch (ps), best margin (mV) | 344.5, 61.0 | 343.9, 56.0 |
| vref_hi, vref_lo over the data (mV) | 544.1, 511.3 (ladder taps) | 540.2, 508.0 |
| clk_even after clk2g (ps) | 96.6 | 98.5 |
| sampling instant after a bit's launch (ps) | 331.9 | 344.8 |
| margin at its own instant (mV) | 42.3 | 55.3 |
| margin at the lane's instant (mV) | 59.6 | 55.3 |

**Cause.** clk2g follows the supply up during the 50 ps ramp, before reset
is released, and falls once the divider runs at about 0.4 ns. The read bench
took that first rising crossing (48 ps) as the phase of clk2g, where the
divided edges lie at 121.3 ps plus multiples of 500 ps, and so handed the
matched pass an arrival 73.4 ps late. Modulo a UI the model sampled 10.9 ps
early, on the steep early side of the eye. The characterisation's clock run
made the same error at ff only: its first divided edge comes at 724 ps, after
the 0.7 ns before which the run took its reference, so the ff phase positions
were measured against the power-up rise (52.8 ps modulo a phase period). The
remaining 1.9 ps at tt came from the clock run's MOS capacitor stand-ins for
the receive and transmit paths. They load clk2g and its retiming more than
the real inputs, mostly at the serialiser, whose clock inputs went from one
fin to two. In clock runs at k 1 (runs/agree/clockexp, schematic
transistors), clk_even came 97.0 to 97.2 ps after clk2g with the stand-ins,
98.0 ps with the real transmit path alone and 98.2 to 98.3 ps with both real
paths, against 98.5 ps in the lane.

The 11 ps shift was there before the serialiser change too. In that
sign-off run's read at tt, with vref 33 and h1 5, the lane's eye was flat
from 332 to 345 ps (57.2 and 59.0 mV), so the two figures met by chance.

**Fix.** No factor was fitted, and the model's equations are unchanged.

- measure/timing.py: `divided_clock_edges` drops every rise up to reset
  release and fails unless the rest lie whole periods apart, and
  `clock_phase` gives the median position of the edges within the period.
- benches/lane.py: the read bench hands the matched pass its arrival against
  the phase of clk2g's divided edges over the data stage (`model_arrival`).
  The decks and the lane's own measures are unchanged.
- benches/characterise.py: the clock run takes its reference from the clk2g
  edge nearest 0.7 ns among those after reset release, and it carries the
  receive and transmit paths at rest with stand-ins only for the edge path
  and the logic, as the read's data stage does. The deck costs 46.7 CPU
  seconds at tt (17.8 s before) and 32.6 at ss.

**Figures.** Read bench, lanes on schematic transistors and model margins
from the model's matched pass, run folders under runs/agree.

| corner, folder | codes (pd, pu, det, vref_edge, vref, h1) | k | bit errors | pick offset (UI) | margin (mV) | model margin (mV) | agreement (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, read-tt-base (before) | 24, 23, 6, 32, 32, 3 | 1 | 0 | 0.014 | 55.3 | 42.3 | 23.4 | 978 |
| tt, read-tt-fix | 24, 23, 6, 32, 32, 6 | 1 | 0 | 0.061 | 48.1 | 47.8 | 0.7 | 884 |
| ss, read-ss-fix | 47, 50, 6, 31, 32, 4 | 0 | 0 | -0.005 | 50.2 | 52.7 | 4.9 | 798 |
| ff, read-ff-fix | 8, 6, 11, 32, 31, 3 | 3 | 0 | 0.297 | 17.1 | 23.5 | 37.5 | 1572 |

With the new clock run the logic trained h1 to 6 at tt instead of 3, within
the spread of 3 to 7 that training on the model shows at tt (model note,
Results), and the lane's margin fell with it. The model's sampling instant now
lies 0.7 ps (tt), 1.0 ps (ss) and 0.85 ps (ff) before the lane's clk_even
crossing.

At ff the row is still missed, now with the model high. Both stages of that
read ran at the 1 ps step after stalling at 2.5 ps. The pick lies 0.30 UI
after the eye centre, where the eye closes by about 4.6 mV a picosecond, so
the 0.85 ps is worth about 4 mV. At the lane's own instant the model's line
and taps give 20.3 mV (the same script). Part of the 0.7 to 1.0 ps is the
mux delay, which the clock run measures at k 0 only: at tt a clock run at
k 1 with both real paths gives clk_even 0.6 ps later against clk2g than the
characterisation's phase position and k 0 mux delay. The first divided edge
of clk2g also lies about 0.3 ps late against the settled ones in the lane.
We did not try a clock run at the picked k.
What is left between the two sides:

- The lane's vref_hi and vref_lo sit 3 to 6 mV below the ladder taps at tt
  and ss. The lane starts them at the taps, and they are already that much
  lower at the first data bit. We did not look into why. The model takes
  the taps.
- Both sides take the margin at clk_even's crossing, not at the slicer's
  decision instant, which lies 3.5 ps later at tt (note Pick offset over
  arrival). The two agree with each other but not with the slicer.
- The model uses the mux delay measured at k 0 for every k.

This is the first recorded attempt on margin_agreement.

### Second attempt

After the first fix the model still sampled 0.7 to 1.0 ps before the lane's
clk_even crossing. We measured the sampling clocks against clk2g at every k
before changing anything, in clock runs on the netlists and corner files of
the reads above (schematic transistors, run folders under runs/agree2).

**Cause.** The phase mux delay hardly moves with k. With sel stepping through
the eight k in one clock run at tt, clk_even followed ph k by 23.16 to
23.20 ps and clk_odd followed ph k+4 by 22.94 to 23.07 ps. What moves with k
is clk2g. It is timed from ph0o, which follows ph0, and ph0 and ph4 are later
while a mux selects them. In a clock run held at k 1, clk_even came 98.15 ps
after clk2g, against 97.73 ps from the phase positions and the mux delay
measured at k 0. The larger part was the integration method. The clock run
used gear with a 2 ps step limit, while the lane uses the trapezoidal rule
with 1 ps. At ff and k 3 clk_even came 15.69 ps after clk2g with gear at
2 ps, 16.19 ps with the trapezoidal rule at 2 ps and 16.31 ps at 1 ps,
against 16.52 ps in the lane of the first attempt. The first divided edge of
clk2g lies between 0.6 ps early and 0.04 ps late against the second in the
clock run, depending on the corner and the method.

**Fix.** No factor was fitted.

- The characterisation's clock run steps sel from k 0 to 7, once every clock
  period and a phase spacing (140.6 ps) from 595 ps. Each step falls while
  ph k and ph k+1 are both high and ph k+4 and ph k+5 both low, so neither
  mux glitches. The run fails when an output rises twice within a period
  less a phase spacing, when an output does not follow its phase under some
  k, or when a step falls outside the window between the previous k's
  clk_even rise and the fall of its phase. It ends at 1.6 ns instead of 1.2 ns.
- Each clk_even and clk_odd rise is taken against the ph0o rise under the
  same k, plus the delay from ph0o to the settled clk2g edges, which does not
  depend on k. The run gives eight clk_even and eight clk_odd positions
  (clk_even_position_s, clk_odd_position_s) in place of one mux delay.
- The phase positions and capture clocks refer to the median position of
  clk2g's divided edges after the first one.
- The clock run integrates with the trapezoidal rule at a 2 ps step limit.
  At 1 ps, as in the lane, it came 0.12 ps closer at ff for twice the CPU
  time (106 against 54 s), which we did not take.
- The model samples even bits at the clk_even position and odd bits at the
  clk_odd position of the k that sel holds, and takes the retime window, the
  handover and the calibration edge from the same positions. The matched pass
  and the read bench are unchanged.

| clk_even after clk2g at the lane's k (ps) | tt, k 1 | ss, k 0 | ff, k 3 |
|---|---|---|---|
| lane, first attempt's reads | 98.48 | 60.78 | 16.52 |
| model, first attempt | 97.73 | 60.04 | 15.57 |
| model, clock run alone (c3-tt, c3-ss, read-ff) | 98.64 | 60.95 | 16.19 |

In the new read at ff the lane's clk_even came 16.29 ps after clk2g, 0.10 ps
after the model's instant. The clock deck took 57.8 CPU seconds in that read
(55 before). Alone it took 70 s at tt and 55 s at ss, against 47 and 33 s,
while other runs loaded the machine.

**Figures.** Read bench, lanes on schematic transistors and model margins
from the matched pass, run folders under runs/agree2.

| corner, folder | codes (pd, pu, det, vref_edge, vref, h1) | k | bit errors | pick offset, one arrival / worst (UI) | margin (mV) | model margin (mV) | agreement (%) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ff, read-ff | 8, 6, 10, 32, 32, 5 | 3 | 0 | 0.338 / 0.393 | 11.2 | 13.6 | 21.3 | 1920 |
| tt, read-tt | 24, 23, 6, 30, 32, 4 | 1 | 0 | 0.030 / 0.233 | 59.0 | 57.4 | 2.7 | 1341 |

At ff the logic trained det_code 10 and h1 5 on the new parameters (11 and 3
before), the pick moved to 0.34 UI after the eye centre, and the lane's
margin fell to 11.2 mV. The two sides now sample within 0.1 ps of each other
and the model still reads 2.4 mV high, which on this small margin misses the
row by 1.3 points. The pick offset row is missed at ff in this read (0.393 UI
worst over the five arrivals, 0.338 UI at the read's own arrival, against
0.297 UI at its own arrival in the first attempt). That is the late pick of Late pick at
ff below, with the detector one code shorter.

At tt the lane's clk_even came 98.46 ps after clk2g, 0.18 ps before the
model's instant, and the row is met with 2.7%. The clock deck took 71.3 CPU
seconds in that read (46.7 before). We did not rerun the read at ss or the
model bench.

**Decision instant.** The pick over arrival takes the slicer's decision
instant as the step instant at which the slicer stops catching a step of the
eye's best margin. In the read at ff it lies 1.5 ps (rising step) and 3.5 ps
(falling step) after clk_even's crossing and 1.3 and 3.2 ps after clk_odd's.
At tt it lies about 3.4 ps after, and at ss 1.3 to 17 ps before, depending
on the slicer's previous decision (note Pick offset over arrival, Slicer
decision at the slow corner). We left both sides at the clk_even crossing.
The margin at the decision instant would describe the slicer better, but
that instant differs with the step's direction, with the half and, at ss,
with the previous decision. The characterisation does not measure it, so
the model could only take it from the lane. The agreement needs the line,
thresholds and DFE of both sides at one instant, and the crossing gives that.
A slicer aperture measured in the characterisation's slicer deck would let
both sides move to it together.

This is the second recorded attempt on margin_agreement.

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
- **The model reads low.** The model's matched margin was 13 to 16 mV below the
  lane's at tt and ss, so the agreement missed its 20% at every corner. The
  matched pass sampled 11 ps early, from clk2g's power-up rise (see The model
  reads low).
- **Late pick at ff.** The pick lands 0.318 UI after the eye centre and the
  margin at the pick is 11.5 mV, where the model gives 5.4 mV. The capture
  delay chain loses 6 ps against the paths it copies from tt to ff (model
  note), which moves the pick late on both. The agreement of 49.7% is a
  difference of 6.1 mV on a small margin. Most of the model's shortfall was
  the arrival and clock reference of The model reads low, and after that fix
  the model reads 23.5 mV against the lane's 17.1 mV.
- **Characterisation at ss with doubled wire loads.** Capture clock 1 stops
  toggling after 0.45 ns in the clock run, so the characterisation stops and
  neither lane gets codes there. The earlier sign-off run's snapshots at that
  point (11111010) show capture flop 1 high between two lows, which fits a
  stopped capture clock, but that was not checked further. The cell is the
  first lane's resistor and capacitor chain (pending row cap_delay_replica).
