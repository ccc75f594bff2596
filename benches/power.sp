* Supply power in the three ranges
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/power_stimulus.spice
.csparam stop_time={stop_time}
.csparam cycle_2={cycle_2}
.csparam cycle_3={cycle_3}
.csparam cycle_4={cycle_4}
.csparam cycle_5={cycle_5}
.csparam cycle_6={cycle_6}
.csparam cycle_7={cycle_7}

* Power needs no settling accuracy, so the looser tolerance saves time.
.options reltol=1e-4

.save v(vdda) v(vddd) i(vdda) i(vddd)

.control
set num_threads=1
tran 0.1n $&stop_time 0 1n uic

* Average over the second cycle of each range
meas tran idda_g1 avg i(vdda) from=$&cycle_2 to=$&cycle_3
meas tran iddd_g1 avg i(vddd) from=$&cycle_2 to=$&cycle_3
meas tran idda_g4 avg i(vdda) from=$&cycle_4 to=$&cycle_5
meas tran iddd_g4 avg i(vddd) from=$&cycle_4 to=$&cycle_5
meas tran idda_g16 avg i(vdda) from=$&cycle_6 to=$&cycle_7
meas tran iddd_g16 avg i(vddd) from=$&cycle_6 to=$&cycle_7
let last = length(v(vdda))-1
let power_g1 = -1e3*(idda_g1*v(vdda)[last]+iddd_g1*v(vddd)[last])
let power_g4 = -1e3*(idda_g4*v(vdda)[last]+iddd_g4*v(vddd)[last])
let power_g16 = -1e3*(idda_g16*v(vdda)[last]+iddd_g16*v(vddd)[last])
let vdda_ma_g1 = -1e3*idda_g1
let vdda_ma_g4 = -1e3*idda_g4
let vdda_ma_g16 = -1e3*idda_g16
echo "power_g1_mw = $&power_g1"
echo "power_g4_mw = $&power_g4"
echo "power_g16_mw = $&power_g16"
echo "vdda_g1_ma = $&vdda_ma_g1"
echo "vdda_g4_ma = $&vdda_ma_g4"
echo "vdda_g16_ma = $&vdda_ma_g16"
.endc
.end
