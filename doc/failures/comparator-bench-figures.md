# Comparator bench printed extra figures

## What failed

The first comparator bench reported `tint` beside `noise_mv`, because the sign-off judges every
`name = number` line in the log and `meas` prints its result that way. The same bench also stopped with
"vector vdd is not available" because `{vdd}` inside a `.control` measure is read as a vector.

## Fix

Every `meas` whose result is not a figure is redirected to `/dev/null`, and progress lines are echoed
without an equals sign. The supply reaches the control block through `.csparam vsupply={vdd}`.
