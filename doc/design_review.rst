Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand. A second reading of the plan added R11 to R13. Each case below was fixed in
the circuit or the benches, or is carried as an open item. The last column names the run that shows the
case, and says where that run has not been made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the 1.15 V hold the tap is 52 mV above vref and stages 2 to 4 sit overdriven. With a plain
       bleed the weak-side diode cuts off, the bleed pulls its output towards vss, and recharging
       each node costs 2 to 7 ns a stage in fast mode and far more in micropower mode.
     - high
     - A swing clamp on every stage output. The clamp is an NMOS across the two outputs whose gate is
       a replica of the balanced output plus one V_GS, so the weak output stops 0.1 to 0.15 V below
       the common mode (see R11 for why the planned cascode clamp was dropped).
     - response_fast and response_micro at every corner; the stage testbench prints the weak-side
       diode current at 100 mV input in both modes
   * - R2
     - With only stages 1 and 2 sized for offset, stages 3 onward added 12.6 mV (3 sigma, rail) and
       the total reached 18 mV against the 15 mV limit.
     - high
     - Every stage sized for matching, pair area falling about 1.6 times a stage; four stages of
       sqrt(e) for a total gain of e^2.
     - falling_fast_mismatch, falling_micro_mismatch, response_fast
   * - R3
     - vbn taken from the iref diode kept the bleeds at fast-mode current in micropower mode, where
       each bleed exceeded its whole branch and the chain had no gain.
     - high
     - vbn made by an NMOS diode fed from a PMOS leg on vbp, so the mode switch scales tails and
       bleeds by the same factor of 60.
     - every micropower row; the bias testbench prints tail and bleed unit currents in both modes
   * - R4
     - After reset shorts Rh the tap settled with the string's 3 us time constant, so a dip to
       1.075 V that returns to 1.090 V after 200 ns released reset at 1.081 V.
     - high
     - A cap_cmim across every segment with equal RC products, Ch shorted together with Rh.
     - function: dip to 1.075 V, back to 1.090 V after 200 ns, reset stays high
   * - R5
     - Capacitance on vbn made the bleeds settle after the tails on a mode change, so stage gain fell
       towards 1 for tens of nanoseconds and the comparator offset could release reset.
     - medium
     - No added capacitance on vbn.
     - function: fast pin toggled both ways at 1.15 V and at 1.090 V after a trip
   * - R6
     - Equal inversion coefficients alone give a stage gain of sqrt(e) times n_n/n_p, about 1.50.
     - medium
     - The bleed share set from the simulated gm ratio; the diodes carry about 51% of the branch.
     - stage testbench, gain per stage, mode and corner
   * - R7
     - Thresholds from a slow ramp are shifted by delay times slope, and rows with only a maximum
       passed on a dead circuit.
     - medium
     - Thresholds from two DC sweeps with single-state starts; the ripple shift as the difference of
       two identical ramps; currents and reset_peak_v printed only after reset has tripped.
     - threshold and ripple benches; the bench tests run a detector that never trips and require the
       current figures to be absent
   * - R8
     - The string's own capacitance was left out of the capacitive ratio, so the tap fell 4.4 mV
       short on the 120 mV step and recovered with the string time constant.
     - medium
     - The string capacitance counted when sizing Ct, Cb and Ch.
     - divider testbench, tap step error
   * - R9
     - Stage 1 gates load the tap with a swing-dependent capacitance, and the MIM corner moves Ct but
       not the MOS part of Cb.
     - low
     - MIM dominates the tap capacitance, and the loss is counted in the response budget.
     - response_fast at fast_hot and slow_cold; divider testbench
   * - R10
     - At 3.6 V every full-swing gate is 0.3 V above the PDK's stated 3.3 V maximum.
     - low
     - None within the specification's supply range. Full-swing gates use the rated lengths, and the
       datasheet states the exceedance.
     - the function bench prints the largest gate-source voltage at each corner, for the record
       (3.63 V at fast_hot)
   * - R11
     - The planned swing clamp, a cascode on each bleed with its gate 0.15 V below the replica
       output, cannot pass the bleed current. One stage in micropower mode at typical passed 6 nA
       of bleed instead of 182 nA, and its gain fell from 1.68 to 1.00.
     - high
     - The cascode is removed. One NMOS across the two outputs, with its gate at a replica output
       plus one V_GS, supplies the weak side's bleed from the strong side.
     - stage testbench: gain per mode and the weak-side diode current at 100 mV input
   * - R12
     - Right after reset releases, Ch is still discharged, so h and the tap reach their new levels
       only with the string time constant. For about a microsecond the falling threshold is still
       1.100 V and rail noise makes reset chatter.
     - high
     - hystb, which switches just after hyst, is coupled into h through 79 fF and into the tap
       through 6 fF of cap_cmim, so h and the tap step to their open levels as the switch opens.
       Without the coupling the divider testbench shows the tap 15 mV low 5 ns after release, with
       it 0.6 mV at typical and under 1.8 mV at every corner.
     - function: slow recovery through 1.100 V with 4 mVpp of rail noise must release reset exactly
       once; the bench tests show the miss on an ideal divider without the coupling
   * - R13
     - Raising fast lifts the first pair's common source, which kicks the tap through the stage 1
       gate capacitance. The tap recovers with the string time constant, so the falling threshold
       can sit several millivolts low for microseconds after a mode change. In the first cut the tap
       rose 10.5 mV at typical (14 mV at the rail) and took about 15 us to settle. Powering up vdd
       kicked it by 70 mV in the same way.
     - high
     - The reference now reaches stage 1 through a filter inside the divider cell (16 rhigh units and
       about 2.1 pF of cap_cmim) that gives it the tap's source impedance, so the kick is common mode.
       In the function run at typical the difference between the two moved by under 1 mV on each mode change. The fast pin must still be
       raised 2 us before a burst, for the bias to settle.
     - function: a dip to 1.063 V 2 us after fast rises must assert reset; divider testbench, equal
       charge into tap and ref
