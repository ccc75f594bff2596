* Core in open loop with servos
* The deck sets input_ac (differential input), current_ac (antiphase test current into the
* PMOS cascode sources) and servo_limit (largest servo drive on each input, in volts) before the
* include, and may alter vtarget to place the output.

* Supplies and references
vdda vdda 0 {vdd}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 {vdd/2}
vtarget target 0 0

* Differential servo
* The 1e12 s time constant keeps the servo loop far below 1 Hz, so it only places the output.
* Its gain of 1000 holds the output within a microvolt of the target even when mismatch gives
* the core an input offset of some millivolts, which a unity servo would leave as output error.
* The core alone with ideal bias needs its drive limited to 50 mV, because Newton otherwise finds
* a solution with the inputs hundreds of volts apart and the outputs at the rails.
eservo sdiff 0 vol='v(outp)-v(outn)-v(target)'
rservo sdiff sfilt 1e9
cservo sfilt 0 1e3
einp inp vcmi vol='-servo_limit*tanh(500*v(sfilt)/servo_limit)'
einn inn vcmi vol='servo_limit*tanh(500*v(sfilt)/servo_limit)'

* Common-mode servo
ecm cmerr 0 vol='(v(outp)+v(outn))/2-v(vocm)'
rcm cmerr cmfilt 1e9
ccm cmfilt 0 1e3
ectrl ctrl 0 vol='1.0+100*v(cmfilt)'

* Device under test
vacp inpa inp dc 0 ac {input_ac}
vacn inna inn dc 0 ac {-input_ac}
xdut inpa inna outp outn ctrl spp spn ibias vdda 0 core_fixture
itestp spp 0 dc 0 ac {current_ac}
itestn spn 0 dc 0 ac {-current_ac}
