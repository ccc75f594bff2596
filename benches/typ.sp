* Typical 1 MS/s sequence
.include cells/pga.spice
.include benches/include/pga_fixture.spice
.include benches/include/typ_stimulus.spice

.save v(voutp) v(voutn) v(vdda) v(xfix.sarg) v(xfix.sargb) v(xfix.xpga.s1) v(xfix.xpga.s1b) v(xfix.xpga.s1e) v(xfix.xpga.s2) v(xfix.xpga.s2b) v(xfix.xpga.s2g1) v(xfix.xpga.s2g1b) v(xfix.xpga.s2g4) v(xfix.xpga.s2g4b) v(xfix.xpga.preset) v(xfix.xpga.presetb)

.control
set num_threads=1
tran 0.1n 16400n 0 0.5n uic
let output = v(voutp)-v(voutn)
wrdata output.txt output

* Largest gate drive
* The full rail-to-rail swing appears on the switch lines, so the widest span between them and the
* rails is the largest gate voltage of the switches and drivers. Analog gates are not included.
let lines_high = vecmax(v(vdda))
let lines_low = 0
foreach line s1 s1b s1e s2 s2b s2g1 s2g1b s2g4 s2g4b preset presetb
  let top = vecmax(v(xfix.xpga.$line))
  let bottom = vecmin(v(xfix.xpga.$line))
  if top > lines_high
    let lines_high = top
  end
  if bottom < lines_low
    let lines_low = bottom
  end
end
let gate_max = lines_high-lines_low
echo "gate_voltage_max_v = $&gate_max"

* SAR hold ahead of the flip switches
* The SAR must stop tracking before the flip switches open, or it holds an output that the broken loop moves.
let sar_gate = v(xfix.sarg)-v(xfix.sargb)
let flip_gate = v(xfix.xpga.s2)-v(xfix.xpga.s2b)
meas tran sar_open when sar_gate=0 fall=last
meas tran flip_open when flip_gate=0 fall=last
let margin_ns = (flip_open-sar_open)*1e9
echo "sar_hold_margin_ns = $&margin_ns"
.endc
.end
