Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who worked concrete
cases through it by hand. A second reading of the plan added R11 to R13. R14, R15 and R24 came from a review of
the first cut and from runs outside the project's testbenches. Two fresh readings of the changed comparator and bias cell, each
given only the specification and the changed plan, added R16 to R20 and R21 to R23, and a reading of the changed divider, made after it was built,
added R25 and R26. The plan for the reference watch and the drawn detector was read once more, which gave
W1 to W4, and a review of the drawn core gave V4. The watch as built departs from that plan, so its
changed plan went to one more fresh reader, whose cases are W5 to W8; W9 came from the crossings run
of the built cell. A review of the built watch gave S1 to S3. Each case below was fixed in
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
   * - R14
     - On a rail ramp from 0 V to 1.32 V in 20 us in fast mode, the tap-side gate of stage 1 is
       bootstrapped while the tap is below ref, so it draws less ramp current than the compensation
       capacitors supply for it and the tap runs up to 24 mV above the string's ratio. Reset released
       at 1.081 V at slow_cold, 1.3 mV above the falling threshold. Scaling every capacitor helped
       only slowly (12.8 mV of margin at 8 times, about 150 pF of MIM).
     - medium
     - A 120 fF cap_cmim from the tap is grounded by a small hv NMOS while reset is high, so it
       supplies the missing load only in the state where the tap rises towards ref. The release kick
       capacitor into the tap grew from 6.3 fF to 6.9 fF to cancel that switch's charge at release.
     - rising_release testbench and its row (release at least 12 mV above the falling threshold),
       every corner; divider testbench, ramp offset with the switch closed and open
   * - R15
     - With the rail at 1.12 V and the fast pin toggled at 5 MHz (1 ns edges through 100 ohm), ngspice
       stopped with "timestep too small" at the bias cell's fast leg node at slow_hot, fast_hot and ff
       at 3.0 V, 105 C, with a 5 ns largest step. The node was not floating. It was the drain of the
       leg mirror behind a drain switch, and it swung 1.85 V within every pin edge.
     - medium
     - The fast leg is switched at its gate, and its drain sits on vbp permanently.
     - mode_toggle testbench and its row mode_toggle_hold (reset stays low while the pin toggles,
       then a dip must trip it), every corner
   * - R16
     - A first change of the comparator replaced its PMOS mirror with a vbp current source on the
       decision node. During power-up with the rail low the source pulled the decision node up as
       soon as vdd passed the PMOS threshold, while the first stage needed about 1.7 V to pull it
       down, so reset was deasserted from about 0.65 V to 1.4 V of vdd (1.9 V at slow_cold).
     - high
     - A hold device keeps the decision node low until a ready branch with the first stage's
       headroom conducts (see R21).
     - power_up testbench and its rows power_up_fast and power_up_micro, every corner
   * - R17
     - The same change was slower than estimated: 3.27 ns against 3.65 ns for the mirror cell in a
       comparator testbench at slow_hot, because the decision node carries 11 to 15 fF of devices and
       the inverter trips at 1.77 V there.
     - medium
     - M8 and the pull-up doubled, a swing clamp on the load nodes, and a smaller inverter. The
       comparator takes 2.98 ns of the fast response at slow_hot on the schematic, against 3.90 ns
       in the first cut.
     - response_split testbench, comparator_ns; response_fast
   * - R18
     - With the decision node mid-swing the output inverter drew 47 uA in micropower mode at typical,
       against the 4 uA limit, in the narrow band of rail levels that leaves the node there.
     - medium
     - The inverter's pull-down is starved by one vbn unit. The release edge is slower, which no row
       times.
     - comparator testbench, release delay; current_micro
   * - R19
     - The systematic trip was about twice the estimate, because M8 sank 7.8 uA against the pull-up's
       6.0 uA with its drain at the inverter's trip voltage.
     - low
     - M8 is cascoded from the clamp gate, so its drain sits near the diode's level. The falling
       threshold is then 1.0797 to 1.0801 V in both modes at every corner.
     - threshold_fast, threshold_micro
   * - R20
     - The first estimates of the release time (3 ns fast, 200 ns micropower) were wrong by a factor
       of two or more.
     - low
     - None needed, no row times the release. The comparator notes give the simulated figures.
     - comparator testbench
   * - R21
     - The first hold was released by a sense device twice the clamp's replica diode, which won once
       the replica carried half a unit, at 1.3 to 1.7 V of vdd, while the comparator tail was still in
       triode. With the rail at 1.06 V reset dropped for about 0.7 us during power-up.
     - medium
     - A separate ready branch with a long PMOS diode on an NMOS unit diode needs more headroom than
       the first stage. Its sense was first made 1.25 units, and then three units, because 1.25 left
       one micropower mismatch sample at slow_cold with the hold half on and no rising threshold.
       Neither resize was read again by a reviewer.
     - power_up rows; falling_micro_mismatch at slow_cold
   * - R22
     - With the pull-up at 7 units and the inverter starved, the trip was not centred: +5.7 to
       +15.7 mV at the comparator input, 1.0 to 2.9 mV at the rail.
     - low
     - The cascode of R19 and 6 units of pull-up. The cascode was added after this reading and was
       not read by a reviewer.
     - threshold_fast, threshold_micro
   * - R23
     - At slow_hot and fast_hot reset was low for vdd of 0.47 to 0.64 V, before any bias line exists.
     - low
     - None in the circuit. The power-up rows start at 1.8 V, above the bias start-up at every
       corner, and the testbench prints the highest vdd at which reset was low (0.6 to 1.7 V on the
       schematic, worst at slow_cold), which the datasheet must state.
     - power_up, valid_from_fast_v and valid_from_micro_v
   * - R24
     - The first cut left no margin for extraction: response_fast 9.71 ns at slow_hot against 10,
       current_fast 198.6 uA against 200, and the micropower mismatch bound 1.0659 V against 1.065.
     - high
     - Delay, current and offset measured block by block, then the comparator changed (R16 to R22),
       the first driver inverter widened, and the core drawn twice (the layout notes). The margin notes
       give the figures before and after.
     - response_split and current_split testbenches; response_fast and the mismatch rows on the
       extracted core
   * - R25
     - With reset low the ramp load's plate floats and bleeds towards vss through its switch's leakage,
       in milliseconds at 105 C. At the next trip the switch then steps the plate back to vss and kicks
       the tap towards ref. A reviewer's approximate deck lost the hold of the dip case (1.075 V for
       200 ns, then 1.090 V) after the rail had sat at 1.32 V.
     - high, as found; medium as measured
     - None kept. On the project's divider the case holds at every corner, with the tap 4.8 to 6.8 mV
       below ref against 7.3 mV without the plate's memory (extracted core, worst at fast_hot). Holding
       the plate on vref while reset is low was tried and dropped, see the design failure notes.
     - dip_hold testbench and its row (reset never low during the hold), every corner; it starts
       from the operating point at 1.32 V, which is the bled state
   * - R26
     - The ramp load was sized in fast mode. In micropower mode the bootstrapped share of the stage 1
       gate differs, so the release on a rising rail could move.
     - low
     - None needed. A run of the rising ramp in micropower mode from the divider work, with a scratch
       copy of the testbench that is not kept, gave 28.5 to 41.1 mV of release margin over the
       corners, including about 15 mV of response lag. No testbench holds the case.
     - not covered by a kept testbench
   * - R27
     - With the rail healthy and the fast pin following vdd, reset releases once early during a vdd
       ramp from 0 V, for 146 to 373 ns between about 1.4 and 1.8 V of vdd, then asserts again and
       releases for good. The comparator's pull-up starts before the ready branch has raised
       ready_b, so the hold is not yet on. Micropower mode has no such release.
     - low
     - None. It happens below 1.8 V, under the level from which the power_up rows hold reset, where
       reset is low anyway below about 1 V because nothing can drive it. The datasheet states that
       reset is valid from 1.8 V of vdd and that it is not a power-on reset of vdd.
     - power_up_healthy testbench; its row power_up_healthy_micro holds micropower mode, fast mode is
       printed only
   * - R28
     - With vref at 0 V the tap never falls below ref, so reset never asserts, in either mode and at
       every corner. Nothing in the cell checks that the reference is present.
     - medium, for the integrator
     - The reference watch (W1 to W8) holds reset while the reference is missing, low, late or moving.
     - ref_lost, ref_watch_level, ref_late and ref_drop rows, every corner
   * - R29
     - With iref open there is no bias current. vbn sits 27 to 96 mV above vss, the comparator's output
       inverter cannot pull down, and reset stays asserted whatever the rail does.
     - low (fails safe)
     - None. The datasheet states that the chip stays in reset without iref.
     - iref_open testbench and its rows, every corner
   * - W1
     - A reference that starts late releases reset on a low rail. The pin passes the watch level within
       nanoseconds, while ref settles through the filter (3.8 us typical, 5.9 us at slow_cold). With
       the rail at 1.05 V after a trip the main path reads healthy until ref passes 0.778 V.
     - high
     - A slow copy of the reference filter (80 units and 2.1 pF, five times slower), driven by vref
       itself, so a power-up with the reference present is not delayed. As built, the permit waits
       until the copy is within about 54 mV of vref (W5), 29 to 90 us after a step in the schematic.
     - ref_late row (step and 100 us ramp, both modes), every corner
   * - W2
     - The watch had no safe default and lost both races: with vref at 0 V the main path releases at
       1.40 to 1.81 V of vdd, and with vref lost during a trip ref falls below the tap in about 87 ns,
       faster than a micropower comparator.
     - high
     - watch_ok gates Mpermit in series with the comparator's ready sense, so a missing permit holds
       reset through Mhold. As built, the pin sense is a common-gate stage on the vref pin that drops
       the permit 5 to 6 ns after the pin is lost in the schematic, and Mpermit_up raises ready_b within nanoseconds.
     - ref_lost_fast, ref_lost_micro and ref_drop rows, every corner
   * - W3
     - A device on the decision node breaks core_delay, which had 0.02 ns to spare.
     - medium
     - Nothing added on the decision node. The permit sits in the ready branch, and Mpermit_up has a
       row of its own in the comparator's layout so that the decision spine keeps its length.
     - core_delay on the extracted comparator: 8.48 ns at slow_hot, before and after
   * - W4
     - The area budget held neither the capacitor array nor the watch string.
     - low
     - Budget of about 55,000 um2 with the strings under the capacitor array.
     - not yet run: the divider, bias cell, output driver and watch are still schematics
   * - V4
     - xschem/comparator.py typed the comparator's irregular schematic from a device list, so a change
       made in xschem would be lost on the next run.
     - low
     - xschem/comparator.sch is the kept source and the script is gone. It gained the watch_ok port and
       the permit devices by hand.
     - make netlists builds the comparator from xschem/comparator.sch alone
   * - W5
     - A reference that rises slowly gets the permit once its slow copy passes the watch level, while
       the pin is still ramping. In the reader's approximate deck, with the rail at 1.05 V, a 300 us ramp
       gave the permit for 4.6 us at typical and 23.6 us at slow_hot with ref well below the tap.
     - high
     - Partly fixed, carried as open. The permit now needs the slow copy within about 54 mV of vref, so
       a reference that rises faster than about 3 mV/us (typical) or 6 mV/us (fast_hot) is held until
       it stops. A 0 to 0.8 V ramp of 100 us is held at every corner. A 300 us ramp still gives 9 to
       11 us of permit with ref below the tap at slow_hot and fast_hot, 54 us at the crossings
       fast_hot_low and slow_bcs, and a 1 ms ramp is taken for a settled reference at every corner. A tighter window of about 28 mV held the 300 us ramp at every
       corner but glitched after a vdd power-up (design failure notes). The datasheet states the limit.
     - watch_reference block testbench (100 us, 300 us and 1 ms ramps), every corner and crossing,
       not gated
   * - W6
     - A reference lost slowly during a trip moves ref below the tap after an 18 mV drop, 120 to 230 mV
       before the pin reaches the watch level. In the reader's approximate deck a 10 us fall held the
       permit with ref below the tap for 1 to 2.2 us.
     - high
     - Not fixed, carried as open. A fall side of the window (vref more than 15 mV below the slow copy)
       was built and dropped, because the charge that a vdd power-up couples into the slow copy made it
       withdraw the permit on a healthy rail, in three attempts (design failure notes). A fall is
       caught when the pin crosses the watch level, and until then it acts as a reference error: 1.3 to
       2.5 us of permit with ref below the tap for a 10 us fall, 15 to 28 us for a 100 us fall. A loss
       within 10 ns is caught before ref moves. The datasheet states the limit.
     - watch_reference block testbench (10 us, 100 us and 1 ms falls), every corner, not gated; ref_drop
       row for the 10 ns loss
   * - W7
     - A fast vdd power-up with no reference, or with the reference just behind vdd, left the level
       node near 0 V and both senses undecided with their outputs pulled up. The same fault was met
       on the built cell: reset fell to 0 V in fast mode about 1 us into a 1 us ramp with vref at 0 V.
     - high
     - The level string's capacitors are in the ratio of its segments, so level is 0.19 vdd from the
       first nanosecond, and a capacitor to vdd starts level_gate near its level (design failure notes).
     - ref_lost_quick_fast and ref_lost_quick_micro rows (1 us ramp), every corner; the watch block
       testbench (absent_peak_v) and watch_reference (reference 0.5 us behind vdd)
   * - W8
     - A fast vdd power-up with the reference present fired the clear, because pin_ok lagged vdd while
       the 20 nA bias settled. In the reader's approximate deck the permit came and went, and was then
       withdrawn for 21 to 33 us on a healthy rail. The same fault failed the function sequence on the built cell.
     - medium
     - lost is driven by a copy of the pin sense's current and held low otherwise, and the bias starts
       near its level through a capacitor to vss (design failure notes).
     - function rows (power-ups of 1 us), every corner; the watch block testbench (power_up_us)
   * - W9
     - Found by the crossings run of the built cell, not by a reader: at fast_wcs (ff, 3.6 V, 105 C,
       worst-case passives) a 1 us vdd ramp with the reference present drives about 0.5 uA through the
       capacitor on level_gate into the 3 nA replica, which lifts level_gate 0.3 V above its level. The
       pin sense and its clear conduct at the end of the ramp, the slow copy is emptied, and the permit
       comes back 54.5 us later.
     - medium
     - Not fixed, carried as open. A clear at one twelfth of the pin sense's width removed it, but lets a
       short dip of the pin below the level skip the slow copy's delay, so it was not adopted (design
       failure notes). The hold is on the safe side, and the datasheet states it.
     - watch block testbench at fast_wcs (power_up_lowest_v), `make crossings`, not gated
   * - S1
     - With the sign-off options, a 15 ns rail droop at ss, 3.0 V, -40 C stopped at its first time
       point, and at ss, 3.6 V, -40 C decks with iref or vref lost lost their operating point and took
       the transient fallback, after which reset never rose. A deck of six detectors with one pin
       faulted in each lost its operating point at typical. The sign-off benches passed only on solver
       options of their own.
     - high
     - One set of options for every bench, with 1 TOhm from every node (rshunt). The search for nodes
       held only by leakage at cold found no structurally floating node; the watch's lost_ref and nand
       and the comparator's ready_src are held by off devices in some states, and with iref open every
       bias line is. None moves an output, so the circuit is unchanged (solver notes). The
       watch-level DC sweeps took the transient fallback in 3 of 248 runs and read 9.5 to 16.5 mV low
       in 7 more after source stepping, which prints no note. They became ramps of the reference in
       2 mV steps, which reach every level without a fallback (design failure notes, watch-level-sweep).
     - every sign-off bench at every corner in the sign-off run, with no transient-fallback note; the
       integration decks at the eight crossings (`make crossings`, all 56 runs converged); the
       README's solver options
   * - S2
     - CI took 2372 s and 131 minutes of CPU time before four more leaves were extracted, and a later
       machine may have 2 cores.
     - medium
     - Repeated work cut, no row: the threshold and watch-level sweeps end at their rows' ranges, the
       three benches that no row reads run only for the records (model/records.toml), and the tests
       run in parallel. .ci/run prints its wall and CPU time against 30 minutes on 8 cores and 150
       minutes.
     - .ci/run's closing lines
   * - S3
     - The README's schematic column was made before the watch for most rows.
     - low
     - Made again in full, from the same commit as the column with every leaf extracted.
     - README results table
   * - W10
     - The documents gave the watch schematic's timing for the drawn cell, whose watch is slower and
       holds reset past 100 us at slow_cold.
     - low
     - Claims narrowed, 100 us withdrawn.
     - none, no gated run times the drawn watch
