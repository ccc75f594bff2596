* Current-source headroom
* Device probes need the schematic cells, because extraction renumbers every MOS, so this bench
* takes the schematic fixture, which instances ota_main and the boosters directly.
.include cells/pga.spice
.include benches/include/schematic_core_fixture.spice
.param input_ac=0 current_ac=0 servo_limit=10
.include benches/include/open_loop_network.spice

.control
set num_threads=1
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
  let index = index + 1
end

* Figures
let margin_least = vecmin(margins)
echo "headroom_min_v = $&margin_least"
.endc
.end
