# Output driver

The output driver turns the comparator decision into reset and into the two drives of the hysteresis switch. The first inverter loads the comparator lightly. Its output feeds three inverters in parallel paths: one drives reset, one drives hyst, and hystb is made from hyst so that it switches after the switch has moved.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | detector supply |
| vss | ground | ground |
| in | input | comparator decision, high when the rail is low |
| reset | output | reset pin, 50 fF |
| hyst | output | hysteresis switch gate, same sense as reset |
| hystb | output | kick capacitors in the divider, inverse of hyst |

## Circuit

| Device | Size | Role |
|---|---|---|
| M1, M2 | pmos 1.2u/0.5u, nmos 1u/0.6u | first inverter, a few fF on the comparator, NMOS wide for the timed edge |
| M3, M4 | pmos 4u/0.5u ng=2, nmos 2u/0.6u ng=2 | reset inverter, 50 fF and the pin wire |
| M5, M6 | pmos 1.2u/0.5u, nmos 0.6u/0.6u | hyst inverter, the switch gate and the hystb inverter |
| M7, M8 | pmos 2u/0.5u, nmos 1u/0.6u | hystb inverter, 85 fF of kick capacitors |

All devices are hv types at the rated lengths, because every gate here swings the whole supply. At 3.6 V this puts 0.3 V more across the gates than the PDK's 3.3 V rating, as noted in the design review.

## Testbench

benches/blocks/output_driver.sp drives one copy from a 1 ns edge behind 100 kOhm, with reset on 50 fF and hyst and hystb on a real divider, and a second copy from 33 MOhm for the slow edges of micropower mode. Two more copies hold the input 0.3 V from either rail for the input capacitance and the idle current.

## Results

Schematic simulation, `scripts/blockbench.sh benches/blocks/output_driver.sp CORNER`, run folders build/blocks/output_driver/CORNER.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| input to reset, rising (ns) | 0.43 | 0.43 | 0.62 | 0.44 |
| input to reset, falling (ns) | 0.72 | 0.74 | 0.91 | 0.72 |
| hystb after hyst, hyst falling (ns) | 0.51 | 0.61 | 0.81 | 0.45 |
| hystb after hyst, hyst rising (ns) | 0.46 | 0.51 | 0.75 | 0.44 |
| input capacitance (fF) | 6.1 | 5.7 | 5.8 | 6.4 |
| reset edge, micropower stand-in (ns) | 5.3 | 3.7 | 5.3 | 7.7 |
| idle current, input high (nA) | 0.1 | 0.0 | 1.2 | 14.6 |

The first inverter's NMOS was widened from 0.5 um to 1 um, which took about 0.2 ns off the rising reset edge of the whole detector at slow_hot for 2 fF more on the comparator. The input-to-reset delay is timed from the input edge at vdd/2 to reset at vdd/2. The micropower edge is the 10 to 90% rise of reset.
