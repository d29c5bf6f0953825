# Transmit path: problems met in simulation

## Leg operating points need gmin stepping

The first leg bench stepped the code with `alterparam` and `reset`, ran one `.op` per code and took 7 minutes. The operating point at code 52 failed outright (gmin and source stepping both failed), and every other point fell back on dynamic gmin stepping, at about 3 s each. Raising `itl1` and `itl2` to 400 did not help.

The bench now sweeps one code voltage with `.dc` and decodes it into the six code bits with bench B-sources. No point fails, but each still goes through gmin stepping, so a corner takes about 4 minutes. A faster bench would have to find out why Newton does not converge from the previous point on these cells.

At ff the first point (code 0) fails outright, with gmin and source stepping both failing and "trouble with node code0". A 1 Tohm shunt on every node (`rshunt`) did not change this. The ff corner has no leg result yet, and the txpath bench was not run at ff because it takes its codes from the leg bench.

## Control vectors vanish between analyses

Vectors made with `let` inside the per-code loop belong to the plot of the last `.op`, so the running minimum and the previous resistance were gone on the next pass. The DC sweep keeps every code in one plot, which removed the loop.

## The transient has no operating point

The txpath bench fails its operating point (gmin and source stepping fail, then "trouble with node ph0"). The run now starts with `uic` and sends two idle words first. The latches and the pad have settled well before the first PRBS bit (1.58 ns at tt).

## Comparisons in the control language

`let got = level > vref` wrote a file named `vref` and left `got` equal to the level, so the first run reported 64 errors on a clean pad waveform. In a `.control` block `>` and `<` are redirections. The benches use `gt`, `lt`, `le` and `ne`.
