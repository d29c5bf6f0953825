# Transmit path: problems met in simulation

## Leg operating points need gmin stepping

The first leg bench stepped the code with `alterparam` and `reset`, ran one `.op` per code and took 7 minutes. The operating point at code 52 failed outright (gmin and source stepping both failed), and every other point fell back on dynamic gmin stepping, at about 3 s each. Raising `itl1` and `itl2` to 400 did not help.

The bench then swept one code voltage with `.dc` and decoded it into the six code bits with bench B-sources. At tt and ss no point failed, but each still went through gmin stepping. At ff the sweep failed with "trouble with node code0", first at code 0 on the gated legs and at code 14 on the slim legs, and a 1 Tohm shunt on every node (`rshunt`) did not change this. The decoder is a chain of `floor()` steps, so every code is a jump that Newton has to cross from the previous point.

The bench now steps the code in a transient. Each code bit is a pulse source (a binary counter of 300 ps per code) and the run starts from zero with supplies ramped over 50 ps (`uic`, `method=gear`). Every corner converges, and a corner takes about 1 minute.

## Code settling in the leg bench

With 200 ps per code, the pull-up at ss showed a largest step of 2.53%, at the change from code 31 to 32. The 1-fin code inverter inside pu_leg had not finished charging the 96-fin code device of code5 when the code was read 180 ps after the change. Each code is now read 285 ps after it is set, and the step is 1.96% at every corner. Calibration changes its codes far more slowly than this, so the inverters were left at 1 fin.

## Control vectors vanish between analyses

Vectors made with `let` inside the per-code loop belong to the plot of the last `.op`, so the running minimum and the previous resistance were gone on the next pass. The DC sweep keeps every code in one plot, which removed the loop.

## The transient has no operating point

The txpath bench fails its operating point (gmin and source stepping fail, then "trouble with node ph0"). The run now starts with `uic` and sends two idle words first. The latches and the pad have settled well before the first PRBS bit (1.58 ns at tt).

## Comparisons in the control language

`let got = level > vref` wrote a file named `vref` and left `got` equal to the level, so the first run reported 64 errors on a clean pad waveform. In a `.control` block `>` and `<` are redirections. The benches use `gt`, `lt`, `le` and `ne`.
