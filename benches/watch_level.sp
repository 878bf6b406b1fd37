* watch_level: vref level at which the reference watch drops its permit, falling DC sweep of vref
vvdd vdd 0 {vdd}

* IREF FIXTURE
* 1 uA into a diode of the bias cell's size, as in the block testbench
iiref 0 iref 1u
xdiode iref iref 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=1

* REFERENCE
vvref vref_source 0 0.75
rvref vref_source vref 1k

xdut vdd 0 iref vref watch_ok watch

.control
save v(vdd) v(vref_source) v(watch_ok)

* The sweep ends 10 mV below the window's lower edge (0.50 V), so a level anywhere in the window
* is passed with ten steps to spare. watch_ok falls from vdd to 0 V within one step of the trip.
dc vvref 0.75 0.49 -1m
let half = v(vdd)[0] / 2
set half = $&half

* LEVEL
let level = -1
meas dc level find v(vref_source) when v(watch_ok)=$half fall=1
if level gt 0
  let level_v = level
  echo "level_v = $&level_v"
end
.endc
.end
