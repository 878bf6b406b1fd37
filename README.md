# polder-watch

polder-watch is a brown-out detector hard IP for IHP SG13G2. It watches the 1.2 V digital rail of a radio transceiver from the always-on 3.3 V supply and asserts reset when the rail falls through 1.08 V. It is built from sg13_hv devices only, so it keeps working while the rail collapses. The fast pin selects a 10 ns fast mode for transmit bursts or a micropower mode under 4 uA for sleep.

A compensated rhigh divider scales the rail onto a tap. Four limiting preamplifier stages, each with a gain near sqrt(e), compare the tap with the 0.80 V reference, a continuous-time comparator squares the decision, and an inverter chain drives reset. Reset also shorts the bottom segment of the divider together with its capacitor, which sets 20 mV of hysteresis within nanoseconds. The reference passes through a filter with the tap's own source impedance, so that stage 1 kicks both inputs alike when the tail currents change.

```
 rail ──┬─[Rt 21u]──┬─[Rb 56u]──┬─[Rh 4u]──┬── vss      fast ──► bias ◄── iref (1 uA)
        └──[Ct]─────┼──[Cb]─────┼──[Ch]────┤                       │ vbp (tails), vbn (bleeds)
                   tap          h──switch──┘◄─ hyst ◄─┐             ▼
                    └──► preamp: 4 stages ──► comparator ──► output driver ──► reset
 vref ──[16 units, 2.1 pF]── ref ──►                              └──► hyst, hystb (release kick)
```

## Results

Every figure below is from a schematic simulation with estimated wire loads, made by `signoff run signoff/polder_watch.toml` (report in build/signoff/polder_watch/report.json) at the corners typical, slow_cold, slow_hot and fast_hot. The core has not been drawn, so no figure comes from an extracted layout yet, and the model is not built.

| Row | Limit | Result (schematic) | Status |
|---|---|---|---|
| falling_fast, falling_micro | 1.065 to 1.095 V | 1.0795 to 1.0797 V fast, 1.0793 to 1.0795 V micropower | met |
| falling_fast_mismatch, falling_micro_mismatch | mean ±3 sigma within 1.065 to 1.095 V, 30 samples | 1.0663 to 1.0923 V fast, 1.0659 to 1.0932 V micropower | met |
| hysteresis_fast, hysteresis_micro | 12 to 28 mV | 20.0 mV | met |
| response_fast | at most 10 ns | 7.63 to 9.71 ns, worst at slow_hot | met |
| response_fast_stretch | at most 5 ns | 9.71 ns | stretch, missed |
| response_micro | at most 1000 ns | 158 to 225 ns | met |
| current_fast | at most 200 uA, typical | 198.6 uA | met |
| current_micro | at most 4 uA, typical | 3.56 uA | met |
| divider_current | at most 0.3 uA | 0.102 to 0.237 uA | met |
| ripple_shift | under 10 mV | 0.05 to 0.26 mV | met |
| ripple_hold | reset peak at most 1.65 V | 1.4 to 2.1 mV | met |
| function_typical, function | 0 errors | 0 at every corner | met |
| model_fast, model_micro | within 3 mV | model not built | pending |

The function bench also prints the largest gate voltage, for the record: 3.63 V at fast_hot, 0.33 V above the PDK's 3.3 V gate rating (see doc/design_review.rst, R10).

What is not built yet is listed in signoff/pending: the drawn and extracted core, the Python model, the planted faults, the run at the crossings of the ranges and the datasheet.

## Running

```
make signoff    # builds the netlists, then signoff run on each configuration in signoff/
make test       # the tests of our own bench measurements
```

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice, xschem, make, python3 with pytest, and the IHP SG13G2 PDK under PDK_ROOT. The last line that `signoff run` prints decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. `make blocks CORNER=slow_hot` runs the block testbenches under benches/blocks, which are not gated. `.ci/run` is the CI job.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | always-on detector supply |
| vss | ground | 0 V | ground of the detector and of the watched rail |
| rail | input | 0 to 1.32 V | watched rail |
| vref | input | 0.80 V through 1 kOhm | reference |
| iref | input | 1 uA into the pin | bias reference current |
| fast | input | vdd CMOS | high for fast mode, low for micropower mode |
| reset | output | vdd CMOS, 50 fF | high while the rail is below threshold |

The fast pin must be raised at least 2 us before the first droop that fast mode must catch, so that the tails and bleeds settle. The function bench checks a dip to 1.063 V 2 us after fast rises. After a change to micropower mode the bias takes up to about 6.5 us to settle.

## Files

| Folder | Contents |
|---|---|
| xschem | leaf cells (divider, bias, preamp_stage1 to 4, comparator, output_driver); divider.py and preamp_stages.py write their schematics |
| spice | preamp, core and polder_watch, hand-written |
| benches | the sign-off benches, plain ngspice decks; benches/blocks holds the block testbenches |
| signoff | the configuration, our copy of the locked limits, and the pending list |
| tests | tests of the bench measurements on ideal stand-in cells, with planted cells in tests/cases |
| doc | block notes, the design review table and notes on design failures |
