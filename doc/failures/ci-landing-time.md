# CI past the landing's two hours

## What failed
A CI run on 2026-12-26, of a commit that did not land, took 8961 s of wall time and 62,443 s of CPU here, and on
the landing machine it had not ended when the landing stopped it at 7200 s. The converter's configuration alone
took 8896 s.

The next try removed the work that was done twice (first four items below). Its CI run took 6910 s and 51,254 s of
CPU here and passed, 290 s inside the limit. The landing stopped it at 7200 s again: there `signoff run
signoff/cdac.toml` took 4987 s and 7,124 s of CPU, where it had taken 3798 s and 5,445 s here, and the converter's
configuration had not ended.

## Cause
The wall time follows the total work, because eight or more ngspice runs share the cores. Nearly all of that work
is whole-converter runs, about 5 s of CPU a clock on a fast day and about twice that on a slow one, and the speed of
this machine and of the landing machine varies that much from day to day. Part of the work was done twice, the last
long runs started late, and two benches spent time on circuits that their measurements do not read:
- The model bench ran the array, comparator, sampler_hold, sampler_droop and sampler_track decks at each corner
  beside its converter run, three at a time under the one core that the sign-off gives it: about 1,700 s of CPU a
  corner for terms that the same circuit gives every time, and up to 16 ngspice runs on 8 cores.
- The midscale deck repeated the convert deck's 48-clock calibration at each corner, and as the first project row
  its three runs of 168 clocks started only after every locked row's runs, about 5300 s in.
- The ripple deck ran at TMAX 10 ns, about a fifth more a clock than at 50 ns.
- The array's configuration ran its nine runs one at a time, so they ended with the converter's last runs.
- The comparator bench carried its copy for the noise analysis, 51 more devices, through all of its offset
  searches, which about doubled the cost of its 23 runs.
- The model in Icarus worked out the LSB side's weights from the bridge error in every read of the held
  difference, several hundred times a conversion.

## Fix
- The model's terms are measured by `make model-terms` (`scripts/model_terms.py` under `signoff sim
  checks/model_terms.toml terms`) and committed in `model/terms/CORNER.txt`, with the digests of the cells, the
  array's layout script, the simulator settings, the block decks and the scripts that read the runs. The model bench fails where
  one of those files has changed, and runs only the convert deck up to its fourth conversion.
- The ten inputs about zero follow the four inputs in the convert deck, so the row midscale_missing_codes reads
  the convert bench and its runs start with the first.
- The ripple deck runs at TMAX 50 ns, with which it finished at all three corners at xtrtol 3 and the codes of the
  CI run (`signoff sim`, 2026-12-27).
- The array's configuration takes a quarter of the cores, and the converter's patience is 4.
- The comparator bench's noise copy sits inside `.if (noise_copy == 1)`, and the control section clears the
  parameter after the noise analysis, so every later reset drops it. A run with the ripple phases fell from about
  200 s to 98 s, with the same trip points.
- The model keeps the weights at the present trim code and works them out again only when the code changes or its
  parameters are loaded. The logic bench, which loads new parameters between its calibrations, caught a first
  version that did not clear them on a load (91 failed checks). 76,353 conversions took 130 s in place of 272 s,
  with the same codes.

The CI run of c033eac took 2799 s of wall time and 21,543 s of CPU here on 2026-12-27 and passed, with every figure
equal to that of the try before, and the CI runs of d02da46 and bdc9c05 took 2866 s and 22,082 s, and 2929 s and
22,602 s, with the same figures. Most of the drop from 51,254 s is the machine's speed on the day. The whole-converter
runs are 84% of the converter configuration's run time, and no simulator setting that makes a clock cheaper has
finished every run ("Whole-converter runs stopped at clock edges with NaN"). So the CI stays far over 4 hours of CPU,
and on a slow day a landing machine like the last one would again need close to its two hours.
