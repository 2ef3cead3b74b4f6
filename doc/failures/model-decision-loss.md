# Model compresses the outer codes at fast_hot

## What failed
With the holding terms taken from the droop bench, the model without noise gave codes 89, 344, 586 and 954 at
fast_hot where the transistors gave 89, 343, 586 and 955, and 90, 345, 585 and 953 at slow_cold against 90, 344,
585 and 952 (CI run of 9319426). model_agreement reads 1 LSB at both corners, at its limit, where 0 was aimed at.
Its SNDR at fast_hot fell to 54.95 dB.

## Cause
Not found. The loss a decision is read on the droop bench with the plates held at 0.98 V and 0.22 V for ten
decisions, and at 0.40 V differential for the cubic term, and the model applies it to the residue left on the
plates before each decision. A first form linear in the residue gave the same codes at fast_hot, so the shape of
the fit is not the cause. With the two decision-loss terms halved on the parameter file of a fast_hot run (the
sampler before its wire loads, 2026-12-25) the model gave the transistors' codes exactly, so the bench reads about
twice the loss that a conversion sees.

## Fix
Not mended. The terms stay as the bench reads them, because no factor was found to justify another value. The
loss comes from the first comparator's input pair, and a comparator that ends its evaluation once decided would
take it to about 0.001 LSB a decision, which leaves nothing for the model to misjudge.
