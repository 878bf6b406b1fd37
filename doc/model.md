# Model

The Python model (model/detector.py) gives the falling and rising thresholds, the threshold noise and the response time of the detector in each mode from a handful of block parameters. The model bench (model/bench.py, bench `model` in signoff/polder_watch.toml) simulates the blocks at each corner through the corner's models and cells, so the five drawn cells run extracted, writes the parameters to parameters.json in its run folder and evaluates the model. It then runs the whole detector's threshold testbenches itself and prints the difference as threshold_error_fast_mv and threshold_error_micro_mv, which the rows model_fast and model_micro hold to 3 mV.

## Thresholds

The core trips when the tap falls to the reference plus the core's input offset, so

    V_fall = (V_ref + V_os) / r_open
    V_rise = (V_ref + V_os) / r_closed

- r_open and r_closed are the DC ratios of the divider with the hysteresis switch open at a 1.08 V rail and closed at 1.10 V (benches/model/divider.sp).
- V_ref is the DC level of ref behind the reference filter in the same run.
- V_os is the tap level, less the 0.80 V held on ref, at which reset crosses vdd/2 in a DC sweep of the core alone with the bias cell and the output driver (benches/model/core.sp). A coarse sweep finds the trip to 1 mV and a second one to 10 uV.

An exact divider of 81 units with the tap 60 units up gives 0.80 x 81/60 = 1.080 V and 0.80 x 77/56 = 1.100 V after the switch shorts 4 units.

## Noise

The threshold noise is an estimate from .noise. The comparator is a continuous-time circuit, but ngspice's devices are silent in transient, so the noise is integrated in the frequency domain:

    sigma^2 = integral of (S_tap + S_ref + S_core) x product over k of 1 / (1 + (2 pi f tau_k)^2), 10 Hz to 10 GHz
    sigma at the rail = sigma / r_open

- S_tap is the noise at the tap with the rail as input, from the divider with its compensation and the core as its load. S_ref is the noise at ref from the reference filter.
- S_core is the core's noise referred to the tap input, from .noise at the preamplifier output.
- The product runs over the poles of the four preamplifier stages and the comparator's first stage, which set each mode's bandwidth. Wander below 10 Hz is counted as threshold drift, not noise.

## Delay

The rail drives a chain of limiting single-pole stages:

    tap(t) = r_edge x rail(t) + (r_open - r_edge) x slow(t),  tau_string x d slow/dt = rail - slow
    tau_k x dy_k/dt = S_k x tanh(A_k x y_(k-1) / S_k) - y_k,   y_0 = V_ref + V_os - tap
    dv/dt = SR x tanh(omega_d x y_5 / SR)

The decision node falls from its healthy level at the rate dv/dt, and reset asserts t_out after it has fallen by its swing to the DC trip level.

- r_edge is the divider's ratio a decade below the first stage's pole, which is what a nanosecond edge sees with the stage 1 gate as load, and tau_string is where the ratio's real part lies halfway between r_open and r_edge. Both come from an ac run of the divider loaded by the core.
- A_k is each node's gain over the node before it at 1 kHz, and tau_k is 1/(2 pi f) at the frequency where its phase lag over the node before reaches 45 degrees. Both come from an ac run of the core biased exactly at its trip. The stages are k = 1 to 4 and the comparator's load nodes are k = 5.
- S_k is the mean of the node's two saturated levels at the ends of the DC sweep, 60 mV either side of the trip.
- omega_d is the decision node's gain over the load nodes divided by its time constant, from the same ac run. SR is the largest falling slope of the decision node and t_out the time from the decision node crossing its DC trip level to reset crossing vdd/2, both from a tap step of the specification's size on the core alone (benches/model/step.sp).

The first cut took each stage's time constant from the group delay at 1 kHz. At slow_hot and fast_hot a slow pole-zero pair near 0.5 MHz gives the stages a phase lead at low frequency, and the group delay came out negative. The 45 degree point lies well above that pair.

## Results

The figures are from the model bench in the sign-off run (`signoff run signoff/polder_watch.toml`), with the preamplifier stages and the comparator extracted and the other cells as schematics. The transistor thresholds are the whole detector's DC sweeps (threshold_fast and threshold_micro) that the bench runs itself. `signoff sim` of the same bench with `--schematic` gave the same threshold errors to 0.1 uV, and a delay error of 4.43% at typical.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| falling threshold, fast, model (V) | 1.07981 | 1.07983 | 1.07972 | 1.07979 |
| falling threshold, fast, transistors (V) | 1.0799 | 1.0799 | 1.0797 | 1.0797 |
| threshold_error_fast_mv (at most 3) | 0.095 | 0.068 | 0.024 | 0.093 |
| falling threshold, micropower, model (V) | 1.07998 | 1.07998 | 1.07995 | 1.08002 |
| falling threshold, micropower, transistors (V) | 1.0799 | 1.0799 | 1.0799 | 1.0801 |
| threshold_error_micro_mv (at most 3) | 0.081 | 0.081 | 0.054 | 0.077 |
| rising threshold, fast, model (V) | 1.09978 | 1.09981 | 1.09968 | 1.09974 |
| threshold noise, fast, at the rail (uV rms) | 245 | 209 | 280 | 279 |
| threshold noise, micropower, at the rail (uV rms) | 277 | 237 | 318 | 317 |
| response, fast, model (ns) | 7.86 | 7.16 | 9.18 | 8.76 |
| response_fast, transistors (ns) | 7.41 | 6.81 | 8.68 | 8.33 |
| response, micropower, model (ns) | 157.6 | 142.7 | 187.7 | 175.0 |
| response_micro, transistors (ns) | 156.3 | 143.9 | 183.9 | 174.8 |

- The thresholds agree to a tenth of a millivolt, which is the 0.2 mV step of the whole detector's sweeps. The model reads the divider ratio, the reference and the core's trip, and the whole detector adds nothing to them at DC.
- The bench compares the fast-mode response at typical (row model_delay, at most 10%): 6.05%. The transistor responses at the other corners are the sign-off figures of response_fast and response_micro, which the bench does not run. The model is 5.1 to 6.0% slow in fast mode and within 2.1% in micropower mode at every corner.
- The noise is 49 to 72 uV from each of the tap and ref and 197 to 306 uV from the core, all referred to the rail. The bench prints each part (noise_tap, noise_ref and noise_core).

## Records

`make records` (model/records.py) runs the model bench at every corner and over temperature, and the whole detector on the response_overdrive testbench at typical, into build/records. The datasheet's curves are drawn from these files.

Delay against overdrive, typical, for a step from 1.15 V to a final level below 1.08 V with a 1 ns edge:

| Final level below 1.08 V (mV) | 5 | 10 | 20 | 50 | 100 | 200 |
|---|---|---|---|---|---|---|
| fast, model (ns) | 11.49 | 10.28 | 9.12 | 7.99 | 7.56 | 7.42 |
| fast, transistors (ns) | 11.92 | 10.39 | 9.04 | 7.60 | 6.82 | 6.32 |
| micropower, model (ns) | 220.6 | 199.4 | 180.0 | 160.3 | 151.8 | 148.9 |
| micropower, transistors (ns) | 249.8 | 218.7 | 188.4 | 159.0 | 143.7 | 133.6 |

The model follows the transistors within 3.6% from 5 to 20 mV in fast mode and within 1% near the specification's step in micropower mode. With larger overdrives it is slow, by up to 17% in fast mode and 11% in micropower mode at 200 mV, and at 5 mV in micropower mode it is 12% fast. These records were made by `make plots JOBS=8` at commit b4a72e0, with every leaf but the watch extracted. We have not traced where the transistors gain or lose that time against the model's stages, which saturate at the swings of the DC sweep.

Threshold against temperature, typical process at 3.3 V, from -40 to 105 C, the nominal run and 10 mismatch samples at each temperature (build/records/threshold_temperature.csv):

| Figure | -40 C | -15 C | 27 C | 65 C | 105 C |
|---|---|---|---|---|---|
| fast, model less transistors, nominal (mV) | -0.085 | 0.079 | 0.027 | -0.011 | -0.047 |
| fast, sigma of 10 samples, model / transistors (mV) | 2.60 / 2.33 | 2.64 / 2.37 | 2.69 / 2.43 | 2.72 / 2.44 | 2.74 / 2.49 |
| micropower, model less transistors, nominal (mV) | 0.037 | 0.028 | 0.002 | -0.008 | -0.017 |
| micropower, sigma of 10 samples, model / transistors (mV) | 2.60 / 2.71 | 2.59 / 2.69 | 2.57 / 2.71 | 2.57 / 2.70 | 2.56 / 2.71 |

- The nominal model follows the whole detector within 0.1 mV at every temperature, and the nominal threshold moves by 0.2 mV at most from -40 to 105 C in either mode, which is the step of the DC sweeps.
- With mismatch the model's spread is 0.94 to 1.12 times the transistors', and a single sample differs by up to 7.4 mV. The block testbenches of the model bench and the whole detector draw their mismatch separately, device for device, so a sample of the model is not the same circuit as the same sample of the whole detector. The records give the spread of each, not a sample-by-sample check of the model. The mismatch row of the specification is judged on the whole detector alone.
