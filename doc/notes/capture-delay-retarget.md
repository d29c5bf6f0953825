# Capture delay retarget

Capture sample k must fall the mux delay, the edge path's delay (T_EDGE) and half a phase after
ph k. cap_delay is now a chain of devices only, and each capture flop is clocked from the next
phase: flop k takes capclk k+1, which is ph k+1 through cap_delay (edge path level). The chain
therefore holds the mux delay and T_EDGE less half a phase, and the fixed 15.6 ps of the phase
spacing makes up the rest.

## Chain

| stage | devices | reason |
|---|---|---|
| input inverter | 16 fins rvt | the same load on each phase as the first lane's cell |
| stage 1 | stacked pair, 3 fins rvt | sets the delay at tt |
| stage 2 | stacked, 4 fins up and 3 down | slows the fall that leads the capture clock's rise by 2.2 ps at tt |
| stages 3 to 6 | stacked pairs, 4 fins rvt | the delay that tracks |
| matching stages | two inverters, 1 fin slvt, each with a gate load of 3 PMOS and 3 NMOS fins | copy the two gate delays of clk_duty (sampling clock duty note, In the level) |
| output inverter | 4 fins rvt | drives one capture flop clock and its wire |

Every net, including the stack midpoints, carries the local wire load. Without the midpoint loads
the characterisation's clock deck stalled at ff (timestep too small at 0.99 ns).

The mux path is rvt and the edge path slvt CML, and both scale with the corner by about 1.33 and
0.80 (ss and ff against tt) once the fixed half phase is taken out. A chain of rvt stages scales
by about 1.35 and 0.78. With the first lane's arrangement the chain had to carry the half phase
too, so its steeper scaling moved it against the target by several picoseconds at ss and ff.
Taken from the next phase, the chain carries the scaled part less half a phase, and the two
errors cancel to within about 2 ps. The resistor and capacitor chain is gone, so crossed passives
no longer move the chain itself (design review, L4). T_EDGE still moves with the amplifier's load
resistors, which leaves 9.6 ps at ss with passives at 0.8 (table below).

## Capture delay testbench

The figures in this section were measured before clk_duty was wired into the clock path level. The bench now carries clk_duty on the sampling clock path, and the sampling clock duty note gives the figures with the matching stages.

benches/blocks/capdelay_tb.sp holds phase k and phase k+1 from clk_in_buf and a tied
phase_blend, each carrying both muxes, a retime buffer and one capture delay. clk_even carries
the receive path's clock fins (101 nmos_rvt, 45 pmos_rvt) and the detector's ph_cal input. The
whole edge path level sits on the preamble, so det_out carries all eight capture flops and
amp_out the arrival counters. The capture delay reports its delay after phase k.

The bench as it stood carried the load slips of design review T2: the capture flops on det_out
and the sinks on clk_even were written with m on subcircuit instances, which ngspice drops for
the kit's devices, and clk_even had two slicer tails and one sink. Its mux delay read 13.8 ps at
tt, against 23.4 ps in the slice, and the first lane's chain looked 7.5 ps late where it was
1.7 ps early. The operating point of the new bench fails at ff and at ss cold, so it starts from
rest and settles for 1 ns.

Figures from schematic transistors, `tools/blocksim benches/blocks/capdelay_tb.sp CORNER`,
wire scale 1 unless stated. Passives 0.8 and 1.2 are ss and ff with res_scale and cap_scale
set to the other end. Tracking is the capture delay less the target.

| corner | mux (ps) | T_EDGE (ps) | target (ps) | first lane's chain (ps) | its tracking (ps) | new chain (ps) | its tracking (ps) |
|---|---|---|---|---|---|---|---|
| tt | 23.6 | 55.2 | 86.6 | 84.8 | -1.7 | 89.4 | +2.8 |
| ss | 29.5 | 75.4 | 112.6 | 106.2 | -6.0 | 117.4 | +4.7 |
| ff | 18.4 | 44.4 | 70.5 | 63.2 | -7.2 | 72.7 | +2.2 |
| ssc | 29.1 | 65.6 | 102.5 | 112.6 | +10.4 | 107.5 | +5.1 |
| ffh | 23.3 | 55.5 | 86.6 | 84.3 | -2.1 | 91.6 | +4.9 |
| ss, passives 0.8 | 29.3 | 81.9 | 119.0 | 82.2 | -36.3 | 112.2 | -6.8 |
| ff, passives 1.2 | 18.6 | 47.1 | 73.6 | 92.4 | +18.9 | 75.4 | +1.9 |
| tt, wire scale 2 | 24.4 | 67.7 | 99.8 | 90.3 | -9.5 | not run | |
| ff, wire scale 2 | 18.7 | 51.7 | 78.3 | 66.5 | -11.8 | not run | |

The mux, T_EDGE and target columns are from the runs of the new chain. The first lane's chain
was measured before the bench carried phase k+1, where the mux delay read 0.2 ps shorter. Over
tt, ss, ff, ssc and ffh the new chain stays within 2.3 ps of its tt tracking. With passives at
the other end from the transistors it misses by 9.6 ps at ss and 0.9 ps at ff against its tt
figure, because T_EDGE itself moves with the amplifier's load resistors, where the first lane's
chain missed by 35 and 21 ps. The doubled wire loads were not run on the new chain.
The first lane's chain came 1.7 ps early at tt on this bench, 6.0 ps at ss and 7.2 ps at ff.
The retarget moves the capture clocks later by 4.4 ps at tt, 10.8 ps at ss and 9.5 ps at ff,
and the power of one cap_delay falls from 114 to 33 uW at tt.

## Size of the retarget

The pick over arrival measured on transistors put the capture clocks 9.6 ps early at tt, while
the model put them about 5.6 ps early (1000 of 1000 bursts with the capture clocks 5.6 ps later).
Most of the difference is in the reference method's codes, not in the two methods:

- The 9.6 ps came from the reference runs with hand codes (h1_code 5). With the trained h1_code
  the eye centre sits 2.8 ps later (pick over arrival note), which leaves about 6.8 ps.
- The model checks clk_even's crossing against the middle of the victim pulse above half its
  peak. The transistors take the slicer's decision instant against the centre of the DFE eye.
  The decision delay is kept out of both figures, and the two eye centres agree within 2 ps at
  tt (model note), which covers the remaining 1.2 ps.

The move is also bounded by the corners. At ss the slicers decide 1.6 to 11.4 ps before clk_even
crosses mid-supply (pick over arrival note, Slicer decision at the slow corner), so the ss read
sits early already (-0.103 UI worst in the sign-off run), and a chain that moves about 1.3 times
as far at ss as at tt cannot take the full 9.6 ps at tt without passing -0.3 UI at ss. We took
4.4 ps at tt on the capture delay bench, with the first lane's sign-off offsets (tt +0.233,
ss -0.103, ff +0.389 UI) moving to about +0.16, -0.28 and +0.24 UI by arithmetic.

## Results in the model and the read lane

The model figures come from the real-number model with parameters that its own bench
characterised on schematic transistors (`signoff sim signoff/wakeful_dq.toml model --corner C`),
and the read figures from schematic transistors
(`signoff sim signoff/wakeful_dq.toml read --corner ff`, which ran wire scale 1 and 2). Each
run characterised and trained det_code afresh for the moved capture clocks.

| figure | before | now | source |
|---|---|---|---|
| pick_ok_bursts of 1000, tt | 947 | 891 | model |
| pick_ok_bursts of 1000, ff | 867 | 1000 | model |
| det_fail_lanes, ff | | 0 | model |
| misframed lane bursts of 8000, tt and ff | 430 and 55 | 1080 and 14 | model |
| estimated error rate (log10), ff | -3.0 | -5.0 | model |
| pick_offset_ui, ff | +0.389 | +0.258 | transistors |
| offsets over the five arrivals, ff (UI) | | +0.144, +0.090, +0.039, +0.258, +0.208 | transistors |
| pick_offset_ui, ff with doubled wire loads | +0.438 | +0.235 | transistors |
| offsets over the five arrivals, ff with doubled wire loads (UI) | | +0.176, +0.120, +0.072, +0.020, +0.235 | transistors |
| read bit errors of 127, ff and ff with doubled wire loads | 0 and 9 | 0 and 0 | transistors |
| read margin, ff and ff with doubled wire loads (mV) | 11.2 and -5.5 | 50.9 and 44.7 | transistors |
| margin agreement, ff and ff with doubled wire loads (%) | 21.3 | 7.5 and 8.8 | model and transistors |
| read energy, ff (pJ/bit) | 0.152 | 0.108 | transistors |

At tt the model misses. Each missed burst misses on all eight lanes. Of the 872 missed lane
picks, 788 lie within 0.3 UI of the centre, so most misses are picks that end after the
preamble, and 49 are later than +0.3 UI and 35 earlier than -0.3 UI. A run of an earlier drawing of this chain, without the stack midpoint loads and
0.3 ps earlier at tt on the bench, gave 1000 of 1000 at tt with 3 misframed lane bursts. So the
tt yield hangs on where the capture samples fall against clk2g, not on the offset. We have not
traced which snapshot arrives a clk2g period late, and the pick_yield row stays missed at tt.
The trained vref_code also spreads over the lanes in both tt runs (25 to 38, and h1_code -1 to
9, against 31 to 37 and -4 to 6 before the change), which gives the matched margin of -0.9 mV
on lane 0.

The "before" column is the sign-off run of the first lane's chain (README, Results), except the
model at tt, which is a run of the commit before this change (947, the same as sign-off).

At ff the middle of the five offsets is still +0.15 UI, so the ff read sits later than the
tracking on the capture delay bench (2.2 ps at ff against 2.8 ps at tt) would give. The
slicer's decision delay on clk_even (2.3 ps at ff) and the capture flops' sampling point are
not on that bench. The read at tt and at ss was not run with this chain, so the offsets given
for them above are arithmetic only.

## Trim or replica

With the chain taken from the next phase, the retarget alone holds pick_offset_ui inside
0.3 UI at ff (+0.258) and at ff with doubled wire loads (+0.235), so we built neither a trimmed
capture delay nor a replica. The chain draws 33 uW a phase at tt, against 114 uW for the first
lane's chain and about 1 to 1.3 mA for one replica of the edge path as probed (capture replica note), so the
read energy falls instead of rising.

The margin at ff is 0.042 UI, and the read at ss was not run. If a later change takes the pick
past 0.3 UI, the trim is the next step: a delay code found at training against the data
slicers' own view of the preamble, over at least four preambles whose arrivals spread over a
phase, taken again after the vref and h1 searches and refreshed through a calibration edge that
passes a copy of the whole amplifier, with the framing boundary learned again after every change
(design review, U1 and U4). None of that logic exists yet.
