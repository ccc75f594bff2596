* Open-loop gain and headroom
.include cells/pga.spice
.include benches/include/core_fixture.spice

* Supplies and references
vdda vdda 0 {vdd}
ibias vdda ibias 10u
vcmi vcmi 0 1.0
vocm vocm 0 {vdd/2}
vtarget target 0 0

* Differential servo
* The 1e12 s time constant keeps the servo loop far below 1 Hz, so it only places the output.
eservo sdiff 0 vol='v(outp)-v(outn)-v(target)'
rservo sdiff sfilt 1e9
cservo sfilt 0 1e3
einp inp vcmi vol='-v(sfilt)/2'
einn inn vcmi vol='v(sfilt)/2'
vacp inpa inp dc 0 ac 0.5
vacn inna inn dc 0 ac -0.5

* Common-mode servo
ecm cmerr 0 vol='(v(outp)+v(outn))/2-v(vocm)'
rcm cmerr cmfilt 1e9
ccm cmfilt 0 1e3
ectrl ctrl 0 vol='1.0+100*v(cmfilt)'

* Device under test
xdut inpa inna outp outn ctrl spp spn ibias vdda 0 core_fixture
itestp spp 0 dc 0
itestn spn 0 dc 0

.control
set num_threads=1
let points = vector(9)
let gains = vector(9)
let margins = vector(9)
let index = 0
foreach target -1.1 -1.0 -0.5 -0.25 0 0.25 0.5 1.0 1.1
  alter vtarget dc = $target
  op
  if abs(v(outp)-v(outn)-$target) > 1e-3
    echo "error = servo missed the output point $target"
    quit 1
  end

  * Least VDS - VDSAT of the current sources
  let worst = 10
  foreach device xdut.xota.xtail.nsg13_hv_pmos xdut.xota.xsrcp.nsg13_hv_pmos xdut.xota.xsrcn.nsg13_hv_pmos xdut.xbnp.xtail.nsg13_hv_pmos xdut.xbnn.xtail.nsg13_hv_pmos xdut.xbnp.xtopa.nsg13_hv_pmos xdut.xbnp.xtopb.nsg13_hv_pmos xdut.xbnn.xtopa.nsg13_hv_pmos xdut.xbnn.xtopb.nsg13_hv_pmos xdut.xbpp.xsrca.nsg13_hv_pmos xdut.xbpp.xsrcb.nsg13_hv_pmos xdut.xbpn.xsrca.nsg13_hv_pmos xdut.xbpn.xsrcb.nsg13_hv_pmos xdut.xota.xsinkp.nsg13_hv_nmos xdut.xota.xsinkn.nsg13_hv_nmos xdut.xota.xcmp.nsg13_hv_nmos xdut.xota.xcmn.nsg13_hv_nmos xdut.xbnp.xsinka.nsg13_hv_nmos xdut.xbnp.xsinkb.nsg13_hv_nmos xdut.xbnn.xsinka.nsg13_hv_nmos xdut.xbnn.xsinkb.nsg13_hv_nmos xdut.xbpp.xtail.nsg13_hv_nmos xdut.xbpn.xtail.nsg13_hv_nmos xdut.xbpp.xbota.nsg13_hv_nmos xdut.xbpp.xbotb.nsg13_hv_nmos xdut.xbpn.xbota.nsg13_hv_nmos xdut.xbpn.xbotb.nsg13_hv_nmos
    let margin = abs(@n.{$device}[vds]) - abs(@n.{$device}[vdss])
    if margin < worst
      let worst = margin
    end
  end
  let margins[index] = worst
  echo "output $target V: least VDS - VDSAT $&worst V"

  * Gain at 1 Hz
  ac lin 1 1 1
  let gain = db(v(outp)-v(outn))
  let points[index] = $target
  let gains[index] = gain
  echo "output $target V: gain $&gain dB"
  let index = index + 1
  setplot const
end

* Figures
let gain_least = vecmin(gains)
let inner = gains[1,7]
let inner_least = vecmin(inner)
let margin_least = vecmin(margins)
echo "dc_gain_min_db = $&gain_least"
echo "a0_1v_min_db = $&inner_least"
echo "headroom_min_v = $&margin_least"
.endc
.end
