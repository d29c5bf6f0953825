# Read lane at the slow corner

At ss the read lane picks k = 1 and loses 33 of 127 bits, while tt and ff
carry every bit and the rxclk bench carries all eight k at ss without error.

The eye at the slicer input is open from 320 to 367 ps of channel delay (47 ps)
with 56 mV at its best point. The picked clock crosses VDD/2 0.25 UI (15.7 ps)
after the eye centre, which is inside the 0.3 UI pick limit, and the margin
there is 31.6 mV. The margin falls to zero only 10 ps later, and a StrongARM
slicer decides a few picoseconds after its clock crosses mid-supply, more at
ss. The slicer therefore samples at the closing edge of the eye.

- At tt the pick lands 0.05 UI after the centre, at ff 0.11 UI, so the late
  pick grows at the slow corner.
- The capture-clock replica tracks the mean of the rising and falling edge
  path delays within 2 ps at ss, but the edge path's rise and fall delays
  differ by 10 ps there, and the replica has no share for the slicer's own
  decision delay.

Fix to make: take the slicer's decision delay into the replica (or into the
step back of the pick), and bound the edge path's rise and fall skew, then
report the pick offset at the decision instant rather than at the clock
crossing. The row stays in signoff/pending until the lane passes at ss.
