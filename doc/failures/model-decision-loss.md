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
The comparator that ends its evaluation once decided takes the loss a decision that the droop bench reads at
fast_hot from 1.07 LSB at 0.76 V to 4.6 ppm of the held difference, about 0.002 LSB (a CI run on 2026-12-26, of a commit that did not land), so the
model's holding terms hardly move its codes now. In that run the model without noise gave 89, 344, 585 and 954 at
typical, 90, 345, 585 and 953 at slow_cold and 88, 343, 586 and 956 at fast_hot, where the transistors gave 89,
344, 585 and 954, 90, 344, 585 and 953 and 87, 343, 586 and 956. model_agreement therefore still reads 1 LSB at
slow_cold and fast_hot, each from one input, and that difference does not come from the decision loss. Its cause
has not been looked for. The model's SNDR at fast_hot is 57.25 dB, above the 57 dB stretch limit.
