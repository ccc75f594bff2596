* Open-loop gain of the core alone
* The method of the open-loop gain bench, on the core alone with a bias fixture of ideal
* currents and kit devices. It reads node voltages only, so it runs on schematic and extracted
* cells alike.
.include benches/include/core_alone_fixture.spice

* Supplies and references
vdda vdda 0 {vdd}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 {vdd/2}
vtarget target 0 0

* Differential servo
* As in the open-loop gain bench, with its drive limited to 50 mV. With the ideal bias, Newton
* otherwise finds a solution with the inputs hundreds of volts apart and the outputs at the rails.
eservo sdiff 0 vol='v(outp)-v(outn)-v(target)'
rservo sdiff sfilt 1e9
cservo sfilt 0 1e3
einp inp vcmi vol='-0.05*tanh(10000*v(sfilt))'
einn inn vcmi vol='0.05*tanh(10000*v(sfilt))'

* Common-mode servo
ecm cmerr 0 vol='(v(outp)+v(outn))/2-v(vocm)'
rcm cmerr cmfilt 1e9
ccm cmfilt 0 1e3
ectrl ctrl 0 vol='1.0+100*v(cmfilt)'

* Core alone
vacp inpa inp dc 0 ac 0.5
vacn inna inn dc 0 ac -0.5
xdut inpa inna outp outn ctrl spp spn ibias vdda 0 core_fixture

.control
set num_threads=1
let gains = vector(9)
let index = 0
foreach target -1.1 -1.0 -0.5 -0.25 0 0.25 0.5 1.0 1.1
  alter vtarget dc = $target
  op
  if abs(v(outp)-v(outn)-$target) > 1e-3
    echo "error = servo missed the output point $target"
    quit 1
  end

  * Gain at 1 Hz
  ac lin 1 1 1
  let gain = db(v(outp)-v(outn))
  let gains[index] = gain
  echo "output $target V: gain $&gain dB"
  let index = index + 1
  setplot const
end

* Figures
let gain_least = vecmin(gains)
echo "dc_gain_min_db = $&gain_least"
.endc
.end
