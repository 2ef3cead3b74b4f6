# Model codes apart from the transistors by noise

## What failed
The first model bench run at typical converted the convert bench's four inputs (-630, -250, +110 and +660 mV)
to 88, 344, 586 and 956 in the model, after its own calibration. The transistors gave 88, 343, 586 and 955, with
trim code 8 on both sides, so the agreement was 1 LSB, the whole limit.

## Cause
The transistor transient has no noise source, but the model drew its comparator noise (0.28 mV rms) and kT/C
(0.13 mV rms on 509 fF a side) at every conversion. A noise-free SAR with the same weights, gain and trim code,
worked out in Python, put -250 and +660 mV 0.14 LSB below the next code transition and +110 mV 0.15 LSB above
the one below. The model's noise is about 0.21 LSB rms, so a flip of one LSB was likely at each of them.

## Fix
The model bench converts the four inputs twice. The run that is compared with the transistors sets noise_mv to 0
and temperature_c to -273.15, so kT/C is zero too, and every other parameter stays as measured. It gave 88, 343,
586 and 955 at typical, an agreement of 0 LSB. The run with noise is printed beside it, and it also gives the
sine and the ramp.
