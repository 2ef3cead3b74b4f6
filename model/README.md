# Real-number model

`sar_adc_model.sv` stands for the sampler, the split array and the comparator of the converter in a chip
simulation, around the unchanged controller of `rtl/`. It reads its parameters from a text file, one `name value`
a line, and every parameter must be given once. The model bench (`scripts/model_bench.py`) writes that file at each
corner from the terms in `terms/CORNER.txt` and the corner's own values, and you can write one of your own for a
chip simulation.
The model keeps the array weights at the present trim code and works them out again when the code changes. To
change parameters during a run, call the `load_parameters` task with a new file, which also drops the kept weights.

`make model-terms` measures the terms on transistor runs of the block benches at each corner of the sign-off
(`scripts/model_terms.py`, under `signoff sim checks/model_terms.toml terms`) and writes `terms/CORNER.txt`, which
are generated files. Each names the digests of the cell netlists, the array's layout script, the simulator settings,
the block decks and the scripts that write the decks and read the runs, and the model bench fails where one of those
files has changed since. The corner's references, temperature and seed, and the top-plate capacitance of the
extracted array, come from the sign-off's run.

The input is the differential voltage `vin` with its time derivative `vin_slope` (V/s). Drive `vin_slope` with the
input's slope at the sampling instant, or with zero for an input that is held over the conversion.

| Stage | Equation | Parameters | Taken from |
|---|---|---|---|
| sampling | v_top = g_s (vin - tau(vin) dvin/dt) + n_s at the falling edge of s_inner, tau(vin) = tau0 + tau2 vin^2, n_s from N(0, 2kT/C_top) | `gain` (g_s), `track_delay_ns` (tau0), `track_curve_ns_per_v2` (tau2), `top_capacitance_f`, `temperature_c` | sampler_hold (held difference over input), sampler_track (fit of the held samples of a 20 kHz sine), the extracted array's top-plate total |
| holding | v_top += (a + b v_top^2) v_top at every falling clock edge while s_inner is low, and v_top += (c + d v_top^2) v_top after each decision | `droop_linear` (a), `droop_cubic_per_v2` (b), `decision_loss` (c), `decision_loss_cubic_per_v2` (d) | sampler_droop: the idle change over ten clocks at 0.76 and 0.68 V, and the clocked change less the idle one at 0.76 and 0.40 V |
| array | after each move, v_top changes by w_i (trim) times the bottom-plate step of each side, s_i in {-1, 0, +1} | `weight_p_N`, `weight_n_N`, `bridge_error_N`, `trim_reference` | array: static reads of the extracted array at every trim code |
| comparator | d = (v_top + v_os + n_c > 0) at the rising edge of clk_cmp, n_c from N(0, sigma_n) | `offset_mv`, `noise_mv` | comparator: offset search and the .noise estimate |
| span | codes saturate at 0 and 1023 | | the weights |

The holding terms are signed changes of the held difference, so a loss toward mid-scale is negative. The LSB-side
weights follow the trim code through the bridge error: the LSB side weighs one MSB unit less `bridge_error_N / 16`
of it, shared among its groups as they were read at `trim_reference`.

The noise generators share the seed `seed`. The model bench runs the model once without noise (comparator noise
zero and kT/C at 0 K) for the agreement with the transistors, which have no noise in their transient, and once with
noise for the spectra and the ramp.
